MCML_DLAT setup: D, then the falling CLK a gap later, with Q and Q_N on one MCML_INV; the delay of Q and Q_N from D against the open latch's

* gap_rise and gap_fall, the gaps between the 50% points of D and CLK, come from the runner
* (goguard.characterise.mcml.setup_bench), which reads them from the Liberty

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

* rising = 1: D rises, else falls; closes = 1: CLK falls after the gap, else the latch stays open
.param rising = 1
.param closes = 0
* complementary straight ramps from vdd - 0.3 V to vdd, 0.2 ns from 20% to 80%
.param ramp = {0.2n / 0.6}
.param t_d = 2n
.param gap = {rising * gap_rise + (1 - rising) * gap_fall}
.param t_c = {t_d + gap}
.param d_from = {vdd - 0.3 * rising}
.param d_to = {vdd - 0.3 * (1 - rising)}
.param clk_to = {vdd - 0.3 * closes}
vd d 0 pwl(0 {d_from} {t_d - ramp / 2} {d_from} {t_d + ramp / 2} {d_to})
vd_n d_n 0 pwl(0 {2 * vdd - 0.3 - d_from} {t_d - ramp / 2} {2 * vdd - 0.3 - d_from} {t_d + ramp / 2} {2 * vdd - 0.3 - d_to})
vclk clk 0 pwl(0 {vdd} {t_c - ramp / 2} {vdd} {t_c + ramp / 2} {clk_to})
vclk_n clk_n 0 pwl(0 {vdd - 0.3} {t_c - ramp / 2} {vdd - 0.3} {t_c + ramp / 2} {2 * vdd - 0.3 - clk_to})

* latch and its load on their own supply
vcell vcell 0 {vdd}
xdut d d_n clk clk_n q q_n vbn vbp2 vcell 0 MCML_DLAT
xload q q_n y y_n vbn vbp vcell 0 MCML_INV

.option klu method=gear reltol=1e-4 abstol=1e-12 rshunt=1e12

.control
* figures by rising and closes: level_OUT_R_C at the end, delay_OUT_R_C from D's 50% point to the output's last
* crossing of the midpoint between its levels before D moves and at the end; D's 50% point is t_d
foreach rising 1 0
  foreach closes 0 1
    alterparam rising = $rising
    alterparam closes = $closes
    reset
    tran 5p 12n 0 20p
    foreach out q q_n
      meas tran from_$out find v($out) at=1.8e-9
      meas tran to_$out find v($out) at=12e-9
      let mid = (from_$out + to_$out) / 2
      meas tran cross_$out when v($out)=$&mid cross=last
      let level_{$out}_{$rising}_{$closes} = to_$out
      let delay_{$out}_{$rising}_{$closes} = cross_$out - 2e-9
      print level_{$out}_{$rising}_{$closes}
      print delay_{$out}_{$rising}_{$closes}
    end
    destroy all
  end
end
quit
.endc
.end
