MCML_BIAS dc: tail current and swing of the replica and of four MCML_INV at each rppd sheet extreme, IREF from a PMOS mirror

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

.control
* -1 marks a figure not taken yet
let tail_260 = -1
let tail_234 = -1
let tail_286 = -1
let swing_260 = -1
let swing_234 = -1
let swing_286 = -1
let replica_260 = -1
let fixed_260 = -1
let fixed_234 = -1
let fixed_286 = -1
let sw = 0
let tail_error_pct = -1
let swing_error_pct = -1
let error = 0
let worst = 0

* sheet resistances of res_typ, res_bcs and res_wcs in cornerRES.lib
foreach rsh 260 234 286
  alterparam rsh_rppd = $rsh
  reset
  op

  * tail current against 5 x IREF
  let worst = 0
  foreach cell 1 2 3 4
    let error = abs(-i(vcell$cell) / (5 * 10u) - 1) * 100
    if error gt worst
      let worst = error
    end
  end
  let tail_$rsh = worst

  * swing against 0.30 V, replica and cells
  let worst = abs((v(vbias) - v(xbias.rep)) / 0.3 - 1) * 100
  let replica_$rsh = v(vbias) - v(xbias.rep)
  foreach cell 1 2 3 4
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

* swing with a fixed 10 uA ISW, farthest from 0.30 V over the four cells; reset drops every alter, so the sources are set after it
foreach rsh 260 234 286
  alterparam rsh_rppd = $rsh
  reset
  alter vswref dc = 0
  alter iswfixed dc = 10u
  op
  let worst = 0.3
  foreach cell 1 2 3 4
    let sw = abs(v(y$cell) - v(y_n$cell))
    if abs(sw - 0.3) gt abs(worst - 0.3)
      let worst = sw
    end
  end
  let fixed_$rsh = worst
end

foreach value tail_260 tail_234 tail_286 swing_260 swing_234 swing_286 replica_260 fixed_260 fixed_234 fixed_286
  if $value lt 0
    echo "Error: $value was not taken"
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
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let iref_headroom_v = v(vbias) - v(iref)
let iref_ua = i(virefprobe) * 1e6
let bias_supply_ua = (-i(vbias) + i(virefprobe)) * 1e6
let swing_fixed_isw_typ_v = fixed_260
let swing_fixed_isw_bcs_v = fixed_234
let swing_fixed_isw_wcs_v = fixed_286
print tail_error_pct swing_error_pct swing_error_typ_pct swing_error_bcs_pct swing_error_wcs_pct
print replica_swing_v vbn_v vbp_v iref_headroom_v iref_ua bias_supply_ua
print swing_fixed_isw_typ_v swing_fixed_isw_bcs_v swing_fixed_isw_wcs_v
.endc
