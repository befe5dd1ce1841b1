MCML_BIAS dc: tail current and swing of both replicas, four MCML_INV and the two-level cells at each rppd sheet extreme, IREF from a PMOS mirror

* IREF from a PMOS mirror on its own supply, so the tail figures include the source's own error
vbias vbias 0 {vdd}
vsource vsource 0 {vdd}
isetref irefgate 0 10u
xirefdiode irefgate irefgate vsource vsource sg13_lv_pmos w=8u l=1u ng=4 m=1
xirefout irefout irefgate vsource vsource sg13_lv_pmos w=8u l=1u ng=4 m=1
virefprobe irefout iref 0

* ISW is 0.30 V over an rppd of the swing resistor's size, so the sheet spread cancels; iswfixed gives the fixed 10 uA of the extra swing figures
vswref swref 0 0.3
xswres1 swref swsense_1 0 rppd w=0.5u l=19.48u b=0 m=1
xswres2 swsense_1 swsense_2 0 rppd w=0.5u l=19.48u b=0 m=1
xswres3 swsense_2 swsense 0 rppd w=0.5u l=19.48u b=0 m=1
vswsense swsense 0 0
fisw isw 0 vswsense 1
iswfixed isw 0 0
xbias iref isw vbn vbp vbp2 vbias 0 MCML_BIAS

* four cells, each on its own supply, in both input states
vhigh high 0 {vdd}
vlow low 0 {vdd - 0.3}
vcell1 vcell1 0 {vdd}
vcell2 vcell2 0 {vdd}
vcell3 vcell3 0 {vdd}
vcell4 vcell4 0 {vdd}
x1 high low y1 y_n1 vbn vbp vcell1 0 MCML_INV
x2 low high y2 y_n2 vbn vbp vcell2 0 MCML_INV
x3 high low y3 y_n3 vbn vbp vcell3 0 MCML_INV
x4 low high y4 y_n4 vbn vbp vcell4 0 MCML_INV

* two-level cells on VBP2, each on its own supply: MCML_AND2 with A and B high, so that both levels conduct,
* and MCML_DLAT transparent with D high
vcell5 vcell5 0 {vdd}
vcell6 vcell6 0 {vdd}
x5 high low high low y5 y_n5 vbn vbp2 vcell5 0 MCML_AND2
x6 high low high low y6 y_n6 vbn vbp2 vcell6 0 MCML_DLAT

* the followers of a two-level cell draw from its supply too; copies of their sinks, driven from the cell's nets,
* give that current, since extraction renumbers the cell's own devices
ecopy_vbn copy_vbn 0 vbn 0 1
ecopy_bs5 copy_bs5 0 x5.bs 0 1
ecopy_bsn5 copy_bsn5 0 x5.bsn 0 1
ecopy_cs6 copy_cs6 0 x6.cs 0 1
ecopy_csn6 copy_csn6 0 x6.csn 0 1
xcopy_sink5 copy_bs5 copy_vbn 0 0 sg13_lv_nmos w=4.92u l=2u ng=1 m=1
xcopy_sink_n5 copy_bsn5 copy_vbn 0 0 sg13_lv_nmos w=4.92u l=2u ng=1 m=1
xcopy_sink6 copy_cs6 copy_vbn 0 0 sg13_lv_nmos w=4.92u l=2u ng=1 m=1
xcopy_sink_n6 copy_csn6 copy_vbn 0 0 sg13_lv_nmos w=4.92u l=2u ng=1 m=1

* a net missing from a cell would float and stop the operating point; through these it reads 0 V and is named
rnet_rep xbias.rep 0 1e12
rnet_rep2 xbias.rep2 0 1e12
rnet_bs5 x5.bs 0 1e12
rnet_bsn5 x5.bsn 0 1e12
rnet_cs6 x6.cs 0 1e12
rnet_csn6 x6.csn 0 1e12

.control
* -1 marks a figure not taken yet
let tail_260 = -1
let tail_234 = -1
let tail_286 = -1
let swing_260 = -1
let swing_234 = -1
let swing_286 = -1
let replica_260 = -1
let stacked_260 = -1
let fixed_260 = -1
let fixed_234 = -1
let fixed_286 = -1
let sw = 0
let tail_error_pct = -1
let swing_error_pct = -1
let error = 0
let worst = 0
let follower_1 = 0
let follower_2 = 0
let follower_3 = 0
let follower_4 = 0
let follower_5 = 0
let follower_6 = 0

* every probed net must be there
op
foreach net xbias.rep xbias.rep2 x5.bs x5.bsn x6.cs x6.csn
  if abs(v($net)) lt 1e-3
    echo "Error: mcml_bias_dc: net $net is missing"
  end
end

* sheet resistances of res_typ, res_bcs and res_wcs in cornerRES.lib
foreach rsh 260 234 286
  alterparam rsh_rppd = $rsh
  reset
  op

  * tail current against 5 x IREF; a two-level cell's supply also carries its followers' current
  let follower_5 = @n.xcopy_sink5.nsg13_lv_nmos[ids] + @n.xcopy_sink_n5.nsg13_lv_nmos[ids]
  let follower_6 = @n.xcopy_sink6.nsg13_lv_nmos[ids] + @n.xcopy_sink_n6.nsg13_lv_nmos[ids]
  let worst = 0
  foreach cell 1 2 3 4 5 6
    let error = abs((-i(vcell$cell) - follower_$cell) / (5 * 10u) - 1) * 100
    if error gt worst
      let worst = error
    end
  end
  let tail_$rsh = worst

  * swing against 0.30 V, both replicas and the cells
  let worst = abs((v(vbias) - v(xbias.rep)) / 0.3 - 1) * 100
  let replica_$rsh = v(vbias) - v(xbias.rep)
  let error = abs((v(vbias) - v(xbias.rep2)) / 0.3 - 1) * 100
  if error gt worst
    let worst = error
  end
  let stacked_$rsh = v(vbias) - v(xbias.rep2)
  foreach cell 1 2 3 4 5 6
    let error = abs(abs(v(y$cell) - v(y_n$cell)) / 0.3 - 1) * 100
    if error gt worst
      let worst = error
    end
  end
  let swing_$rsh = worst
end

* worst of the three sheets
let tail_error_pct = tail_260
let swing_error_pct = swing_260
foreach rsh 234 286
  if tail_$rsh gt tail_error_pct
    let tail_error_pct = tail_$rsh
  end
  if swing_$rsh gt swing_error_pct
    let swing_error_pct = swing_$rsh
  end
end

* swing with a fixed 10 uA ISW, farthest from 0.30 V over the cells; reset drops every alter, so the sources are set after it
foreach rsh 260 234 286
  alterparam rsh_rppd = $rsh
  reset
  alter vswref dc = 0
  alter iswfixed dc = 10u
  op
  let worst = 0.3
  foreach cell 1 2 3 4 5 6
    let sw = abs(v(y$cell) - v(y_n$cell))
    if abs(sw - 0.3) gt abs(worst - 0.3)
      let worst = sw
    end
  end
  let fixed_$rsh = worst
end

foreach value tail_260 tail_234 tail_286 swing_260 swing_234 swing_286 replica_260 stacked_260 fixed_260 fixed_234 fixed_286
  if $value lt 0
    echo "Error: mcml_bias_dc: $value was not taken"
  end
end

* operating point at the typical sheet
alterparam rsh_rppd = 260
reset
op
let swing_error_typ_pct = swing_260
let swing_error_bcs_pct = swing_234
let swing_error_wcs_pct = swing_286
let replica_swing_v = replica_260
let stacked_swing_v = stacked_260
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vbp2_v = v(vbp2)
let iref_headroom_v = v(vbias) - v(iref)
let iref_ua = i(virefprobe) * 1e6
let bias_supply_ua = (-i(vbias) + i(virefprobe)) * 1e6
let swing_fixed_isw_typ_v = fixed_260
let swing_fixed_isw_bcs_v = fixed_234
let swing_fixed_isw_wcs_v = fixed_286
print tail_error_pct swing_error_pct swing_error_typ_pct swing_error_bcs_pct swing_error_wcs_pct
print replica_swing_v stacked_swing_v vbn_v vbp_v vbp2_v iref_headroom_v iref_ua bias_supply_ua
print swing_fixed_isw_typ_v swing_fixed_isw_bcs_v swing_fixed_isw_wcs_v
.endc
