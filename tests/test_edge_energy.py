import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from goguard.cells.catalogue import ROW_CELLS
from goguard.characterise import edge_energy, measures
from goguard.characterise.edge_energy import LIMIT_J

from edited import edited

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/characterise/energy"
INVERTER = CASES / "inverter.lib"
SCHEMATICS = ROOT / "cells"
GARBLED = ROOT / "tests/cases/characterise/garbled"
TYPICAL = "typ_1p20V_25C"
LISTED = {"rise": 4.3e-15, "fall": -0.6e-15}


def variant(tmp_path, old, new, count=1):
    return edited(INVERTER, tmp_path, old, new, count)


def run(capsys, liberty, netlists=SCHEMATICS, runs=None):
    code = edge_energy.main(["--liberty", str(liberty), "--netlists", str(netlists), "--runs", str(runs or "unused"),
                             "--jobs", "2"])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def with_simulated(monkeypatch, figures):
    monkeypatch.setattr(edge_energy, "simulate", lambda found, path, root, jobs: dict(figures))


# comparison at the limit

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1])
def test_difference_just_inside_the_limit_passes(monkeypatch, capsys, edge, sign):
    simulated = dict(LISTED)
    simulated[edge] += sign * 0.98 * LIMIT_J
    with_simulated(monkeypatch, simulated)
    code, out, _ = run(capsys, INVERTER)
    assert code == 0
    assert out.rstrip().endswith("edge energy pass")


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [1, -1])
def test_difference_just_past_the_limit_fails(monkeypatch, capsys, edge, sign):
    simulated = dict(LISTED)
    simulated[edge] += sign * 1.02 * LIMIT_J
    with_simulated(monkeypatch, simulated)
    code, out, _ = run(capsys, INVERTER)
    other = "fall" if edge == "rise" else "rise"
    assert code == 1
    assert out.rstrip().endswith(f"edge energy FAIL on {edge}")
    verdicts = {line.split()[0]: line.split()[-1] for line in out.split("\n") if line.split()[:1] in (["rise"], ["fall"])}
    assert verdicts == {edge: "FAIL", other: "pass"}


def test_verdict_keeps_the_sign_of_the_difference():
    high, low = edge_energy.compare({"rise": 2e-15, "fall": 1e-15}, {"rise": 1e-15, "fall": 2e-15})
    assert high.difference == pytest.approx(1e-15) and low.difference == pytest.approx(-1e-15)
    assert not high.passed and not low.passed


# the point and its figures

def test_listing_reads_the_smallest_point_in_si_units():
    found = edge_energy.listing(INVERTER)
    assert (found.cell, found.pin, found.output, found.sense) == ("GR_INV_X1", "A", "Y", "negative_unate")
    assert found.slew == pytest.approx(18.6e-12) and found.load == pytest.approx(1e-15)
    assert found.energy == pytest.approx(LISTED)
    assert found.ramps["rise"] == pytest.approx(18.6e-12 / 0.6)


def reversed_index(tmp_path, key, table):
    """The inverter case with one index of one table in falling order, its values reordered to match."""
    text = INVERTER.read_text()
    start = text.index(f"{table} (energy_2x3)")
    end = text.index("}", start)
    block = text[start:end]
    lines = block.split("\n")
    index = next(k for k, line in enumerate(lines) if line.strip().startswith(key))
    points = lines[index].split('"')[1].split(", ")
    lines[index] = lines[index].replace(", ".join(points), ", ".join(reversed(points)))
    rows = [k for k, line in enumerate(lines) if line.strip().startswith('"')]
    values = [lines[k].split('"')[1].split(", ") for k in rows]
    values = values[::-1] if key == "index_1" else [row[::-1] for row in values]
    for k, row in zip(rows, values):
        lines[k] = lines[k].replace(lines[k].split('"')[1], ", ".join(row))
    path = tmp_path / "reversed.lib"
    path.write_text(text[:start] + "\n".join(lines) + text[end:])
    return path


@pytest.mark.parametrize("key", ["index_1", "index_2"])
@pytest.mark.parametrize("table", ["rise_power", "fall_power"])
def test_smallest_point_is_chosen_by_value_in_either_order(tmp_path, key, table):
    found = edge_energy.listing(reversed_index(tmp_path, key, table))
    assert found.slew == pytest.approx(18.6e-12) and found.load == pytest.approx(1e-15)
    assert found.energy == pytest.approx(LISTED)


def test_femtofarad_load_unit_scales_the_energy(tmp_path):
    path = variant(tmp_path, "capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);")
    found = edge_energy.listing(path)
    assert found.load == pytest.approx(1e-18) and found.energy["rise"] == pytest.approx(4.3e-18)


# unreadable Liberty

def test_missing_liberty_fails(tmp_path, capsys):
    code, _, err = run(capsys, tmp_path / "none.lib")
    assert code == 1 and "none.lib: no such Liberty file" in err


def test_cut_off_liberty_fails(tmp_path, capsys):
    path = tmp_path / "cut.lib"
    path.write_text(INVERTER.read_text()[:2000])
    code, _, err = run(capsys, path)
    assert code == 1 and "cut.lib" in err


@pytest.mark.parametrize("old, new, message", [
    ("cell (GR_INV_X1)", "cell (GR_INV_X2)", "no cell GR_INV_X1"),
    ("rise_power (energy_2x3)", "rise_other (energy_2x3)", "has no rise_power table from A to Y"),
    ("fall_power (energy_2x3)", "fall_other (energy_2x3)", "has no fall_power table from A to Y"),
    ("internal_power ()", "other_power ()", "has no internal_power group on an output pin"),
    ("timing ()", "other ()", "has no timing group from A to Y"),
    ("pin (A)", "pin (B)", "related_pin A of pin Y is no input pin"),
    ("timing_sense : negative_unate;", "timing_sense : non_unate;", "timing_sense from A to Y is non_unate, not unate"),
    ("pg_type : primary_power;", "pg_type : backup_power;", "has no pg_pin of type primary_power"),
    ("default_operating_conditions : typ_1p20V_25C;", "default_operating_conditions : nocorner;", "unknown corner 'nocorner'"),
    ("nom_voltage : 1.2;", "nom_voltage : 1.08;", "nom_voltage is 1.08, and corner typ_1p20V_25C has 1.2"),
    ('time_unit : "1ns";', 'time_unit : "1fortnight";', "time_unit: unit '1fortnight'"),
    ("slew_upper_threshold_pct_fall : 80;", "", "has no slew_upper_threshold_pct_fall"),
    ("variable_1 : input_transition_time;", "variable_1 : total_output_net_capacitance;", "template energy_2x3 has variables"),
])
def test_liberty_without_what_the_check_reads_fails(tmp_path, capsys, old, new, message):
    code, _, err = run(capsys, variant(tmp_path, old, new))
    assert code == 1 and message in err


def test_point_missing_from_the_fall_index_fails(tmp_path, capsys):
    text = INVERTER.read_text()
    at = text.index("fall_power")
    path = tmp_path / "variant.lib"
    path.write_text(text[:at] + text[at:].replace('index_2 ("0.001, ', 'index_2 ("0.002, ', 1))
    code, _, err = run(capsys, path)
    assert code == 1 and "fall_power index_2 holds 0.001 0 times, expected once (0.002, 0.0234, 0.039)" in err


def test_values_fewer_than_the_index_fail(tmp_path, capsys):
    path = variant(tmp_path, '"-0.00072, -0.00043, -0.00036"', '"-0.00072, -0.00043"')
    code, _, err = run(capsys, path)
    assert code == 1 and "fall_power: the values are not 2 rows of 3" in err


def test_garbled_value_fails(tmp_path, capsys):
    code, _, err = run(capsys, variant(tmp_path, '"0.0043, ', '"0.00x43, '))
    assert code == 1 and "rise_power" in err and "no number" in err


# the benches

def bench(edge="rise"):
    return edge_energy.bench(edge_energy.listing(INVERTER), SCHEMATICS / "GR_INV_X1.spice", edge)


def test_bench_starts_from_the_operating_point_and_measures_the_load():
    deck = bench()
    lines = deck.text.split("\n")
    assert lines[0].startswith("* GR_INV_X1 A to Y, output rise from the operating point")
    assert "vload y load 0" in lines and "cload load 0 1e-15" in lines
    assert lines.index("op") < next(k for k, line in enumerate(lines) if line.startswith("tran "))
    assert not any("uic" in line for line in lines)
    assert "va a 0 pwl(0 0 1 0)" in lines
    assert "alter @va[pwl] = [ 0 1.2 5e-11 1.2 8.1e-11 0 2.131e-09 0 ]" in lines


def log(**values):
    return "\n".join(f"{name} = {value}" for name, value in values.items())


GOOD = {"standing": -3e-11, "supply": -4.785e-15, "charge": 1.2e-15, "begin": 1e-7, "settled": 1.2}


def test_rise_energy_takes_the_measured_load_charge():
    deck = bench("rise")
    span = deck.plan["end"] - deck.plan["start"]
    found = edge_energy.interpret(deck, log(**GOOD), "root")
    assert found == pytest.approx(-1.2 * (-4.785e-15 + 3e-11 * span) - 1.2 * 1.2e-15)


def test_fall_energy_takes_no_load_charge():
    deck = bench("fall")
    values = GOOD | {"supply": 5.1e-16, "charge": -1.2e-15, "begin": 1.2, "settled": 1e-7}
    span = deck.plan["end"] - deck.plan["start"]
    assert edge_energy.interpret(deck, log(**values), "root") == pytest.approx(-1.2 * (5.1e-16 + 3e-11 * span))


@pytest.mark.parametrize("text, message", [
    (log(**{name: value for name, value in GOOD.items() if name != "charge"}), "measure charge is missing"),
    (log(**GOOD).replace("supply = -4.785e-15", "supply = -4.7x85e-15"), "measure supply is unreadable"),
    (log(**GOOD).replace("settled = 1.2", " meas tran settled find v(y) at=2.131e-09 failed!"), "measure settled failed"),
    ("ngspice-45 done", "measure standing is missing"),
])
def test_garbled_log_or_missing_measure_fails(text, message):
    with pytest.raises(measures.MeasureError, match=message):
        edge_energy.interpret(bench(), text, "root")


@pytest.mark.parametrize("name, value", [("settled", 1.2 * (1 - 1.02 * edge_energy.RAIL_SHARE)),
                                         ("begin", 1.2 * 1.02 * edge_energy.RAIL_SHARE)])
def test_output_off_its_rail_fails(name, value):
    with pytest.raises(measures.MeasureError, match="not within 0.1%"):
        edge_energy.interpret(bench(), log(**GOOD | {name: value}), "root")


@pytest.mark.parametrize("name, value", [("settled", 1.2 * (1 - 0.98 * edge_energy.RAIL_SHARE)),
                                         ("begin", 1.2 * 0.98 * edge_energy.RAIL_SHARE)])
def test_output_near_its_rail_passes(name, value):
    edge_energy.interpret(bench(), log(**GOOD | {name: value}), "root")


def test_missing_netlist_fails(tmp_path, capsys):
    code, _, err = run(capsys, INVERTER, tmp_path)
    assert code == 1 and f"{tmp_path}/GR_INV_X1.spice: no such netlist" in err


def test_netlist_with_other_ports_fails(tmp_path, capsys):
    (tmp_path / "GR_INV_X1.spice").write_text(".subckt GR_INV_X1 A Z VDD VSS\n.ends\n")
    code, _, err = run(capsys, INVERTER, tmp_path)
    assert code == 1 and "has ports A Z VDD VSS, and the Liberty has pins A Y VDD VSS" in err


def test_ngspice_failure_fails(tmp_path, capsys):
    code, _, err = run(capsys, INVERTER, GARBLED, tmp_path / "runs")
    assert code == 1 and "ngspice failed on" in err and "unknown subckt" in err


def test_missing_kit_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code, _, err = run(capsys, INVERTER, runs=tmp_path / "runs")
    assert code == 1 and "PDK_ROOT is not set" in err


# the characteriser with and without deliberate bugs

def characterised(tmp_path, patch_name=None):
    """The row Liberty that a copy of the package writes, with the patch applied when one is named."""
    shutil.copytree(ROOT / "goguard", tmp_path / "goguard", ignore=shutil.ignore_patterns("__pycache__"))
    if patch_name:
        done = subprocess.run(["patch", "-p1", "-i", str(CASES / patch_name)], cwd=tmp_path, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    cells = [word for name in ROW_CELLS for word in ("--cell", name)]
    done = subprocess.run([sys.executable, "-m", "goguard.characterise", *cells, "--corner", TYPICAL, "--netlists", str(SCHEMATICS),
                           "--out", str(tmp_path / "lib"), "--runs", str(tmp_path / "char"), "--jobs", "2"],
                          cwd=tmp_path, env=os.environ | {"PYTHONPATH": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return tmp_path / "lib" / f"goguard_{TYPICAL}.lib"


@pytest.mark.parametrize("patch_name, failed", [(None, None), ("double_fall.patch", "fall"),
                                                ("swap_edges.patch", "rise and fall")])
def test_characteriser_with_deliberate_bugs(tmp_path, capsys, patch_name, failed):
    path = characterised(tmp_path, patch_name)
    code, out, err = run(capsys, path, SCHEMATICS, tmp_path / "edge")
    assert not err
    if failed:
        assert code == 1 and out.rstrip().endswith(f"edge energy FAIL on {failed}")
    else:
        assert code == 0 and out.rstrip().endswith("edge energy pass")
