MCML_INV dc: gain, swing and VSR at each rppd sheet extreme, swing with the tail offset by 5%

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

* cell under test on its own supply, VBN through an offset source
vcell vcell 0 {vdd}
vofs vbn_dut vbn 0
vcm cm 0 {vdd - 0.15}
vdiff half 0 0.15
ea a cm half 0 1
ean a_n cm cm a 1
iprobe y_n 0 0
xdut a a_n y y_n vbn_dut vbp vcell 0 MCML_INV

.control
* -1 marks a figure not taken yet
let av_260 = -1
let av_234 = -1
let av_286 = -1
let swing_260 = -1
let swing_234 = -1
let swing_286 = -1
let vsr_260 = -1
let vsr_234 = -1
let vsr_286 = -1
let offset_260 = -1
let offset_234 = -1
let offset_286 = -1
let tail_260 = -1
let itail = 0
let target = 0
let ofs_last = 0
let cur_last = 0
let ofs_next = 0
let ofs_new = 0
let cur = 0
let swing_y = 0
let swing_yn = 0
let sw = 0
let worst = 0
let y_high = 0
let yn_high = 0
let yn_probe = 0
let drop_off = 0
let r_off = 0

* sheet resistances of res_typ, res_bcs and res_wcs in cornerRES.lib
foreach rsh 260 234 286
  alterparam rsh_rppd = $rsh
  reset

  * gain at balance
  dc vdiff -0.15 0.15 0.001
  let gain = abs(deriv(v(y) - v(y_n)) / deriv(v(a) - v(a_n)))
  meas dc gain_balance find gain at=0
  let av_$rsh = gain_balance

  * A high: Y low, Y_N off
  alter vdiff dc = 0.15
  alter vofs dc = 0
  op
  let itail = -i(vcell)
  let y_high = v(y)
  let yn_high = v(y_n)
  let drop_off = v(vcell) - v(y_n)
  alter iprobe dc = 1u
  op
  let yn_probe = v(y_n)
  alter iprobe dc = 0
  let r_off = (yn_high - yn_probe) / 1u
  if r_off le 0
    echo "Error: the OFF output did not fall under the 1 uA test current"
  end
  let vsr_$rsh = 1 - drop_off / r_off / itail

  * A low
  alter vdiff dc = -0.15
  op
  let swing_y = v(y) - y_high
  let swing_yn = yn_high - v(y_n)
  let sw = swing_y
  if abs(swing_yn - 0.3) gt abs(sw - 0.3)
    let sw = swing_yn
  end
  let swing_$rsh = sw
  let tail_$rsh = itail

  * tail offset by +5% and -5%, found by secant steps on vofs
  let worst = 0.3
  foreach sign 1 -1
    let target = itail * (1 + 0.05 * $sign)
    let ofs_last = 0
    let cur_last = itail
    let ofs_next = 0.005 * $sign
    alter vdiff dc = 0.15
    repeat 8
      alter vofs dc = ofs_next
      op
      let cur = -i(vcell)
      if abs(cur - cur_last) gt 1e-12
        let ofs_new = ofs_next + (target - cur) * (ofs_next - ofs_last) / (cur - cur_last)
        let ofs_last = ofs_next
        let cur_last = cur
        let ofs_next = ofs_new
      end
    end
    alter vofs dc = ofs_next
    op
    if abs(-i(vcell) / target - 1) gt 1e-3
      echo "Error: the tail offset search missed its target current"
    end
    let y_high = v(y)
    let yn_high = v(y_n)
    alter vdiff dc = -0.15
    op
    let swing_y = v(y) - y_high
    let swing_yn = yn_high - v(y_n)
    if abs(swing_y - 0.3) gt abs(worst - 0.3)
      let worst = swing_y
    end
    if abs(swing_yn - 0.3) gt abs(worst - 0.3)
      let worst = swing_yn
    end
  end
  alter vofs dc = 0
  let offset_$rsh = worst
end

* worst of the three sheets
let av = av_260
let vsr = vsr_260
let swing_v = swing_260
let swing_offset_v = offset_260
foreach rsh 234 286
  if av_$rsh lt av
    let av = av_$rsh
  end
  if vsr_$rsh lt vsr
    let vsr = vsr_$rsh
  end
  if abs(swing_$rsh - 0.3) gt abs(swing_v - 0.3)
    let swing_v = swing_$rsh
  end
  if abs(offset_$rsh - 0.3) gt abs(swing_offset_v - 0.3)
    let swing_offset_v = offset_$rsh
  end
end
foreach value av_260 av_234 av_286 vsr_260 vsr_234 vsr_286 swing_260 swing_234 swing_286 offset_260 offset_234 offset_286
  if $value lt 0
    echo "Error: $value was not taken"
  end
end

let av_typ = av_260
let av_bcs = av_234
let av_wcs = av_286
let swing_typ_v = swing_260
let swing_bcs_v = swing_234
let swing_wcs_v = swing_286
let swing_offset_typ_v = offset_260
let swing_offset_bcs_v = offset_234
let swing_offset_wcs_v = offset_286
let tail_ua = tail_260 * 1e6
print av vsr swing_v swing_offset_v
print av_typ av_bcs av_wcs swing_typ_v swing_bcs_v swing_wcs_v
print swing_offset_typ_v swing_offset_bcs_v swing_offset_wcs_v tail_ua
.endc
