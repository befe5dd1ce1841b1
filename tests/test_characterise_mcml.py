import dataclasses
import re
from pathlib import Path

import pytest

from goguard.cells.catalogue import MCML_CELLS, SUPPLIES, BlockCell, Pin
from goguard.characterise import measures as row_measures
from goguard.characterise.cells import CellError, functions
from goguard.characterise.decks import LEAD
from goguard.characterise.mcml import bisection, cells, decks, fixture, grid, latch, measures
from goguard.characterise.mcml.decks import DeckError
from goguard.corners import corner

CASES = Path(__file__).resolve().parents[1] / "tests/cases/characterise/mcml"
INVERTER = MCML_CELLS["MCML_INV"]
TYPICAL, SLOW = corner("typ_1p20V_25C"), corner("slow_1p08V_125C")
FIXTURE = ["xbias iref isw VBN VBP VDD VSS MCML_BIAS", "iiref VDD iref 10u", "iisw isw 0 10u"]
NETLISTS = ["MCML_INV.spice", "MCML_BIAS.spice"]
VDD = 1.2
LOW, HIGH = 0.9, 1.2
STATES = [(("A", 0), ("A_N", 1)), (("A", 1), ("A_N", 0))]


def config(tmp_path, text):
    path = tmp_path / "goguard.toml"
    path.write_text(text)
    return path


def and2():
    pins = (Pin("A", "INPUT"), Pin("A_N", "INPUT"), Pin("B", "INPUT"), Pin("B_N", "INPUT"), Pin("Y", "OUTPUT"),
            Pin("Y_N", "OUTPUT"), Pin("VBN", "INPUT", "ANALOG"), Pin("VBP", "INPUT", "ANALOG")) + SUPPLIES
    return BlockCell("AND2", pins, {"Y": "A&B", "Y_N": "!(A&B)"}, {"A": "A_N", "B": "B_N", "Y": "Y_N"}, bias=("VBN", "VBP"))


# fixture

def test_fixture_is_read_from_the_cells_entry(tmp_path):
    path = config(tmp_path, '[[cell]]\nname = "MCML_INV"\nfixture = """\n* bias\nxbias iref isw VBN VBP VDD VSS\n+ MCML_BIAS\n'
                            'iiref VDD iref 10u\n"""\n[[cell]]\nname = "GR_INV_X1"\n')
    found = fixture.lines(path, "MCML_INV")
    assert found == ["xbias iref isw VBN VBP VDD VSS MCML_BIAS", "iiref VDD iref 10u"]
    assert fixture.subcircuits(found, MCML_CELLS) == ["MCML_BIAS"]


@pytest.mark.parametrize("text, message", [
    ('[[cell]]\nname = "GR_INV_X1"\n', "0 \\[\\[cell\\]\\] entries named MCML_INV"),
    ('[[cell]]\nname = "MCML_INV"\nfixture = "i1 VDD x 1u"\n[[cell]]\nname = "MCML_INV"\nfixture = "i1 VDD x 1u"\n', "2 \\[\\[cell\\]\\] entries"),
    ('[[cell]]\nname = "MCML_INV"\n', "has no fixture"),
    ('[[cell]]\nname = "MCML_INV"\nfixture = "  \\n"\n', "has no fixture"),
    ('[[cell]\nname = "MCML_INV"\n', "is not TOML"),
])
def test_fixture_that_cannot_be_read_fails(tmp_path, text, message):
    with pytest.raises(fixture.FixtureError, match=message):
        fixture.lines(config(tmp_path, text), "MCML_INV")


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(fixture.FixtureError, match="no such configuration"):
        fixture.lines(tmp_path / "none.toml", "MCML_INV")


def test_fixture_names_the_catalogue_cells_it_calls():
    lines = ["xres fix_a fix_b 0 rppd w=0.5u l=14.2u b=3 m=1", "xbias iref isw VBN VBP VDD VSS mcml_bias", "xtwo a b c MCML_BIAS"]
    assert fixture.subcircuits(lines, MCML_CELLS) == ["MCML_BIAS"]
    assert fixture.subcircuits(["i1 VDD x 1u"], MCML_CELLS) == []


# decks

def test_pairs_arcs_and_states():
    assert decks.pairs(INVERTER) == [("A", "A_N")]
    assert [(arc.name, arc.sense, arc.sides) for arc in decks.arcs(INVERTER)] == [("A_Y", "negative_unate", ((),)),
                                                                                 ("A_Y_N", "positive_unate", ((),))]
    assert decks.states(INVERTER) == STATES


def test_unpaired_input_fails():
    cell = BlockCell("ODD", (Pin("A", "INPUT"), Pin("B", "INPUT"), Pin("Y", "OUTPUT")) + SUPPLIES, {"Y": "!A"})
    with pytest.raises(decks.DeckError, match="inputs A, B are not in exactly one complementary pair"):
        decks.pairs(cell)


def test_fixture_follows_the_supplies():
    deck = decks.static_deck(INVERTER, TYPICAL, NETLISTS, FIXTURE)
    lines = deck.text.split("\n")
    at = lines.index("xdut a a_n y y_n vbn vbp vdd vss MCML_INV")
    assert lines[at + 1:at + 6] == ["vvdd vdd 0 1.2", "vvss vss 0 0", *FIXTURE]
    assert sum(line.startswith(".include") for line in lines) == 2
    assert "vbn" not in [line.split()[0][1:] for line in lines if line.startswith("v")]


def test_static_deck_walks_the_legal_states():
    deck = decks.static_deck(INVERTER, SLOW, NETLISTS, FIXTURE)
    assert deck.measures == ("supply_0", "level_y_0", "level_y_n_0", "supply_1", "level_y_1", "level_y_n_1")
    assert "alter va dc = 0.78\nalter va_n dc = 1.08\nop" in deck.text
    assert "alter va dc = 1.08\nalter va_n dc = 0.78\nop" in deck.text


def test_timing_deck_drives_a_complementary_pair():
    deck = decks.timing_deck(INVERTER, TYPICAL, NETLISTS, FIXTURE, "A", (), 4)
    assert deck.folder.as_posix() == "typ_1p20V_25C/MCML_INV/A_s4"
    slew = grid.SLEWS_NS[4] * 1e-9
    points, _ = decks.waveform(slew, decks.hold_time(slew, grid.LOADS_PF[0] * 1e-12), VDD)
    assert f"alter @va[pwl] = [ {decks.pwl(points)} ]" in deck.text
    assert f"alter @va_n[pwl] = [ {decks.pwl(decks.complement(points, VDD))} ]" in deck.text
    assert [volts for _, volts in points] == pytest.approx([LOW, LOW, HIGH, HIGH, LOW, LOW])
    assert [volts for _, volts in decks.complement(points, VDD)] == pytest.approx([HIGH, HIGH, LOW, LOW, HIGH, HIGH])
    assert points[2][0] - points[1][0] == pytest.approx(slew / (grid.SLEW_UPPER - grid.SLEW_LOWER))
    assert len(re.findall(r"(?m)^tran ", deck.text)) == len(grid.LOADS_PF)
    assert len(re.findall(r"(?m)^alter cload_y = ", deck.text)) == len(re.findall(r"(?m)^alter cload_y_n = ", deck.text)) == len(grid.LOADS_PF)
    assert len(deck.measures) == len(set(deck.measures))
    for name in deck.measures:
        assert re.search(rf"(?m)^meas tran {name} ", deck.text), name


def test_thresholds_are_shares_of_each_signals_own_swing():
    deck = decks.timing_deck(INVERTER, SLOW, NETLISTS, FIXTURE, "A", (), 0)
    assert "let middle_y_0_2 = start_y_0_2 + 0.5 * (end_y_0_2 - start_y_0_2)" in deck.text
    assert "let first_y_n_1_3 = start_y_n_1_3 + 0.2 * (end_y_n_1_3 - start_y_n_1_3)" in deck.text
    assert "let second_y_n_1_3 = start_y_n_1_3 + 0.8 * (end_y_n_1_3 - start_y_n_1_3)" in deck.text
    delay = next(line for line in deck.text.split("\n") if line.startswith("meas tran delay_y_0_2 "))
    assert "trig v(a) val=0.93 rise=1" in delay and "targ v(y) val=$&middle_y_0_2 fall=1" in delay
    delay = next(line for line in deck.text.split("\n") if line.startswith("meas tran delay_y_n_1_2 "))
    assert "trig v(a) val=0.93 fall=1" in delay and "targ v(y_n) val=$&middle_y_n_1_2 fall=1" in delay


def test_side_pairs_are_held_at_opposite_levels():
    cell = and2()
    assert [(arc.name, arc.sides) for arc in decks.arcs(cell)] == [("A_Y", ((("B", 1),),)), ("B_Y", ((("A", 1),),)),
                                                                  ("A_Y_N", ((("B", 1),),)), ("B_Y_N", ((("A", 1),),))]
    deck = decks.timing_deck(cell, TYPICAL, NETLISTS, FIXTURE, "A", (("B", 1),), 0)
    assert "vb b 0 1.2" in deck.text and "vb_n b_n 0 0.9" in deck.text
    assert deck.name == "A_B_s0"
    assert len(decks.cell_decks(cell, TYPICAL, NETLISTS, FIXTURE)) == 1 + 2 * len(grid.SLEWS_NS)


def test_window_outlasts_the_settling_allowance():
    for slew in grid.SLEWS_NS:
        for load in grid.LOADS_PF:
            hold = decks.hold_time(slew * 1e-9, load * 1e-12)
            assert hold >= decks.SETTLE_BASE + 2 * grid.ramp(slew * 1e-9)


# measures

def test_static_log_is_read():
    deck = decks.static_deck(INVERTER, TYPICAL, NETLISTS, FIXTURE)
    values = row_measures.read((CASES / "static.log").read_text(), deck.measures, "static.log")
    power, levels = measures.static(deck, values, functions(INVERTER), "static.log")
    assert power == {STATES[0]: pytest.approx(VDD * 1.29107e-4), STATES[1]: pytest.approx(VDD * 1.29107e-4)}
    assert levels[STATES[1]] == {"Y": 0.9005269, "Y_N": 1.199894}


@pytest.mark.parametrize("log, message", [("static_missing.log", "measure level_y_n_1 is missing"),
                                          ("static_garbled.log", r"measure supply_1 is unreadable \('-1.29107e-'\)")])
def test_missing_or_garbled_static_log_fails(log, message):
    deck = decks.static_deck(INVERTER, TYPICAL, NETLISTS, FIXTURE)
    with pytest.raises(row_measures.MeasureError, match=message):
        row_measures.read((CASES / log).read_text(), deck.measures, log)


def static_values(y_low=0.90, y_high=1.19, supply=-1.3e-4):
    return {"supply_0": supply, "level_y_0": y_high, "level_y_n_0": y_low, "supply_1": supply, "level_y_1": y_low, "level_y_n_1": y_high}


def test_output_level_limits():
    deck = decks.static_deck(INVERTER, TYPICAL, NETLISTS, FIXTURE)
    highest_low, lowest_high = measures.output_levels(VDD)
    assert (highest_low, lowest_high) == pytest.approx((0.95, 1.15))
    step = 1e-4
    measures.static(deck, static_values(highest_low - step, lowest_high + step), functions(INVERTER), "log")
    with pytest.raises(row_measures.MeasureError, match=r"Y_N is at 1.150 V with A=1 A_N=0, and its function gives 1 \(at least 1.150 V\)"):
        measures.static(deck, static_values() | {"level_y_n_1": lowest_high - step}, functions(INVERTER), "log")
    with pytest.raises(row_measures.MeasureError, match=r"Y_N is at 0.950 V with A=0 A_N=1, and its function gives 0 \(at most 0.950 V\)"):
        measures.static(deck, static_values() | {"level_y_n_0": highest_low + step}, functions(INVERTER), "log")


def test_static_power_must_be_drawn():
    deck = decks.static_deck(INVERTER, TYPICAL, NETLISTS, FIXTURE)
    with pytest.raises(row_measures.MeasureError, match="static power in state 0 is -1.2e-13 W"):
        measures.static(deck, static_values(supply=1e-13), functions(INVERTER), "log")


FALL = decks.Edge("Y", "fall", "rise", 0, 1e-9, 5e-9, 10e-15, 3)
RISE = decks.Edge("Y_N", "rise", "rise", 0, 1e-9, 5e-9, 10e-15, 3)


def edge_values(edge, delay=80e-12, last=None, slew=60e-12, start=None, end=None):
    start = (HIGH if edge.output_edge == "fall" else LOW) if start is None else start
    end = (LOW if edge.output_edge == "fall" else HIGH) if end is None else end
    figures = {"delay": delay, "lastdelay": delay if last is None else last, "slew": slew, "start": start, "end": end}
    return {edge.measure(name): value for name, value in figures.items()}


def test_edge_figures():
    assert measures.edge_figures(edge_values(FALL), FALL, "log") == (80e-12, 60e-12, HIGH, LOW)
    assert measures.edge_figures(edge_values(RISE, delay=-20e-12), RISE, "log") == (-20e-12, 60e-12, LOW, HIGH)


def test_second_crossing_limit():
    delay = 100e-12
    measures.edge_figures(edge_values(FALL, delay=delay, last=delay * (1 + measures.REPEATED_SHARE * 0.9)), FALL, "log")
    with pytest.raises(row_measures.MeasureError, match="crosses its threshold more than once"):
        measures.edge_figures(edge_values(FALL, delay=delay, last=delay * (1 + measures.REPEATED_SHARE * 1.1)), FALL, "log")


def test_edge_going_the_wrong_way_fails():
    with pytest.raises(row_measures.MeasureError, match="the fall edge of Y at load 10 fF goes from 0.9000 V to 1.2000 V"):
        measures.edge_figures(edge_values(FALL, start=LOW, end=HIGH), FALL, "log")
    with pytest.raises(row_measures.MeasureError, match="goes from"):
        measures.edge_figures(edge_values(RISE, start=HIGH, end=HIGH), RISE, "log")


def test_slew_must_be_positive():
    measures.edge_figures(edge_values(RISE, slew=1e-15), RISE, "log")
    with pytest.raises(row_measures.MeasureError, match="slew"):
        measures.edge_figures(edge_values(RISE, slew=0.0), RISE, "log")


LEVELS = {STATES[0]: {"Y": 1.19, "Y_N": 0.89}, STATES[1]: {"Y": 0.89, "Y_N": 1.19}}


@pytest.mark.parametrize("name", ["start", "end"])
def test_settle_limit(name):
    limit = measures.SETTLED_SHARE * 0.30
    inside = {"start": 1.19, "end": 0.89} | {name: (1.19 if name == "start" else 0.89) - 0.99 * limit}
    measures.settled(FALL, inside["start"], inside["end"], LEVELS, STATES[0], STATES[1], "log")
    outside = {"start": 1.19, "end": 0.89} | {name: (1.19 if name == "start" else 0.89) + 1.01 * limit}
    with pytest.raises(row_measures.MeasureError, match=f"Y is at .* V at the {name} of the fall window at load 10 fF, not within 0.1% "
                                                        "of its 0.300 V swing"):
        measures.settled(FALL, outside["start"], outside["end"], LEVELS, STATES[0], STATES[1], "log")


def test_incomplete_table_fails():
    table = measures.empty_table()
    for row in table:
        row[:] = [1.0] * len(row)
    measures.complete(table, "ok")
    table[-1][0] = None
    with pytest.raises(row_measures.MeasureError, match="1 entries were not measured, first at slew 2.0 ns, load 0.001 pF"):
        measures.complete(table, "table")


# gathering

def timing_values(deck, delays, supply=-2e-15):
    """Values of every measure of a timing deck: each output's delay from delays[(output, window)], settled levels."""
    values = {}
    for edge in deck.plan["edges"]:
        start, end = (LEVELS[STATES[0]], LEVELS[STATES[1]]) if edge.window == 0 else (LEVELS[STATES[1]], LEVELS[STATES[0]])
        delay = delays[edge.output, edge.window]
        values |= edge_values(edge, delay=delay, start=start[edge.output], end=end[edge.output])
    for window, index in {(edge.window, edge.index) for edge in deck.plan["edges"]}:
        values |= {f"supply_{window}_{index}": supply, f"standing_{window}_{index}": 0.0, f"charge_a_{window}_{index}": 8e-15,
                   f"leak_a_{window}_{index}": 0.0, f"charge_a_n_{window}_{index}": -9e-15, f"leak_a_n_{window}_{index}": 0.0}
    return values


def gathered(delays, supply=-2e-15):
    all_decks = decks.cell_decks(INVERTER, TYPICAL, NETLISTS, FIXTURE)
    found = [(dict.fromkeys(STATES, 1.5e-4), LEVELS)]
    for deck in all_decks[1:]:
        found.append(measures.timing(deck, timing_values(deck, delays, supply), "log"))
    return cells.gather(INVERTER, TYPICAL, all_decks, found, "runs")


def test_gather_files_each_window_under_its_edge():
    result = gathered({("Y", 0): 90e-12, ("Y", 1): 70e-12, ("Y_N", 0): 60e-12, ("Y_N", 1): 95e-12})
    timed = dict((arc.name, found) for arc, found in result.arcs)
    assert timed["A_Y"].delay["fall"][2][3] == 90e-12 and timed["A_Y"].delay["rise"][2][3] == 70e-12
    assert timed["A_Y_N"].delay["rise"][5][0] == 60e-12 and timed["A_Y_N"].delay["fall"][5][0] == 95e-12
    assert result.capacitance["A"] == {"rise": pytest.approx(8e-15 / 0.3), "fall": pytest.approx(8e-15 / 0.3)}
    assert result.capacitance["A_N"] == {"rise": pytest.approx(9e-15 / 0.3), "fall": pytest.approx(9e-15 / 0.3)}
    assert result.mean_leakage == 1.5e-4


def test_energy_takes_the_rising_outputs_load_at_vdd():
    result = gathered(dict.fromkeys([("Y", 0), ("Y", 1), ("Y_N", 0), ("Y_N", 1)], 80e-12), supply=-2e-15)
    energy = dict((arc.name, found) for arc, found in result.arcs)["A_Y"].energy
    for j, load in enumerate(grid.LOADS_PF):
        for edge in ("rise", "fall"):
            assert energy[edge][0][j] == pytest.approx(VDD * 2e-15 - load * 1e-12 * VDD ** 2)


def test_window_energy_counts_each_rising_output():
    edges = {decks.Edge("Y", "rise", "fall", 1, 0, 1e-9, 2e-15, 0): None, decks.Edge("Y_N", "rise", "fall", 1, 0, 1e-9, 2e-15, 0): None,
             decks.Edge("Z", "fall", "fall", 1, 0, 1e-9, 2e-15, 0): None}
    windows = {(1, 0): (-1e-15, {})}
    assert measures.window_energy(edges, windows, next(iter(edges)), VDD) == pytest.approx(VDD * 1e-15 - 2 * 2e-15 * VDD ** 2)


def test_unsettled_window_stops_the_cell():
    all_decks = decks.cell_decks(INVERTER, TYPICAL, NETLISTS, FIXTURE)
    found = [(dict.fromkeys(STATES, 1.5e-4), LEVELS)]
    for deck in all_decks[1:]:
        values = timing_values(deck, dict.fromkeys([("Y", 0), ("Y", 1), ("Y_N", 0), ("Y_N", 1)], 80e-12))
        if deck.plan["slew_index"] == 6:
            values["end_y_1_5"] = 1.19 - 0.01
        found.append(measures.timing(deck, values, "log"))
    with pytest.raises(row_measures.MeasureError, match=f"Y is at 1.1800 V at the end of the rise window at load {grid.LOADS_PF[5] * 1e3:g} fF"):
        cells.gather(INVERTER, TYPICAL, all_decks, found, "runs")


def test_missing_timing_measure_fails():
    deck = decks.timing_deck(INVERTER, TYPICAL, NETLISTS, FIXTURE, "A", (), 0)
    values = timing_values(deck, dict.fromkeys([("Y", 0), ("Y", 1), ("Y_N", 0), ("Y_N", 1)], 80e-12))
    text = "\n".join(f"{name} = {value:g}" for name, value in values.items() if name != "slew_y_n_1_6")
    with pytest.raises(row_measures.MeasureError, match="measure slew_y_n_1_6 is missing"):
        row_measures.read(text, deck.measures, "log")
    text = text.replace("delay_y_0_0 = 8e-11", "delay_y_0_0 = 8e-1x")
    with pytest.raises(row_measures.MeasureError, match=r"measure delay_y_0_0 is unreadable \('8e-1x'\)"):
        row_measures.read(text + "\nslew_y_n_1_6 = 1e-11", deck.measures, "log")


def test_missing_side_state_fails():
    all_decks = decks.cell_decks(INVERTER, TYPICAL, NETLISTS, FIXTURE)
    found = [(dict.fromkeys(STATES, 1.5e-4), LEVELS)]
    with pytest.raises(CellError, match="A_Y was not measured in every side state"):
        cells.gather(INVERTER, TYPICAL, all_decks[:1], found, "runs")


def test_unknown_or_bias_cell_is_refused(tmp_path):
    for name in ("MCML_BIAS", "GR_INV_X1", "NOCELL"):
        with pytest.raises(CellError, match=f"'{name}' is no MCML logic or latch cell"):
            cells.plan([name], ["typ_1p20V_25C"], tmp_path, tmp_path / "goguard.toml")


def levels_of(cell):
    """Operating points of a cell whose outputs sit exactly at their function's level."""
    found = {}
    for vector in decks.states(cell):
        found[vector] = {output: HIGH if function(dict(vector)) else LOW for output, function in functions(cell).items()}
    return found


def side_values(cell, deck, levels, delay, slew):
    values = {}
    pin, side = deck.plan["pin"], deck.plan["side"]
    low, high = (decks.state(cell, side + ((pin, bit),)) for bit in (0, 1))
    for edge in deck.plan["edges"]:
        before, after = (low, high) if edge.window == 0 else (high, low)
        values |= edge_values(edge, delay=delay, slew=slew, start=levels[before][edge.output], end=levels[after][edge.output])
    for window, index in {(edge.window, edge.index) for edge in deck.plan["edges"]}:
        values |= {f"supply_{window}_{index}": -1e-15, f"standing_{window}_{index}": 0.0}
        values |= {f"{quantity}_{name.lower()}_{window}_{index}": 1e-15 for name in cell.inputs for quantity in ("charge", "leak")}
    return values


@pytest.mark.parametrize("slow_side", [(("B", 1), ("C", 0)), (("B", 0), ("C", 1))])
def test_slowest_side_state_is_taken_in_either_order(slow_side):
    pins = (Pin("A", "INPUT"), Pin("A_N", "INPUT"), Pin("B", "INPUT"), Pin("B_N", "INPUT"), Pin("C", "INPUT"), Pin("C_N", "INPUT"),
            Pin("Y", "OUTPUT"), Pin("Y_N", "OUTPUT")) + SUPPLIES
    cell = BlockCell("ANDOR", pins, {"Y": "A&(B|C)", "Y_N": "!(A&(B|C))"}, {"A": "A_N", "B": "B_N", "C": "C_N", "Y": "Y_N"})
    arc = decks.arcs(cell)[0]
    assert (arc.name, len(arc.sides)) == ("A_Y", 3)
    levels = levels_of(cell)
    all_decks = decks.cell_decks(cell, TYPICAL, NETLISTS, FIXTURE)
    found = [(dict.fromkeys(levels, 1e-4), levels)]
    for deck in all_decks[1:]:
        slow = deck.plan["pin"] == "A" and deck.plan["side"] == slow_side
        values = side_values(cell, deck, levels, 120e-12 if slow else 70e-12, 40e-12 if slow else 90e-12)
        found.append(measures.timing(deck, values, "log"))
    result = cells.gather(cell, TYPICAL, all_decks, found, "runs")
    timed = dict((found_arc.name, found_timing) for found_arc, found_timing in result.arcs)["A_Y"]
    assert timed.delay["rise"][3][2] == timed.delay["fall"][0][6] == 120e-12
    assert timed.slew["rise"][3][2] == 40e-12


def test_side_pair_charge_stays_out_of_its_capacitance():
    cell = and2()
    levels = levels_of(cell)
    all_decks = decks.cell_decks(cell, TYPICAL, NETLISTS, FIXTURE)
    found = [(dict.fromkeys(levels, 1e-4), levels)]
    for deck in all_decks[1:]:
        values = side_values(cell, deck, levels, 80e-12, 60e-12)
        switching = {deck.plan["pin"].lower(), f"{deck.plan['pin'].lower()}_n"}
        for name in list(values):
            if name.startswith("charge_"):
                values[name] = 3e-15 if name.rsplit("_", 2)[0][len("charge_"):] in switching else 50e-15
        found.append(measures.timing(deck, values, "log"))
    result = cells.gather(cell, TYPICAL, all_decks, found, "runs")
    for pin in ("A", "A_N", "B", "B_N"):
        assert result.capacitance[pin] == {"rise": pytest.approx(1e-14), "fall": pytest.approx(1e-14)}


# latch

LATCH = MCML_CELLS["MCML_DLAT"]
LATCH_NETLISTS = ["MCML_DLAT.spice", "MCML_BIAS.spice", "MCML_INV.spice"]
# as the signoff entry: the bias cell on its own supply, VBP inside the fixture
LATCH_FIXTURE = ["xbias iref isw VBN fix_vbp VBP2 fix_vdd 0 MCML_BIAS", "vfixvdd fix_vdd 0 {vdd}", "iiref fix_vdd iref 10u", "iisw isw 0 10u"]
TRANSPARENT_LOW, TRANSPARENT_HIGH, HELD_LOW_D_LOW, HELD_HIGH_D_LOW, HELD_LOW_D_HIGH, HELD_HIGH_D_HIGH = latch.states(LATCH)


def test_latch_roles_states_and_arcs():
    assert latch.roles(LATCH) == latch.Roles("CLK", "D", "Q", "Q_N")
    assert TRANSPARENT_HIGH == (("D", 1), ("D_N", 0), ("CLK", 1), ("CLK_N", 0), ("Q", 1))
    assert HELD_HIGH_D_LOW == (("D", 0), ("D_N", 1), ("CLK", 0), ("CLK_N", 1), ("Q", 1))
    assert len(set(latch.states(LATCH))) == 6
    assert [(arc.name, arc.sense, arc.kind) for arc in latch.arcs(LATCH)] == [
        ("D_Q", "positive_unate", "combinational"), ("D_Q_N", "negative_unate", "combinational"),
        ("CLK_Q", "", "rising_edge"), ("CLK_Q_N", "", "rising_edge")]


@pytest.mark.parametrize("changes, message", [
    ({"latch": {}}, "needs an enable and a data_in"),
    ({"latch": {"enable": "CLK", "data_in": "CLK"}}, "needs an enable and a data_in"),
    ({"latch": {"enable": "CLK_N", "data_in": "D"}}, "needs an enable and a data_in"),
    ({"functions": {"Q": "D", "Q_N": "IQN"}}, "must each name one latch state, not a pin"),
    ({"functions": {"Q": "IQ", "Q_N": "IQ"}}, "must each name one latch state"),
    ({"functions": {"Q": "IQ"}}, "must each name one latch state"),
    ({"complements": {"D": "D_N", "CLK": "CLK_N"}}, "one complementary pair of outputs"),
])
def test_latch_entry_that_does_not_hold_together_fails(changes, message):
    with pytest.raises(decks.DeckError, match=message):
        latch.roles(dataclasses.replace(LATCH, **changes))


def test_latch_with_a_third_pair_fails():
    pins = LATCH.pins[:4] + (Pin("E", "INPUT"), Pin("E_N", "INPUT")) + LATCH.pins[4:]
    cell = dataclasses.replace(LATCH, pins=pins, complements=LATCH.complements | {"E": "E_N"})
    with pytest.raises(decks.DeckError, match="inputs E are neither the latch's enable nor its data_in"):
        latch.roles(cell)


def pwl_of(text, pin):
    """The (time, volts) points of the last alter of a source before the first run."""
    found = re.findall(rf"(?m)^alter @v{pin}\[pwl\] = \[ ([^\]]*) \]", text)
    words = [float(word) for word in found[0].split()]
    return list(zip(words[::2], words[1::2]))


def test_latch_static_deck_holds_each_state_by_a_run():
    deck = latch.static_deck(LATCH, TYPICAL, LATCH_NETLISTS, LATCH_FIXTURE)
    blocks = deck.text.split("destroy all")
    assert len(blocks) == 7
    assert [block.count("\nop\n") for block in blocks[:6]] == [1, 1, 0, 0, 0, 0]
    held = blocks[3]
    assert "tran " in held and "meas tran supply_3 find i(vvdd)" in held
    ramp = grid.ramp(grid.SLEWS_NS[0] * 1e-9)
    clock, data = pwl_of(held, "clk"), pwl_of(held, "d")
    assert clock[:3] == [(0, HIGH), (LEAD, HIGH), (pytest.approx(LEAD + ramp), LOW)]
    moved = LEAD + ramp + latch.CLOSE_GAP
    assert data[:3] == [(0, HIGH), (pytest.approx(moved), HIGH), (pytest.approx(moved + ramp), LOW)]
    end = moved + ramp + latch.STATIC_SETTLE
    assert f"meas tran early_q_3 find v(q) at={end - decks.SETTLE_BASE:.6g}" in held
    assert deck.measures[:3] == ("supply_0", "level_q_0", "level_q_n_0")
    assert "early_q_0" not in deck.measures and "early_q_n_5" in deck.measures
    for name in deck.measures:
        assert re.search(rf"(?m)^(meas tran|let) {name} ", deck.text), name


def latch_static_values(drift=0.0):
    values = {}
    for k, found in enumerate(latch.states(LATCH)):
        stored = dict(found)["Q"]
        values |= {f"supply_{k}": -5.5e-5, f"level_q_{k}": HIGH - 0.001 if stored else LOW + 0.001,
                   f"level_q_n_{k}": LOW + 0.001 if stored else HIGH - 0.001}
        if not dict(found)["CLK"]:
            values |= {f"early_q_{k}": values[f"level_q_{k}"] + drift, f"early_q_n_{k}": values[f"level_q_n_{k}"]}
    return values


def test_held_state_that_still_moves_fails():
    deck = latch.static_deck(LATCH, TYPICAL, LATCH_NETLISTS, LATCH_FIXTURE)
    limit = measures.SETTLED_SHARE * grid.INPUT_SWING_V
    power, levels = latch.static(LATCH, deck, latch_static_values(0.99 * limit), "log")
    assert power[HELD_HIGH_D_LOW] == pytest.approx(VDD * 5.5e-5)
    assert levels[HELD_HIGH_D_LOW]["Q"] == HIGH - 0.001
    with pytest.raises(row_measures.MeasureError, match=rf"Q still moves by 0\.303 mV over the last {decks.SETTLE_BASE * 1e9:g} ns of the run that holds "
                                                        r"D=0 D_N=1 CLK=0 CLK_N=1 Q=0"):
        latch.static(LATCH, deck, latch_static_values(1.01 * limit), "log")


def test_lost_held_state_fails():
    deck = latch.static_deck(LATCH, TYPICAL, LATCH_NETLISTS, LATCH_FIXTURE)
    values = latch_static_values() | {"level_q_3": LOW + 0.001, "early_q_3": LOW + 0.001}
    with pytest.raises(row_measures.MeasureError, match=r"Q is at 0.901 V with D=0 D_N=1 CLK=0 CLK_N=1 Q=1, and its function gives 1"):
        latch.static(LATCH, deck, values, "log")


def test_transparent_deck_moves_d_with_the_latch_open():
    deck = latch.timing_deck(LATCH, TYPICAL, LATCH_NETLISTS, LATCH_FIXTURE, "D", latch.transparent_steps, 2)
    assert deck.name == "D_s2"
    windows = [window for window in deck.plan["windows"] if window.index == 0]
    assert [(window.pin, window.input_edge, window.before, window.after) for window in windows] == [
        ("D", "rise", TRANSPARENT_LOW, TRANSPARENT_HIGH), ("D", "fall", TRANSPARENT_HIGH, TRANSPARENT_LOW)]
    edges = [(edge.output, edge.output_edge, edge.window) for edge in deck.plan["edges"] if edge.index == 0]
    assert edges == [("Q", "rise", 0), ("Q_N", "fall", 0), ("Q", "fall", 1), ("Q_N", "rise", 1)]
    assert "trig v(d) val=1.05 rise=1" in deck.text
    assert [volts for _, volts in pwl_of(deck.text, "clk")] == [HIGH, HIGH]


def test_opening_deck_closes_turns_d_over_and_opens():
    slew = grid.SLEWS_NS[3] * 1e-9
    ramp = grid.ramp(slew)
    deck = latch.timing_deck(LATCH, TYPICAL, LATCH_NETLISTS, LATCH_FIXTURE, "CLK", latch.opening_steps, 3)
    windows = [window for window in deck.plan["windows"] if window.index == 0]
    assert [(window.pin, window.input_edge, window.before, window.after) for window in windows] == [
        ("CLK", "fall", TRANSPARENT_LOW, HELD_LOW_D_HIGH), ("CLK", "rise", HELD_LOW_D_HIGH, TRANSPARENT_HIGH),
        ("CLK", "fall", TRANSPARENT_HIGH, HELD_HIGH_D_LOW), ("CLK", "rise", HELD_HIGH_D_LOW, TRANSPARENT_LOW)]
    edges = [(edge.output, edge.output_edge, edge.window) for edge in deck.plan["edges"] if edge.index == 0]
    assert edges == [("Q", "rise", 1), ("Q_N", "fall", 1), ("Q", "fall", 3), ("Q_N", "rise", 3)]
    clock, data = pwl_of(deck.text, "clk"), pwl_of(deck.text, "d")
    hold = decks.hold_time(slew, grid.LOADS_PF[0] * 1e-12)
    assert clock[1:3] == [(LEAD, HIGH), (pytest.approx(LEAD + ramp), LOW)]
    assert data[1:3] == [(pytest.approx(LEAD + ramp + latch.CLOSE_GAP), LOW), (pytest.approx(LEAD + 2 * ramp + latch.CLOSE_GAP), HIGH)]
    assert windows[1].start == pytest.approx(LEAD + 2 * ramp + latch.CLOSE_GAP + hold)
    assert windows[1].end - windows[1].start == pytest.approx(ramp + hold)
    assert clock[3] == (pytest.approx(windows[1].start), LOW)
    assert "trig v(clk) val=1.05 rise=1" in deck.text
    assert len(deck.measures) == len(set(deck.measures))
    for name in deck.measures:
        assert re.search(rf"(?m)^meas tran {name} ", deck.text), name
    assert "charge_d_0_0" not in deck.measures and "charge_clk_n_0_0" in deck.measures


LATCH_LEVELS = {found: {"Q": HIGH - 0.001 if dict(found)["Q"] else LOW + 0.001, "Q_N": LOW + 0.001 if dict(found)["Q"] else HIGH - 0.001}
                for found in latch.states(LATCH)}


def latch_timing_values(deck, delays, charges=None):
    """Values of every measure of a latch timing deck: delay by (pin, output, edge), outputs settled at LATCH_LEVELS."""
    values = {}
    for edge in deck.plan["edges"]:
        window = next(found for found in deck.plan["windows"] if (found.number, found.index) == (edge.window, edge.index))
        values |= edge_values(edge, delay=delays[window.pin, edge.output, edge.output_edge], start=LATCH_LEVELS[window.before][edge.output],
                              end=LATCH_LEVELS[window.after][edge.output])
    for window in deck.plan["windows"]:
        number, k = window.number, window.index
        values |= {f"supply_{number}_{k}": -2e-15, f"standing_{number}_{k}": 0.0}
        for pin in (window.pin, f"{window.pin}_N"):
            charge = (charges or {}).get((pin, dict(window.after)[pin]), 1e-15)
            values |= {f"charge_{pin.lower()}_{number}_{k}": charge, f"leak_{pin.lower()}_{number}_{k}": 0.0}
    return values


LATCH_DELAYS = {("D", "Q", "rise"): 250e-12, ("D", "Q", "fall"): 310e-12, ("D", "Q_N", "rise"): 251e-12, ("D", "Q_N", "fall"): 311e-12,
                ("CLK", "Q", "rise"): 320e-12, ("CLK", "Q", "fall"): 560e-12, ("CLK", "Q_N", "rise"): 321e-12, ("CLK", "Q_N", "fall"): 561e-12}


def constraint_limits(setup=300e-12, hold=100e-12, rise_pulse=400e-12, fall_pulse=450e-12, heavy=(0.0, 0.0, 0.0)):
    """Limits at the lightest load, and at each heavier one moved by its index times heavy's (setup, hold, pulse) shifts."""
    count, loads = range(len(grid.CONSTRAINT_SLEWS_NS)), range(len(grid.CONSTRAINT_LOADS_PF))
    found = {f"{kind}_{edge}_{i}_{j}_{load}": value + load * heavy[k] + 1e-12 * (i - j) for k, (kind, value) in enumerate((("setup", setup), ("hold", hold)))
             for edge in ("rise", "fall") for i in count for j in count for load in loads}
    for edge, value in (("rise", rise_pulse), ("fall", fall_pulse)):
        found |= {f"pulse_{edge}_{i}_{i}_{load}": value + load * heavy[2] + 1e-12 * i for i in count for load in loads}
    return found


def gathered_latch(delays=LATCH_DELAYS, limits=None, charges=None, change=None):
    all_decks = cells.cell_decks(LATCH, TYPICAL, LATCH_NETLISTS, LATCH_FIXTURE)
    found = []
    for deck in all_decks:
        if deck.plan["kind"] == "static":
            found.append((dict.fromkeys(LATCH_LEVELS, 6.6e-5), LATCH_LEVELS))
        elif deck.plan["kind"] == "timing":
            values = latch_timing_values(deck, delays, charges)
            if change:
                change(deck, values)
            found.append(latch.timing(deck, values, "log"))
        else:
            found.append({})
    found[-1] = constraint_limits() if limits is None else limits
    return cells.gather(LATCH, TYPICAL, all_decks, found, "runs")


def test_latch_gather_files_each_arc_and_constraint():
    result = gathered_latch(charges={("CLK", 0): 4e-15, ("CLK_N", 1): 5e-15})
    timed = {arc.name: found for arc, found in result.arcs}
    assert set(timed) == {"D_Q", "D_Q_N", "CLK_Q", "CLK_Q_N"}
    assert timed["CLK_Q"].delay["fall"][6][5] == 560e-12 and timed["CLK_Q"].delay["rise"][0][0] == 320e-12
    assert timed["D_Q_N"].delay["fall"][7][6] == 311e-12
    assert timed["CLK_Q"].energy["rise"][0][3] == pytest.approx(VDD * 2e-15 - grid.LOADS_PF[3] * 1e-12 * VDD ** 2)
    assert result.capacitance["CLK"] == {"rise": pytest.approx(1e-15 / 0.3), "fall": pytest.approx(4e-15 / 0.3)}
    assert result.capacitance["CLK_N"] == {"rise": pytest.approx(5e-15 / 0.3), "fall": pytest.approx(1e-15 / 0.3)}
    assert result.constraints["setup_falling", "rise"][2][0] == [pytest.approx(302e-12)] * len(grid.CONSTRAINT_LOADS_PF)
    assert result.constraints["hold_falling", "fall"][0][1] == [pytest.approx(99e-12)] * len(grid.CONSTRAINT_LOADS_PF)


@pytest.mark.parametrize("rise, fall", [(400e-12, 450e-12), (450e-12, 400e-12)])
def test_pulse_is_the_longer_of_the_two_captures(rise, fall):
    result = gathered_latch(limits=constraint_limits(rise_pulse=rise, fall_pulse=fall))
    assert result.constraints["min_pulse_width", "rise"] == [[pytest.approx(450e-12 + 1e-12 * i)] * len(grid.CONSTRAINT_LOADS_PF)
                                                             for i in range(len(grid.CONSTRAINT_SLEWS_NS))]


@pytest.mark.parametrize("shift", [200e-12, -200e-12])
def test_constraints_keep_each_load_in_its_place(shift):
    # setup and pulse grow with the load and hold shrinks; a reversed or merged load axis shows in either sense
    result = gathered_latch(limits=constraint_limits(heavy=(shift, -shift, shift)))
    loads = range(len(grid.CONSTRAINT_LOADS_PF))
    setup, hold = (result.constraints[kind, "rise"][2][0] for kind in ("setup_falling", "hold_falling"))
    assert setup == [pytest.approx(302e-12 + load * shift) for load in loads]
    assert hold == [pytest.approx(102e-12 - load * shift) for load in loads]
    assert result.constraints["min_pulse_width", "rise"][1] == [pytest.approx(451e-12 + load * shift) for load in loads]


def test_missing_limit_stops_the_latch():
    limits = constraint_limits()
    del limits["hold_fall_2_1_1"]
    with pytest.raises(row_measures.MeasureError, match="the limit hold_fall_2_1_1 was not found"):
        gathered_latch(limits=limits)


def test_opening_window_that_starts_unsettled_stops_the_latch():
    def shift(deck, values):
        if deck.name == "CLK_s5":
            values["start_q_3_4"] += 0.01

    with pytest.raises(row_measures.MeasureError, match=f"Q is at 1.2090 V at the start of the fall window at load {grid.LOADS_PF[4] * 1e3:g} fF"):
        gathered_latch(change=shift)


# bisection

def test_constraint_deck_searches_in_one_process():
    deck = bisection.constraint_deck(LATCH, TYPICAL, LATCH_NETLISTS, LATCH_FIXTURE, "setup", "rise", 0)
    count = len(grid.CONSTRAINT_SLEWS_NS)
    assert deck.text.count(".control") == 1
    assert len(re.findall(r"(?m)^repeat 12$", deck.text)) == count ** 2
    assert len(re.findall(r"(?m)^tran ", deck.text)) == count ** 2 + count
    race = deck.plan["races"][count + 2]
    assert (race.prefix, race.related, race.constrained) == ("setup_rise_1_2_0", 1, 2)
    body = deck.text.split(f"* {race.prefix}\n")[1].split("\n* ")[0]
    first, second = (grid.ramp(grid.CONSTRAINT_SLEWS_NS[k] * 1e-9) for k in (2, 1))
    assert race.low == pytest.approx(-(first + second) / 2 - bisection.SEARCH_MARGIN - bisection.SEARCH_PER_FARAD * 1e-15)
    assert race.high == pytest.approx(-race.low)
    assert f'set low = "{race.low:.6g}"' in body and f'set high = "{race.high:.6g}"' in body
    assert f"alter @vd[pwl] = [ 0 0.9 {race.first - first / 2:.6g} 0.9 {race.first + first / 2:.6g} 1.2 ]" in body
    assert "alter @vclk[pwl] = [ 0 1.2 $&begin 1.2 $&finish 0.9 ]" in body
    assert "alter @vclk_n[pwl] = [ 0 0.9 $&begin 0.9 $&finish 1.2 ]" in body
    assert f"let begin = {race.first - second / 2:.6g} + gap" in body
    assert "let works = (delay_q le 1.1 * $setup_rise_reference_2_0_q) and (delay_q_n le 1.1 * $setup_rise_reference_2_0_q_n)" in body
    assert 'set high = "$&gap"' in body and 'set low = "$&gap"' in body
    assert "meas tran cross_q when v(q)=1.05 rise=last" in body and "meas tran cross_q_n when v(q_n)=1.05 fall=last" in body
    assert race.first - race.low - second / 2 >= LEAD
    assert f"{race.prefix}_works_11" in deck.measures and f"{race.prefix}_works_12" not in deck.measures


def test_heavy_load_deck_searches_further_and_resolves_longer():
    last = len(grid.CONSTRAINT_LOADS_PF) - 1
    light, heavy = (bisection.constraint_deck(LATCH, TYPICAL, LATCH_NETLISTS, LATCH_FIXTURE, "setup", "fall", load) for load in (0, last))
    assert heavy.name == f"setup_fall_{last}" and heavy.plan["load"] == last
    assert re.search(r"(?m)^cload_q q 0 1.6e-13$", heavy.text) and re.search(r"(?m)^cload_q_n q_n 0 1.6e-13$", heavy.text)
    assert re.search(r"(?m)^cload_q q 0 1e-15$", light.text)
    for near, far in zip(light.plan["races"], heavy.plan["races"]):
        assert far.prefix == near.prefix[:-1] + str(last) and far.reference == near.reference[:-1] + str(last)
        assert far.high - near.high == pytest.approx(bisection.SEARCH_PER_FARAD * (160e-15 - 1e-15))
        assert far.end - far.first - (near.end - near.first) == pytest.approx((bisection.SEARCH_PER_FARAD + bisection.RESOLVE_PER_FARAD) * 159e-15)
    pulses = [bisection.constraint_deck(LATCH, TYPICAL, LATCH_NETLISTS, LATCH_FIXTURE, "pulse", "rise", load).plan["races"][0] for load in (0, last)]
    assert pulses[1].high - pulses[0].high == pytest.approx(bisection.PULSE_PER_FARAD * 159e-15)
    names = [deck.name for deck in cells.cell_decks(LATCH, TYPICAL, LATCH_NETLISTS, LATCH_FIXTURE) if deck.plan["kind"] == "constraint"]
    assert names == [f"{kind}_{edge}_{load}" for load in reversed(range(last + 1)) for kind in ("setup", "hold", "pulse") for edge in ("rise", "fall")]


def test_gate_point_puts_the_gate_on_both_outputs():
    deck = bisection.constraint_deck(LATCH, TYPICAL, LATCH_NETLISTS, LATCH_FIXTURE, "hold", "rise", 1)
    assert deck.text.split("\n")[0] == "* MCML_DLAT hold of D, rise, one MCML_INV, typ_1p20V_25C"
    # A on Q and A_N on Q_N, biased and fed by the fixture's bias cell, its own outputs on 40 fF
    assert re.search(r"(?m)^xload q q_n load_y load_y_n VBN fix_vbp fix_vdd 0 MCML_INV$", deck.text)
    assert re.search(r"(?m)^cload_y load_y 0 4e-14$", deck.text) and re.search(r"(?m)^cload_y_n load_y_n 0 4e-14$", deck.text)
    assert not re.search(r"(?m)^cload_q ", deck.text)
    assert [line for line in deck.text.split("\n") if line.startswith(".include")][-1].endswith('MCML_INV.spice"')


@pytest.mark.parametrize("fixture, message", [
    (LATCH_FIXTURE[1:], "the fixture holds 0 bias cells, expected one"),
    (LATCH_FIXTURE + ["xbias2 iref isw VBN vbp2 VBP2 fix_vdd 0 MCML_BIAS"], "the fixture holds 2 bias cells"),
    (["xbias iref isw VBN fix_vbp VBP2 fix_vdd MCML_BIAS"] + LATCH_FIXTURE[1:], "the fixture's bias cell has no VSS for the load MCML_INV"),
])
def test_gate_point_without_one_whole_bias_cell_fails(fixture, message):
    with pytest.raises(DeckError, match=message):
        bisection.constraint_deck(LATCH, TYPICAL, LATCH_NETLISTS, fixture, "setup", "fall", 1)


def test_hold_and_pulse_races():
    hold = bisection.constraint_deck(LATCH, SLOW, LATCH_NETLISTS, LATCH_FIXTURE, "hold", "fall", 0)
    race = hold.plan["races"][0]
    assert race.figure == "excursion" and race.levels == (("Q", 1), ("Q_N", 0))
    body = hold.text.split(f"* {race.prefix}\n")[1].split("\n* ")[0]
    ramp = grid.ramp(grid.CONSTRAINT_SLEWS_NS[0] * 1e-9)
    assert f"alter @vclk[pwl] = [ 0 1.08 {race.first - ramp / 2:.6g} 1.08 {race.first + ramp / 2:.6g} 0.78 ]" in body
    assert "alter @vd[pwl] = [ 0 1.08 $&begin 1.08 $&finish 0.78 ]" in body
    assert "let works = right and (excursion_q le bound_q + 0.03) and (excursion_q_n le bound_q_n + 0.03)" in body
    assert "let late_q = 0" in body and "if count eq 1\nlet late_q = excursion_q\nend" in body
    assert "let bound_q = $hold_fall_reference_0_0_q\nif late_q gt bound_q\nlet bound_q = late_q\nend" in body
    assert "meas tran peak_q min v(q)" in body and "meas tran peak_q_n max v(q_n)" in body
    pulse = bisection.constraint_deck(LATCH, TYPICAL, LATCH_NETLISTS, LATCH_FIXTURE, "pulse", "rise", 0)
    races = pulse.plan["races"]
    assert [race.prefix for race in races] == ["pulse_rise_0_0_0", "pulse_rise_1_1_0", "pulse_rise_2_2_0"]
    ramp = grid.ramp(grid.CONSTRAINT_SLEWS_NS[2] * 1e-9)
    assert races[2].low == pytest.approx(ramp + 1e-12) and races[2].high == pytest.approx(ramp + bisection.PULSE_SEARCH + bisection.PULSE_PER_FARAD * 1e-15)
    body = pulse.text.split("* pulse_rise_2_2_0\n")[1]
    up = races[2].first
    quick = grid.ramp(grid.CONSTRAINT_SLEWS_NS[0] * 1e-9)
    closed = f"0 1.2 {LEAD:.6g} 1.2 {LEAD + quick:.6g} 0.9"
    assert f"alter @vclk[pwl] = [ {closed} {up - ramp / 2:.6g} 0.9 {up + ramp / 2:.6g} 1.2 $&begin 1.2 $&finish 0.9 ]" in body
    turn = LEAD + quick + bisection.CLOSE_SETTLE
    assert f"alter @vd[pwl] = [ 0 0.9 {turn:.6g} 0.9 {turn + quick:.6g} 1.2 ]" in body
    assert races[2].first - ramp / 2 > turn + quick + bisection.PULSE_LEAD - 1e-15


@pytest.mark.parametrize("edge, held", [("rise", "0.9"), ("fall", "1.2")])
def test_pulse_starts_open_and_closes_before_d_turns(edge, held):
    # a closed latch's operating point may settle in either state, so a pulse run takes its level while open
    pulse = bisection.constraint_deck(LATCH, TYPICAL, LATCH_NETLISTS, LATCH_FIXTURE, "pulse", edge, 1)
    assert re.search(rf"(?m)^vd d 0 pwl\(0 {held} 1 {held}\)$", pulse.text)
    assert re.search(r"(?m)^vclk clk 0 pwl\(0 1.2 1 1.2\)$", pulse.text)
    for race in pulse.plan["races"]:
        body = pulse.text.split(f"* {race.prefix}\n")[1].split("\n* ")[0]
        clock = re.search(r"(?m)^alter @vclk\[pwl\] = \[ (.*) \]$", body)[1].split()
        data = re.search(r"(?m)^alter @vd\[pwl\] = \[ (.*) \]$", body)[1].split()
        closed_at, turned_at = float(clock[4]), float(data[2])
        assert clock[:6:2] == ["0", clock[2], clock[4]] and clock[5] == "0.9" and closed_at < turned_at < race.first
    for kind in ("setup", "hold"):
        assert re.search(r"(?m)^vclk clk 0 pwl\(0 1.2 1 1.2\)$", bisection.constraint_deck(LATCH, TYPICAL, LATCH_NETLISTS, LATCH_FIXTURE, kind, edge, 1).text)


def printed(name, value):
    return f"{name} = {value:.6e}"


def race_log(race, works_at, figure=None, reference=None, levels_wrong_when_failing=True):
    """What ngspice prints for a race whose cell works where works_at says: the figures follow the verdict."""
    reference = reference or {"Q": 250e-12, "Q_N": 310e-12} if race.figure == "delay" else reference or {"Q": 0.02, "Q_N": 0.015}
    lines = [printed(f"{race.reference}_level_{output.lower()}", HIGH - 0.001 if bit else LOW + 0.001) for output, bit in race.levels]
    lines += [printed(f"{race.reference}_{race.figure}_{output.lower()}", reference[output]) for output, _ in race.levels]
    low, high = race.low, race.high
    for step in range(bisection.STEPS + 2):
        gap = race.low if step == 0 else race.high if step == 1 else float(f"{(low + high) / 2:.6g}")
        works = works_at(gap)
        right = works or not levels_wrong_when_failing
        lines.append(printed(f"{race.prefix}_gap_{step}", gap))
        for output, bit in race.levels:
            ended = bit if right else 1 - bit
            lines.append(printed(f"{race.prefix}_level_{output.lower()}_{step}", HIGH - 0.001 if ended else LOW + 0.001))
        if right or race.figure == "excursion":
            for output, _ in race.levels:
                value = figure(gap, output) if figure else bisection.limit(race.figure, reference[output]) * (0.9 if works else 1.2)
                lines.append(printed(f"{race.prefix}_{race.figure}_{output.lower()}_{step}", value))
        lines.append(printed(f"{race.prefix}_works_{step}", 1.0 if works else 0.0))
        if step > 1:
            low, high = (low, gap) if works else (gap, high)
    return "\n".join(lines)


def read_race(race, text):
    plan = {"races": (race,), "references": tuple(reference for reference in bisection.references(LATCH, race.kind, race.edge, race.load)
                                                  if reference.prefix == race.reference), "vdd": VDD}
    return bisection.read(text, plan, "log")[race.prefix]


SETUP = bisection.races(LATCH, "setup", "rise", 0)[4]
HOLD = bisection.races(LATCH, "hold", "fall", 0)[1]
PULSE = bisection.races(LATCH, "pulse", "fall", 0)[0]


@pytest.mark.parametrize("race", [SETUP, HOLD, PULSE], ids=lambda race: race.prefix)
def test_bisection_finds_the_least_working_gap(race):
    edge = race.low + 0.3141 * (race.high - race.low)
    found = read_race(race, race_log(race, lambda gap: gap >= edge))
    assert edge <= found <= edge + (race.high - race.low) / 2 ** bisection.STEPS * 1.001


def test_failing_step_with_right_levels_is_read_by_its_figure():
    edge = 123e-12
    found = read_race(SETUP, race_log(SETUP, lambda gap: gap >= edge, levels_wrong_when_failing=False))
    assert edge <= found <= edge + (SETUP.high - SETUP.low) / 2 ** bisection.STEPS


@pytest.mark.parametrize("race", [SETUP, HOLD], ids=lambda race: race.figure)
@pytest.mark.parametrize("share, works", [(1 - 1e-4, True), (1 + 1e-4, False)])
def test_figure_just_inside_or_past_its_limit(race, share, works):
    reference = {"Q": 250e-12, "Q_N": 310e-12} if race.figure == "delay" else {"Q": 0.02, "Q_N": 0.015}
    edge = 100e-12

    def figure(gap, output):
        bound = bisection.limit(race.figure, reference[output])
        if abs(gap - race.low - (race.high - race.low) / 2) < 1e-15:
            return bound * share
        # a hold step at the high end stays under the closing edge's own excursion, so the bound is the reference's
        return (bound * 0.5 if race.figure == "delay" else reference[output] * 0.5) if gap >= edge else bound * 2

    def verdict(gap):
        return works if abs(gap - race.low - (race.high - race.low) / 2) < 1e-15 else gap >= edge

    read_race(race, race_log(race, verdict, figure, reference, levels_wrong_when_failing=False))
    with pytest.raises(row_measures.MeasureError, match=f"step 2 at .* ps is marked {'failing' if works else 'working'} in ngspice"):
        read_race(race, race_log(race, lambda gap: (not works) if abs(gap - race.low - (race.high - race.low) / 2) < 1e-15 else gap >= edge,
                                 figure, reference, levels_wrong_when_failing=False))


@pytest.mark.parametrize("late, share, works", [(0.03, 1 - 1e-4, True), (0.03, 1 + 1e-4, False), (0.01, 1 + 1e-4, False)])
def test_hold_bound_follows_the_larger_of_reference_and_high_end(late, share, works):
    # the closing edge alone moves each output by 0.02 V; a D edge at the high end of the search moves it by late
    reference = {"Q": 0.02, "Q_N": 0.02}
    middle = HOLD.low + (HOLD.high - HOLD.low) / 2
    bound = max(0.02, late) + bisection.DISTURBED_SHARE * 0.3

    def figure(gap, output):
        if abs(gap - HOLD.high) < 1e-15:
            return late
        if abs(gap - middle) < 1e-15:
            return bound * share
        return 0.005 if gap >= 100e-12 else 0.5

    def verdict(gap):
        return works if abs(gap - middle) < 1e-15 else gap >= 100e-12

    read_race(HOLD, race_log(HOLD, verdict, figure, reference, levels_wrong_when_failing=False))
    with pytest.raises(row_measures.MeasureError, match="step 2 at .* ps is marked"):
        read_race(HOLD, race_log(HOLD, lambda gap: (not works) if abs(gap - middle) < 1e-15 else gap >= 100e-12, figure, reference,
                                 levels_wrong_when_failing=False))


def test_figure_within_rounding_of_its_limit_takes_the_printed_verdict():
    reference = {"Q": 250e-12, "Q_N": 310e-12}
    middle = SETUP.low + (SETUP.high - SETUP.low) / 2

    def figure(gap, output):
        bound = bisection.limit("delay", reference[output])
        return bound * (1 + 1e-6) if abs(gap - middle) < 1e-15 else bound * (0.5 if gap >= 0 else 2)

    for works in (True, False):
        read_race(SETUP, race_log(SETUP, lambda gap: works if abs(gap - middle) < 1e-15 else gap >= 0, figure, reference,
                                  levels_wrong_when_failing=False))


def test_high_end_that_fails_stops_the_search():
    with pytest.raises(row_measures.MeasureError, match="setup_rise_1_1_0 fails at the high end of the search"):
        read_race(SETUP, race_log(SETUP, lambda gap: False))


@pytest.mark.parametrize("race", [SETUP, HOLD], ids=lambda race: race.kind)
def test_low_end_that_works_stops_a_setup_or_hold(race):
    with pytest.raises(row_measures.MeasureError, match="works at the low end of the search"):
        read_race(race, race_log(race, lambda gap: True))


def test_pulse_that_works_at_its_own_ramp_takes_the_ramp():
    assert read_race(PULSE, race_log(PULSE, lambda gap: True)) == pytest.approx(PULSE.low, rel=1e-5)


def test_second_edge_stops_the_search():
    middle = PULSE.low + (PULSE.high - PULSE.low) / 2
    text = race_log(PULSE, lambda gap: abs(gap - middle) > 30e-12)
    with pytest.raises(row_measures.MeasureError, match="pulse_fall_0_0_0 works at 17.667 ps and fails at .* ps, so it has no single limit"):
        read_race(PULSE, text)


def test_step_off_the_bisection_stops_the_search():
    text = race_log(SETUP, lambda gap: gap >= 50e-12)
    gap = float(re.search(r"setup_rise_1_1_0_gap_5 = (\S+)", text)[1])
    text = text.replace(f"setup_rise_1_1_0_gap_5 = {gap:.6e}", f"setup_rise_1_1_0_gap_5 = {gap + 2e-12:.6e}")
    with pytest.raises(row_measures.MeasureError, match="step 5 ran at .* ps, where the bisection asks for"):
        read_race(SETUP, text)


@pytest.mark.parametrize("old, new, message", [
    ("setup_rise_1_1_0_works_3 = 1.000000e+00", "", "measure setup_rise_1_1_0_works_3 is missing"),
    ("setup_rise_1_1_0_works_3 = 1.000000e+00", "setup_rise_1_1_0_works_3 = 1.0000x0e+00", "measure setup_rise_1_1_0_works_3 is unreadable"),
    ("setup_rise_1_1_0_works_3 = 1.000000e+00", "setup_rise_1_1_0_works_3 = 5.000000e-01", "setup_rise_1_1_0_works_3 is 0.5, neither 0 nor 1"),
    ("setup_rise_1_1_0_delay_q_3 = ", "setup_rise_1_1_0_delay_x_3 = ", "measure setup_rise_1_1_0_delay_q_3 is missing"),
    ("setup_rise_reference_1_0_level_q = 1.199000e+00", "setup_rise_reference_1_0_level_q = 9.010000e-01",
     r"the reference run setup_rise_reference_1_0 ends with Q at 0.9010 V, Q_N at 0.9010 V, not at Q=1, Q_N=0"),
    ("setup_rise_1_1_0_gap_4 = ", "setup_rise_1_1_0_gap_4 = 1\nsetup_rise_1_1_0_gap_4 = ", "printed 2 times"),
])
def test_missing_or_garbled_bisection_log_fails(old, new, message):
    text = race_log(SETUP, lambda gap: gap >= 50e-12)
    assert old in text
    with pytest.raises(row_measures.MeasureError, match=message):
        read_race(SETUP, text.replace(old, new, 1))


def test_failed_measure_in_a_bisection_log_fails():
    text = race_log(SETUP, lambda gap: gap >= 50e-12)
    text = re.sub(r"(?m)^setup_rise_1_1_0_delay_q_n_1 = .*$", "Error: measure  setup_rise_1_1_0_delay_q_n_1  when(WHEN) : out of interval", text)
    with pytest.raises(row_measures.MeasureError, match="measure setup_rise_1_1_0_delay_q_n_1 failed"):
        read_race(SETUP, text)


@pytest.mark.parametrize("share, fails", [(0.5, False), (2.0, True)])
def test_step_just_off_the_bisection(share, fails):
    text = race_log(SETUP, lambda gap: gap >= 50e-12)
    gap = float(re.search(r"setup_rise_1_1_0_gap_5 = (\S+)", text)[1])
    shifted = gap + share * bisection.ROUNDING_SHARE * (SETUP.high - SETUP.low)
    text = text.replace(f"setup_rise_1_1_0_gap_5 = {gap:.6e}", f"setup_rise_1_1_0_gap_5 = {shifted:.9e}")
    if fails:
        with pytest.raises(row_measures.MeasureError, match="step 5 ran at"):
            read_race(SETUP, text)
    else:
        read_race(SETUP, text)


def test_latch_slew_left_unmeasured_stops_the_latch():
    all_decks = cells.cell_decks(LATCH, TYPICAL, LATCH_NETLISTS, LATCH_FIXTURE)
    kept = [deck for deck in all_decks if deck.name != "CLK_s4"]
    found = [(dict.fromkeys(LATCH_LEVELS, 6.6e-5), LATCH_LEVELS) if deck.plan["kind"] == "static" else
             latch.timing(deck, latch_timing_values(deck, LATCH_DELAYS), "log") if deck.plan["kind"] == "timing" else {} for deck in kept]
    found[-1] = constraint_limits()
    with pytest.raises(row_measures.MeasureError, match=rf"MCML_DLAT CLK_Q delay rise, typ_1p20V_25C: {len(grid.LOADS_PF)} entries were not "
                                                        rf"measured, first at slew {grid.SLEWS_NS[4]} ns"):
        cells.gather(LATCH, TYPICAL, kept, found, "runs")
