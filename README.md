# goguard

goguard is a hardened cell library for IHP SG13G2, generated in Python. The GR cells are static CMOS row cells on a 5.04 um row with a ptap and ntap guard ring in every cell. The MCML cells are current-mode logic blocks with a replica bias, delivered as LEF blocks that the routed block places as macros. Every view is rebuilt from source and judged by the sign-off command `signoff`.

## Row template

Every row cell sits on site `GR_SITE` (0.48 by 5.04 um, symmetry Y), so rows flip and share rails. The numbers live in `goguard/template.py` and nowhere else. Rule values come from the c4m-pdk-ihpsg13g2 technology in PDKMaster where it has them (`goguard/tech.py`).

| item | value (um, y from the cell bottom) |
|---|---|
| row height | 5.04 (12 tracks of 0.42) |
| VSS and VDD rails | Metal1, 0.44 wide, centred on y = 0 and y = 5.04, one contact per site on each rail strip |
| ptap ring | Activ under pSD, 0.30 wide: a rail strip (y -0.15 to 0.15), an inner strip (y 1.98 to 2.28) and a bar on each side edge |
| ntap ring | Activ inside NWell, 0.30 wide: a rail strip (y 4.89 to 5.19), an inner strip (y 2.76 to 3.06) and a bar on each side edge |
| side bars | 0.30 wide, centred on the cell edge, so neighbours overlap into one bar and a lone cell still has a whole bar |
| pSD | 0.03 past the ring's Activ, so 0.18 past the cell edge at the bars; PMOS band y 3.20 to 4.86 |
| NWell | y 2.52 to 5.43, 0.39 past each side edge, so flipped rows merge |
| device regions | NMOS diffusion y 0.48 to 1.54, PMOS y 3.50 to 4.56, so 1.06 per finger at most |
| gate pads | NMOS y 1.61 to 1.91, PMOS y 3.13 to 3.43, between the diffusion and the inner strip |
| one-site cells | solid tap Activ and implant between rail strip and inner strip |
| pins | Metal1, covering a vertical track (x = 0.48 k) and a horizontal one (y = 0.42 k) |

Poly never crosses a ring strip. Each input has its own NMOS gate and PMOS gate, joined on Metal1 across the inner strips. The inner strips reach the rail contacts through the silicided side bars. Every cell ties its own wells through its ring, so no cell depends on a neighbour for well bias. GR_TAP is named to signoff as the tap and endcap cell, and the routed block uses it as fill until GR_FILL1 exists. n+ diffusion is Activ outside pSD, as in the kit's own cells, and no nSD is drawn.

## Cells

| cell | function | pins | sites | size (um) |
|---|---|---|---|---|
| GR_TAP | none (ring only, tap and endcap) | VDD, VSS | 1 | 0.48 by 5.04 |
| GR_INV_X1 | Y = !A | A, Y, VDD, VSS | 4 | 1.92 by 5.04 |
| GR_TIEHL | H = 1, L = 0 | H, L, VDD, VSS | 5 | 2.40 by 5.04 |
| MCML_INV | Y = !A, Y_N = A, differential | A, A_N, Y, Y_N, VBN, VBP, VDD, VSS | block | 21.60 by 20.16 |
| MCML_AND2 | Y = A & B, Y_N = !(A & B), differential | A, A_N, B, B_N, Y, Y_N, VBN, VBP2, VDD, VSS | block | 33.60 by 25.20 |
| MCML_DLAT | D-latch, transparent while CLK is high, Q and Q_N | D, D_N, CLK, CLK_N, Q, Q_N, VBN, VBP2, VDD, VSS | block | 33.60 by 25.20 |
| MCML_BIAS | replica bias, no logic | IREF, ISW, VBN, VBP, VBP2, VDD, VSS | block | 120.96 by 25.20 |

GR_INV_X1 has a 0.74 um NMOS and a 1.06 um PMOS at L = 0.13 um. GR_TIEHL drives H from a PMOS whose gate sits on a diode-connected NMOS, and L from an NMOS whose gate sits on a diode-connected PMOS, so no gate is tied straight to a rail. The schematics in `cells/` are written apart from the layout.

## MCML blocks

MCML_INV steers a tail of 5 x IREF (50 uA) between two loads, each an rppd resistor (four 0.5 by 16 um segments, two in parallel in series with two) in parallel with a PMOS whose gate is VBP. MCML_AND2 and MCML_DLAT stack two pairs on one tail. Their lower pair (B, or CLK) is fed through low-density NMOS source followers inside the cell (40 um wide, 10 uA each), which shift it down by 0.27 to 0.37 V so that the tail and the lower pair both stay in saturation, and their loads take VBP2. In MCML_DLAT the CLK pair steers the tail to the D pair while CLK is high and to a cross-coupled hold pair while it is low. MCML_BIAS mirrors IREF onto VBN and drives VBP from a replica half cell and VBP2 from a stacked replica, so that each replica's low output sits ISW x 30.1 kOhm (0.30 V) below VDD. The pairs and the loads are at L = 0.26 um, and the current mirrors at L = 2 um for matching. The design, the device sizes, the hand calculations and the bench results are in `doc/mcml.rst`. Every MCML cell is a LEF block (CLASS BLOCK, `row = false` in signoff) whose size is whole sites and rows. A ptap ring encloses the NMOS devices and an ntap ring in NWell the PMOS devices, each 0.36 um wide.

| pin | MCML_INV | MCML_AND2, MCML_DLAT | MCML_BIAS |
|---|---|---|---|
| signal | A and A_N on Metal3 at the left edge, Y and Y_N on Metal3 at the right edge | inputs on Metal3 at the left edge, Y and Y_N or Q and Q_N on Metal3 at the right edge | IREF and ISW on Metal3 from the left edge |
| bias | VBN and VBP, Metal3 stripes across the block | VBN and VBP2, Metal3 stripes across the block | VBN, VBP and VBP2, Metal3 stripes across the block |
| supply | VDD and VSS, Metal3 stripes across the block | VDD and VSS, Metal3 stripes across the block | VDD and VSS, Metal3 stripes across the block |

Metal1 and Metal2 are obstructed over the whole block. Bias never enters on a supply rail. The benches behind the specification's MCML rows are in `benches/` and run inside `signoff run`, on the extracted netlists, at both corners. Two bias sources are part of the specification of MCML_BIAS. ISW must be a reference voltage of 0.30 V over an on-die rppd of the swing resistor's segments (three of 0.5 by 19.48 um), mirrored into the pin, so that the sheet spread cancels. A fixed 10 uA gives 0.2715 V of swing at typ_1p20V_25C and res_bcs. IREF must hold its 10 uA with 0.35 V across it. VBN takes at most the routed block's load (four MCML_INV, one MCML_AND2, one MCML_DLAT and 50 fF of wire), and MCML_BIAS must stay within 2 K and 0.5% of sheet resistance of its cells for the three-sigma swing row. `doc/mcml.rst` gives the numbers and the runs behind them.

## Guard ring rules

The kit's DRC does not know the guard ring, so the project's own KLayout deck `rules/guard.drc` holds it. ring.closed asks that every NMOS diffusion lie inside a hole of the ptap ring and every PMOS diffusion inside a hole of the ntap ring, ring.width that ring Activ keep the ring's least width, and ring.poly that no GatPoly cross ring Activ. `make check` runs the deck on every cell alone, on every pair of row cells abutted in both flips, on each MCML block and on the routed block, and fails on any violation. `doc/guard.rst` states the rules, the layouts they run on and the test cases, and `reports/guard.txt` holds the results of one run. signoff's faults item plants a one-site gap in GR_INV_X1's ptap ring (`tests/faults/ring_gap.patch`) and expects the deck to fail it under ring.closed. The node.space rule for critical pairs is not written yet.

## Route table

Each row cell was first asked of c4m-flexcell (`python -m goguard.cells.flexcell_trial --out build/flexcell`, run of 2026-12-20 recorded in `reports/flexcell_trial.txt`). None of the three came out in the form this template needs, so all three are drawn with klayout.db in `goguard/cells/row.py`.

| cell | route | why |
|---|---|---|
| GR_TAP | klayout.db | c4m-flexcell's one-site tie fails Act.d on the 5.04 um row, its diffusion tie does not fit one site, and it draws no ring |
| GR_INV_X1 | klayout.db | c4m-flexcell's inverter uses one poly across both devices and has no ring; with a 0.44 um rail it lays pSD over the VDD tap (LU.a) and gives 24 DRC markers |
| GR_TIEHL | klayout.db | c4m-flexcell's `zeroone_x1` has no ring, and with a 0.44 um rail it gives 24 DRC markers |
| MCML_INV | klayout.db | PDKMaster's circuit layouter, tried once on the cell's transistors, gave bare transistor strings with no ring, gate joins, wiring or pins, clean in the kit's DRC but for LU.a and LU.b |
| MCML_BIAS | klayout.db | drawn with MCML_INV's device generators in `goguard/layout/analog.py`; each rppd follows the layers of the kit's own device, and the swing resistor is three straight segments |
| MCML_AND2 | klayout.db | drawn by one two-level generator in `goguard/cells/mcml_stacked.py` on MCML_INV's device generators; PDKMaster's circuit layouter was not tried on these cells, because they hold the same kinds of device as MCML_INV, for which it drew no ring, joins, wiring or pins |
| MCML_DLAT | klayout.db | as MCML_AND2, from the same generator |

With c4m-flexcell's own 1.12 um rail its logic cells are clean in the kit's DRC, but its canvas has no setting for side bars, inner strips or split gates.

## Commands

| command | does |
|---|---|
| `make` | installs the Python environment in `.venv` if it is missing, then builds GDS, LEF, extracted netlists, Liberty, Verilog and the routed block into `build/` |
| `make check` | builds as `make` does, runs the guard deck, the interpolation and energy checks, the unit tests and `signoff run signoff/goguard.toml` whole, fails when any of them fails, and prints `signoff/pending` |
| `make guard` | runs the guard deck `rules/guard.drc` on every cell alone, on abutted rows and on the routed block, and writes `build/guard/guard.txt` |
| `make interpolation` | compares the row Liberty of both corners with ngspice between its index points, and writes `build/interpolation/interpolation.txt` |
| `make energy` | compares GR_INV_X1's rise and fall energy in the row Liberty of each corner with a bench per output edge |
| `make report` | compares GR_INV_X1 with the kit's sg13g2_inv_1 and writes `reports/gr_inv_x1_vs_kit.md`; not part of `make check` |

`.ci/run` calls `make check` on a fresh clone.

## Tools

The project needs these tools on PATH, as the machine image has them: `signoff`, `ngspice` (45), `openvaf` (for the benches' behavioural test device), `magic`, `netgen`, `klayout`, `openroad` with OpenROAD-flow-scripts in `$FLOW_HOME`, `yosys` and `sta`. The kit is `$PDK_ROOT/ihp-sg13g2`. The package reads PDK_ROOT in `goguard/kit.py` alone and stops with a message when it is unset. The Makefile gives it a default, and `.ci/run` checks the kit through `make kit`. `.ci/run` installs `make`, `patch` and `git` from Debian's packages where they are missing, and the Python packages from PyPI into `.venv`:

| package | version |
|---|---|
| PDKMaster | 0.12.1 |
| c4m-flexcell | 0.4.7 |
| c4m-pdk-ihpsg13g2 | 0.1.3 |
| klayout | 0.30.12 |
| numpy | 2.4.6 |
| pytest | 8.3.4 |
| pytest-xdist | 3.6.1 |
| execnet | 2.1.2 |

No package was substituted.

## Sign-off

`signoff` is the project's sign-off. It is configured in `signoff/goguard.toml`, which includes the locked limits of the specification in `signoff/goguard.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, the list of what is not met or not built yet. No release is cut while that list holds a row. Beside the locked rows, `signoff/goguard.toml` holds the project's own spec rows for the MCML cells, which bind the design review's rows S1, V1, V2, V3 and V5 (`doc/design_review.rst`): the swing with a 5% tail offset, the swing and the tail current at three sigma of mismatch over 30 samples, the IREF pin's headroom, and the VBN overshoot after an IREF step. The mcml_dlat rows hold MCML_DLAT's Liberty constraints to the characteriser's definition below with Q and Q_N on one MCML_INV, the least load that the latch drives in use, in the routed block's bias (50 fF on VBN, three more MCML_INV and an MCML_AND2 on MCML_BIAS). `goguard.characterise.mcml.constraint_bench` reads the setup or hold of D or the least high CLK pulse at 0.2 ns slews and at MCML_INV's input capacitance from the corner's Liberty in `lib/`, and runs `benches/mcml_dlat_setup.sp`, `benches/mcml_dlat_hold.sp` or `benches/mcml_dlat_pulse.sp`. At that value plus 5% the setup and pulse rows bound the larger ratio of Q's and Q_N's delay to that of the first input alone (the open latch, or a pulse 2 ns longer) at 1.1, each delay to the last crossing of the midpoint of the output's own levels before the first input moves and at the end, and the hold rows bound how far Q and Q_N stray toward the other level, over the larger of their excursions with CLK alone and with D at the high end of the characteriser's search, and 30 mV, at 1. The _short rows ask that 30% short of the setup and the pulse the latch fail that criterion, with the wrong level or an output more than 10% late (1 where it does). On the rebuilt Liberty (`signoff sim` of each bench on the extracted netlists, 2026-12-21):

| row | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| mcml_dlat_setup_rise | 1.0060 | 1.0873 |
| mcml_dlat_setup_fall | 1.0087 | 2.0445 (failing; Known misses) |
| mcml_dlat_setup_short_rise, mcml_dlat_setup_short_fall | 1, 1 | 1, 1 |
| mcml_dlat_pulse_rise | 1.0096 | 1.0495 |
| mcml_dlat_pulse_fall | 1.0321 | 1.0966 |
| mcml_dlat_pulse_short_rise, mcml_dlat_pulse_short_fall | 1, 1 | 1, 1 |
| mcml_dlat_hold_rise | 0.9602 | 0.9550 |
| mcml_dlat_hold_fall | 0.9605 | 0.9567 |

## Views

| folder | holds | made by |
|---|---|---|
| `cells/` | schematic of each cell (SPICE), written apart from the layout | hand-written source |
| `lef/` | site LEF `GR_SITE.lef` and one LEF per cell, committed | `python -m goguard.build lef`, from the GDS |
| `lib/` | row cells in `goguard_typ_1p20V_25C.lib` and `goguard_slow_1p08V_125C.lib`, MCML cells in `goguard_mcml_typ_1p20V_25C.lib` and `goguard_mcml_slow_1p08V_125C.lib`, committed | `python -m goguard.characterise`, on `build/extracted/CELL.spice` |
| `verilog/` | one model per cell with specify delays, committed | `python -m goguard.views.verilog`, from the typical Liberty of each library |
| `benches/` | ngspice benches behind the MCML spec rows of `signoff/goguard.toml` | hand-written source, run by `signoff run` |
| `rules/` | the guard deck `guard.drc` (KLayout Ruby) | hand-written source, run by `python -m goguard.guard` |
| `reports/guard.txt` | each guard rule's result for every cell, the abutted rows and the routed block, from one named run | `make guard`, copied from `build/guard/guard.txt` |
| `reports/interpolation.txt` | the worst point between index points of every row cell arc, table and corner, from one named run | `make interpolation`, copied from `build/interpolation/interpolation.txt` |
| `build/gds/` | layouts, never committed | `python -m goguard.build gds` |
| `build/extracted/` | netlists with parasitics | `signoff extract signoff/goguard.toml` |
| `build/block/` | routed block `6_final.odb` and `6_final.gds` | `make block`, through OpenROAD-flow-scripts with a platform built at run time in `build/platform/` |

signoff's rebuilt check holds the committed `lef/`, `lib/` and `verilog/` equal to the ones just built. After a change that moves them, copy `build/lef`, `build/lib` and `build/verilog` over the committed folders.

The characteriser loads the same model sections as signoff for each corner and drives a straight input ramp. Row cells use 13 slews (0.0186 to 2.5074 ns) by 12 loads (0.001 to 0.3 pF), delay at 50% and slew at 20% and 80% of the rail. The index holds the kit's seven slews and seven loads, so tables meet the kit's at shared points, and adds points where linear interpolation of the kit's index read more than 3% or 2 ps off (see Liberty accuracy below). The MCML cells use 10 slews (0.01 to 2 ns: the 1-2-5 points and 0.3 and 0.75 ns, where the output slew bends as the input ramp overtakes the output's own) by 7 loads (1 to 160 fF), the same load on both outputs, complementary input ramps from VDD - 0.3 V to VDD, and every deck carries the MCML_BIAS fixture of its signoff entry. Their thresholds are 50%, 20% and 80% of each signal's own swing, from the signal's start and end values in each window, which is how signoff reads them, and each window must end within 0.1% of the swing from its settled value, which takes windows of 32 ns because every edge kicks the bias loops. The MCML decks include a copy of each extracted netlist in which the fingers of one device (same terminals, model and sizes) are one instance with m fingers and their diffusion areas and perimeters averaged (`goguard/characterise/netlist.py`), because the extracted MCML_DLAT and MCML_BIAS hold every finger as a device and ran 2.5 times slower. On MCML_DLAT's clock deck at 0.075 ns and typ_1p20V_25C the merged copy moved delays and slews by at most 0.37%, against 0.17% for a copy that merges only fingers of equal areas (runs of 2026-12-21); signoff's arcs check simulates the netlists as extracted. Every run is an ngspice deck in its own folder under `build/char/`, one thread each, one worker per core, and every value is read from a named measure. A missing or unparsed measure stops the cell.

MCML_AND2 is characterised as MCML_INV is, each pair switching with the other held at 1, and an input's capacitance counts only the windows in which its own pair switches. MCML_DLAT is a latch in Liberty (`latch (IQ, IQN)`, enable CLK, data_in D). An operating point with the clock low settles at the level that D leans to, whatever the latch held, so each held state is reached by a run that closes the latch and then sets D, and its levels and leakage are read 64 ns later, once they move by no more than 0.1% of the swing over the last 32 ns. Its timing runs start open with D low: D rises and falls for the D to Q and Q_N arcs, and the latch closes, D turns over 1 ns after the clock's ramp, and the latch opens, once with D high and once low, for the rising_edge arcs from CLK. Setup and hold of D against the falling CLK (by CLK slew and D slew, 0.01, 0.2 and 2 ns) and the least high pulse of CLK (by its slew, long enough to store either level) are each the least gap, between the two inputs' 50% points, at which the latch stores the right level with each switching output's delay no more than 10% over that of the first input alone and each standing output no more than 10% of the swing further from its level. Q and Q_N are the latch's storage nodes, with no buffer, so setup and the pulse grow with their load and hold shrinks. Each of these tables has a load axis, `related_out_total_output_net_capacitance` with `related_output_pin : "Q"` and the same load on Q and Q_N, of three points: 1 fF and 160 fF, the ends of the load index, each a capacitor on each output, and 35 fF, which is one MCML_INV with A on Q, A_N on Q_N and 40 fF on each of its own outputs, the least load that the latch drives in use (its inputs read 35.1 to 35.3 fF in the Liberty). That point is searched with the gate itself because an MCML input does not load the latch as a capacitor of its capacitance does: at 0.2 ns slews and typ_1p20V_25C the setup of falling D is 0.618 ns with one MCML_INV, where capacitors of 1, 40 and 160 fF read 0.526 ns at 35.3 fF, and at that 0.526 ns plus 5% mcml_dlat_setup_fall read 2.51 (runs of 2026-12-21). At 0.2 ns slews and typ_1p20V_25C the setup of falling D is 0.370, 0.618 and 1.089 ns at the three points, its hold 0.425, 0.378 and 0.160 ns, and the least pulse 0.735, 0.898 and 1.430 ns (`make lib`, 2026-12-21). A search reaches 10 ps further for each fF on the outputs (the pulse's 15 ps), counting the gate as 35 fF, and each run resolves 40 ps longer. Each output's delay in these searches runs to its last crossing of VDD - 0.15 V, the middle of the input levels. A D edge kicks the held outputs through the D pair's gate capacitance however late it comes (45 mV at slow_1p08V_125C on the extracted netlist), so a hold step is held to the larger of the closing edge's own excursion and that of the step at the high end of the search. A pulse run starts transparent and closes the latch before D turns over, because a closed latch's operating point may settle in either state. The entries of one constraint, edge and load are found by bisection inside one ngspice run, each a loop of alter and tran over 10 halvings after a run at each end of the search, and the reader holds the printed steps to the bisection and each verdict to the step's figures. The Verilog model of the latch holds the state in a reg loaded while CLK is high, with edge-sensitive paths from CLK and plain paths from D; it has no timing checks.

## Liberty accuracy

A timing run reads the row Liberty between its index points by linear interpolation in slew and load. `make interpolation` runs `python -m goguard.characterise.interpolation` on the built Liberty of both corners and the extracted netlists. For each row cell arc it simulates, in the characteriser's own decks, the midpoint of each pair of adjacent loads at every index slew, the midpoint of each pair of adjacent slews at every index load, and the centre of each table cell, and sets delay and output slew against bilinear interpolation of the tables. The limit is 3% of the ngspice figure or 2 ps, whichever is larger. A point past the limit must stand in `signoff/pending` as `report:interpolation:CELL/ARC/CORNER/TABLE/PLACE/sSLEW/lLOAD` with its error, and the run fails on such a point without its row and on a row whose point is within the limit. `reports/interpolation.txt` holds the worst point of each table from one run.

| index | points past the limit | worst delay | worst output slew |
|---|---|---|---|
| kit's 7 by 7, Liberty committed at 4213150 | 93 of 960 | -13.3% (cell_rise, slow_1p08V_125C, 0.9519 ns, 12.2 fF) | -10.8% (rise_transition, typ_1p20V_25C, 0.4851 ns, 12.2 fF) |
| 13 by 12, Liberty of `.ci/run` at 19a7646 | 0 of 3352 | -1.51% (cell_rise, typ_1p20V_25C, 1.5815 ns, 51.9 fF) | +5.85%, 1.08 ps (fall_transition, slow_1p08V_125C, 0.0343 ns, 1.5 fF) |

Both rows come from `python -m goguard.characterise.interpolation` on the extracted netlists, run on 2026-12-21: the first on `lib/` as committed at 4213150, the second inside `.ci/run` on a clean clone at 19a7646, whose report is `reports/interpolation.txt`. The worst delay errors with the kit's index lay at the centres of the first load interval (1 to 23.4 fF), where delay bends most. The slew error at 1.5 fF is inside the 2 ps floor.

`make energy` runs `python -m goguard.characterise.edge_energy` on each corner's row Liberty. It compares the rise_power and fall_power of GR_INV_X1 at the smallest slew and load of the index with a second bench, one ngspice run per output edge from the settled operating point, with the load's charge measured through a 0 V source and the standing current from the operating point after the edge. Either edge more than 0.05 fJ off fails. The two benches agree within 0.006 fJ, and a doubled fall edge would be off by 0.3 fJ or more.

| corner | edge | Liberty (fJ) | second bench (fJ) | difference (fJ) |
|---|---|---|---|---|
| typ_1p20V_25C | rise | 4.2973 | 4.3026 | -0.0054 |
| typ_1p20V_25C | fall | -0.6133 | -0.6126 | -0.0007 |
| slow_1p08V_125C | rise | 3.5213 | 3.5262 | -0.0049 |
| slow_1p08V_125C | fall | -0.3181 | -0.3178 | -0.0003 |

The figures are from `make energy` inside the same `.ci/run` at 19a7646. `tests/test_edge_energy.py` applies two deliberate test-bug patches from `tests/cases/characterise/energy/` to a copy of the package, one doubling the fall energy and one swapping rise and fall, characterises the row cells with the copy, and expects the check to fail each. The sum of rise and fall, which signoff's arcs check judges, does not change under the swap.

## Routed block

`block/` holds a structural netlist that goes to the flow without Yosys: a chain of ten GR_INV_X1 and a GR_TIEHL, and a chain of four MCML_INV, the second of which also drives A of an MCML_AND2 (B from block ports) whose output is D of an MCML_DLAT (CLK from block ports), all biased by one MCML_BIAS, with the MCML outputs on block ports. The core is twenty rows of 5.04 um, 129.6 um wide. GR_TAP is the endcap, tap and fill cell, and GR_TIEHL the tie cell. Port buffering, the repair steps and clock-tree synthesis are off, because the library has no buffer yet.

The MCML cells are placed as macros by `block/macros.tcl`, in bands along the top of the core on the site and row grid with a 2.4 um halo, the bands two rows apart. `block/tapcell.tcl` cuts every row that a halo touches, rounded up to whole rows, because a row cell's NWell and taps reach past its edge into a macro's ring. With the bands one row apart, tapcell left a row under MCML_BIAS in place where the halos of MCML_BIAS and an MCML_INV overlapped, and the block failed NW.c and NW.f there. MCML_BIAS comes first and the other macros follow by instance name. VBN, VBP and VBP2 are routed from the Metal3 pins of MCML_BIAS as signal nets, IREF and ISW are block ports, and every net on an MCML pin is dont_touch from the end of synthesis (`block/dont_touch.tcl`). A TopMetal2 pair across each band and Metal4 stripes over each macro feed the MCML supply stripes, and the flow stops if `check_power_grid` finds a floating supply pin (`block/pdn_check.tcl`).

`tests/test_block.py` reads the final database and fails if a library row cell is missing from it, a kit cell is in it, a net on an MCML pin carries anything but MCML pins and block ports, or such a net is not dont_touch.

## CI stage times

Measured with `taskset -c 6,7 make JOBS=2 BLOCK_CORES=2 STAGE` for each stage in turn on a fresh clone at commit 169e402 with an empty HOME, on 2026-12-21, while a `.ci/run` of the same commit used the machine's other six cores for the first 35 minutes. The stages add up to 4487 s (75 min): over the 45 minutes that `.ci/run` may take on 2 cores, and over the 60 minutes that it may take at all. The MCML Liberty is most of the Liberty stage: of its 4727 s of ngspice time on the 2 workers, MCML_DLAT's constraint searches took 3033 s, 840 s at 1 fF, 1075 s with one MCML_INV and 1118 s at 160 fF (run times of the decks in that stage). This stands in `signoff/pending` as `ci:two_cores`. The `.ci/run` on the six cores took 2065 s.

| stage | time (s) |
|---|---|
| Python environment (`.venv`) | 41 |
| GDS | 3 |
| LEF | 4 |
| extraction (`signoff extract`) | 4 |
| Liberty, both corners, row and MCML cells | 2449 |
| Verilog | 0 |
| routed block | 63 |
| guard deck | 18 |
| interpolation, both corners | 25 |
| edge energy, both corners | 2 |
| unit tests | 331 |
| `signoff run`, whole | 1547 |

## Known misses

The first row and the MCML_INV load stand in `signoff/pending` (as `report:kit_liberty:fall_delay` and `review:S1`), with the rest of what is not built or not met. The others are weaknesses that no limit of the specification covers yet.

| item | seen |
|---|---|
| sg13g2_inv_1 against the kit's Liberty | the fall delay at 0.0966 ns and 0.0234 pF measures 12.6% under the kit's table against a 10% limit of the comparison in `reports/gr_inv_x1_vs_kit.md` (run of 2026-12-20); the kit does not record its input waveform, and the straight ramp used here differs most where input and output edges take the same time |
| row Liberty checks | the interpolation measurement uses the characteriser's own decks and measures, and only one centre point (0.0966 ns, 9.5 fF, schematic inverter) is set against a second method, a sampled waveform, in `tests/test_interpolation.py`; the per-edge energy check reads one point, the smallest slew and load, shares the measure reader and the energy definition with the characteriser, and handles only a cell with one input and one arc |
| MCML_INV load PMOS not deep in triode | its saturation voltage at the ON output is 0.28 V at typ_1p20V_25C and 0.33 V at slow_1p08V_125C against a 0.30 V drop (`doc/mcml.rst`); the rppd beside it carries about 70% of the current, and the 5% tail offset row passes |
| three-sigma swing margin | the row mcml_inv_swing_mismatch passes on the extracted netlists with 7.8 mV to spare at its lower end and 5.6 mV at its upper end (`.ci/run` at 7377864, 2026-12-21); the sigma of 30 samples scatters by about 13% from one draw to another, and the draw changes with any change of the netlists, so the row read 0.2681 V at its lower end when MCML_BIAS first gained the VBP2 loop, before the loads took four segments |
| MCML interpolation between grid points | on the schematics, linear interpolation of the MCML Liberty read fall slews up to 12% off ngspice between the 1-2-5 slews alone and up to 8.5% with 16 slews (MCML_AND2 A to Y_N, 0.3875 ns, 30 fF, typ_1p20V_25C), over signoff's 5%, which its arcs check meets because for this library it compares grid points only (runs with `python -m goguard.characterise` and the characteriser's own decks at the table centres, outside CI, 2026-12-21); the tables of the 10-slew index also read more than 5% off ngspice between grid points (failing) |
| MCML stage driven by an MCML cell | the tables assume straight, mirror-image complementary input ramps, which no MCML output gives; a stage driven by another MCML cell switches later than its table reads, so timing an MCML chain with this Liberty is optimistic (failing) |
| MCML energy and power in Liberty | signoff's energy definition makes MCML_INV's internal energy about -C VDD^2 per rising output, and each output pin carries the whole cell's energy, so a power tool that sums Y and Y_N counts it twice; MCML_BIAS has no power in Liberty, so a block power report leaves out its 179 uA (Liberty of `make lib` and bias_supply_ua of mcml_bias_dc on the schematic, runs of 2026-12-21) |
| MCML tail at fast_1p32V_m40C | not a sign-off corner yet; the tails are 7.3% high there with the 8/1 um PMOS mirror on IREF (`signoff sim ... --schematic` on a copy of the configuration whose only corner is fast_1p32V_m40C, run of 2026-12-20), 5.6 points of it from the mirror unit's drain sitting 0.19 V below the tails |
| lower input of the two-level cells | B and CLK pass through source followers whose falling side is slewed by a 10 uA sink, so delays through them are longer than through A or D and depend on the preceding pattern (in the design review's decks at slow_1p08V_125C, 421 to 542 ps through B against 237 to 247 ps through A, with 10 uA sinks); Liberty holds one table per arc and no pattern |
| MCML_DLAT constraints beyond one MCML_INV | the setup, hold and pulse tables are searched with capacitors at 1 fF and 160 fF and with one MCML_INV at 35 fF; MCML inputs load the latch more than capacitors of their capacitance, so with more than one the tables read short: at 0.2 ns slews and typ_1p20V_25C, with two MCML_INV on Q and Q_N (70.5 fF) Q still comes 2.19 times as late as through the open latch with falling D 0.85 ns before CLK, where the table reads 0.752 ns, and with four (141 fF) the latch needs 1.2 to 1.3 ns, where the table reads 1.017 ns (runs of 2026-12-21); loads between the three points were not simulated |
| MCML_DLAT setup of falling D at slow_1p08V_125C | with one MCML_INV on Q and Q_N and CLK falling 0.463 ns after D (the table's 0.441 ns plus 5%), Q falls past its midpoint on time and then stays within 4 mV of it for 0.5 ns before it settles; the characteriser's search times Q at VDD - 0.15 V, 3 mV above the stall, and counts it on time, and the bench times it at the midpoint of Q's own levels, which the stall crosses, and reads a delay of 0.89 ns, so mcml_dlat_setup_fall reads 2.0445 and stands in `signoff/pending` (at 0.48 ns it reads 1.04; the bench deck and the waveform of Q in runs of 2026-12-21, the characteriser's search in `make lib` of 2026-12-21) |
| MCML_DLAT hold at 160 fF | signoff's arcs check finds the latch undisturbed 30% short of the hold at 160 fF, slow_1p08V_125C and slews CLK 10 ps, D 200 ps (239 and 247 ps against 342 and 352 ps); by the characteriser's definition the held Q_N strays 37 mV when D turns 336 ps after CLK, against 7 mV with CLK alone, more than the 10% of the swing that it allows (`signoff run` in `.ci/run` at 408b075 and the characteriser's search in `make lib`, 2026-12-21); the two items stand in `signoff/pending` |
| MCML_DLAT views | the Verilog model has no timing checks and leaves D_N and CLK_N unread; signoff's arcs check does not compare leakage in the held states that its own operating point loses, so the held-state leakage in Liberty comes from the characteriser's runs alone |
| two-level layouts | the complementary outputs carry unequal wiring (Y 12.4 fF against Y_N 8.5 fF, Q 15.6 fF against Q_N 18.2 fF in the first layouts' extraction), part of Y's from the schematic's second drain on Y; in MCML_BIAS the ISW pin runs some 40 um further to the second amplifier, half of XCREF sits in a second ptap ring with IREF on 14 um of Metal2, and the VBP stripe crosses the VBP2 gate bars (about 1.1 fF); signoff extracts capacitance only, so the wires' resistance is not simulated |
