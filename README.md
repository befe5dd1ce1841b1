# goguard

goguard is a hardened cell library for IHP SG13G2, generated in Python. The GR cells are static CMOS row cells on a 5.04 um row with a ptap and ntap guard ring in every cell. The MCML cells are current-mode logic blocks with a replica bias. Every view is rebuilt from source and judged by the sign-off command `signoff`.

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
