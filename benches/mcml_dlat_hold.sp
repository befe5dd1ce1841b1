MCML_DLAT hold: the falling CLK, then D turned a gap later, with Q and Q_N on one MCML_INV; how far each held output strays

* long_rise and long_fall, gaps between the 50% points of CLK and D, come from the runner
* (goguard.characterise.mcml.constraint_bench): the Liberty's hold of D plus 5%; late, the high end of the
* characteriser's hold search at the load, bounds the kick of a late D as the characteriser does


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

* the routed block's wiring on VBN and its other MCML cells, inputs held
cvbn vbn 0 50f
vheld_1 held_1 0 {vdd}
vheld_0 held_0 0 {vdd - 0.3}
xinv_1 held_1 held_0 inv_1_y inv_1_y_n vbn vbp vbias 0 MCML_INV
xinv_2 held_1 held_0 inv_2_y inv_2_y_n vbn vbp vbias 0 MCML_INV
xinv_3 held_1 held_0 inv_3_y inv_3_y_n vbn vbp vbias 0 MCML_INV
xand held_1 held_0 held_1 held_0 and_y and_y_n vbn vbp2 vbias 0 MCML_AND2

* rising = 1: D rises after the latch closes, else falls; run 0: D holds, 1: D turns at the long gap, 2: at the late one
.param rising = 1
.param run = 0
* complementary straight ramps from vdd - 0.3 V to vdd, 0.2 ns from 20% to 80%
.param ramp = {0.2n / 0.6}
.param t_c = 2n
.param gap = {run == 2 ? late : (rising ? long_rise : long_fall)}
.param t_d = {t_c + gap}
.param d_from = {vdd - 0.3 * rising}
.param d_to = {run == 0 ? d_from : vdd - 0.3 * (1 - rising)}
vd d 0 pwl(0 {d_from} {t_d - ramp / 2} {d_from} {t_d + ramp / 2} {d_to})
vd_n d_n 0 pwl(0 {2 * vdd - 0.3 - d_from} {t_d - ramp / 2} {2 * vdd - 0.3 - d_from} {t_d + ramp / 2} {2 * vdd - 0.3 - d_to})
vclk clk 0 pwl(0 {vdd} {t_c - ramp / 2} {vdd} {t_c + ramp / 2} {vdd - 0.3})
vclk_n clk_n 0 pwl(0 {vdd - 0.3} {t_c - ramp / 2} {vdd - 0.3} {t_c + ramp / 2} {vdd})

* latch and its load, one MCML_INV with 40 fF on each output
vcell vcell 0 {vdd}
xdut d d_n clk clk_n q q_n vbn vbp2 vcell 0 MCML_DLAT
xload q q_n y y_n vbn vbp vcell 0 MCML_INV
cy y 0 40f
cy_n y_n 0 40f

.option klu method=gear reltol=1e-4 abstol=1e-12 rshunt=1e12

.control
* figures by rising and run: start_OUT_R_N before CLK falls, least_OUT_R_N and most_OUT_R_N after it, and
* level_OUT_R_N at the end
foreach rising 1 0
  foreach run 0 1 2
    alterparam rising = $rising
    alterparam run = $run
    reset
    tran 5p 12n 0 20p
    foreach out q q_n
      meas tran start_{$out}_{$rising}_{$run} find v($out) at=1.8e-9
      meas tran least_{$out}_{$rising}_{$run} min v($out) from=1.8e-9 to=12e-9
      meas tran most_{$out}_{$rising}_{$run} max v($out) from=1.8e-9 to=12e-9
      meas tran level_{$out}_{$rising}_{$run} find v($out) at=12e-9
    end
    destroy all
  end
end
quit
.endc
.end
