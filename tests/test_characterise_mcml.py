import re
from pathlib import Path

import pytest

from goguard.cells.catalogue import MCML_CELLS, SUPPLIES, BlockCell, Pin
from goguard.characterise import measures as row_measures
from goguard.characterise.cells import CellError, functions
from goguard.characterise.mcml import cells, decks, fixture, grid, measures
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
    assert cells.window_energy(edges, windows, next(iter(edges)), VDD) == pytest.approx(VDD * 1e-15 - 2 * 2e-15 * VDD ** 2)


def test_unsettled_window_stops_the_cell():
    all_decks = decks.cell_decks(INVERTER, TYPICAL, NETLISTS, FIXTURE)
    found = [(dict.fromkeys(STATES, 1.5e-4), LEVELS)]
    for deck in all_decks[1:]:
        values = timing_values(deck, dict.fromkeys([("Y", 0), ("Y", 1), ("Y_N", 0), ("Y_N", 1)], 80e-12))
        if deck.plan["slew_index"] == 6:
            values["end_y_1_5"] = 1.19 - 0.01
        found.append(measures.timing(deck, values, "log"))
    with pytest.raises(row_measures.MeasureError, match="Y is at 1.1800 V at the end of the rise window at load 80 fF"):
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
        with pytest.raises(CellError, match=f"'{name}' is no MCML logic cell"):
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
