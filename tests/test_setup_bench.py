import re
from pathlib import Path

import pytest

from goguard.characterise.mcml import setup_bench
from goguard.characterise.mcml.setup_bench import BenchError
from goguard.views.liberty import LibertyError

import sampled
from edited import edited

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/setup_bench/mcml.lib"
DECK = ROOT / "benches/mcml_dlat_setup.sp"
VDD = 1.2
HIGHEST_LOW, LOWEST_HIGH = VDD - 0.25, VDD - 0.05


def changed(tmp_path, old, new):
    return edited(CASE, tmp_path, old, new)


# the Liberty's setup

def test_reads_each_edge_at_the_middle_slews():
    # rise and fall differ, and neither equals its neighbours or the hold table, so a swap or a wrong entry shows
    assert setup_bench.setups(CASE) == {"rise": pytest.approx(0.3e-9), "fall": pytest.approx(0.4e-9)}


def test_time_unit_scales_the_setup(tmp_path):
    assert setup_bench.setups(changed(tmp_path, '"1ns"', '"1ps"'))["fall"] == pytest.approx(0.4e-12)


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : setup_falling;", "timing_type : setup_rising;", "holds 0 setup_falling groups against CLK"),
    ('timing_type : setup_falling;', 'timing_type : setup_falling;\n        related_pin : "CLK_N";', "holds 0 setup_falling groups"),
    ("timing_type : hold_falling;", "timing_type : setup_falling;", "holds 2 setup_falling groups"),
    ("fall_constraint (constraint_3x3) {\n          values (\"0.5", "fall_table (constraint_3x3) {\n          values (\"0.5", "no setup_falling fall_constraint"),
    ("cell (MCML_DLAT)", "cell (MCML_DLAT_X)", "holds 0 cells named MCML_DLAT"),
    ("pin (D)", "pin (D_N)", "holds 0 pins named D"),
    ('index_1 ("0.01, 0.2, 2");', 'index_1 ("0.01, 0.25, 2");', "index_1 holds 0.2 0 times"),
    ('"0.8, 0.4, 0.9"', '"0.8, 0.4x, 0.9"', "no number"),
    ('"0.8, 0.4, 0.9"', '"0.8, 0.4"', "the values are not 3 rows of 3"),
    ('time_unit : "1ns";', 'time_unit : "1 fortnight";', "unit"),
])
def test_garbled_liberty_fails(tmp_path, old, new, message):
    with pytest.raises((BenchError, LibertyError), match=message):
        setup_bench.setups(changed(tmp_path, old, new))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyError, match="no such Liberty file"):
        setup_bench.setups(tmp_path / "none.lib")


def test_cut_liberty_fails(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(CASE.read_text()[:600])
    with pytest.raises(LibertyError):
        setup_bench.setups(path)


# the deck

def test_deck_takes_the_gaps_with_the_margin():
    text = setup_bench.deck_text(DECK.read_text(), "/h/header.spice", "/n/cells.spice", {"rise": 0.3e-9, "fall": 0.4e-9})
    lines = text.split("\n")
    assert lines[0] == DECK.read_text().split("\n")[0]
    assert lines[1:4] == ['.include "/h/header.spice"', '.include "/n/cells.spice"', ".param gap_rise=3.15e-10 gap_fall=4.2e-10"]


def test_deck_without_a_title_fails():
    with pytest.raises(BenchError, match="no title line"):
        setup_bench.deck_text("* no title\nvdd a 0 1\n", "h", "n", {"rise": 1e-10, "fall": 1e-10})


# the figures

def values(levels=None, delays=None):
    """Printed figures of the four runs: every output at its level, 400 ps through the open latch, 440 ps closing."""
    found = {}
    for rising in (1, 0):
        for closes in (0, 1):
            for out, high in setup_bench.switching(rising).items():
                found[f"level_{out}_{rising}_{closes}"] = LOWEST_HIGH + 0.02 if high else HIGHEST_LOW - 0.02
                found[f"delay_{out}_{rising}_{closes}"] = 440e-12 if closes else 400e-12
    return found | (levels or {}) | (delays or {})


@pytest.mark.parametrize("q, q_n", [(600e-12, 500e-12), (500e-12, 600e-12)])
def test_each_edge_takes_the_slower_output(q, q_n):
    found = setup_bench.ratios(values(delays={"delay_q_0_1": q, "delay_q_n_0_1": q_n}), VDD, "log")
    assert found["fall"] == {"q": pytest.approx(q / 400e-12), "q_n": pytest.approx(q_n / 400e-12)}
    assert found["rise"] == {"q": pytest.approx(1.1), "q_n": pytest.approx(1.1)}
    lines = setup_bench.printed({"rise": 0.3e-9, "fall": 0.4e-9}, found)
    assert "delay_ratio_fall = 1.5" in lines and "delay_ratio_rise = 1.1" in lines
    assert "gap_fall_ns = 0.42" in lines and "gap_rise_ns = 0.315" in lines


def test_ratio_is_the_closing_delay_over_the_open_one():
    found = setup_bench.ratios(values(delays={"delay_q_1_0": 200e-12, "delay_q_1_1": 500e-12}), VDD, "log")
    assert found["rise"]["q"] == pytest.approx(2.5)


@pytest.mark.parametrize("name, volts, fails", [
    ("level_q_1_1", LOWEST_HIGH - 1e-4, True), ("level_q_1_1", LOWEST_HIGH + 1e-4, False),
    ("level_q_n_1_1", HIGHEST_LOW + 1e-4, True), ("level_q_n_1_1", HIGHEST_LOW - 1e-4, False),
    ("level_q_0_0", HIGHEST_LOW + 1e-4, True), ("level_q_n_0_0", LOWEST_HIGH - 1e-4, True),
])
def test_output_just_past_its_level_fails(name, volts, fails):
    if fails:
        with pytest.raises(BenchError, match=f"{'closing' if name.endswith('_1') else 'open'} run at"):
            setup_bench.ratios(values(levels={name: volts}), VDD, "log")
    else:
        setup_bench.ratios(values(levels={name: volts}), VDD, "log")


def test_open_latch_without_a_delay_fails():
    with pytest.raises(BenchError, match="delay through the open latch is -5.0 ps"):
        setup_bench.ratios(values(delays={"delay_q_n_0_0": -5e-12}), VDD, "log")


def test_missing_environment_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    assert setup_bench.main(["--deck", str(DECK), "--liberty", str(CASE)]) == 1
    assert "SIGNOFF_CORNER, SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD not set" in capsys.readouterr().err


# the bench in ngspice on the schematics, against a deck of its own read from sampled waveforms

def environment(monkeypatch, folder):
    header = folder / "header.spice"
    header.write_text("\n".join(["* typ", *sampled.model_lines(), ".option seed=1", ".temp 25", f".param vdd={VDD:g}", ""]))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in ("MCML_DLAT", "MCML_INV", "MCML_BIAS")))
    for key, value in (("SIGNOFF_CORNER", "typ_1p20V_25C"), ("SIGNOFF_DIR", str(folder / "run")), ("SIGNOFF_HEADER", str(header)),
                       ("SIGNOFF_NETLIST", str(netlist)), ("SIGNOFF_VDD", f"{VDD:g}")):
        monkeypatch.setenv(key, value)
    return header, netlist


def last_crossing(times, volts, level):
    found = [times[k - 1] + (level - volts[k - 1]) * (times[k] - times[k - 1]) / (volts[k] - volts[k - 1])
             for k in range(1, len(times)) if (volts[k - 1] - level) * (volts[k] - level) <= 0 and volts[k] != volts[k - 1]]
    assert found, f"no crossing of {level} V"
    return found[-1]


def sampled_delay(folder, header, netlist, gap, closes):
    """Q's delay from falling D, the latch closing gap after D or staying open, read from a waveform."""
    ramp, middle, end = 0.2e-9 / 0.6, 2e-9, 12e-9
    low, high = VDD - 0.3, VDD
    clock = f"0 {high} {middle + gap - ramp / 2:.6g} {high} {middle + gap + ramp / 2:.6g} {low}" if closes else f"0 {high} {end} {high}"
    clock_n = f"0 {low} {middle + gap - ramp / 2:.6g} {low} {middle + gap + ramp / 2:.6g} {high}" if closes else f"0 {low} {end} {low}"
    bench = DECK.read_text().split(".param rising", 1)[0].split("\n", 1)[1]
    deck = "\n".join([
        "* falling D against the open or closing latch", header.read_text(), netlist.read_text(), bench,
        f"vd d 0 pwl(0 {high} {middle - ramp / 2:.6g} {high} {middle + ramp / 2:.6g} {low})",
        f"vd_n d_n 0 pwl(0 {low} {middle - ramp / 2:.6g} {low} {middle + ramp / 2:.6g} {high})",
        f"vclk clk 0 pwl({clock})", f"vclk_n clk_n 0 pwl({clock_n})", "vcell vcell 0 {vdd}",
        "xdut d d_n clk clk_n q q_n vbn vbp2 vcell 0 MCML_DLAT", "xload q q_n y y_n vbn vbp vcell 0 MCML_INV",
        ".option klu method=gear reltol=1e-4 abstol=1e-12", ".control", f"tran 2p {end:.6g} 0 10p",
        "wrdata waves.txt v(q)", "quit", ".endc", ".end", ""])
    folder.mkdir()
    rows = sampled.run(deck, folder)
    times, volts = [row[0] for row in rows], [row[1] for row in rows]
    start = next(volt for time, volt in zip(times, volts) if time >= 1.8e-9)
    return last_crossing(times, volts, (start + volts[-1]) / 2) - middle


def test_bench_ratio_against_sampled_waveforms(monkeypatch, tmp_path, capsys):
    header, netlist = environment(monkeypatch, tmp_path)
    assert setup_bench.main(["--deck", str(DECK), "--liberty", str(CASE)]) == 0
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    gap = float(printed["gap_fall_ns"]) * 1e-9
    assert gap == pytest.approx(0.42e-9)
    second = sampled_delay(tmp_path / "closing", header, netlist, gap, True) / sampled_delay(tmp_path / "open", header, netlist, gap, False)
    # at this gap the closing latch delays Q by more than half again, so a factor of 2 or the other edge shows
    assert second > 1.3
    assert float(printed["delay_ratio_q_fall"]) == pytest.approx(second, rel=0.02)
    assert float(printed["delay_ratio_fall"]) == max(float(printed["delay_ratio_q_fall"]), float(printed["delay_ratio_q_n_fall"]))
