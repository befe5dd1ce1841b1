import re
import shutil
import tomllib
from pathlib import Path

import pytest

from goguard.cells.catalogue import MCML_CELLS
from goguard.characterise import mcml, runner
from goguard.characterise import measures as row_measures
from goguard.characterise.__main__ import main
from goguard.characterise.cells import CellResult
from goguard.characterise.mcml import bisection, cells, decks, fixture, grid, latch
from goguard.corners import corner
from goguard.views import liberty

import sampled

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff/goguard.toml"
TYPICAL = "typ_1p20V_25C"
VDD = 1.2
SENTINEL = "built earlier\n"
# the entry that the second method checks, where rise and fall differ by some 40 ps, so a swapped edge shows
SLEW_NS, LOAD_PF = 0.1, 0.16
TOLERANCE_SHARE, TOLERANCE_S = 0.01, 1e-12


def lef_folder(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("MCML_INV", "MCML_AND2", "MCML_DLAT", "MCML_BIAS"):
        (folder / f"{name}.lef").write_text(f"MACRO {name}\n  CLASS BLOCK ;\n  SIZE 20.160 BY 10.080 ;\nEND {name}\n")
    return folder


def arguments(build, *words, cells=("MCML_INV",)):
    return [*sum((["--cell", name] for name in cells), []), "--lef", str(lef_folder(build / "lef")), "--out", str(build / "lib"),
            "--runs", str(build / "char"), "--jobs", "2", *words]


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    return build, mcml.characterise(["MCML_INV"], [TYPICAL], ROOT / "cells", build / "char", 2, CONFIG)


@pytest.fixture(scope="module")
def built(characterised):
    """The inverter's library, as the command writes it once every timed cell is in the run."""
    build, results = characterised
    areas = {name: liberty.block_area(lef_folder(build / "lef"), name) for name in ("MCML_INV", "MCML_BIAS")}
    path = liberty.library_path(build / "lib", results[0].corner, liberty.MCML)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.mcml_library_text(results[0].corner, results, areas, [MCML_CELLS["MCML_BIAS"]]))
    return path


def timing(path, output):
    cell = next(group for group in liberty.read(path).all("cell") if group.name == "MCML_INV")
    return next(pin for pin in cell.all("pin") if pin.name == output).first("timing")


def test_inverter_tables_grow_with_the_load(built):
    library = liberty.read(built)
    assert [cell.name for cell in library.all("cell")] == ["MCML_INV", "MCML_BIAS"]
    for output in ("Y", "Y_N"):
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            rows = liberty.values(timing(built, output).first(kind))
            assert len(rows) == len(grid.SLEWS_NS) and {len(row) for row in rows} == {len(grid.LOADS_PF)}
            assert all(row[0] < row[-1] for row in rows), (output, kind)


def fixture_lines():
    for entry in tomllib.loads(CONFIG.read_text())["cell"]:
        if entry["name"] == "MCML_INV":
            return entry["fixture"].strip()
    raise AssertionError(f"{CONFIG} has no MCML_INV entry")


def test_delay_against_a_second_method(built, tmp_path):
    """A deck written apart from the characteriser, sampled with wrdata, and read by interpolation: A falls at 1 ns and rises at 41 ns."""
    path = built
    ramp = SLEW_NS * 1e-9 / 0.6
    fall_at, rise_at, stop = 1e-9, 41e-9, 81e-9
    deck = "\n".join([
        "* MCML_INV, one falling and one rising input edge, read from sampled waveforms",
        *sampled.model_lines(),
        ".temp 25", f".param vdd={VDD}",
        f'.include "{ROOT}/cells/MCML_INV.spice"', f'.include "{ROOT}/cells/MCML_BIAS.spice"',
        "xdut a a_n y y_n vbn vbp vdd vss MCML_INV", f"vvdd vdd 0 {VDD}", "vvss vss 0 0", fixture_lines(),
        f"va a 0 pwl(0 {VDD} {fall_at} {VDD} {fall_at + ramp} {VDD - 0.3} {rise_at} {VDD - 0.3} {rise_at + ramp} {VDD})",
        f"va_n a_n 0 pwl(0 {VDD - 0.3} {fall_at} {VDD - 0.3} {fall_at + ramp} {VDD} {rise_at} {VDD} {rise_at + ramp} {VDD - 0.3})",
        f"cy y 0 {LOAD_PF}p", f"cy_n y_n 0 {LOAD_PF}p",
        ".option klu method=gear reltol=1e-5 noopiter",
        f".tran 0.2p {stop} 0 2p",
        ".control", "set wr_singlescale", "run", "wrdata waves.txt v(y) v(y_n)", "quit", ".endc", ".end", ""])
    rows = sampled.run(deck, tmp_path)
    times, waves = [row[0] for row in rows], {"Y": [row[1] for row in rows], "Y_N": [row[2] for row in rows]}

    def level_at(volts, when):
        return volts[max(k for k, time in enumerate(times) if time <= when)]

    # input midpoints are known from the ramps; output midpoints come from each window's own start and end
    found = {}
    for (start, end), input_middle, output_edges in (((fall_at, rise_at), fall_at + ramp / 2, {"Y": "rise", "Y_N": "fall"}),
                                                    ((rise_at, stop), rise_at + ramp / 2, {"Y": "fall", "Y_N": "rise"})):
        for output, edge in output_edges.items():
            first, last = level_at(waves[output], start), level_at(waves[output], end)
            assert (last > first) == (edge == "rise")
            found[output, edge] = sampled.crossing(times, waves[output], (first + last) / 2, start) - input_middle

    i, j = grid.SLEWS_NS.index(SLEW_NS), grid.LOADS_PF.index(LOAD_PF)
    for (output, edge), delay in found.items():
        table = liberty.values(timing(path, output).first(f"cell_{edge}"))[i][j] * 1e-9
        other = liberty.values(timing(path, output).first(f"cell_{'fall' if edge == 'rise' else 'rise'}"))[i][j] * 1e-9
        allowed = TOLERANCE_SHARE * abs(delay) + TOLERANCE_S
        assert abs(table - delay) <= allowed, f"{output} {edge}: table {table * 1e12:.2f} ps, second method {delay * 1e12:.2f} ps"
        assert abs(other - delay) > allowed, f"{output}: a swapped {edge} edge would not be caught at this point"


def earlier(build):
    paths = [build / "lib" / f"goguard_mcml_{name}.lib" for name in (TYPICAL, "slow_1p08V_125C")]
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(SENTINEL)
    return paths


def run_failing(capsys, build, *words):
    paths = earlier(build)
    assert main(arguments(build, "--corner", TYPICAL, *words)) == 1
    assert all(path.read_text() == SENTINEL for path in paths)
    return capsys.readouterr().err


def test_configuration_without_the_fixture_stops_the_run(capsys, tmp_path):
    config = tmp_path / "goguard.toml"
    config.write_text('[[cell]]\nname = "MCML_INV"\nrow = false\n')
    message = run_failing(capsys, tmp_path / "build", "--netlists", str(ROOT / "cells"), "--config", str(config))
    assert "the [[cell]] entry of MCML_INV has no fixture" in message
    assert not (tmp_path / "build/char").exists()


def test_missing_bias_netlist_stops_the_run(capsys, tmp_path):
    folder = tmp_path / "netlists"
    folder.mkdir()
    shutil.copy(ROOT / "cells/MCML_INV.spice", folder)
    message = run_failing(capsys, tmp_path / "build", "--netlists", str(folder), "--config", str(CONFIG))
    assert f"{folder}/MCML_BIAS.spice: no such netlist" in message
    assert not (tmp_path / "build/char").exists()


def test_garbled_netlist_stops_the_run(capsys, tmp_path):
    folder = tmp_path / "netlists"
    folder.mkdir()
    shutil.copy(ROOT / "cells/MCML_BIAS.spice", folder)
    text = (ROOT / "cells/MCML_INV.spice").read_text()
    (folder / "MCML_INV.spice").write_text(text.replace("sg13_lv_nmos", "sg13_lv_nmosx", 1))
    message = run_failing(capsys, tmp_path / "build", "--netlists", str(folder), "--config", str(CONFIG))
    assert "ngspice failed on" in message and "MCML_INV" in message


def test_missing_lef_stops_the_run(capsys, tmp_path):
    build = tmp_path / "build"
    paths = earlier(build)
    words = arguments(build, "--corner", TYPICAL, "--netlists", str(ROOT / "cells"), "--config", str(CONFIG))
    words[words.index("--lef") + 1] = str(tmp_path / "nolef")
    assert main(words) == 1
    assert "nolef/MCML_INV.lef: no such LEF file" in capsys.readouterr().err
    assert all(path.read_text() == SENTINEL for path in paths)
    assert not (build / "char").exists()


# the command's library: every timed cell of the catalogue, or none

def stand_ins(results):
    """The inverter's result, and an AND2 and a latch that borrow its tables, in the catalogue's order."""
    inverter = results[0]
    timed = inverter.arcs[0][1]
    and2, dlat = MCML_CELLS["MCML_AND2"], MCML_CELLS["MCML_DLAT"]
    capacitance = {pin: inverter.capacitance["A"] for pin in and2.inputs + dlat.inputs}
    count, loads = len(grid.CONSTRAINT_SLEWS_NS), len(grid.CONSTRAINT_LOADS_PF)
    constraints = {(kind, edge): [[[200e-12] * loads] * count] * count for kind in ("setup_falling", "hold_falling") for edge in ("rise", "fall")}
    constraints["min_pulse_width", "rise"] = [[400e-12] * loads] * count
    return [inverter,
            CellResult(and2, inverter.corner, dict.fromkeys(decks.states(and2), 6e-5), capacitance, [(arc, timed) for arc in decks.arcs(and2)]),
            latch.LatchResult(dlat, inverter.corner, dict.fromkeys(latch.states(dlat), 6e-5), capacitance,
                              [(arc, timed) for arc in latch.arcs(dlat)], constraints)]


@pytest.mark.parametrize("cells, written", [(["MCML_INV"], False), (["MCML_INV", "MCML_AND2", "MCML_DLAT"], True)])
def test_command_writes_a_library_of_every_timed_cell(characterised, monkeypatch, capsys, tmp_path, cells, written):
    _, results = characterised
    found = [result for result in stand_ins(results) if result.cell.name in cells]
    monkeypatch.setattr(mcml, "characterise", lambda *words: found)
    assert main(arguments(tmp_path, "--netlists", str(ROOT / "cells"), "--config", str(CONFIG), "--corner", TYPICAL, cells=cells)) == 0
    path = tmp_path / "lib" / f"goguard_mcml_{TYPICAL}.lib"
    assert path.exists() == written
    if written:
        assert [cell.name for cell in liberty.read(path).all("cell")] == ["MCML_INV", "MCML_AND2", "MCML_DLAT", "MCML_BIAS"]
    else:
        assert "MCML Liberty not written: a library holds every MCML logic and latch cell" in capsys.readouterr().out


def test_latch_plan_takes_the_gate_of_its_load_points():
    _, _, paths, _ = cells.plan(["MCML_DLAT", "MCML_INV"], [TYPICAL], ROOT / "cells", CONFIG)
    assert [path.name for path in paths["MCML_DLAT"]] == ["MCML_DLAT.spice", "MCML_BIAS.spice", "MCML_INV.spice"]
    assert [path.name for path in paths["MCML_INV"]] == ["MCML_INV.spice", "MCML_BIAS.spice"]


# the latch's own runs in ngspice

LATCH = MCML_CELLS["MCML_DLAT"]


def latch_netlists():
    return [ROOT / "cells/MCML_DLAT.spice", ROOT / "cells/MCML_BIAS.spice"]


def test_held_states_come_from_runs_that_close_the_latch(tmp_path):
    where = corner(TYPICAL)
    deck = latch.static_deck(LATCH, where, latch_netlists(), fixture.lines(CONFIG, "MCML_DLAT"))
    (power, levels), = runner.run_all([deck], tmp_path, 1,
                                      lambda deck, text: latch.static(LATCH, deck, row_measures.read(text, deck.measures, "log"), "log"))
    for found in latch.states(LATCH):
        held = dict(found)["Q"]
        assert (levels[found]["Q"] > levels[found]["Q_N"]) == bool(held), found
        assert 50e-6 < power[found] < 90e-6


def test_bisection_runs_its_loop_in_ngspice(monkeypatch, tmp_path):
    """One table entry with a short search: ngspice's own loop halves the gap, and the reader follows each step."""
    monkeypatch.setattr(grid, "CONSTRAINT_SLEWS_NS", (0.2,))
    monkeypatch.setattr(bisection, "STEPS", 5)
    deck = bisection.constraint_deck(LATCH, corner(TYPICAL), latch_netlists(), fixture.lines(CONFIG, "MCML_DLAT"), "setup", "rise", 0)
    race, = deck.plan["races"]
    limits, = runner.run_all([deck], tmp_path, 1, lambda deck, text: bisection.read(text, deck.plan, "log"))
    found = limits[race.prefix]
    text = deck.log(tmp_path).read_text()
    gaps = [float(re.search(rf"(?m)^setup_rise_0_0_0_gap_{step} = (\S+)", text)[1]) for step in range(bisection.STEPS + 2)]
    assert gaps[:3] == [pytest.approx(race.low, rel=1e-5), pytest.approx(race.high, rel=1e-5), pytest.approx(0, abs=1e-15)]
    assert race.low < found < race.high and found in gaps
    assert len(set(gaps)) == len(gaps)
