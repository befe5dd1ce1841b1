import os
import shutil
import subprocess

import pytest

from goguard import kit
from goguard.cells.catalogue import ROW_CELLS, SUPPLIES, Pin, RowCell
from goguard.characterise import grid, logic
from goguard.characterise.cells import CellResult
from goguard.characterise.measures import Timing
from goguard.corners import CORNERS
from goguard.views import liberty, write_atomically

TYPICAL, SLOW = CORNERS["typ_1p20V_25C"], CORNERS["slow_1p08V_125C"]


def ramp_table(base, step):
    return [[base + step * (i + 2 * j) for j in range(len(grid.LOADS_PF))] for i in range(len(grid.SLEWS_NS))]


def results(corner):
    inverter = ROW_CELLS["GR_INV_X1"]
    timed = Timing()
    for edge, base in (("rise", 20e-12), ("fall", 15e-12)):
        timed.delay[edge] = ramp_table(base, 10e-12)
        timed.slew[edge] = ramp_table(base / 2, 20e-12)
        timed.energy[edge] = ramp_table(2e-15, -0.1e-15)
    arc = logic.arcs(inverter)[0]
    capacitance = {"A": {"rise": 3.6e-15, "fall": 3.4e-15}}
    return [CellResult(ROW_CELLS["GR_TAP"], corner, {(): 0.0}, {}, []),
            CellResult(inverter, corner, {(("A", 0),): 40e-12, (("A", 1),): 50e-12}, capacitance, [(arc, timed)]),
            CellResult(ROW_CELLS["GR_TIEHL"], corner, {(): 20e-12}, {}, [])]


@pytest.fixture(params=[TYPICAL, SLOW], ids=lambda corner: corner.name)
def written(request, tmp_path):
    corner = request.param
    return corner, liberty.write(tmp_path, corner, results(corner))


def cell(library, name):
    return next(group for group in library.all("cell") if group.name == name)


def test_header_follows_the_corner(written):
    corner, path = written
    assert path.name == f"goguard_{corner.name}.lib"
    library = liberty.read(path)
    assert library.name == f"goguard_{corner.name}"
    assert float(library.attributes["nom_voltage"]) == corner.vdd
    assert float(library.attributes["nom_temperature"]) == corner.temp
    assert library.attributes["nom_process"] == "1"
    assert corner.process in library.attributes["comment"]
    conditions = library.first("operating_conditions")
    assert conditions.name == library.attributes["default_operating_conditions"] == corner.name
    assert float(conditions.attributes["voltage"]) == corner.vdd and float(conditions.attributes["temperature"]) == corner.temp
    assert library.attributes["voltage_map"] == ["VSS", "0"]
    for edge in ("rise", "fall"):
        assert library.attributes[f"input_threshold_pct_{edge}"] == "50"
        assert library.attributes[f"output_threshold_pct_{edge}"] == "50"
        assert library.attributes[f"slew_lower_threshold_pct_{edge}"] == "20"
        assert library.attributes[f"slew_upper_threshold_pct_{edge}"] == "80"
    for kind in ("lu_table_template", "power_lut_template"):
        template = library.first(kind)
        assert template.attributes["index_1"] == [", ".join(f"{value:g}" for value in grid.SLEWS_NS)]
        assert template.attributes["index_2"] == [", ".join(f"{value:g}" for value in grid.LOADS_PF)]


def test_cells(written):
    corner, path = written
    library = liberty.read(path)
    assert [group.name for group in library.all("cell")] == ["GR_TAP", "GR_INV_X1", "GR_TIEHL"]
    for name, wanted in (("GR_TAP", 2.4192), ("GR_INV_X1", 9.6768), ("GR_TIEHL", 12.096)):
        assert float(cell(library, name).attributes["area"]) == pytest.approx(wanted)
        pins = {pin.name: pin.attributes["pg_type"] for pin in cell(library, name).all("pg_pin")}
        assert pins == {"VDD": "primary_power", "VSS": "primary_ground"}
    assert cell(library, "GR_TAP").all("pin") == []

    inverter = cell(library, "GR_INV_X1")
    assert float(inverter.attributes["cell_leakage_power"]) == pytest.approx(45)
    assert {group.attributes["when"]: float(group.attributes["value"]) for group in inverter.all("leakage_power")} == {"!A": 40, "A": 50}
    pins = {pin.name: pin for pin in inverter.all("pin")}
    assert float(pins["A"].attributes["capacitance"]) == pytest.approx(0.0035)
    assert float(pins["A"].attributes["rise_capacitance"]) == pytest.approx(0.0036)
    assert pins["Y"].attributes["function"] == "!A"
    timing = pins["Y"].first("timing")
    assert timing.attributes["timing_sense"] == "negative_unate" and timing.attributes["related_pin"] == "A"
    assert liberty.values(timing.first("cell_rise"))[1][2] == pytest.approx(0.07)
    assert liberty.values(timing.first("fall_transition"))[0][0] == pytest.approx(0.0075)
    power = pins["Y"].first("internal_power")
    assert liberty.values(power.first("rise_power"))[0][0] == pytest.approx(0.002)

    tie = {pin.name: pin.attributes["function"] for pin in cell(library, "GR_TIEHL").all("pin")}
    assert tie == {"H": "1", "L": "0"}
    assert cell(library, "GR_TIEHL").all("leakage_power") == []
    assert float(cell(library, "GR_TIEHL").attributes["cell_leakage_power"]) == pytest.approx(20)


def test_opensta_reads_it_without_a_warning(written, tmp_path):
    _, path = written
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"CELLS [llength [get_lib_cells */*]]\"\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    said = done.stdout + done.stderr
    assert done.returncode == 0, said
    assert "CELLS 3" in said
    assert not [line for line in said.split("\n") if "warning" in line.lower() or "error" in line.lower()], said


def test_yosys_reads_it_without_a_warning(written):
    _, path = written
    assert shutil.which("yosys"), "Yosys is not on PATH"
    done = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "warning" not in (done.stdout + done.stderr).lower()


def test_result_of_another_corner_fails_before_writing(tmp_path):
    path = liberty.library_path(tmp_path, TYPICAL)
    path.write_text("earlier\n")
    with pytest.raises(liberty.LibertyError, match="characterised at slow_1p08V_125C, not typ_1p20V_25C"):
        liberty.write(tmp_path, TYPICAL, results(TYPICAL)[:2] + results(SLOW)[2:])
    assert path.read_text() == "earlier\n"


def test_failed_rename_keeps_the_old_file(monkeypatch, tmp_path):
    path = tmp_path / "lib/goguard_typ_1p20V_25C.lib"
    path.parent.mkdir()
    path.write_text("earlier\n")

    def broken(*_):
        raise OSError("disk full")

    monkeypatch.setattr(os, "replace", broken)
    with pytest.raises(OSError, match="disk full"):
        write_atomically(path, "new\n")
    assert path.read_text() == "earlier\n"
    assert [entry.name for entry in path.parent.iterdir()] == [path.name]


def test_cell_with_two_power_pins_fails():
    odd = RowCell("ODD", 1, (Pin("A", "INPUT"), Pin("Y", "OUTPUT"), Pin("VDD2", "INOUT", "POWER")) + SUPPLIES, {"Y": "!A"})
    with pytest.raises(liberty.LibertyError, match="one power and one ground pin"):
        liberty.supplies(odd)


def test_negative_zero_is_written_as_zero():
    assert liberty.number(-0.0) == "0"
    assert liberty.number(-1e-7) == "-1e-07"


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no such Liberty file"):
        liberty.read(tmp_path / "none.lib")


def test_cut_off_liberty_fails(written, tmp_path):
    _, path = written
    text = path.read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text.removesuffix("}\n"))
    with pytest.raises(liberty.LibertyError, match="cut off"):
        liberty.read(cut)
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(liberty.LibertyError, match="cut off|is not Liberty"):
        liberty.read(cut)


def test_table_with_a_word_fails(tmp_path):
    path = tmp_path / "odd.lib"
    path.write_text('library (odd) {\n  cell (X) {\n    pin (Y) {\n      timing () {\n'
                    '        cell_rise (t) { values ("0.1, zero"); }\n      }\n    }\n  }\n}\n')
    group = liberty.read(path).first("cell").first("pin").first("timing").first("cell_rise")
    with pytest.raises(liberty.LibertyError, match="no number"):
        liberty.values(group)


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_index_holds_the_kit_points(corner):
    path = kit.folder() / f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
    templates = {group.name: group for group in liberty.read(path).all("lu_table_template")}
    template = templates["TIMING_DELAY_7x7ds1"]
    for key, points in (("index_1", grid.SLEWS_NS), ("index_2", grid.LOADS_PF)):
        kit_points = liberty.table_index(template, {}, key)
        assert len(kit_points) == 7 and set(kit_points) <= set(points), key
    assert list(grid.SLEWS_NS) == sorted(grid.SLEWS_NS) and list(grid.LOADS_PF) == sorted(grid.LOADS_PF)


def test_unit_attributes():
    assert liberty.unit_scale('"1ns"', {"ns": 1e-9}, "time_unit") == 1e-9
    assert liberty.unit_scale(["1", "pf"], {"pf": 1e-12, "ff": 1e-15}, "capacitive_load_unit") == 1e-12
    for word in ("1furlong", "", ["pf"], None):
        with pytest.raises(liberty.LibertyError, match="is not one of"):
            liberty.unit_scale(word, {"pf": 1e-12}, "capacitive_load_unit")
