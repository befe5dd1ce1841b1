from pathlib import Path

import pytest

from goguard.cells.catalogue import ROW_CELLS
from goguard.characterise import cells, grid, measures
from goguard.characterise.decks import Edge, static_deck
from goguard.corners import corner

LOGS = Path(__file__).resolve().parents[1] / "tests/cases/characterise/logs"
STATIC = ("supply_0", "level_y_0", "supply_1", "level_y_1")
VDD = 1.2


def test_read_static_log():
    values = measures.read((LOGS / "static.log").read_text(), STATIC, "static.log")
    assert values == {"supply_0": -3.28501e-11, "level_y_0": 1.2, "supply_1": -4.31404e-11, "level_y_1": 5.237868e-08}


def test_missing_measure_fails():
    with pytest.raises(measures.MeasureError, match="static_missing.log: measure level_y_1 is missing"):
        measures.read((LOGS / "static_missing.log").read_text(), STATIC, "static_missing.log")


def test_garbled_measure_fails():
    with pytest.raises(measures.MeasureError, match=r"measure supply_1 is unreadable \('-4.31404e-'\)"):
        measures.read((LOGS / "static_garbled.log").read_text(), STATIC, "static_garbled.log")


def test_failed_measure_fails():
    text = (LOGS / "timing_failed.log").read_text()
    assert measures.read(text, ("delay_fall_0",), "timing_failed.log") == {"delay_fall_0": 1.519795e-09}
    with pytest.raises(measures.MeasureError, match="measure delay_fall_1 failed"):
        measures.read(text, ("delay_fall_0", "delay_fall_1"), "timing_failed.log")


@pytest.mark.parametrize("word", ["nan", "inf", "1.2.3", "0x10"])
def test_value_that_is_no_number_fails(word):
    with pytest.raises(measures.MeasureError, match="unreadable"):
        measures.read(f"supply_0 = {word}\n", ("supply_0",), "log")


def test_repeated_measure_fails():
    with pytest.raises(measures.MeasureError, match="printed 2 times"):
        measures.read("supply_0 = 1e-11\nsupply_0 = 2e-11\n", ("supply_0",), "log")


def edge_values(edge, delay=50e-12, last=None, slew=40e-12, settled=None, supply=-10e-15, standing=0.0, charge=4e-15, leak=0.0):
    settled = (VDD if edge.output_edge == "rise" else 0.0) if settled is None else settled
    figures = {"delay": delay, "lastdelay": delay if last is None else last, "slew": slew, "settled": settled,
               "supply": supply, "standing": standing, "charge": charge, "leak": leak}
    return {edge.measure(name): value for name, value in figures.items()}


RISE = Edge("rise", "fall", 1e-9, 3e-9, 10e-15, 2)
FALL = Edge("fall", "rise", 0.1e-9, 1e-9, 10e-15, 2)


def test_edge_figures_subtract_load_and_leakage():
    delay, slew, energy, charge = measures.edge_figures(edge_values(RISE, supply=-20e-15, standing=-1e-6), RISE, VDD, "log")
    assert delay == 50e-12 and slew == 40e-12
    drawn = VDD * (20e-15 - 1e-6 * 2e-9)
    assert energy == pytest.approx(drawn - 10e-15 * VDD ** 2)
    assert charge == pytest.approx(4e-15)
    _, _, fall_energy, _ = measures.edge_figures(edge_values(FALL, supply=-1e-15), FALL, VDD, "log")
    assert fall_energy == pytest.approx(VDD * 1e-15)


def test_settle_limit():
    inside = (1 - measures.SETTLED_SHARE * 0.99) * VDD
    measures.edge_figures(edge_values(RISE, settled=inside), RISE, VDD, "log")
    outside = (1 - measures.SETTLED_SHARE * 1.01) * VDD
    with pytest.raises(measures.MeasureError, match="not within 1% of 1.2 V"):
        measures.edge_figures(edge_values(RISE, settled=outside), RISE, VDD, "log")
    with pytest.raises(measures.MeasureError, match="not within 1% of 0 V"):
        measures.edge_figures(edge_values(FALL, settled=measures.SETTLED_SHARE * 1.01 * VDD), FALL, VDD, "log")


def test_second_crossing_limit():
    delay = 100e-12
    measures.edge_figures(edge_values(FALL, delay=delay, last=delay * (1 + measures.REPEATED_SHARE * 0.9)), FALL, VDD, "log")
    with pytest.raises(measures.MeasureError, match="more than once"):
        measures.edge_figures(edge_values(FALL, delay=delay, last=delay * (1 + measures.REPEATED_SHARE * 1.1)), FALL, VDD, "log")


def test_slew_must_be_positive():
    measures.edge_figures(edge_values(FALL, slew=1e-15), FALL, VDD, "log")
    with pytest.raises(measures.MeasureError, match="slew"):
        measures.edge_figures(edge_values(FALL, slew=0.0), FALL, VDD, "log")


def timing(delay, slew, energy):
    found = measures.Timing()
    for edge in ("rise", "fall"):
        found.delay[edge] = [[delay] * len(grid.LOADS_PF) for _ in grid.SLEWS_NS]
        found.slew[edge] = [[slew] * len(grid.LOADS_PF) for _ in grid.SLEWS_NS]
        found.energy[edge] = [[energy] * len(grid.LOADS_PF) for _ in grid.SLEWS_NS]
    return found


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_side_state_in_either_order(order):
    fast, slow = timing(10e-12, 90e-12, 1e-15), timing(20e-12, 30e-12, 2e-15)
    merged = measures.slowest([fast, slow] if order == 0 else [slow, fast])
    assert merged.delay["rise"][3][4] == 20e-12
    assert merged.slew["fall"][0][0] == 30e-12
    assert merged.energy["rise"][6][6] == 2e-15


def test_slowest_per_entry():
    one, other = timing(10e-12, 10e-12, 1e-15), timing(20e-12, 20e-12, 2e-15)
    one.delay["fall"][2][5] = 30e-12
    merged = measures.slowest([one, other])
    assert merged.delay["fall"][2][5] == 30e-12 and merged.slew["fall"][2][5] == 10e-12
    assert merged.delay["fall"][2][4] == 20e-12 and merged.slew["fall"][2][4] == 20e-12


def test_slowest_of_nothing_fails():
    with pytest.raises(measures.MeasureError):
        measures.slowest([])


def test_incomplete_table_fails():
    table = measures.empty_table()
    for row in table:
        row[:] = [1.0] * len(row)
    measures.complete(table, "ok")
    table[-1][0] = None
    with pytest.raises(measures.MeasureError, match="1 entries were not measured, first at slew 2.5074 ns, load 0.001 pF"):
        measures.complete(table, "table")


def static_text(level_0, level_1, supply_0=-3e-11, supply_1=-4e-11):
    return {"supply_0": supply_0, "level_y_0": level_0, "supply_1": supply_1, "level_y_1": level_1}


def test_static_levels_limit():
    inverter = ROW_CELLS["GR_INV_X1"]
    deck = static_deck(inverter, corner("typ_1p20V_25C"), "GR_INV_X1.spice")
    functions = cells.functions(inverter)
    inside, outside = measures.LEVEL_SHARE * 0.9, measures.LEVEL_SHARE * 1.1
    found = measures.static(deck, static_text(VDD * (1 - inside), VDD * inside), functions, "log")
    assert found == {(("A", 0),): pytest.approx(VDD * 3e-11), (("A", 1),): pytest.approx(VDD * 4e-11)}
    with pytest.raises(measures.MeasureError, match="Y is at 1.068 V with A=0, and its function gives 1"):
        measures.static(deck, static_text(VDD * (1 - outside), 0.0), functions, "log")
    with pytest.raises(measures.MeasureError, match="with A=1, and its function gives 0"):
        measures.static(deck, static_text(VDD, VDD * outside), functions, "log")


def test_leakage_floor():
    state = (("A", 1),)
    assert cells.leakage_of({state: cells.LEAKAGE_FLOOR_W * 0.9}, "log") == {state: 0.0}
    with pytest.raises(measures.MeasureError, match="leakage with A is .* below zero"):
        cells.leakage_of({state: cells.LEAKAGE_FLOOR_W * 1.1}, "log")
