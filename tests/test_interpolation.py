from pathlib import Path

import pytest

from goguard.cells.catalogue import ROW_CELLS
from goguard.characterise import cells as characterised
from goguard.characterise import decks as deckmaker
from goguard.characterise import interpolation as ip
from goguard.characterise import logic, measures, runner
from goguard.corners import corner as find_corner

import sampled

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/characterise/interpolation"
INVERTER = ROW_CELLS["GR_INV_X1"]
TYPICAL = find_corner("typ_1p20V_25C")
PS = 1e-12


def error(measured_ps, listed_ps, table="cell_rise", point=ip.Point("centre", 0.05, 0.002)):
    return ip.Error("GR_INV_X1", "A_Y", "typ_1p20V_25C", table, point, measured_ps * PS, listed_ps * PS)


# limit

@pytest.mark.parametrize("listed, passed", [(103.01, False), (102.99, True), (96.99, False), (97.01, True)])
def test_share_limit_on_both_sides(listed, passed):
    assert error(100, listed).passed is passed


@pytest.mark.parametrize("listed, passed", [(12.01, False), (11.99, True), (7.99, False), (8.01, True)])
def test_two_picosecond_floor_on_both_sides(listed, passed):
    assert error(10, listed).passed is passed


def test_limit_is_the_larger_of_the_two():
    assert error(50, 51.9).passed and not error(50, 52.1).passed
    assert error(200, 205.9).passed and not error(200, 206.1).passed


# worst

@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_in_either_order(order):
    small, large = error(100, 102), error(100, 97.5)
    assert ip.worst([small, large][::order]) is large


def test_worst_weighs_each_error_by_its_own_limit():
    # 1.9 ps at 10 ps is within the floor, 2.5 ps at 100 ps is 83% of its share
    near_floor, share = error(10, 11.9), error(100, 102.5)
    for found in ([near_floor, share], [share, near_floor]):
        assert ip.worst(found) is near_floor


def test_worst_of_nothing_fails():
    with pytest.raises(ip.InterpolationError, match="no point"):
        ip.worst([])


# points and interpolation

def test_points_between_a_three_by_three_index():
    found = ip.points([1, 2, 4], [10, 20, 40])
    assert [point for point in found if point.place == "load"] == [ip.Point("load", slew, load) for slew in (1, 2, 4) for load in (15, 30)]
    assert [point for point in found if point.place == "slew"] == [ip.Point("slew", slew, load) for slew in (1.5, 3) for load in (10, 20, 40)]
    assert [point for point in found if point.place == "centre"] == [ip.Point("centre", slew, load) for slew in (1.5, 3) for load in (15, 30)]


def test_bilinear_against_a_hand_calculation():
    # z = 1 + 2 s + 3 l + 4 s l is bilinear, so interpolation gives it exactly
    slews, loads = [0.0, 1.0, 3.0], [0.0, 2.0, 5.0]
    rows = [[1 + 2 * s + 3 * l + 4 * s * l for l in loads] for s in slews]
    assert ip.bilinear(slews, loads, rows, 2.0, 3.5) == pytest.approx(1 + 4 + 10.5 + 28)
    assert ip.bilinear(slews, loads, rows, 3.0, 5.0) == pytest.approx(rows[2][2])
    assert ip.bilinear(slews, loads, rows, 0.0, 0.0) == pytest.approx(rows[0][0])


@pytest.mark.parametrize("slew, load", [(-0.1, 1.0), (3.1, 1.0), (1.0, 5.1)])
def test_point_outside_the_index_fails(slew, load):
    with pytest.raises(ip.InterpolationError, match="outside"):
        ip.bilinear([0.0, 3.0], [0.0, 5.0], [[0, 0], [0, 0]], slew, load)


def test_table_shorter_than_its_index_fails():
    with pytest.raises(ip.InterpolationError, match="rows"):
        ip.bilinear([0.0, 1.0, 2.0], [0.0, 1.0], [[0, 0], [0, 0]], 0.5, 0.5)


# liberty

def test_tables_of_a_small_library():
    (arc,) = logic.arcs(INVERTER)
    tables = ip.arc_tables(CASES / "inverter.lib", INVERTER, arc)
    assert sorted(tables) == sorted(name for _, _, name in ip.TABLES)
    rise = tables["cell_rise"]
    assert rise.slews == [0.02, 0.1] and rise.loads == [0.001, 0.011]
    assert rise.at(ip.Point("centre", 0.06, 0.006), "cell_rise") == pytest.approx((0.02 + 0.04 + 0.06 + 0.08) / 4 * 1e-9)


@pytest.mark.parametrize("name, message", [("no_transition.lib", "fall_transition of GR_INV_X1 A to Y is missing"),
                                           ("garbled.lib", "is not Liberty"), ("no_cell.lib", "no cell GR_INV_X1"),
                                           ("mixed_index.lib", "do not share one index"), ("missing.lib", "no such Liberty file")])
def test_unusable_library_fails(name, message):
    (arc,) = logic.arcs(INVERTER)
    with pytest.raises(ip.InterpolationError, match=message):
        ip.arc_tables(CASES / name, INVERTER, arc)


# measures

def small_decks():
    (arc,) = logic.arcs(INVERTER)
    return ip.arc_decks(INVERTER, TYPICAL, ROOT / "cells/GR_INV_X1.spice", arc, [0.0186, 0.1746], [0.007, 0.012])


def log_of(deck, value=1e-11):
    return "\n".join(f"{name} = {value if 'settled' not in name else 0:g}" for name in deck.measures)


def test_missing_measure_fails(tmp_path):
    deck = small_decks()[0]
    text = "\n".join(line for line in log_of(deck).split("\n") if not line.startswith(deck.measures[3]))
    with pytest.raises(measures.MeasureError, match=f"measure {deck.measures[3]} is missing"):
        characterised.interpret(INVERTER, deck, text, tmp_path)


def test_garbled_log_fails(tmp_path):
    deck = small_decks()[0]
    text = log_of(deck).replace(f"{deck.measures[0]} = 1e-11", f"{deck.measures[0]} = 1e-1x")
    with pytest.raises(measures.MeasureError, match="unreadable"):
        characterised.interpret(INVERTER, deck, text, tmp_path)


def test_unmeasured_point_fails():
    (arc,) = logic.arcs(INVERTER)
    tables = ip.arc_tables(CASES / "inverter.lib", INVERTER, arc)
    with pytest.raises(ip.InterpolationError, match="no rise edge measured"):
        ip.compare(INVERTER, arc, TYPICAL, tables, {})


def test_decks_cover_every_point_once():
    decks = small_decks()
    swept = {(deck.plan["slew"], round(edge.load * 1e12, 12)) for deck in decks for edge in deck.plan["edges"]}
    wanted = {(point.slew, round(point.load, 12)) for point in ip.points([0.0186, 0.1746], [0.007, 0.012])}
    assert swept == wanted
    assert len({deck.name for deck in decks}) == len(decks)


# pending rows

def test_pending_rows_against_the_points(tmp_path):
    past, inside = error(100, 110), error(100, 101, table="cell_fall")
    other = "report:interpolation:GR_BUF_X4/A_Y/typ_1p20V_25C/cell_rise/centre/s0.05/l0.002"
    stale = inside.key
    unlisted, found_stale = ip.listing([past, inside], {stale, other}, {("GR_INV_X1", "typ_1p20V_25C")})
    assert unlisted == [past.key] and found_stale == [stale]
    unlisted, found_stale = ip.listing([past, inside], {past.key}, {("GR_INV_X1", "typ_1p20V_25C")})
    assert unlisted == [] and found_stale == []


def test_pending_list_is_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"# misses\n{error(1, 2).key}  +100% against ngspice\nlibrary:cell:GR_FILL1  not built yet\n")
    assert ip.pending_keys(path) == {error(1, 2).key}
    path.write_text(f"{error(1, 2).key}\n")
    with pytest.raises(ip.InterpolationError, match="no reason"):
        ip.pending_keys(path)
    with pytest.raises(ip.InterpolationError, match="no such pending list"):
        ip.pending_keys(tmp_path / "absent")


def test_command_without_a_liberty_fails(tmp_path, capsys):
    (tmp_path / "pending").write_text("")
    code = ip.main(["--lib", str(tmp_path), "--netlists", str(ROOT / "cells"), "--runs", str(tmp_path / "runs"),
                    "--report", str(tmp_path / "report.txt"), "--pending", str(tmp_path / "pending"), "--corner", TYPICAL.name])
    assert code == 1
    assert "no such Liberty file" in capsys.readouterr().err
    assert not (tmp_path / "report.txt").exists()


# second method

def test_midpoint_delay_against_a_second_method(tmp_path):
    """A centre point (0.0966 ns, 9.5 fF) of the schematic inverter, measured by the module and by a sampled waveform."""
    decks = small_decks()
    found = runner.run_all(decks, tmp_path / "runs", 2, lambda deck, text: characterised.interpret(INVERTER, deck, text, tmp_path / "runs"))
    measured = ip.measured_points(decks, found)
    slew, load, vdd = ip.midpoints([0.0186, 0.1746])[0], round(ip.midpoints([0.007, 0.012])[0], 12), TYPICAL.vdd

    ramp = slew * 1e-9 / 0.6
    fall_at, rise_at, stop = 1e-9, 6e-9, 11e-9
    deck = "\n".join([
        "* GR_INV_X1, one falling and one rising input edge, read from sampled waveforms",
        *sampled.model_lines(),
        ".temp 25", f'.include "{ROOT}/cells/GR_INV_X1.spice"', "xdut a y vdd vss GR_INV_X1", f"vvdd vdd 0 {vdd}", "vvss vss 0 0",
        f"va a 0 pwl(0 {vdd} {fall_at} {vdd} {fall_at + ramp} 0 {rise_at} 0 {rise_at + ramp} {vdd})", f"cy y 0 {load}p",
        ".option klu method=gear reltol=1e-5", f".tran 0.1p {stop} 0 1p",
        ".control", "set wr_singlescale", "run", "wrdata waves.txt v(y)", "quit", ".endc", ".end", ""])
    rows = sampled.run(deck, tmp_path)
    times, volts = [row[0] for row in rows], [row[1] for row in rows]

    second = {"rise": sampled.crossing(times, volts, vdd / 2, fall_at) - (fall_at + ramp / 2),
              "fall": sampled.crossing(times, volts, vdd / 2, rise_at) - (rise_at + ramp / 2)}
    for edge, delay in second.items():
        ours = measured[edge, slew, load][0]
        other = measured["fall" if edge == "rise" else "rise", slew, load][0]
        allowed = 0.01 * delay + 0.5e-12
        assert abs(ours - delay) <= allowed, f"{edge}: module {ours / PS:.2f} ps, second method {delay / PS:.2f} ps"
        assert abs(other - delay) > allowed, f"a swapped {edge} edge would not be caught at this point"


def test_report_names_every_cell_table_and_place():
    (arc,) = logic.arcs(INVERTER)
    errors = [error(100, 101 + k, table=name, point=ip.Point(place, 0.05, 0.002))
              for k, (name, place) in enumerate((name, place) for _, _, name in ip.TABLES for place in ip.PLACES)]
    results = [ip.Result(ROW_CELLS["GR_TAP"], TYPICAL, {}), ip.Result(INVERTER, TYPICAL, {arc.name: errors})]
    text = ip.report_text(results, "python -m goguard.characterise.interpolation", 1.0, 2, set())
    assert "GR_TAP" in text and "no timing arc" in text
    for _, _, name in ip.TABLES:
        for place in ip.PLACES:
            assert any(name in line and ip.PLACE_NAMES[place] in line for line in text.split("\n")), (name, place)
    assert "points past the limit: 9 of 12" in text
    assert text.count("(not in signoff/pending)") == 9


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_side_state_in_either_order(order):
    class Deck:
        plan = {"slew": 0.05}

    def figures(delay, slew):
        return [(deckmaker.Edge("rise", "fall", 0, 1e-9, 0.002e-12, 0), (delay, slew, 0.0, 0.0))]

    fast, slow = figures(40e-12, 30e-12), figures(50e-12, 20e-12)
    found = ip.measured_points([Deck(), Deck()], [fast, slow][::order])
    assert found["rise", 0.05, 0.002] == (50e-12, 20e-12)
