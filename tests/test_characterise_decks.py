import re
import threading

import pytest

from goguard.cells.catalogue import ROW_CELLS, SUPPLIES, Pin, RowCell
from goguard.characterise import decks, grid, logic, runner
from goguard.corners import corner

INVERTER = ROW_CELLS["GR_INV_X1"]
TYPICAL, SLOW = corner("typ_1p20V_25C"), corner("slow_1p08V_125C")


def test_model_sections_follow_the_corner():
    sections = [line.split()[-1] for line in decks.model_lines(TYPICAL)]
    assert sections == ["mos_tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"]
    sections = [line.split()[-1] for line in decks.model_lines(SLOW)]
    assert sections == ["mos_ss", "mos_ss", "res_typ", "cap_typ", "hbt_typ", "dio_ss"]


def test_ramp_spans_the_slew_between_its_thresholds():
    slew = 100e-12
    points, windows = decks.waveform(slew, 1e-9)
    times = [time for time, _ in points]
    ramp = times[2] - times[1]
    assert ramp == pytest.approx(slew / 0.6)
    assert (grid.SLEW_UPPER - grid.SLEW_LOWER) * ramp == pytest.approx(slew)
    assert windows == ((times[1], times[3]), (times[3], times[5]))
    assert times[3] - times[2] == pytest.approx(1e-9)


def test_timing_deck_measures_every_load_and_edge():
    arc = logic.arcs(INVERTER)[0]
    deck = decks.timing_deck(INVERTER, SLOW, "GR_INV_X1.spice", arc, (), 3)
    assert deck.folder.as_posix() == "slow_1p08V_125C/GR_INV_X1/A_Y_s3"
    assert len(re.findall(r"(?m)^tran ", deck.text)) == len(grid.LOADS_PF)
    assert len(deck.measures) == len(set(deck.measures)) == 8 * 2 * len(grid.LOADS_PF)
    for name in deck.measures:
        assert re.search(rf"(?m)^meas tran {name} ", deck.text)
    assert ".temp 125" in deck.text and "vvdd vdd 0 1.08" in deck.text
    assert "xdut a y vdd vss GR_INV_X1" in deck.text
    assert "trig v(a) val=0.54 rise=1" in deck.text
    assert "targ v(y) val=0.864 rise=1" in deck.text
    assert [edge.output_edge for edge in deck.plan["edges"][:2]] == ["fall", "rise"]


def test_side_inputs_are_held():
    cell = RowCell("NAND", 1, (Pin("A", "INPUT"), Pin("B", "INPUT"), Pin("Y", "OUTPUT")) + SUPPLIES, {"Y": "!(A&B)"})
    arc = logic.arcs(cell)[0]
    deck = decks.timing_deck(cell, TYPICAL, "NAND.spice", arc, arc.sides[0], 0)
    assert "vb b 0 1.2" in deck.text
    assert deck.name == "A_Y_B_s0"


def test_static_deck_walks_every_state():
    deck = decks.static_deck(INVERTER, TYPICAL, "GR_INV_X1.spice")
    assert deck.measures == ("supply_0", "level_y_0", "supply_1", "level_y_1")
    assert "alter va dc = 0\nop" in deck.text and "alter va dc = 1.2\nop" in deck.text


def test_tie_cell_has_one_operating_point():
    all_decks = decks.cell_decks(ROW_CELLS["GR_TIEHL"], TYPICAL, "GR_TIEHL.spice")
    assert [deck.name for deck in all_decks] == ["static"]
    assert all_decks[0].measures == ("supply_0", "level_h_0", "level_l_0")


def test_inverter_deck_count():
    assert len(decks.cell_decks(INVERTER, TYPICAL, "GR_INV_X1.spice")) == 1 + len(grid.SLEWS_NS)


def test_ngspice_errors_are_found():
    text = "Circuit: x\nError: unknown subckt: xdut.xmn y a\n    Simulation interrupted due to error!\n"
    assert runner.errors(text)[0].startswith("Error: unknown subckt")
    assert runner.errors("doAnalyses: TRAN:  Timestep too small; time = 2e-09\n")
    assert runner.errors(" meas tran delay_fall_1 trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1 failed!\n"
                         "Error: measure  delay_fall_1  trig(TARG) : out of interval\n") == []
    assert runner.errors("supply_0 = -3.28501e-11\nngspice-45 done\n") == []


def test_spiceinit_is_the_kits_with_one_thread():
    text = runner.spiceinit()
    assert "osdi" in text and text.rstrip().endswith("set num_threads=1")


def test_spiceinit_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(runner.RunError, match="no such file"):
        runner.spiceinit()


@pytest.mark.parametrize("finishing", [(0, 1), (1, 0)])
def test_earliest_deck_failure_is_raised_in_either_finishing_order(monkeypatch, tmp_path, finishing):
    done = {deck: threading.Event() for deck in finishing}

    def failing(deck, root, init):
        place = finishing.index(deck)
        if place:
            done[finishing[place - 1]].wait()
        done[deck].set()
        raise runner.RunError(f"deck {deck} failed")

    monkeypatch.setattr(runner, "run", failing)
    monkeypatch.setattr(runner, "spiceinit", lambda: "")
    with pytest.raises(runner.RunError, match="deck 0 failed"):
        runner.run_all([0, 1], tmp_path, 2)


def test_results_keep_the_deck_order(monkeypatch, tmp_path):
    monkeypatch.setattr(runner, "run", lambda deck, root, init: f"log {deck}")
    monkeypatch.setattr(runner, "spiceinit", lambda: "")
    assert runner.run_all([3, 1, 2], tmp_path, 2, lambda deck, text: text.upper()) == ["LOG 3", "LOG 1", "LOG 2"]
