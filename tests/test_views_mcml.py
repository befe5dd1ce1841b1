import re
import shutil
import subprocess
from pathlib import Path

import pytest

from goguard.cells.catalogue import MCML_CELLS, SUPPLIES, BlockCell, Pin
from goguard.characterise.cells import CellResult
from goguard.characterise.mcml import decks, grid
from goguard.characterise.measures import Timing
from goguard.corners import CORNERS
from goguard.views import liberty, verilog

TYPICAL, SLOW = CORNERS["typ_1p20V_25C"], CORNERS["slow_1p08V_125C"]
INVERTER, BIAS = MCML_CELLS["MCML_INV"], MCML_CELLS["MCML_BIAS"]
SAMPLE = Path(__file__).resolve().parents[1] / "tests/cases/characterise/sample.lib"
AREAS = {"MCML_INV": 20.16 * 10.08, "MCML_BIAS": 30.24 * 15.12}
STATES = [(("A", 0), ("A_N", 1)), (("A", 1), ("A_N", 0))]


def table(base, step):
    return [[base + step * (i + 3 * j) for j in range(len(grid.LOADS_PF))] for i in range(len(grid.SLEWS_NS))]


def result(corner):
    arcs = []
    for arc, offset in zip(decks.arcs(INVERTER), (0.0, 5e-12)):
        timed = Timing()
        for edge, base in (("rise", 60e-12 + offset), ("fall", 90e-12 + offset)):
            timed.delay[edge] = table(base, 10e-12)
            timed.slew[edge] = table(base * 1.5, 20e-12)
            timed.energy[edge] = table(-1e-15, -0.5e-15)
        arcs.append((arc, timed))
    capacitance = {"A": {"rise": 27e-15, "fall": 28e-15}, "A_N": {"rise": 29e-15, "fall": 26e-15}}
    return CellResult(INVERTER, corner, {STATES[0]: 150e-6, STATES[1]: 152e-6}, capacitance, arcs)


@pytest.fixture(params=[TYPICAL, SLOW], ids=lambda corner: corner.name)
def written(request, tmp_path):
    corner = request.param
    path = liberty.library_path(tmp_path, corner, liberty.MCML)
    path.write_text(liberty.mcml_library_text(corner, [result(corner)], AREAS, [BIAS]))
    return corner, path


def cell(library, name):
    return next(group for group in library.all("cell") if group.name == name)


def test_library_of_its_own(written):
    corner, path = written
    assert path.name == f"goguard_mcml_{corner.name}.lib"
    library = liberty.read(path)
    assert library.name == f"goguard_mcml_{corner.name}"
    assert float(library.attributes["nom_voltage"]) == corner.vdd
    for edge in ("rise", "fall"):
        assert library.attributes[f"input_threshold_pct_{edge}"] == library.attributes[f"output_threshold_pct_{edge}"] == "50"
        assert library.attributes[f"slew_lower_threshold_pct_{edge}"] == "20"
        assert library.attributes[f"slew_upper_threshold_pct_{edge}"] == "80"
    template = library.first("lu_table_template")
    assert template.name == "delay_8x7"
    assert template.attributes["index_1"] == ["0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1, 2"]
    assert template.attributes["index_2"] == ["0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16"]
    assert [group.name for group in library.all("cell")] == ["MCML_INV", "MCML_BIAS"]


def test_inverter(written):
    _, path = written
    inverter = cell(liberty.read(path), "MCML_INV")
    assert float(inverter.attributes["area"]) == pytest.approx(AREAS["MCML_INV"])
    assert float(inverter.attributes["cell_leakage_power"]) == pytest.approx(151e6)
    assert {group.attributes["when"]: float(group.attributes["value"]) for group in inverter.all("leakage_power")} == {
        "!A&A_N": pytest.approx(150e6), "A&!A_N": pytest.approx(152e6)}
    pins = {pin.name: pin for pin in inverter.all("pin")}
    assert list(pins) == ["A", "A_N", "Y", "Y_N", "VBN", "VBP"]
    assert pins["A"].attributes["complementary_pin"] == "A_N" and pins["Y"].attributes["complementary_pin"] == "Y_N"
    assert "complementary_pin" not in pins["A_N"].attributes and "complementary_pin" not in pins["Y_N"].attributes
    assert float(pins["A_N"].attributes["rise_capacitance"]) == pytest.approx(0.029)
    assert float(pins["A_N"].attributes["capacitance"]) == pytest.approx(0.0275)
    for name in ("VBN", "VBP"):
        assert pins[name].attributes == {"direction": "input"}
    for name, function, sense in (("Y", "!A", "negative_unate"), ("Y_N", "A", "positive_unate")):
        assert pins[name].attributes["function"] == function
        timing = pins[name].first("timing")
        assert timing.attributes["related_pin"] == "A" and timing.attributes["timing_sense"] == sense
        rows = liberty.values(timing.first("cell_fall"))
        assert len(rows) == len(grid.SLEWS_NS) and {len(row) for row in rows} == {len(grid.LOADS_PF)}
        power = pins[name].first("internal_power")
        assert liberty.values(power.first("rise_power"))[0][0] == pytest.approx(-0.001)
    assert liberty.values(pins["Y"].first("timing").first("cell_rise"))[1][2] == pytest.approx(0.13)
    assert liberty.values(pins["Y_N"].first("timing").first("cell_rise"))[1][2] == pytest.approx(0.135)


def test_bias_cell_has_pins_with_a_direction_only(written):
    _, path = written
    bias = cell(liberty.read(path), "MCML_BIAS")
    assert float(bias.attributes["area"]) == pytest.approx(AREAS["MCML_BIAS"])
    assert "cell_leakage_power" not in bias.attributes
    assert {pin.name: pin.attributes for pin in bias.all("pin")} == {
        "IREF": {"direction": "input"}, "ISW": {"direction": "input"}, "VBN": {"direction": "output"}, "VBP": {"direction": "output"}}
    assert {pin.name for pin in bias.all("pg_pin")} == {"VDD", "VSS"}


def test_bias_cell_with_a_signal_pin_fails():
    odd = BlockCell("ODD_BIAS", (Pin("IREF", "INPUT", "ANALOG"), Pin("EN", "INPUT")) + SUPPLIES, bias=("IREF",), role="bias")
    with pytest.raises(liberty.LibertyError, match="ODD_BIAS has signal pins EN"):
        liberty.mcml_library_text(TYPICAL, [], {"ODD_BIAS": 1.0}, [odd])


def test_result_of_another_corner_fails():
    with pytest.raises(liberty.LibertyError, match="characterised at slow_1p08V_125C, not typ_1p20V_25C"):
        liberty.mcml_library_text(TYPICAL, [result(SLOW)], AREAS, [BIAS])


def test_opensta_and_yosys_read_it_without_a_warning(written, tmp_path):
    _, path = written
    assert shutil.which("sta") and shutil.which("yosys"), "OpenSTA or Yosys is not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"CELLS [llength [get_lib_cells */*]]\"\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    said = done.stdout + done.stderr
    assert done.returncode == 0 and "CELLS 2" in said, said
    assert not [line for line in said.split("\n") if "warning" in line.lower() or "error" in line.lower()], said
    done = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    assert done.returncode == 0 and "warning" not in (done.stdout + done.stderr).lower(), done.stdout + done.stderr


# block areas

def lef(tmp_path, name, body):
    (tmp_path / f"{name}.lef").write_text(body)
    return tmp_path


def test_block_area_from_the_macros_size(tmp_path):
    folder = lef(tmp_path, "MCML_INV", "VERSION 5.8 ;\nMACRO MCML_INVX\n  SIZE 1 BY 1 ;\nEND MCML_INVX\n"
                                       "MACRO MCML_INV\n  CLASS BLOCK ;\n  SIZE 20.160 BY 10.080 ;\nEND MCML_INV\n")
    assert liberty.block_area(folder, "MCML_INV") == pytest.approx(203.2128)


@pytest.mark.parametrize("body, message", [
    ("MACRO MCML_INV\n  CLASS BLOCK ;\nEND MCML_INV\n", "no SIZE in MACRO MCML_INV"),
    ("MACRO MCML_INV\n  SIZE 20.16 BY ten ;\nEND MCML_INV\n", "is no pair of numbers"),
    ("MACRO MCML_INV\n  SIZE 0 BY 10.08 ;\nEND MCML_INV\n", "is empty"),
    ("MACRO MCML_INV\n  SIZE 20.16 BY 10.08 ;\n", "no SIZE in MACRO MCML_INV"),
])
def test_block_area_that_cannot_be_read_fails(tmp_path, body, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.block_area(lef(tmp_path, "MCML_INV", body), "MCML_INV")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="MCML_INV.lef: no such LEF file"):
        liberty.block_area(tmp_path, "MCML_INV")


def test_family_of_a_library():
    assert liberty.family_of("goguard_mcml_typ_1p20V_25C") is liberty.MCML
    assert liberty.family_of("goguard_typ_1p20V_25C") is liberty.ROW
    with pytest.raises(liberty.LibertyError, match="belongs to no goguard family"):
        liberty.family_of("sample")


# Verilog

def test_mcml_modules(written, tmp_path):
    _, path = written
    paths = verilog.write(path, tmp_path)
    inverter, bias = (item.read_text() for item in paths)
    assert "module MCML_INV (A, A_N, Y, Y_N, VBN, VBP);" in inverter
    assert "assign Y = ~A;" in inverter and "assign Y_N = A;" in inverter
    timings = {pin.name: pin.first("timing") for pin in cell(liberty.read(path), "MCML_INV").all("pin") if pin.first("timing")}
    i, j = grid.SLEWS_NS.index(grid.SPECIFY_SLEW_NS), grid.LOADS_PF.index(grid.SPECIFY_LOAD_PF)
    for output, timing in timings.items():
        rise, fall = (liberty.values(timing.first(kind))[i][j] for kind in ("cell_rise", "cell_fall"))
        assert f"(A => {output}) = ({rise:.4f}, {fall:.4f});" in inverter
    assert "module MCML_BIAS (IREF, ISW, VBN, VBP);" in bias and "assign" not in bias and "specify" not in bias
    assert "VDD" not in inverter + bias


def test_mcml_modules_simulate(written, tmp_path):
    _, path = written
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    written_paths = verilog.write(path, tmp_path)
    bench = tmp_path / "bench.v"
    bench.write_text("module bench; reg a; wire y, y_n, vbn, vbp;\n"
                     "MCML_BIAS bias (.IREF(1'b0), .ISW(1'b0), .VBN(vbn), .VBP(vbp));\n"
                     "MCML_INV inv (.A(a), .A_N(~a), .Y(y), .Y_N(y_n), .VBN(vbn), .VBP(vbp));\n"
                     "initial begin a = 0; #1 $display(\"%b%b%b\", a, y, y_n); a = 1; #1 $display(\"%b%b%b\", a, y, y_n); end\n"
                     "endmodule\n")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), str(bench), *map(str, written_paths)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    assert ran.stdout.split() == ["010", "101"]


def inserted(text, after, value):
    """The sample library with a load point after the given one, each row of values given a copy of that column."""
    def widen(match):
        words = [word.strip() for word in match[1].split(",")]
        at = words.index(after) + 1 if after in words else None
        return 'index_2 ("' + ", ".join(words[:at] + [value] + words[at:]) + '")' if at else match[0]

    text = re.sub(r'index_2 \("([^"]*)"\)', widen, text)

    def row(match):
        words = [word.strip() for word in match[1].split(",")]
        return '"' + ", ".join(words[:1] + ["9.999"] + words[1:]) + '"'

    return re.sub(r"values \((.*?)\)", lambda found: re.sub(r'"([^"]*)"', row, found[0]), text)


def test_inserted_index_point_keeps_the_verilog_delays(tmp_path):
    before = verilog.write(SAMPLE, tmp_path / "before", ["GR_NAND2"])[0].read_text()
    wider = tmp_path / "wider.lib"
    wider.write_text(inserted(SAMPLE.read_text(), "0.001", "0.003"))
    library = liberty.read(wider)
    nand = next(group for group in library.all("cell") if group.name == "GR_NAND2")
    assert library.first("lu_table_template").attributes["index_2"] == ["0.001, 0.003, 0.0234, 0.1"]
    output = next(pin for pin in nand.all("pin") if pin.name == "Y")
    assert len(liberty.values(output.first("timing").first("cell_rise"))[0]) == 4
    after = verilog.write(wider, tmp_path / "after", ["GR_NAND2"])[0].read_text()
    assert after.split("\n")[1:] == before.split("\n")[1:]
    assert "(A => Y) = (0.0220, 0.1220);" in after


def test_specify_point_missing_from_the_index_fails(tmp_path):
    narrow = tmp_path / "narrow.lib"
    narrow.write_text(SAMPLE.read_text().replace('index_2 ("0.001, 0.0234, 0.1")', 'index_2 ("0.001, 0.02, 0.1")'))
    with pytest.raises(verilog.VerilogError, match="index_2 of cell_rise holds 0.0234 0 times, expected once"):
        verilog.write(narrow, tmp_path, ["GR_NAND2"])


def test_library_of_no_family_fails(tmp_path):
    other = tmp_path / "other.lib"
    other.write_text(SAMPLE.read_text().replace("library (goguard_sample)", "library (sample)"))
    with pytest.raises(verilog.VerilogError, match="library sample belongs to no goguard family"):
        verilog.write(other, tmp_path, ["GR_NAND2"])


def test_command_line_takes_both_libraries(written, tmp_path, capsys):
    _, path = written
    assert verilog.main([str(SAMPLE), str(path), "--out", str(tmp_path), "--cell", "GR_NAND2", "--cell", "MCML_INV"]) == 0
    assert sorted(item.name for item in tmp_path.iterdir()) == ["GR_NAND2.v", "MCML_INV.v", path.name]
    assert verilog.main([str(SAMPLE), str(path), "--out", str(tmp_path / "none"), "--cell", "MCML_AND2"]) == 1
    assert "no cell MCML_AND2" in capsys.readouterr().err
    assert not (tmp_path / "none").exists()
