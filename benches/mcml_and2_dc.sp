MCML_AND2 dc: gain through each input, swing, VSR and the headroom of the tail and the lower pair over the plane of both inputs at each rppd sheet extreme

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
vdiffa half_a 0 0.15
ea a cm half_a 0 1
ean a_n cm cm a 1
vdiffb half_b 0 0.15
eb b cm half_b 0 1
ebn b_n cm cm b 1
iprobe_y y 0 0
iprobe_y_n y_n 0 0
xdut a a_n b b_n y y_n vbn vbp2 vcell 0 MCML_AND2

* copies of the tail, the lower pair and the followers' sinks, driven from the cell's nets; extraction renumbers
* the cell's own devices, so their saturation voltages and the sinks' current are read from these
ecopy_vbn copy_vbn 0 vbn 0 1
ecopy_tail copy_tail 0 xdut.tail 0 1
ecopy_bs copy_bs 0 xdut.bs 0 1
ecopy_bsn copy_bsn 0 xdut.bsn 0 1
ecopy_up copy_up 0 xdut.up 0 1
ecopy_y copy_y 0 y 0 1
xcopy_tail copy_tail copy_vbn 0 0 sg13_lv_nmos w=26.25u l=2u ng=5 m=1
xcopy_b copy_up copy_bs copy_tail 0 sg13_lv_nmos w=16u l=0.26u ng=8 m=1
xcopy_b_n copy_y copy_bsn copy_tail 0 sg13_lv_nmos w=16u l=0.26u ng=8 m=1
xcopy_sink copy_bs copy_vbn 0 0 sg13_lv_nmos w=4.92u l=2u ng=1 m=1
xcopy_sink_n copy_bsn copy_vbn 0 0 sg13_lv_nmos w=4.92u l=2u ng=1 m=1

* a net missing from the cell would float and stop the operating point; through these it reads 0 V and is named
rnet_tail xdut.tail 0 1e12
rnet_bs xdut.bs 0 1e12
rnet_bsn xdut.bsn 0 1e12
rnet_up xdut.up 0 1e12

.control
* -1 marks a figure not taken yet
let av_a_260 = -1
let av_a_234 = -1
let av_a_286 = -1
let av_b_260 = -1
let av_b_234 = -1
let av_b_286 = -1
let swing_260 = -1
let swing_234 = -1
let swing_286 = -1
let vsr_260 = -1
let vsr_234 = -1
let vsr_286 = -1
let tail_260 = -1
let av_260 = -1
let av_234 = -1
let av_286 = -1

* headroom may be negative, so its running least starts above any real value and is checked against that start
let head_tail_260 = 1e3
let head_tail_234 = 1e3
let head_tail_286 = 1e3
let head_pair_260 = 1e3
let head_pair_234 = 1e3
let head_pair_286 = 1e3
let head_260 = 1e3
let head_234 = 1e3
let head_286 = 1e3
let high_tail_260 = 1e3
let high_tail_234 = 1e3
let high_tail_286 = 1e3
let high_pair_260 = 1e3
let high_pair_234 = 1e3
let high_pair_286 = 1e3
let head_plane_030 = 1e3
let head_plane_033 = 1e3

let y_11 = 0
let y_10 = 0
let y_01 = 0
let y_00 = 0
let y_n_11 = 0
let y_n_10 = 0
let y_n_01 = 0
let y_n_00 = 0
let va = 0
let vb = 0
let expected = 0
let itail = 0
let drop_off = 0
let v_off = 0
let r_off = 0
let vsr_state = 0
let sw = 0
let least = 0
let on_b = 0
let head = 0
let gain = 0
let gain_a = -1
let gain_b = -1
let vdd_level = 0
let half = 0
let low_level = 0
let step = 0
let points = 0
let corners = 0

* every probed net of the cell must be there
op
let vdd_level = v(vcell)
foreach net tail bs bsn up
  if abs(v(xdut.$net)) lt 1e-3
    echo "Error: mcml_and2_dc: net xdut.$net is missing from MCML_AND2"
  end
end

* sheet resistances of res_typ, res_bcs and res_wcs in cornerRES.lib
foreach rsh 260 234 286
  alterparam rsh_rppd = $rsh
  reset

  * reset drops the save list, so the copies' operating points are saved again each time
  save all @n.xcopy_tail.nsg13_lv_nmos[vds] @n.xcopy_tail.nsg13_lv_nmos[vdss]
  save @n.xcopy_b.nsg13_lv_nmos[vds] @n.xcopy_b.nsg13_lv_nmos[vdss] @n.xcopy_b.nsg13_lv_nmos[ids]
  save @n.xcopy_b_n.nsg13_lv_nmos[vds] @n.xcopy_b_n.nsg13_lv_nmos[vdss] @n.xcopy_b_n.nsg13_lv_nmos[ids]
  save @n.xcopy_sink.nsg13_lv_nmos[ids] @n.xcopy_sink_n.nsg13_lv_nmos[ids]

  * static states; the OFF output is Y with A and B high and Y_N otherwise
  foreach in_a 1 0
    foreach in_b 1 0
      let va = 0.3 * $in_a - 0.15
      let vb = 0.3 * $in_b - 0.15
      alter vdiffa dc = va
      alter vdiffb dc = vb
      alter iprobe_y dc = 0
      alter iprobe_y_n dc = 0
      op
      let expected = $in_a * $in_b
      if (v(y) gt v(y_n)) ne expected
        echo "Error: mcml_and2_dc: Y is not A and B with A = $in_a, B = $in_b at sheet $rsh"
      end
      let y_$in_a$in_b = v(y)
      let y_n_$in_a$in_b = v(y_n)
      let itail = -i(vcell) - @n.xcopy_sink.nsg13_lv_nmos[ids] - @n.xcopy_sink_n.nsg13_lv_nmos[ids]

      if $in_a * $in_b eq 1
        let tail_$rsh = itail
        let on_b = @n.xcopy_b.nsg13_lv_nmos[ids] ge @n.xcopy_b_n.nsg13_lv_nmos[ids]
        let high_tail_$rsh = @n.xcopy_tail.nsg13_lv_nmos[vds] - @n.xcopy_tail.nsg13_lv_nmos[vdss]
        let high_pair_$rsh = on_b * (@n.xcopy_b.nsg13_lv_nmos[vds] - @n.xcopy_b.nsg13_lv_nmos[vdss]) + (1 - on_b) * (@n.xcopy_b_n.nsg13_lv_nmos[vds] - @n.xcopy_b_n.nsg13_lv_nmos[vdss])
      end

      * VSR of the OFF output from a second operating point with 1 uA drawn from it
      if expected eq 1
        set off = y
      else
        set off = y_n
      end
      let drop_off = v(vcell) - v($off)
      let v_off = v($off)
      alter iprobe_$off dc = 1u
      op
      alter iprobe_$off dc = 0
      let r_off = (v_off - v($off)) / 1u
      if r_off le 0
        echo "Error: mcml_and2_dc: the OFF output $off did not fall under the 1 uA test current"
      end
      let vsr_state = 1 - drop_off / r_off / itail
      if vsr_$rsh eq -1 or vsr_state lt vsr_$rsh
        let vsr_$rsh = vsr_state
      end
    end
  end

  * single-ended swing of each output against its one opposite state
  let sw = y_11 - y_10
  foreach state 10 01 00
    if abs(y_11 - y_$state - 0.3) gt abs(sw - 0.3)
      let sw = y_11 - y_$state
    end
    if abs(y_n_$state - y_n_11 - 0.3) gt abs(sw - 0.3)
      let sw = y_n_$state - y_n_11
    end
  end
  let swing_$rsh = sw

  * gain through A at balance, B high
  alter vdiffb dc = 0.15
  dc vdiffa -0.15 0.15 0.001
  let gain = abs(deriv(v(y) - v(y_n)) / deriv(v(a) - v(a_n)))
  let gain_a = -1
  meas dc gain_a find gain at=0
  let av_a_$rsh = gain_a

  * gain through B at balance, A high
  alter vdiffa dc = 0.15
  dc vdiffb -0.15 0.15 0.001
  let gain = abs(deriv(v(y) - v(y_n)) / deriv(v(b) - v(b_n)))
  let gain_b = -1
  meas dc gain_b find gain at=0
  let av_b_$rsh = gain_b

  * headroom over the plane of both inputs, at the nominal swing and at 0.33 V, the top of the swing row, each
  * with its high level at VDD. A takes 61 levels inside each of B's 61, so both crossings are points of the grid.
  foreach swing 030 033
    let half = $swing / 200
    let low_level = -half
    let step = half / 30
    alter vcm dc = vdd_level - half

    * a failed sweep leaves an earlier plot current, so the plane is known by its points and its corners
    let points = 0
    let corners = 1
    dc vdiffa $&low_level $&half $&step vdiffb $&low_level $&half $&step
    let points = length(v(y))
    let corners = abs(vecmin(v(a) - v(a_n)) + 2 * half) + abs(vecmax(v(a) - v(a_n)) - 2 * half) + abs(vecmin(v(b) - v(b_n)) + 2 * half) + abs(vecmax(v(b) - v(b_n)) - 2 * half)
    if points ne 61 * 61 or corners gt 1e-6
      echo "Error: mcml_and2_dc: the plane of swing $swing did not give its 3721 points at sheet $rsh"
    else
      let head = 0
      let head = @n.xcopy_tail.nsg13_lv_nmos[vds] - @n.xcopy_tail.nsg13_lv_nmos[vdss]
      if length(head) ne 61 * 61
        echo "Error: mcml_and2_dc: the copies' operating points were not saved over the plane of swing $swing"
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
      let on_b = @n.xcopy_b.nsg13_lv_nmos[ids] ge @n.xcopy_b_n.nsg13_lv_nmos[ids]
      let head = on_b * (@n.xcopy_b.nsg13_lv_nmos[vds] - @n.xcopy_b.nsg13_lv_nmos[vdss]) + (1 - on_b) * (@n.xcopy_b_n.nsg13_lv_nmos[vds] - @n.xcopy_b_n.nsg13_lv_nmos[vdss])
      if length(head) ne 61 * 61
        echo "Error: mcml_and2_dc: the copies' operating points were not saved over the plane of swing $swing"
      else
        let least = vecmin(head)
        if least lt head_pair_$rsh
          let head_pair_$rsh = least
        end
        if least lt head_plane_$swing
          let head_plane_$swing = least
        end
      end
    end
  end
end

foreach value av_a_260 av_a_234 av_a_286 av_b_260 av_b_234 av_b_286 vsr_260 vsr_234 vsr_286 swing_260 swing_234 swing_286 tail_260
  if $value lt 0
    echo "Error: mcml_and2_dc: $value was not taken"
  end
end
foreach value head_tail_260 head_tail_234 head_tail_286 head_pair_260 head_pair_234 head_pair_286 high_tail_260 high_pair_260 head_plane_030 head_plane_033
  if $value ge 1e3
    echo "Error: mcml_and2_dc: $value was not taken"
  end
end

* per sheet, the lesser input and device
foreach rsh 260 234 286
  let av_$rsh = av_a_$rsh
  if av_b_$rsh lt av_$rsh
    let av_$rsh = av_b_$rsh
  end
  let head_$rsh = head_tail_$rsh
  if head_pair_$rsh lt head_$rsh
    let head_$rsh = head_pair_$rsh
  end
end

* worst of the three sheets
let av = av_260
let av_a = av_a_260
let av_b = av_b_260
let vsr = vsr_260
let swing_v = swing_260
let headroom_v = head_260
let headroom_tail_v = head_tail_260
let headroom_pair_v = head_pair_260
foreach rsh 234 286
  if av_$rsh lt av
    let av = av_$rsh
  end
  if av_a_$rsh lt av_a
    let av_a = av_a_$rsh
  end
  if av_b_$rsh lt av_b
    let av_b = av_b_$rsh
  end
  if vsr_$rsh lt vsr
    let vsr = vsr_$rsh
  end
  if abs(swing_$rsh - 0.3) gt abs(swing_v - 0.3)
    let swing_v = swing_$rsh
  end
  if head_$rsh lt headroom_v
    let headroom_v = head_$rsh
  end
  if head_tail_$rsh lt headroom_tail_v
    let headroom_tail_v = head_tail_$rsh
  end
  if head_pair_$rsh lt headroom_pair_v
    let headroom_pair_v = head_pair_$rsh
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
let headroom_tail_high_v = high_tail_260
let headroom_pair_high_v = high_pair_260
let headroom_030_v = head_plane_030
let headroom_033_v = head_plane_033
print av vsr swing_v headroom_v
print av_typ av_bcs av_wcs av_a av_b
print swing_typ_v swing_bcs_v swing_wcs_v vsr_typ vsr_bcs vsr_wcs
print headroom_typ_v headroom_bcs_v headroom_wcs_v headroom_tail_v headroom_pair_v tail_ua
print headroom_030_v headroom_033_v headroom_tail_high_v headroom_pair_high_v
.endc
