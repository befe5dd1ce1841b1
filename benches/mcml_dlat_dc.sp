MCML_DLAT dc: gain from D while transparent, swing and VSR transparent and holding, and the headroom of the tail and the clock pair over the plane of D and CLK at each rppd sheet extreme

* bias; ISW is 0.30 V over an rppd of the swing resistor's size, so the sheet spread cancels
vbias vbias 0 {vdd}
iref vbias iref 10u
vswref swref 0 0.3
xswres1 swref swsense_1 0 rppd w=0.5u l=19.48u b=0 m=1
xswres2 swsense_1 swsense_2 0 rppd w=0.5u l=19.48u b=0 m=1
xswres3 swsense_2 swsense 0 rppd w=0.5u l=19.48u b=0 m=1
vswsense swsense 0 0
fisw isw 0 vswsense 1
xbias iref isw vbn vbp vbp2 vbias 0 MCML_BIAS

* cell under test on its own supply
vcell vcell 0 {vdd}
vcm cm 0 {vdd - 0.15}
vdiffd half_d 0 0.15
ed d cm half_d 0 1
edn d_n cm cm d 1
vdiffclk half_clk 0 0.15
eclk clk cm half_clk 0 1
eclkn clk_n cm cm clk 1
iprobe_q q 0 0
iprobe_q_n q_n 0 0
xdut d d_n clk clk_n q q_n vbn vbp2 vcell 0 MCML_DLAT

* copies of the tail, the clock pair and the followers' sinks, driven from the cell's nets; extraction renumbers
* the cell's own devices, so their saturation voltages and the sinks' current are read from these
ecopy_vbn copy_vbn 0 vbn 0 1
ecopy_tail copy_tail 0 xdut.tail 0 1
ecopy_cs copy_cs 0 xdut.cs 0 1
ecopy_csn copy_csn 0 xdut.csn 0 1
ecopy_dsrc copy_dsrc 0 xdut.dsrc 0 1
ecopy_hsrc copy_hsrc 0 xdut.hsrc 0 1
xcopy_tail copy_tail copy_vbn 0 0 sg13_lv_nmos w=26.25u l=2u ng=5 m=1
xcopy_clk copy_dsrc copy_cs copy_tail 0 sg13_lv_nmos w=16u l=0.26u ng=8 m=1
xcopy_clk_n copy_hsrc copy_csn copy_tail 0 sg13_lv_nmos w=16u l=0.26u ng=8 m=1
xcopy_sink copy_cs copy_vbn 0 0 sg13_lv_nmos w=4.92u l=2u ng=1 m=1
xcopy_sink_n copy_csn copy_vbn 0 0 sg13_lv_nmos w=4.92u l=2u ng=1 m=1

* a net missing from the cell would float and stop the operating point; through these it reads 0 V and is named
rnet_tail xdut.tail 0 1e12
rnet_cs xdut.cs 0 1e12
rnet_csn xdut.csn 0 1e12
rnet_dsrc xdut.dsrc 0 1e12
rnet_hsrc xdut.hsrc 0 1e12

.control
* -1 marks a figure not taken yet
let av_260 = -1
let av_234 = -1
let av_286 = -1
let swing_260 = -1
let swing_234 = -1
let swing_286 = -1
let swing_transparent_260 = -1
let swing_transparent_234 = -1
let swing_transparent_286 = -1
let swing_hold_260 = -1
let swing_hold_234 = -1
let swing_hold_286 = -1
let vsr_transparent_260 = -1
let vsr_transparent_234 = -1
let vsr_transparent_286 = -1
let vsr_hold_260 = -1
let vsr_hold_234 = -1
let vsr_hold_286 = -1
let vsr_260 = -1
let vsr_234 = -1
let vsr_286 = -1
let tail_260 = -1

* headroom may be negative, so its running least starts above any real value and is checked against that start
let head_tail_260 = 1e3
let head_tail_234 = 1e3
let head_tail_286 = 1e3
let head_clock_260 = 1e3
let head_clock_234 = 1e3
let head_clock_286 = 1e3
let head_260 = 1e3
let head_234 = 1e3
let head_286 = 1e3
let head_plane_030 = 1e3
let head_plane_033 = 1e3

let q_transparent_1 = 0
let q_transparent_0 = 0
let q_n_transparent_1 = 0
let q_n_transparent_0 = 0
let q_hold_1 = 0
let q_hold_0 = 0
let q_n_hold_1 = 0
let q_n_hold_0 = 0
let vd = 0
let last = 0
let taken = 0
let held = 0
let itail = 0
let supply = 0
let drop_off = 0
let v_off = 0
let r_off = 0
let vsr_state = 0
let sw = 0
let least = 0
let on_clk = 0
let head = 0
let gain = 0
let gain_d = -1
let vdd_level = 0
let half = 0
let low_level = 0
let step_down = 0
let step_d = 0
let column = 0
let first = 0
let points = 0
let corners = 0

* every probed net of the cell must be there
op
let vdd_level = v(vcell)
foreach net tail cs csn dsrc hsrc
  if abs(v(xdut.$net)) lt 1e-3
    echo "Error: mcml_dlat_dc: net xdut.$net is missing from MCML_DLAT"
  end
end

* sheet resistances of res_typ, res_bcs and res_wcs in cornerRES.lib
foreach rsh 260 234 286
  alterparam rsh_rppd = $rsh
  reset

  * reset drops the save list, so the copies' operating points are saved again each time
  save all @n.xcopy_tail.nsg13_lv_nmos[vds] @n.xcopy_tail.nsg13_lv_nmos[vdss]
  save @n.xcopy_clk.nsg13_lv_nmos[vds] @n.xcopy_clk.nsg13_lv_nmos[vdss] @n.xcopy_clk.nsg13_lv_nmos[ids]
  save @n.xcopy_clk_n.nsg13_lv_nmos[vds] @n.xcopy_clk_n.nsg13_lv_nmos[vdss] @n.xcopy_clk_n.nsg13_lv_nmos[ids]
  save @n.xcopy_sink.nsg13_lv_nmos[ids] @n.xcopy_sink_n.nsg13_lv_nmos[ids]

  * transparent, CLK high; the OFF output is Q with D high and Q_N with D low
  foreach in_d 1 0
    let vd = 0.3 * $in_d - 0.15
    alter vdiffd dc = vd
    alter vdiffclk dc = 0.15
    alter iprobe_q dc = 0
    alter iprobe_q_n dc = 0
    op
    if (v(q) gt v(q_n)) ne $in_d
      echo "Error: mcml_dlat_dc: Q did not follow D = $in_d while transparent at sheet $rsh"
    end
    let q_transparent_$in_d = v(q)
    let q_n_transparent_$in_d = v(q_n)
    let itail = -i(vcell) - @n.xcopy_sink.nsg13_lv_nmos[ids] - @n.xcopy_sink_n.nsg13_lv_nmos[ids]
    if $in_d eq 1
      let tail_$rsh = itail
    end

    * VSR of the OFF output from a second operating point with 1 uA drawn from it
    if $in_d eq 1
      set off = q
    else
      set off = q_n
    end
    let drop_off = v(vcell) - v($off)
    let v_off = v($off)
    alter iprobe_$off dc = 1u
    op
    alter iprobe_$off dc = 0
    let r_off = (v_off - v($off)) / 1u
    if r_off le 0
      echo "Error: mcml_dlat_dc: the OFF output $off did not fall under the 1 uA test current while transparent"
    end
    let vsr_state = 1 - drop_off / r_off / itail
    if vsr_transparent_$rsh eq -1 or vsr_state lt vsr_transparent_$rsh
      let vsr_transparent_$rsh = vsr_state
    end
  end

  * holding: a fresh operating point with CLK low may settle in either state, so CLK is swept down from high
  * and each point starts from the one before; the last point holds the level taken at the first
  foreach in_d 1 0
    let vd = 0.3 * $in_d - 0.15
    alter vdiffd dc = vd
    if $in_d eq 1
      set off = q
    else
      set off = q_n
    end
    dc vdiffclk 0.15 -0.15 -0.001
    let last = length(v(q)) - 1
    let taken = v(q)[0] - v(q_n)[0]
    let held = v(q)[last] - v(q_n)[last]
    if held / taken lt 0.5
      echo "Error: mcml_dlat_dc: the latch did not hold the level it took with D = $in_d at sheet $rsh"
    end
    let q_hold_$in_d = v(q)[last]
    let q_n_hold_$in_d = v(q_n)[last]

    let supply = -i(vcell) - @n.xcopy_sink.nsg13_lv_nmos[ids] - @n.xcopy_sink_n.nsg13_lv_nmos[ids]
    let itail = supply[last]
    let drop_off = v(vcell)[last] - v($off)[last]
    let v_off = v($off)[last]
    alter iprobe_$off dc = 1u
    dc vdiffclk 0.15 -0.15 -0.001
    alter iprobe_$off dc = 0
    let taken = v(q)[0] - v(q_n)[0]
    let held = v(q)[last] - v(q_n)[last]
    if held / taken lt 0.5
      echo "Error: mcml_dlat_dc: the latch did not hold the level it took with D = $in_d and 1 uA drawn from $off at sheet $rsh"
    end
    let r_off = (v_off - v($off)[last]) / 1u
    if r_off le 0
      echo "Error: mcml_dlat_dc: the OFF output $off did not fall under the 1 uA test current while holding"
    end
    let vsr_state = 1 - drop_off / r_off / itail
    if vsr_hold_$rsh eq -1 or vsr_state lt vsr_hold_$rsh
      let vsr_hold_$rsh = vsr_state
    end
  end

  * single-ended swing of each output, transparent and holding
  let sw = q_transparent_1 - q_transparent_0
  if abs(q_n_transparent_0 - q_n_transparent_1 - 0.3) gt abs(sw - 0.3)
    let sw = q_n_transparent_0 - q_n_transparent_1
  end
  let swing_transparent_$rsh = sw
  let sw = q_hold_1 - q_hold_0
  if abs(q_n_hold_0 - q_n_hold_1 - 0.3) gt abs(sw - 0.3)
    let sw = q_n_hold_0 - q_n_hold_1
  end
  let swing_hold_$rsh = sw

  * gain from D at balance, transparent
  alter vdiffclk dc = 0.15
  dc vdiffd -0.15 0.15 0.001
  let gain = abs(deriv(v(q) - v(q_n)) / deriv(v(d) - v(d_n)))
  let gain_d = -1
  meas dc gain_d find gain at=0
  let av_$rsh = gain_d

  * headroom over the plane of D and CLK, at the nominal swing and at 0.33 V, the top of the swing row, each with
  * its high level at VDD. CLK steps from high to low inside each level of D, so that every point starts from the
  * one before and the latch holds what it took. D takes 75 steps, an odd count, because with D at its crossing
  * the latch would take no level and the held state would be either.
  foreach swing 030 033
    let half = $swing / 200
    let low_level = -half
    let step_down = -half / 30
    let step_d = half / 37.5
    alter vcm dc = vdd_level - half

    * a failed sweep leaves an earlier plot current, so the plane is known by its points and its corners
    let points = 0
    let corners = 1
    dc vdiffclk $&half $&low_level $&step_down vdiffd $&low_level $&half $&step_d
    let points = length(v(q))
    let corners = abs(vecmin(v(d) - v(d_n)) + 2 * half) + abs(vecmax(v(d) - v(d_n)) - 2 * half) + abs(vecmin(v(clk) - v(clk_n)) + 2 * half) + abs(vecmax(v(clk) - v(clk_n)) - 2 * half)
    if points ne 61 * 76 or corners gt 1e-6
      echo "Error: mcml_dlat_dc: the plane of swing $swing did not give its 4636 points at sheet $rsh"
    else
      let column = 0
      while column lt 76
        let first = column * 61
        let last = first + 60
        let taken = v(q)[first] - v(q_n)[first]
        let held = v(q)[last] - v(q_n)[last]
        if held / taken lt 0.5
          let vd = v(d)[first] - v(d_n)[first]
          echo "Error: mcml_dlat_dc: the latch did not hold the level it took with D - D_N = $&vd V on the plane of swing $swing at sheet $rsh"
        end
        let column = column + 1
      end

      let head = 0
      let head = @n.xcopy_tail.nsg13_lv_nmos[vds] - @n.xcopy_tail.nsg13_lv_nmos[vdss]
      if length(head) ne 61 * 76
        echo "Error: mcml_dlat_dc: the copies' operating points were not saved over the plane of swing $swing"
      else
        let least = vecmin(head)
        if least lt head_tail_$rsh
          let head_tail_$rsh = least
        end
        if least lt head_plane_$swing
          let head_plane_$swing = least
        end
      end

      let head = 0
      let on_clk = @n.xcopy_clk.nsg13_lv_nmos[ids] ge @n.xcopy_clk_n.nsg13_lv_nmos[ids]
      let head = on_clk * (@n.xcopy_clk.nsg13_lv_nmos[vds] - @n.xcopy_clk.nsg13_lv_nmos[vdss]) + (1 - on_clk) * (@n.xcopy_clk_n.nsg13_lv_nmos[vds] - @n.xcopy_clk_n.nsg13_lv_nmos[vdss])
      if length(head) ne 61 * 76
        echo "Error: mcml_dlat_dc: the copies' operating points were not saved over the plane of swing $swing"
      else
        let least = vecmin(head)
        if least lt head_clock_$rsh
          let head_clock_$rsh = least
        end
        if least lt head_plane_$swing
          let head_plane_$swing = least
        end
      end
    end
  end
end

foreach value av_260 av_234 av_286 vsr_transparent_260 vsr_transparent_234 vsr_transparent_286 vsr_hold_260 vsr_hold_234 vsr_hold_286 swing_transparent_260 swing_transparent_234 swing_transparent_286 swing_hold_260 swing_hold_234 swing_hold_286 tail_260
  if $value lt 0
    echo "Error: mcml_dlat_dc: $value was not taken"
  end
end
foreach value head_tail_260 head_tail_234 head_tail_286 head_clock_260 head_clock_234 head_clock_286 head_plane_030 head_plane_033
  if $value ge 1e3
    echo "Error: mcml_dlat_dc: $value was not taken"
  end
end

* per sheet, the worse mode and device
foreach rsh 260 234 286
  let swing_$rsh = swing_transparent_$rsh
  if abs(swing_hold_$rsh - 0.3) gt abs(swing_$rsh - 0.3)
    let swing_$rsh = swing_hold_$rsh
  end
  let vsr_$rsh = vsr_transparent_$rsh
  if vsr_hold_$rsh lt vsr_$rsh
    let vsr_$rsh = vsr_hold_$rsh
  end
  let head_$rsh = head_tail_$rsh
  if head_clock_$rsh lt head_$rsh
    let head_$rsh = head_clock_$rsh
  end
end

* worst of the three sheets
let av = av_260
let vsr = vsr_260
let vsr_transparent = vsr_transparent_260
let vsr_hold = vsr_hold_260
let swing_v = swing_260
let swing_transparent_v = swing_transparent_260
let swing_hold_v = swing_hold_260
let headroom_v = head_260
let headroom_tail_v = head_tail_260
let headroom_clock_v = head_clock_260
foreach rsh 234 286
  if av_$rsh lt av
    let av = av_$rsh
  end
  if vsr_$rsh lt vsr
    let vsr = vsr_$rsh
  end
  if vsr_transparent_$rsh lt vsr_transparent
    let vsr_transparent = vsr_transparent_$rsh
  end
  if vsr_hold_$rsh lt vsr_hold
    let vsr_hold = vsr_hold_$rsh
  end
  if abs(swing_$rsh - 0.3) gt abs(swing_v - 0.3)
    let swing_v = swing_$rsh
  end
  if abs(swing_transparent_$rsh - 0.3) gt abs(swing_transparent_v - 0.3)
    let swing_transparent_v = swing_transparent_$rsh
  end
  if abs(swing_hold_$rsh - 0.3) gt abs(swing_hold_v - 0.3)
    let swing_hold_v = swing_hold_$rsh
  end
  if head_$rsh lt headroom_v
    let headroom_v = head_$rsh
  end
  if head_tail_$rsh lt headroom_tail_v
    let headroom_tail_v = head_tail_$rsh
  end
  if head_clock_$rsh lt headroom_clock_v
    let headroom_clock_v = head_clock_$rsh
  end
end

let av_typ = av_260
let av_bcs = av_234
let av_wcs = av_286
let swing_typ_v = swing_260
let swing_bcs_v = swing_234
let swing_wcs_v = swing_286
let vsr_typ = vsr_260
let vsr_bcs = vsr_234
let vsr_wcs = vsr_286
let headroom_typ_v = head_260
let headroom_bcs_v = head_234
let headroom_wcs_v = head_286
let tail_ua = tail_260 * 1e6
let headroom_030_v = head_plane_030
let headroom_033_v = head_plane_033
print av vsr swing_v headroom_v
print av_typ av_bcs av_wcs swing_typ_v swing_bcs_v swing_wcs_v
print vsr_typ vsr_bcs vsr_wcs vsr_transparent vsr_hold swing_transparent_v swing_hold_v
print headroom_typ_v headroom_bcs_v headroom_wcs_v headroom_tail_v headroom_clock_v tail_ua
print headroom_030_v headroom_033_v
.endc
