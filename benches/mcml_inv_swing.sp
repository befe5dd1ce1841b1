MCML_INV dc swing at each rppd sheet, the figure of the mismatch row without the gain, VSR and offset runs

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

* cell under test on its own supply, as in mcml_inv_dc
vcell vcell 0 {vdd}
vcm cm 0 {vdd - 0.15}
vdiff half 0 0.15
ea a cm half 0 1
ean a_n cm cm a 1
xdut a a_n y y_n vbn vbp vcell 0 MCML_INV

.control
* -1 marks a figure not taken yet
let swing_260 = -1
let swing_234 = -1
let swing_286 = -1
let y_high = 0
let yn_high = 0
let swing_y = 0
let swing_yn = 0
let sw = 0

* sheet resistances of res_typ, res_bcs and res_wcs in cornerRES.lib
foreach rsh 260 234 286
  alterparam rsh_rppd = $rsh
  reset

  * A high, then A low
  alter vdiff dc = 0.15
  op
  let y_high = v(y)
  let yn_high = v(y_n)
  alter vdiff dc = -0.15
  op
  let swing_y = v(y) - y_high
  let swing_yn = yn_high - v(y_n)
  let sw = swing_y
  if abs(swing_yn - 0.3) gt abs(sw - 0.3)
    let sw = swing_yn
  end
  let swing_$rsh = sw
end

* farthest from 0.30 V of the three sheets
let swing_v = swing_260
foreach rsh 234 286
  if abs(swing_$rsh - 0.3) gt abs(swing_v - 0.3)
    let swing_v = swing_$rsh
  end
end
foreach value swing_260 swing_234 swing_286
  if $value lt 0
    echo "Error: mcml_inv_swing: $value was not taken"
  end
end

let swing_typ_v = swing_260
let swing_bcs_v = swing_234
let swing_wcs_v = swing_286
print swing_v swing_typ_v swing_bcs_v swing_wcs_v
.endc
