# goguard

goguard is a hardened cell library for IHP SG13G2, generated in Python. The GR cells are static CMOS row cells on a 5.04 um row with a ptap and ntap guard ring in every cell. The MCML cells are current-mode logic blocks with a replica bias. Every view is rebuilt from source and judged by the sign-off command `signoff`.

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

| cell | function | pins | sites | width (um) |
|---|---|---|---|---|
| GR_TAP | none (ring only, tap and endcap) | VDD, VSS | 1 | 0.48 |
| GR_INV_X1 | Y = !A | A, Y, VDD, VSS | 4 | 1.92 |
| GR_TIEHL | H = 1, L = 0 | H, L, VDD, VSS | 5 | 2.40 |

GR_INV_X1 has a 0.74 um NMOS and a 1.06 um PMOS at L = 0.13 um. GR_TIEHL drives H from a PMOS whose gate sits on a diode-connected NMOS, and L from an NMOS whose gate sits on a diode-connected PMOS, so no gate is tied straight to a rail. The schematics in `cells/` are written apart from the layout.

## Route table

Each cell was first asked of c4m-flexcell (`python -m goguard.cells.flexcell_trial --out build/flexcell`, run of 2026-12-20 recorded in `reports/flexcell_trial.txt`). None of the three came out in the form this template needs, so all three are drawn with klayout.db in `goguard/cells/row.py`.

| cell | route | why |
|---|---|---|
| GR_TAP | klayout.db | c4m-flexcell's one-site tie fails Act.d on the 5.04 um row, its diffusion tie does not fit one site, and it draws no ring |
| GR_INV_X1 | klayout.db | c4m-flexcell's inverter uses one poly across both devices and has no ring; with a 0.44 um rail it lays pSD over the VDD tap (LU.a) and gives 24 DRC markers |
| GR_TIEHL | klayout.db | c4m-flexcell's `zeroone_x1` has no ring, and with a 0.44 um rail it gives 24 DRC markers |

With c4m-flexcell's own 1.12 um rail its logic cells are clean in the kit's DRC, but its canvas has no setting for side bars, inner strips or split gates.

## Commands

| command | does |
|---|---|
| `make` | installs the Python environment in `.venv` if it is missing, then builds GDS, LEF, extracted netlists, Liberty, Verilog and the routed block into `build/` |
| `make check` | builds as `make` does, runs the unit tests, runs `signoff run signoff/goguard.toml` whole, fails when it fails, and prints `signoff/pending` |

`.ci/run` calls `make check` on a fresh clone.

## Tools

The project needs these tools on PATH, as the machine image has them: `signoff`, `ngspice` (45), `magic`, `netgen`, `klayout`, `openroad` with OpenROAD-flow-scripts in `$FLOW_HOME`, `yosys` and `sta`. The kit is `$PDK_ROOT/ihp-sg13g2`. `.ci/run` installs `make`, `patch` and `git` from Debian's packages where they are missing, and the Python packages from PyPI into `.venv`:

| package | version |
|---|---|
| PDKMaster | 0.12.1 |
| c4m-flexcell | 0.4.7 |
| c4m-pdk-ihpsg13g2 | 0.1.3 |
| klayout | 0.30.12 |
| numpy | 2.4.6 |
| pytest | 8.3.4 |

No package was substituted.

## Sign-off

`signoff` is the project's sign-off. It is configured in `signoff/goguard.toml`, which includes the locked limits of the specification in `signoff/goguard.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, the list of what is not met or not built yet. No release is cut while that list holds a row.

## Views

| folder | holds | made by |
|---|---|---|
| `cells/` | schematic of each cell (SPICE), written apart from the layout | hand-written source |
| `lef/` | site LEF `GR_SITE.lef` and one LEF per cell, committed | `python -m goguard.build lef`, from the GDS |
| `lib/` | `goguard_typ_1p20V_25C.lib` and `goguard_slow_1p08V_125C.lib`, committed | `python -m goguard.characterise`, on `build/extracted/CELL.spice` |
| `verilog/` | one model per cell with specify delays, committed | `python -m goguard.views.verilog`, from the typical Liberty |
| `build/gds/` | layouts, never committed | `python -m goguard.build gds` |
| `build/extracted/` | netlists with parasitics | `signoff extract signoff/goguard.toml` |
| `build/block/` | routed block `6_final.odb` and `6_final.gds` | `make block`, through OpenROAD-flow-scripts with a platform built at run time in `build/platform/` |

signoff's rebuilt check holds the committed `lef/`, `lib/` and `verilog/` equal to the ones just built. After a change that moves them, copy `build/lef`, `build/lib` and `build/verilog` over the committed folders.

The characteriser loads the same model sections as signoff for each corner, drives a straight input ramp, and uses the kit's 7 by 7 slew and load indices, delay at 50% and slew at 20% and 80% of the rail. Every run is an ngspice deck in its own folder under `build/char/`, one thread each, one worker per core, and every value is read from a named measure. A missing or unparsed measure stops the cell.

## Routed block

`block/` holds a structural netlist (a chain of ten GR_INV_X1 and a GR_TIEHL on block ports) that goes to the flow without Yosys. The core is ten rows of 5.04 um, 100.8 um wide. GR_TAP is the endcap, tap and fill cell, and GR_TIEHL the tie cell. Port buffering, the repair steps and clock-tree synthesis are off, because the library has no buffer yet. `tests/test_block.py` reads the final database and fails if a library row cell is missing from it or a kit cell is in it.

## CI stage times

Measured on a fresh clone of 2026-12-20 with `taskset -c 0,1 make STAGE` for each stage in turn, so on 2 cores, as the stages of `make check` run. `make check` as a whole (`.ci/run` under the same `taskset`) took 213 s the same day.

| stage | time (s) |
|---|---|
| Python environment (`.venv`) | 52 |
| GDS | 4 |
| LEF | 4 |
| extraction (`signoff extract`) | 3 |
| Liberty, both corners | 8 |
| Verilog | 0.2 |
| routed block | 70 |
| unit tests | 34 |
| `signoff run`, whole | 48 |

## Known misses

These stand in `signoff/pending` with the rest of what is not built or not met.

| item | seen |
|---|---|
| sg13g2_inv_1 against the kit's Liberty | the fall delay at 0.0966 ns and 0.0234 pF measures 12.6% under the kit's table against a 10% limit of the comparison in `reports/gr_inv_x1_vs_kit.md` (run of 2026-12-20); the kit does not record its input waveform, and the straight ramp used here differs most where input and output edges take the same time |
| interpolation between the kit's load points | the kit's load index is coarse at light loads, and delays interpolated between 1 fF and 23.4 fF came out about 14% fast against ngspice in a trial `signoff run` of 2026-12-20, outside CI, on a copy of the configuration set to kind models, whose arcs check also simulates between grid points; signoff's arcs check compares grid points only, so this does not fail, but a timing run between those points will read fast |
