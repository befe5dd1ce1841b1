import re
from pathlib import Path

import pytest

from goguard.characterise.mcml import constraint_bench as bench
from goguard.characterise.mcml.constraint_bench import BenchError
from goguard.views.liberty import LibertyError

import sampled
from edited import edited

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/constraint_bench/mcml.lib"
DECKS = {kind: ROOT / f"benches/mcml_dlat_{kind}.sp" for kind in ("setup", "hold", "pulse")}
VDD = 1.2
HIGHEST_LOW, LOWEST_HIGH = VDD - 0.25, VDD - 0.05
# the case's load: A's 35 fF, the larger, 0.034 / 0.159 of the way along its load index
SHARE = 0.034 / 0.159


def changed(tmp_path, old, new):
    return edited(CASE, tmp_path, old, new)


# the Liberty's constraints

def test_setup_is_interpolated_along_the_load_at_the_middle_slews():
    # rise and fall differ, and neither equals its neighbours or the hold table, so a swap or a wrong entry shows
    assert bench.constraints(CASE, "setup")[0] == {"rise": pytest.approx((0.3 + 0.7 * SHARE) * 1e-9),
                                                "fall": pytest.approx((0.4 + 0.35 * SHARE) * 1e-9)}


def test_hold_without_a_load_axis_is_its_entry():
    assert bench.constraints(CASE, "hold")[0] == {"rise": pytest.approx(0.11e-9), "fall": pytest.approx(0.12e-9)}


def test_pulse_serves_both_edges():
    assert bench.constraints(CASE, "pulse")[0] == {"rise": pytest.approx((0.6 + 0.5 * SHARE) * 1e-9),
                                                "fall": pytest.approx((0.6 + 0.5 * SHARE) * 1e-9)}


@pytest.mark.parametrize("a, a_n", [("0.035", "0.03"), ("0.03", "0.035")])
def test_load_is_the_larger_input_of_the_load_cell(tmp_path, a, a_n):
    text = CASE.read_text().replace("capacitance : 0.035;", "capacitance : A;").replace("capacitance : 0.03;", "capacitance : A_N;")
    path = tmp_path / "mcml.lib"
    path.write_text(text.replace("capacitance : A;", f"capacitance : {a};").replace("capacitance : A_N;", f"capacitance : {a_n};"))
    table, load = bench.constraints(path, "pulse")
    assert table["rise"] == pytest.approx((0.6 + 0.5 * SHARE) * 1e-9) and load == pytest.approx(35e-15)


@pytest.mark.parametrize("load, fails", [("0.16", False), ("0.1601", True), ("0.001", False), ("0.0009", True)])
def test_load_just_past_the_index_fails(tmp_path, load, fails):
    path = tmp_path / "mcml.lib"
    path.write_text(CASE.read_text().replace("capacitance : 0.035;", f"capacitance : {load};").replace("capacitance : 0.03;", f"capacitance : {load};"))
    if fails:
        with pytest.raises(BenchError, match="lies outside the load index"):
            bench.constraints(path, "setup")
    else:
        assert bench.constraints(path, "setup")[0]["rise"] == pytest.approx((0.3 if load == "0.001" else 1.0) * 1e-9)


def test_time_unit_scales_the_constraint(tmp_path):
    assert bench.constraints(changed(tmp_path, '"1ns"', '"1ps"'), "hold")[0]["fall"] == pytest.approx(0.12e-12)


def test_capacitance_unit_scales_the_load(tmp_path):
    # in fF the same numbers are a thousandth of the load, which the table's index takes alike
    assert bench.constraints(changed(tmp_path, "capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);"), "hold")[1] == pytest.approx(35e-18)


@pytest.mark.parametrize("kind, old, new, message", [
    ("setup", "timing_type : setup_falling;", "timing_type : setup_rising;", "holds 0 setup_falling groups against CLK"),
    ("hold", "timing_type : setup_falling;", "timing_type : hold_falling;", "holds 2 hold_falling groups"),
    ("pulse", "timing_type : min_pulse_width;", "timing_type : minimum_period;", "holds 0 min_pulse_width groups"),
    ("setup", 'related_output_pin : "Q";\n        timing_type : setup', 'related_output_pin : "Y";\n        timing_type : setup',
     "related_output_pin is Y"),
    ("hold", "fall_constraint (constraint_3x3) {\n          values (\"0.1, 0.1", "fall_table (constraint_3x3) {\n          values (\"0.1, 0.1",
     "no hold_falling fall_constraint"),
    ("setup", "cell (MCML_DLAT)", "cell (MCML_DLAT_X)", "holds 0 cells named MCML_DLAT"),
    ("setup", "cell (MCML_INV)", "cell (MCML_INV_X)", "holds 0 cells named MCML_INV"),
    ("setup", "pin (D)", "pin (D_N)", "holds 0 pins named D"),
    ("setup", "capacitance : 0.03;", "", "no single pin A_N with a capacitance"),
    ("setup", "capacitance : 0.03;", "capacitance : 0.03x;", "capacitance of MCML_INV pin A_N is no number"),
    ("hold", 'index_1 ("0.01, 0.2, 2");', 'index_1 ("0.01, 0.25, 2");', "related_pin_transition holds 0.2 0 times"),
    ("setup", "variable_3 : related_out_total_output_net_capacitance;", "variable_3 : total_output_net_capacitance;",
     "total_output_net_capacitance is no slew or load"),
    ("pulse", '"0.6, 1.1"', '"0.6, 1.1x"', "no number"),
    ("pulse", '"0.6, 1.1"', '"0.6"', "5 values for an index of 3 by 2 points"),
    ("setup", "rise_constraint (constraint_3x3x2)", "rise_constraint (constraint_9)", "there is no template constraint_9"),
    ("setup", 'time_unit : "1ns";', 'time_unit : "1 fortnight";', "unit"),
    ("hold", "capacitive_load_unit (1, pf);", "capacitive_load_unit (1, farad);", "unit"),
])
def test_garbled_liberty_fails(tmp_path, kind, old, new, message):
    with pytest.raises((BenchError, LibertyError), match=message):
        bench.constraints(changed(tmp_path, old, new), kind)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="no such Liberty file"):
        bench.constraints(tmp_path / "none.lib", "setup")


def test_cut_liberty_fails(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(CASE.read_text()[:900])
    with pytest.raises(LibertyError):
        bench.constraints(path, "setup")


# the deck

def test_long_and_short_gaps_move_away_from_the_table_in_its_sense():
    # a negative hold grows toward zero when long, so the margin counts on the size
    assert bench.gaps({"rise": 1e-9, "fall": -0.2e-9}) == {1: {"rise": pytest.approx(1.05e-9), "fall": pytest.approx(-0.19e-9)},
                                                         2: {"rise": pytest.approx(0.7e-9), "fall": pytest.approx(-0.26e-9)}}


def test_deck_takes_the_table_both_gaps_and_the_late_one():
    text = bench.deck_text(DECKS["setup"].read_text(), "/h/header.spice", "/n/cells.spice", "setup", {"rise": 0.3e-9, "fall": 0.4e-9}, 35e-15)
    lines = text.split("\n")
    assert lines[0] == DECKS["setup"].read_text().split("\n")[0]
    assert lines[1:4] == ['.include "/h/header.spice"', '.include "/n/cells.spice"',
                          ".param table_rise=3e-10 table_fall=4e-10 long_rise=3.15e-10 long_fall=4.2e-10 short_rise=2.1e-10 short_fall=2.8e-10 "
                          "late=1.68333e-09"]


def test_late_gap_is_the_characterisers_high_end():
    # a 0.2 ns slew ramps in 0.333 ns; the search reaches 1 ns past that and 10 ps more for each fF on the outputs
    assert bench.late(35e-15) == pytest.approx(0.2e-9 / 0.6 + 1e-9 + 0.35e-9)
    assert bench.late(0.0) == pytest.approx(0.2e-9 / 0.6 + 1e-9)


@pytest.mark.parametrize("width, fails", [(0.476e-9, True), (0.477e-9, False)])
def test_short_pulse_under_the_ramp_fails(width, fails):
    # 70% of 0.476 ns is just under the 0.3333 ns ramp of a 0.2 ns slew
    table = {"rise": width, "fall": width}
    if fails:
        with pytest.raises(BenchError, match="shorter than the clock's ramp"):
            bench.deck_text(DECKS["pulse"].read_text(), "h", "n", "pulse", table, 35e-15)
    else:
        bench.deck_text(DECKS["pulse"].read_text(), "h", "n", "pulse", table, 35e-15)


def test_deck_without_a_title_fails():
    with pytest.raises(BenchError, match="no title line"):
        bench.deck_text("* no title\nvdd a 0 1\n", "h", "n", "setup", {"rise": 1e-10, "fall": 1e-10}, 35e-15)


# delay figures

def delay_values(levels=None, delays=None):
    """Printed figures of the six runs: every output at its new level, 400 ps alone, 440 ps at the long and 420 ps at
    the short gap."""
    found = {}
    for rising in (1, 0):
        for run in bench.RUNS:
            for out, high in bench.switching(rising).items():
                found[f"level_{out}_{rising}_{run}"] = LOWEST_HIGH + 0.02 if high else HIGHEST_LOW - 0.02
                found[f"delay_{out}_{rising}_{run}"] = (400e-12, 440e-12, 420e-12)[run]
    return found | (levels or {}) | (delays or {})


@pytest.mark.parametrize("q, q_n", [(600e-12, 500e-12), (500e-12, 600e-12)])
def test_each_edge_takes_the_slower_output(q, q_n):
    found = bench.delays(delay_values(delays={"delay_q_0_1": q, "delay_q_n_0_1": q_n}), VDD, "log")
    assert found["fall"][0] == {"q": pytest.approx(q / 400e-12), "q_n": pytest.approx(q_n / 400e-12)}
    assert found["rise"][0] == {"q": pytest.approx(1.1), "q_n": pytest.approx(1.1)}
    lines = bench.printed("setup", {"rise": 0.3e-9, "fall": 0.4e-9}, found)
    assert "delay_ratio_fall = 1.5" in lines and "delay_ratio_rise = 1.1" in lines
    assert "long_fall_ns = 0.42" in lines and "short_rise_ns = 0.21" in lines and "table_rise_ns = 0.3" in lines


def test_ratio_is_the_long_delay_over_the_first_event_alone():
    found = bench.delays(delay_values(delays={"delay_q_1_0": 200e-12, "delay_q_1_1": 500e-12, "delay_q_n_1_2": 300e-12}), VDD, "log")
    assert found["rise"][0]["q"] == pytest.approx(2.5)
    assert found["rise"][1]["q_n"] == pytest.approx(0.75)


@pytest.mark.parametrize("q_n, disturbed", [(1.1001, 1), (1.0999, 0)])
def test_short_run_just_past_the_push_out_is_disturbed(q_n, disturbed):
    found = bench.delays(delay_values(delays={"delay_q_1_2": 400e-12, "delay_q_n_1_2": q_n * 400e-12}), VDD, "log")
    assert f"short_disturbed_rise = {disturbed}" in bench.printed("setup", {"rise": 0.3e-9, "fall": 0.4e-9}, found)


@pytest.mark.parametrize("q, q_n", [(1.2, 1.0), (1.0, 1.2)])
def test_short_run_takes_the_later_output(q, q_n):
    found = bench.delays(delay_values(delays={"delay_q_0_2": q * 400e-12, "delay_q_n_0_2": q_n * 400e-12}), VDD, "log")
    assert "short_disturbed_fall = 1" in bench.printed("pulse", {"rise": 1e-9, "fall": 1e-9}, found)


def test_short_run_at_the_wrong_level_is_disturbed_without_a_ratio():
    found = bench.delays(delay_values(levels={"level_q_0_2": LOWEST_HIGH + 0.02}), VDD, "log")
    lines = bench.printed("setup", {"rise": 0.3e-9, "fall": 0.4e-9}, found)
    assert "short_disturbed_fall = 1" in lines and not any(line.startswith("short_ratio_q_fall") for line in lines)
    assert "short_disturbed_rise = 0" in lines


@pytest.mark.parametrize("name, volts, fails", [
    ("level_q_1_1", LOWEST_HIGH - 1e-4, True), ("level_q_1_1", LOWEST_HIGH + 1e-4, False),
    ("level_q_n_1_1", HIGHEST_LOW + 1e-4, True), ("level_q_n_1_1", HIGHEST_LOW - 1e-4, False),
    ("level_q_0_0", HIGHEST_LOW + 1e-4, True), ("level_q_n_0_0", LOWEST_HIGH - 1e-4, True),
])
def test_output_just_past_its_level_fails(name, volts, fails):
    if fails:
        with pytest.raises(BenchError, match=f"ends run {name[-1]} at"):
            bench.delays(delay_values(levels={name: volts}), VDD, "log")
    else:
        bench.delays(delay_values(levels={name: volts}), VDD, "log")


def test_first_event_without_a_delay_fails():
    with pytest.raises(BenchError, match="delay in run 0 is -5.0 ps"):
        bench.delays(delay_values(delays={"delay_q_n_0_0": -5e-12}), VDD, "log")


# excursion figures

def hold_values(moves=None, levels=None):
    """Printed figures of the six hold runs: each output held at its level, moving 10 mV alone, 20 mV when D turns late
    and 30 mV at the long gap."""
    found = {}
    for rising in (1, 0):
        for run in bench.RUNS:
            for out, high in bench.switching(1 - rising).items():
                start = VDD - 0.02 if high else VDD - 0.28
                move = (moves or {}).get((out, rising, run), (0.01, 0.03, 0.02)[run])
                found |= {f"start_{out}_{rising}_{run}": start, f"level_{out}_{rising}_{run}": start,
                          f"least_{out}_{rising}_{run}": start - move if high else start - 0.005,
                          f"most_{out}_{rising}_{run}": start + 0.005 if high else start + move}
    return found | (levels or {})


def test_excursion_is_over_the_larger_bound_and_a_tenth_of_the_swing():
    found = bench.excursions(hold_values(), VDD, "log")
    assert found == {edge: {out: pytest.approx(0.03 / (0.02 + 0.03)) for out in bench.OUTPUTS} for edge in bench.EDGES}


@pytest.mark.parametrize("alone, late", [(0.04, 0.02), (0.02, 0.04)])
def test_excursion_bound_takes_the_larger_of_alone_and_late(alone, late):
    found = bench.excursions(hold_values({("q", 1, 0): alone, ("q", 1, 2): late}), VDD, "log")
    assert found["rise"]["q"] == pytest.approx(0.03 / (0.04 + 0.03))


@pytest.mark.parametrize("q, q_n", [(0.09, 0.03), (0.03, 0.09)])
def test_hold_figure_takes_the_output_that_strays_further(q, q_n):
    found = bench.excursions(hold_values({("q", 0, 1): q, ("q_n", 0, 1): q_n}), VDD, "log")
    assert "excursion_ratio_fall = 1.8" in bench.printed("hold", {"rise": 0.1e-9, "fall": 0.1e-9}, found)


@pytest.mark.parametrize("move, over", [(0.0301, True), (0.0299, False)])
def test_excursion_just_past_a_tenth_of_the_swing_over_its_bound(move, over):
    # alone and late both 0: the bound is 30 mV
    found = bench.excursions(hold_values({("q_n", 1, 0): 0.0, ("q_n", 1, 2): 0.0, ("q_n", 1, 1): move}), VDD, "log")
    assert (found["rise"]["q_n"] > 1) == over


def test_long_hold_that_loses_the_level_reads_far_over():
    values = hold_values({("q", 1, 1): 0.27}, {"level_q_1_1": VDD - 0.29})
    assert bench.excursions(values, VDD, "log")["rise"]["q"] > 4


@pytest.mark.parametrize("run", [0, 2])
def test_hold_reference_at_the_wrong_level_fails(run):
    with pytest.raises(BenchError, match=f"ends run {run} at"):
        bench.excursions(hold_values(levels={f"level_q_n_0_{run}": VDD - 0.02}), VDD, "log")


def test_missing_environment_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    assert bench.main(["--kind", "setup", "--deck", str(DECKS["setup"]), "--liberty", str(CASE)]) == 1
    assert "SIGNOFF_CORNER, SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD not set" in capsys.readouterr().err


# the benches in ngspice on the schematics, against decks of their own read from sampled waveforms

def environment(monkeypatch, folder):
    header = folder / "header.spice"
    header.write_text("\n".join(["* typ", *sampled.model_lines(), ".option seed=1", ".temp 25", f".param vdd={VDD:g}", ""]))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in ("MCML_DLAT", "MCML_INV", "MCML_AND2", "MCML_BIAS")))
    for key, value in (("SIGNOFF_CORNER", "typ_1p20V_25C"), ("SIGNOFF_DIR", str(folder / "run")), ("SIGNOFF_HEADER", str(header)),
                       ("SIGNOFF_NETLIST", str(netlist)), ("SIGNOFF_VDD", f"{VDD:g}")):
        monkeypatch.setenv(key, value)
    return header, netlist


def ramp_pwl(name, points):
    """A source and its complement from (midpoint time, level) points: straight 0.2 ns ramps between vdd - 0.3 V and vdd."""
    ramp, low, high = 0.2e-9 / 0.6, VDD - 0.3, VDD
    lines = []
    for node, flip in ((name, False), (f"{name}_n", True)):
        words, level = [f"0 {high if points[0][1] != flip else low:.6g}"], points[0][1]
        for middle, bit in points[1:]:
            words += [f"{middle - ramp / 2:.6g} {high if level != flip else low:.6g}", f"{middle + ramp / 2:.6g} {high if bit != flip else low:.6g}"]
            level = bit
        lines.append(f"v{node} {node} 0 pwl({' '.join(words)})")
    return lines


def sampled_wave(folder, header, netlist, kind, d, clk, end, out="q"):
    """One output's waveform with D and CLK at the given (midpoint time, level) points, in the bench's circuit."""
    deck_text = DECKS[kind].read_text()
    circuit = deck_text.split("* rising = 1:", 1)[0].split("\n", 1)[1]
    load = deck_text[deck_text.index("* latch and its load"):deck_text.index(".option")]
    deck = "\n".join(["* one run, sampled", header.read_text(), netlist.read_text(), circuit, *ramp_pwl("d", d), *ramp_pwl("clk", clk),
                      load, ".option klu method=gear reltol=1e-4 abstol=1e-12", ".control", f"tran 2p {end:.6g} 0 10p",
                      f"wrdata waves.txt v({out})", "quit", ".endc", ".end", ""])
    folder.mkdir()
    rows = sampled.run(deck, folder)
    return [row[0] for row in rows], [row[1] for row in rows]


def last_crossing(times, volts, level):
    found = [times[k - 1] + (level - volts[k - 1]) * (times[k] - times[k - 1]) / (volts[k] - volts[k - 1])
             for k in range(1, len(times)) if (volts[k - 1] - level) * (volts[k] - level) <= 0 and volts[k] != volts[k - 1]]
    assert found, f"no crossing of {level} V"
    return found[-1]


def delay(waves, since, start_at):
    times, volts = waves
    start = next(volt for time, volt in zip(times, volts) if time >= start_at)
    return last_crossing(times, volts, (start + volts[-1]) / 2) - since


def run_bench(kind, capsys):
    assert bench.main(["--kind", kind, "--deck", str(DECKS[kind]), "--liberty", str(CASE)]) == 0
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out)}


def test_setup_ratio_against_sampled_waveforms(monkeypatch, tmp_path, capsys):
    header, netlist = environment(monkeypatch, tmp_path)
    printed = run_bench("setup", capsys)
    gap = printed["short_fall_ns"] * 1e-9
    assert gap == pytest.approx((0.4 + 0.35 * SHARE) * 0.7e-9)
    closing = sampled_wave(tmp_path / "closing", header, netlist, "setup", [(0, 1), (2e-9, 0)], [(0, 1), (2e-9 + gap, 0)], 12e-9)
    alone = sampled_wave(tmp_path / "open", header, netlist, "setup", [(0, 1), (2e-9, 0)], [(0, 1)], 12e-9)
    second = delay(closing, 2e-9, 1.8e-9) / delay(alone, 2e-9, 1.8e-9)
    # at this gap the closing latch delays Q by half again or more, so a factor of 2 or the other edge shows
    assert second > 1.5
    assert printed["short_ratio_q_fall"] == pytest.approx(second, rel=0.02)
    assert printed["short_disturbed_fall"] == 1
    assert printed["delay_ratio_fall"] == max(printed["delay_ratio_q_fall"], printed["delay_ratio_q_n_fall"])


def test_pulse_ratio_against_sampled_waveforms(monkeypatch, tmp_path, capsys):
    header, netlist = environment(monkeypatch, tmp_path)
    printed = run_bench("pulse", capsys)
    width, table = printed["short_rise_ns"] * 1e-9, printed["table_rise_ns"] * 1e-9
    # closed at 1 ns, D turned at 2.5 ns, CLK high at 4.5 ns for the width; Q_N falls
    d, end = [(0, 0), (2.5e-9, 1)], 16e-9
    clock = [(0, 1), (1e-9, 0), (4.5e-9, 1)]
    short = sampled_wave(tmp_path / "short", header, netlist, "pulse", d, clock + [(4.5e-9 + width, 0)], end, "q_n")
    reference = sampled_wave(tmp_path / "reference", header, netlist, "pulse", d, clock + [(6.5e-9 + table, 0)], end, "q_n")
    second = delay(short, 4.5e-9, 4.3e-9) / delay(reference, 4.5e-9, 4.3e-9)
    # the short pulse delays Q_N by a fifth or more
    assert second > 1.2
    assert printed["short_ratio_q_n_rise"] == pytest.approx(second, rel=0.02)


def test_hold_excursion_against_sampled_waveforms(monkeypatch, tmp_path, capsys):
    header, netlist = environment(monkeypatch, tmp_path)
    printed = run_bench("hold", capsys)
    gap = printed["long_rise_ns"] * 1e-9
    # D rises after CLK falls at 2 ns, so Q holds 0 and its excursion is upward
    late = bench.late(35e-15)
    runs = {name: sampled_wave(tmp_path / name, header, netlist, "hold", d, [(0, 1), (2e-9, 0)], 12e-9)
            for name, d in (("alone", [(0, 0)]), ("long", [(0, 0), (2e-9 + gap, 1)]), ("late", [(0, 0), (2e-9 + late, 1)]))}
    moved = {}
    for name, (times, volts) in runs.items():
        start = next(volt for time, volt in zip(times, volts) if time >= 1.8e-9)
        moved[name] = max(volt for time, volt in zip(times, volts) if time >= 1.8e-9) - start
    second = moved["long"] / (max(moved["alone"], moved["late"]) + 0.03)
    assert printed["excursion_ratio_q_rise"] == pytest.approx(second, rel=0.03)
