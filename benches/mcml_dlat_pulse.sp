MCML_DLAT pulse: the closed latch, D turned over, then CLK high for a width, with Q and Q_N on one MCML_INV; the delay of Q and Q_N from CLK against a pulse 2 ns longer than the Liberty's

* table_rise, table_fall, long_rise, long_fall, short_rise and short_fall, widths between the 50% points of CLK's
* edges, come from the runner (goguard.characterise.mcml.constraint_bench): the Liberty's least high pulse of CLK,
* plus 5% and less 30%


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

* rising = 1: D rises while the latch is closed, else falls; run 0: CLK high for the Liberty's pulse and 2 ns,
* 1: for the long width, 2: for the short width
.param rising = 1
.param run = 0
* complementary straight ramps from vdd - 0.3 V to vdd, 0.2 ns from 20% to 80%
.param ramp = {0.2n / 0.6}
.param t_close = 1n
.param t_turn = 2.5n
.param t_p = 4.5n
.param width = {run == 0 ? (rising ? table_rise : table_fall) + 2n : run == 2 ? (rising ? short_rise : short_fall) : (rising ? long_rise : long_fall)}
.param d_from = {vdd - 0.3 * rising}
.param d_to = {vdd - 0.3 * (1 - rising)}
vd d 0 pwl(0 {d_from} {t_turn - ramp / 2} {d_from} {t_turn + ramp / 2} {d_to})
vd_n d_n 0 pwl(0 {2 * vdd - 0.3 - d_from} {t_turn - ramp / 2} {2 * vdd - 0.3 - d_from} {t_turn + ramp / 2} {2 * vdd - 0.3 - d_to})
vclk clk 0 pwl(0 {vdd} {t_close - ramp / 2} {vdd} {t_close + ramp / 2} {vdd - 0.3} {t_p - ramp / 2} {vdd - 0.3} {t_p + ramp / 2} {vdd}
+ {t_p + width - ramp / 2} {vdd} {t_p + width + ramp / 2} {vdd - 0.3})
vclk_n clk_n 0 pwl(0 {vdd - 0.3} {t_close - ramp / 2} {vdd - 0.3} {t_close + ramp / 2} {vdd} {t_p - ramp / 2} {vdd} {t_p + ramp / 2} {vdd - 0.3}
+ {t_p + width - ramp / 2} {vdd - 0.3} {t_p + width + ramp / 2} {vdd})

* latch and its load, one MCML_INV with 40 fF on each output
vcell vcell 0 {vdd}
xdut d d_n clk clk_n q q_n vbn vbp2 vcell 0 MCML_DLAT
xload q q_n y y_n vbn vbp vcell 0 MCML_INV
cy y 0 40f
cy_n y_n 0 40f

.option klu method=gear reltol=1e-4 abstol=1e-12 rshunt=1e12

.control
* figures by rising and run: level_OUT_R_N at the end, delay_OUT_R_N from CLK's rising 50% point (t_p) to the output's
* last crossing of the midpoint between its levels before CLK rises and at the end, 0 where it ends where it began
foreach rising 1 0
  foreach run 0 1 2
    alterparam rising = $rising
    alterparam run = $run
    reset
    tran 5p 16n 0 20p
    foreach out q q_n
      meas tran from_$out find v($out) at=4.3e-9
      meas tran to_$out find v($out) at=16e-9
      let mid = (from_$out + to_$out) / 2
      let delay_{$out}_{$rising}_{$run} = 0
      if abs(to_$out - from_$out) gt 0.1
        meas tran cross_$out when v($out)=$&mid cross=last
        let delay_{$out}_{$rising}_{$run} = cross_$out - 4.5e-9
      end
      let level_{$out}_{$rising}_{$run} = to_$out
      print level_{$out}_{$rising}_{$run}
      print delay_{$out}_{$rising}_{$run}
    end
    destroy all
  end
end
quit
.endc
.end
