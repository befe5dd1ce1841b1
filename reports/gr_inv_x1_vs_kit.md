# GR_INV_X1 against sg13g2_inv_1

GR_INV_X1 is the ringed inverter of goguard, and sg13g2_inv_1 is the smallest inverter of the kit's sg13g2_stdcell library. Both are simulated on the netlists that signoff extracts from their layouts, with the characteriser's own decks, runs and measures, at the same input slew and the same loads.

## Run

The figures on this page come from `python -m goguard.study.kit_compare --out reports/gr_inv_x1_vs_kit.md`, run on 2026-12-21 03:37 UTC in 2.1 s with 2 ngspice jobs of one thread each. It read `build/extracted/GR_INV_X1.spice` and `build/extracted/sg13g2_inv_1.spice`, which `signoff extract signoff/goguard.toml` and `signoff extract signoff/goguard.toml sg13g2_inv_1` write. The corner is typ_1p20V_25C, at 1.2 V and 25 °C with the tt models. The input slew is 0.0966 ns and the loads are 0.001, 0.0234 and 0.108 pF, all points of the index of the kit's delay tables. The energy check passes for both cells. Of the 9 figures set against the kit's Liberty, 8 are within their limits, and the fall delay at 0.0234 pF is not.

## Results

Delays run from 50 % of the input to 50 % of the output, and slews from 20 % to 80 % of the output. Energy is the characteriser's internal energy, the charge the supply gives during an edge times VDD, less the standing current and, on a rising output, less the load's own C VDD². Leakage is the supply current times VDD in each input state. Input capacitance is the charge that the source of A gives during an edge at the smallest load, over VDD. It is the same for a rising and a falling input, since the charge runs between the same two settled states. The ratio is GR_INV_X1 over sg13g2_inv_1. Areas are from the LEF views, `lef/GR_INV_X1.lef` and `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef`.

| figure | GR_INV_X1 | sg13g2_inv_1 | ratio |
|---|---|---|---|
| area (um²) | 9.677 | 5.443 | 1.78 |
| rise delay at 0.001 pF (ps) | 43.48 | 39.74 | 1.09 |
| rise delay at 0.0234 pF (ps) | 121 | 115.5 | 1.05 |
| rise delay at 0.108 pF (ps) | 367.5 | 348.9 | 1.05 |
| fall delay at 0.001 pF (ps) | 40.96 | 38.93 | 1.05 |
| fall delay at 0.0234 pF (ps) | 104 | 102.9 | 1.01 |
| fall delay at 0.108 pF (ps) | 289.7 | 288.5 | 1 |
| rise output slew at 0.001 pF (ps) | 30.61 | 29.18 | 1.05 |
| rise output slew at 0.0234 pF (ps) | 108.5 | 102.3 | 1.06 |
| rise output slew at 0.108 pF (ps) | 464.4 | 439.1 | 1.06 |
| fall output slew at 0.001 pF (ps) | 25.72 | 25.16 | 1.02 |
| fall output slew at 0.0234 pF (ps) | 77.61 | 77.11 | 1.01 |
| fall output slew at 0.108 pF (ps) | 327.1 | 326.3 | 1 |
| energy, rise plus fall, at 0.001 pF (fJ) | 3.534 | 3.171 | 1.11 |
| energy, rise plus fall, at 0.0234 pF (fJ) | 3.987 | 3.494 | 1.14 |
| energy, rise plus fall, at 0.108 pF (fJ) | 4.413 | 3.847 | 1.15 |
| leakage with !A (pW) | 36.4 | 37.48 | 0.971 |
| leakage with A (pW) | 51.71 | 54.03 | 0.957 |
| input capacitance of A (fF) | 3.539 | 3.094 | 1.14 |

## Energy against a hand calculation

The hand calculation takes the capacitance on Y of `build/extracted/GR_INV_X1.spice` and charges it from the supply once per rise and fall pair, so E = C VDD². The wiring is the extraction's Cw capacitors on Y. The drain junction of each device has JUNCAP2's bottom, isolation edge and gate edge parts, from ad and pd, with the gate edge taken as the effective width W − 2 wot and the isolation edge as pd less that width, as swjuncap = 3 sets them. Each part's charge over a reverse bias from 0 V to VDD is C0 Vbi / (1 − P) ((1 + VDD / Vbi)^(1 − P) − 1), and the table lists that charge over VDD. The parameters cjorbot, cjorsti, cjorgat, vbirbot, vbirsti, vbirgat, pbot, psti and pgat of the models sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp are read from `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib`, with the factors of section mos_tt of `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib`. The gate-drain overlap is ε0 epsroxo (W − 2 wot + dwq) lov / toxovo, with lov at pre_layout = 0 as the extracted instances set it, and the outer fringe is cfrw (W + dwq) / 1 um.

The Y to A wiring, the overlap and the fringe lie between the input and the output, which move in opposite directions, so each takes a swing of 2 VDD and counts twice. The check is made at the smallest slew of the kit's index, 0.0186 ns, and the smallest load, 0.001 pF, where the input edge is the fastest against the output's. Counting twice is exact only for a step at the input. During a ramp, the device that still holds the output passes part of the coupled charge to its own rail instead of the supply, which lowers the simulated figure, while short-circuit current and the channel charge of the switching devices raise it. The difference between the figures holds these. The simulated figure is the characteriser's rise energy plus fall energy at that point, and the check passes when the two agree within a factor of 1.5.

| part on Y | C (fF) | counted | counted C (fF) |
|---|---|---|---|
| Cw2, Y to A | 0.2703 | 2 | 0.5406 |
| Cw4, Y to VDD | 0.1928 | 1 | 0.1928 |
| Cw5, Y to VSS | 0.2803 | 1 | 0.2803 |
| X0 sg13_lv_nmos junction, bottom | 0.2059 | 1 | 0.2059 |
| X0 sg13_lv_nmos junction, isolation edge | 0.03069 | 1 | 0.03069 |
| X0 sg13_lv_nmos junction, gate edge | 0.01993 | 1 | 0.01993 |
| X0 sg13_lv_nmos gate-drain overlap | 0.2361 | 2 | 0.4722 |
| X0 sg13_lv_nmos outer fringe | 0.146 | 2 | 0.292 |
| X1 sg13_lv_pmos junction, bottom | 0.2568 | 1 | 0.2568 |
| X1 sg13_lv_pmos junction, isolation edge | 0.0525 | 1 | 0.0525 |
| X1 sg13_lv_pmos junction, gate edge | 0.02284 | 1 | 0.02284 |
| X1 sg13_lv_pmos gate-drain overlap | 0.3004 | 2 | 0.6008 |
| X1 sg13_lv_pmos outer fringe | 0.1075 | 2 | 0.215 |
| total |  |  | 3.182 |

At VDD = 1.2 V the hand figure of GR_INV_X1 is 4.583 fJ and the simulated one 3.684 fJ, a ratio of 0.804. The simulated figure is the lower, so at this point the charge passed to the rails outweighs the short-circuit energy and the channel charge. The kit cell goes through the same calculation on its own netlist.

| cell | simulated (fJ) | hand calculation (fJ) | ratio | difference (fJ) | verdict |
|---|---|---|---|---|---|
| GR_INV_X1 | 3.684 | 4.583 | 0.804 | -0.899 | pass |
| sg13g2_inv_1 | 3.217 | 3.989 | 0.806 | -0.772 | pass |

## Kit cell against the kit's Liberty

The kit cell's measured delays and input capacitance are set against `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib` at the same slew and loads. They are points of its index, so no table is interpolated. Delays must agree within 10 %. Input capacitance must agree within 15 %, since the Liberty's own rise_capacitance_range and fall_capacitance_range reach about 12 % to either side of the listed value, and the measure here is one slew and one load of that range. The deviation is the measured figure over the listed one, less one.

| figure | measured | Liberty | deviation | limit | verdict |
|---|---|---|---|---|---|
| rise delay at 0.001 pF (ps) | 39.74 | 39.83 | -0.2 % | 10 % | pass |
| rise delay at 0.0234 pF (ps) | 115.5 | 127.4 | -9.3 % | 10 % | pass |
| rise delay at 0.108 pF (ps) | 348.9 | 363.4 | -4.0 % | 10 % | pass |
| fall delay at 0.001 pF (ps) | 38.93 | 39.68 | -1.9 % | 10 % | pass |
| fall delay at 0.0234 pF (ps) | 102.9 | 117.9 | -12.6 % | 10 % | FAIL |
| fall delay at 0.108 pF (ps) | 288.5 | 309 | -6.6 % | 10 % | pass |
| rise capacitance (fF) | 3.094 | 2.919 | +6.0 % | 15 % | pass |
| fall capacitance (fF) | 3.094 | 2.816 | +9.9 % | 15 % | pass |
| capacitance (fF) | 3.094 | 2.867 | +7.9 % | 15 % | pass |

## Limits

The kit's Liberty does not record the netlist or the input waveform it was made with, so the check against it tests this method and the Magic extraction together. The characteriser drives a straight ramp, and the measured delays fall furthest below the Liberty where the input ramp and the output edge take about the same time, which is where the shape of the input waveform matters most. Magic's extraction gives lumped capacitances and no wire resistance. The hand calculation takes the junction parameters at their reference temperature, trj, and the overlap at its oxide value, although PSP lowers it when the overlap region depletes. Input capacitance is the charge between two settled states, so it holds the coupling to Y in full. The comparison covers one corner, one slew and three loads, and leakage is the VDD current alone.
