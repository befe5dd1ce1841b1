from pathlib import Path

import pytest

from goguard.cells.catalogue import SUPPLIES, Pin, RowCell
from goguard.characterise import grid, netlist
from goguard.corners import corner
from goguard.study import kit_compare
from goguard.study.kit_compare import CompareError, Device

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/kit_compare"
EXTRACTED = ROOT / "build/extracted"
TYPICAL = corner("typ_1p20V_25C")
SMALL = RowCell("SMALL", 4, (Pin("A", "INPUT"), Pin("Y", "OUTPUT")) + SUPPLIES, {"Y": "!A"})

# round values, so that each junction part takes 2/3 of its zero-bias capacitance over 0 to 1.2 V
ROUND = {"cjorbot": 1e-3, "cjorsti": 1e-10, "cjorgat": 1e-10, "vbirbot": 0.4, "vbirsti": 0.4, "vbirgat": 0.4,
         "pbot": 0.5, "psti": 0.5, "pgat": 0.5, "epsroxo": 3.9, "toxovo": 2e-9, "lov": 2e-8, "wot": 0.0, "dwq": 0.0,
         "cfrw": 1e-16}


def small_shares(coupling=kit_compare.MILLER_WEIGHT):
    parasitics = kit_compare.read_netlist(CASES / "small.spice", "SMALL")
    return kit_compare.output_shares(parasitics, SMALL, "Y", 1.2, lambda device: ROUND, coupling)


def test_hand_calculation_of_a_small_netlist():
    shares = small_shares()
    assert not any("Cw3" in share.label for share in shares)
    wiring = 2 * 0.5 + 1 + 0.25
    junction = (0.3 + 0.16 + 0.1 + 0.6 + 0.12 + 0.2) * 2 / 3
    overlap = 2 * kit_compare.EPSILON_0 * 3.9 * (1e-6 + 2e-6) * 2e-8 / 2e-9 * 1e15
    fringe = 2 * (0.1 + 0.2)
    total = wiring + junction + overlap + fringe
    assert sum(share.counted for share in shares) * 1e15 == pytest.approx(total)
    assert kit_compare.hand_energy(shares, 1.2) * 1e15 == pytest.approx(total * 1.44)


def test_coupling_to_the_input_counts_as_told():
    once = sum(share.counted for share in small_shares(1))
    twice = sum(share.counted for share in small_shares(2))
    coupled = 0.5e-15 + kit_compare.EPSILON_0 * 3.9 * 3e-6 * 2e-8 / 2e-9 + 0.3e-15
    assert twice - once == pytest.approx(coupled)


def test_kit_model_parameters():
    nmos = Device("X0", ("Y", "A", "VSS", "VSS"), "sg13_lv_nmos", {"pre_layout": 0.0})
    found = kit_compare.model_parameters(nmos, TYPICAL)
    assert found["cjorbot"] == pytest.approx(0.00097636)
    assert found["lov"] == pytest.approx(2.9423e-08 - 9e-09)
    drawn = kit_compare.model_parameters(Device("X0", nmos.nodes, "sg13_lv_nmos", {}), TYPICAL)
    assert drawn["lov"] == pytest.approx(2.9423e-08)
    pmos = kit_compare.model_parameters(Device("X1", ("Y", "A", "VDD", "VDD"), "sg13_lv_pmos", {}), TYPICAL)
    assert pmos["pbot"] == pytest.approx(0.3618) and pmos["cfrw"] == pytest.approx(1e-16)


def test_model_file_without_a_parameter_fails(tmp_path):
    (tmp_path / "cornerMOSlv.lib").write_text(".LIB mos_tt\n.param sg13g2_lv_nmos_cjorbot = 1.0\n.ENDL mos_tt\n")
    (tmp_path / "sg13g2_moslv_parm.lib").write_text(
        ".model sg13g2_lv_nmos_psp psp103va type = +1\n+ cjorbot = '0.00097636*sg13g2_lv_nmos_cjorbot'\n")
    nmos = Device("X0", ("Y", "A", "VSS", "VSS"), "sg13_lv_nmos", {})
    with pytest.raises(CompareError, match=f"{tmp_path}/sg13g2_moslv_parm.lib: .model sg13g2_lv_nmos_psp has no cjorsti"):
        kit_compare.model_parameters(nmos, TYPICAL, tmp_path)


def test_unknown_device_model_fails():
    with pytest.raises(CompareError, match="model sg13_lv_nosuch has no junction data"):
        kit_compare.model_parameters(Device("X0", ("Y", "A", "VSS", "VSS"), "sg13_lv_nosuch", {}), TYPICAL)


def run_main(tmp_path, netlists):
    out = tmp_path / "report.md"
    code = kit_compare.main(["--out", str(out), "--netlists", str(netlists), "--runs", str(tmp_path / "runs")])
    return code, out


def test_missing_netlist_fails_naming_the_file(tmp_path, capsys):
    empty = tmp_path / "none"
    empty.mkdir()
    code, out = run_main(tmp_path, empty)
    assert code == 1 and not out.exists() and not (tmp_path / "runs").exists()
    assert f"{empty}/GR_INV_X1.spice: no such netlist" in capsys.readouterr().err


def test_garbled_netlist_fails_naming_the_file(tmp_path, capsys):
    code, out = run_main(tmp_path, CASES / "garbled")
    assert code == 1 and not out.exists() and not (tmp_path / "runs").exists()
    assert "garbled/GR_INV_X1.spice: line 6: '2.7O29e-16' is no number" in capsys.readouterr().err


def test_unreadable_netlist_line_fails(tmp_path):
    path = tmp_path / "GR_INV_X1.spice"
    path.write_text(".subckt GR_INV_X1 A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\nR0 Y A 10\n.ends\n")
    with pytest.raises(CompareError, match=f"{path}: line 3: cannot read 'R0 Y A 10'"):
        kit_compare.read_netlist(path, "GR_INV_X1")


def test_kit_cell_runs_in_its_own_port_order(tmp_path):
    path = tmp_path / "sg13g2_inv_1.spice"
    path.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends\n")
    netlist.check(path, kit_compare.KIT_CELL)
    decks = kit_compare.cell_decks(kit_compare.KIT_CELL, TYPICAL, path)
    assert all("xdut y a vdd vss sg13g2_inv_1" in deck.text for deck in decks)


def test_kit_lef_of_a_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(CompareError, match="sg13g2_stdcell.lef: no such LEF file"):
        kit_compare.lef_size(kit_compare.kit_lef(), "sg13g2_inv_1")


def test_lef_sizes():
    assert kit_compare.lef_size(ROOT / "lef/GR_INV_X1.lef", "GR_INV_X1") == (1.92, 5.04)
    assert kit_compare.lef_size(kit_compare.kit_lef(), "sg13g2_inv_1") == (1.44, 3.78)
    with pytest.raises(CompareError, match="no MACRO sg13g2_inv_1"):
        kit_compare.lef_size(ROOT / "lef/GR_INV_X1.lef", "sg13g2_inv_1")


def test_kit_liberty_at_its_index_points():
    found = kit_compare.listed_figures(kit_compare.kit_liberty(TYPICAL), kit_compare.KIT_CELL, 0.0966e-9, [0.0234e-12])
    assert found[("delay", "fall", 0.0234e-12)] == pytest.approx(0.11785e-9)
    assert found[("delay", "rise", 0.0234e-12)] == pytest.approx(0.127379e-9)
    assert found[("rise_capacitance",)] == pytest.approx(0.0029192e-12)


def test_small_liberty_reads():
    found = kit_compare.listed_figures(CASES / "small.lib", kit_compare.KIT_CELL, 0.0966e-9, [0.0234e-12])
    assert found[("delay", "fall", 0.0234e-12)] == pytest.approx(0.11e-9)
    assert found[("capacitance",)] == pytest.approx(3e-15)


def test_liberty_without_the_cell_fails():
    with pytest.raises(CompareError, match="no_cell.lib: no cell sg13g2_inv_1"):
        kit_compare.listed_figures(CASES / "no_cell.lib", kit_compare.KIT_CELL, 0.0966e-9, [0.0234e-12])


def test_liberty_without_the_table_fails():
    with pytest.raises(CompareError, match="no_table.lib: cell sg13g2_inv_1 has no cell_fall table from A to Y"):
        kit_compare.listed_figures(CASES / "no_table.lib", kit_compare.KIT_CELL, 0.0966e-9, [0.0234e-12])


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(CompareError, match="nokit.lib: no such Liberty file"):
        kit_compare.listed_figures(tmp_path / "nokit.lib", kit_compare.KIT_CELL, 0.0966e-9, [0.0234e-12])


def test_slew_off_the_index_fails():
    with pytest.raises(CompareError, match="index_1 holds 0.174 0 times, expected once"):
        kit_compare.listed_figures(CASES / "small.lib", kit_compare.KIT_CELL, 0.174e-9, [0.0234e-12])


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, passed", [(0.99, True), (1.01, False)])
def test_liberty_limits_in_both_directions(sign, share, passed):
    listed = {("delay", "fall", 0.0234e-12): 100e-12, ("capacitance",): 3e-15}
    measured = {("delay", "fall", 0.0234e-12): 100e-12 * (1 + sign * kit_compare.DELAY_LIMIT * share),
                ("capacitance",): 3e-15 * (1 + sign * kit_compare.CAPACITANCE_LIMIT * share)}
    agreements = kit_compare.liberty_agreements(measured, listed)
    assert [each.limit for each in agreements] == [kit_compare.DELAY_LIMIT, kit_compare.CAPACITANCE_LIMIT]
    assert [each.passed for each in agreements] == [passed, passed]


def test_unmeasured_liberty_figure_fails():
    with pytest.raises(CompareError, match="no measured figure for capacitance"):
        kit_compare.liberty_agreements({}, {("capacitance",): 3e-15})


@pytest.mark.parametrize("share, passed", [(0.99, True), (1.01, False)])
def test_energy_factor_in_both_directions(share, passed):
    hand, factor = 4e-15, kit_compare.ENERGY_FACTOR
    assert kit_compare.energy_check("cell", hand * factor * share, hand).passed is passed
    assert kit_compare.energy_check("cell", hand / (factor * share), hand).passed is passed


def test_energy_below_zero_fails():
    with pytest.raises(CompareError, match="above zero"):
        kit_compare.energy_check("cell", -1e-15, 4e-15)


class Stopped(Exception):
    pass


def stopped_study(monkeypatch, root):
    """The slew and loads asked of the kit's Liberty and the decks built, from a study stopped before its runs."""
    seen = {}
    listed_figures = kit_compare.listed_figures

    def listed(path, cell, slew, loads):
        seen["listed"] = (slew, list(loads))
        return listed_figures(path, cell, slew, loads)

    def run_all(decks, root, jobs, read=None):
        seen["decks"] = list(decks)
        raise Stopped

    monkeypatch.setattr(kit_compare, "listed_figures", listed)
    monkeypatch.setattr(kit_compare.runner, "run_all", run_all)
    with pytest.raises(Stopped):
        kit_compare.study(CASES / "inverters", ROOT / "lef", root, 2, "test")
    monkeypatch.setattr(kit_compare, "listed_figures", listed_figures)
    return seen


def deck_points(decks):
    return sorted((deck.cell, deck.plan["slew"], tuple(sorted({edge.load for edge in deck.plan["edges"]})))
                  for deck in decks if deck.plan["kind"] == "timing")


def insert(monkeypatch, slew, load):
    monkeypatch.setattr(grid, "SLEWS_NS", tuple(sorted(grid.SLEWS_NS + (slew,))))
    monkeypatch.setattr(grid, "LOADS_PF", tuple(sorted(grid.LOADS_PF + (load,))))


@pytest.mark.parametrize("slew, load", [(0.05, 0.005), (0.01, 0.0005), (3.0, 0.5)])
def test_inserted_index_point_keeps_the_compared_points(monkeypatch, tmp_path, slew, load):
    before = stopped_study(monkeypatch, tmp_path / "before")
    insert(monkeypatch, slew, load)
    after = stopped_study(monkeypatch, tmp_path / "after")

    compared = [0.001e-12, 0.0234e-12, 0.108e-12]
    assert after["listed"][0] == pytest.approx(0.0966e-9) and after["listed"][1] == pytest.approx(compared)
    assert after["listed"] == before["listed"]

    loads = pytest.approx(tuple(compared))
    assert deck_points(after["decks"]) == [(cell, point, loads) for cell in ("GR_INV_X1", "sg13g2_inv_1") for point in (0.0186, 0.0966)]
    assert [deck.text for deck in after["decks"]] == [deck.text for deck in before["decks"]]


@pytest.mark.parametrize("index, point, unit", [("LOADS_PF", 0.108, "pF"), ("SLEWS_NS", 0.0966, "ns"), ("SLEWS_NS", 0.0186, "ns")])
def test_compared_point_missing_from_the_index_fails(monkeypatch, tmp_path, capsys, index, point, unit):
    monkeypatch.setattr(grid, index, tuple(value for value in getattr(grid, index) if value != point))
    out = tmp_path / "report.md"
    code = kit_compare.main(["--out", str(out), "--netlists", str(CASES / "inverters"), "--lef", str(ROOT / "lef"),
                             "--runs", str(tmp_path / "runs")])
    assert code == 1 and not out.exists() and not (tmp_path / "runs").exists()
    assert f"grid.{index} holds the compared {point:g} {unit} 0 times, expected once" in capsys.readouterr().err


@pytest.mark.parametrize("share, found", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_index_point_tolerance_in_both_directions(share, found, sign):
    near = 0.0234 * (1 + sign * kit_compare.POINT_TOLERANCE * share)
    points = (0.001, near, 0.039)
    if found:
        assert kit_compare.index_point(points, 0.0234, "pF", "the index") == 0.0234
    else:
        with pytest.raises(CompareError, match="the index holds the compared 0.0234 pF 0 times"):
            kit_compare.index_point(points, 0.0234, "pF", "the index")


def test_index_point_held_twice_fails():
    with pytest.raises(CompareError, match="holds the compared 0.0234 pF 2 times"):
        kit_compare.index_point((0.001, 0.0234, 0.0234 * (1 + 1e-9)), 0.0234, "pF", "the index")


def test_empty_index_fails():
    with pytest.raises(CompareError, match=r"0 times, expected once \(empty\)"):
        kit_compare.index_point((), 0.0966, "ns", "the index")


def made_up_results(decks):
    """For each deck, figures that tell the slew and load they stand for: delay = slew in ps + load in pF."""
    found = []
    for deck in decks:
        if deck.plan["kind"] == "static":
            found.append({"made up": 1e-11})
            continue
        edges = []
        for edge in deck.plan["edges"]:
            code = deck.plan["slew"] * 1e3 + edge.load * 1e12 + (0.5 if edge.output_edge == "fall" else 0)
            edges.append((edge, (code, 2 * code, code * 1e-15, -code * 1e-15)))
        found.append(edges)
    return found


@pytest.mark.parametrize("loads", [(0.001, 0.0234, 0.108), (0.108, 0.0234, 0.001)])
@pytest.mark.parametrize("inserted", [False, True])
def test_figures_are_taken_by_value(monkeypatch, inserted, loads):
    monkeypatch.setattr(kit_compare, "LOADS_PF", loads)
    if inserted:
        insert(monkeypatch, 0.05, 0.005)
    decks = kit_compare.cell_decks(kit_compare.OURS, TYPICAL, CASES / "inverters/GR_INV_X1.spice")
    figures = kit_compare.figures_of(kit_compare.OURS, "x.spice", (1, 1), TYPICAL, decks, made_up_results(decks))
    assert figures.delay == {"rise": pytest.approx({0.001: 96.601, 0.0234: 96.6234, 0.108: 96.708}),
                             "fall": pytest.approx({0.001: 97.101, 0.0234: 97.1234, 0.108: 97.208})}
    assert figures.slew["fall"][0.108] == pytest.approx(2 * 97.208)
    assert figures.energy[(0.0966, 0.0234)] == pytest.approx((96.6234 + 97.1234) * 1e-15)
    assert figures.energy[kit_compare.ENERGY_POINT] == pytest.approx((18.601 + 19.101) * 1e-15)
    assert figures.capacitance == pytest.approx({"fall": 96.601e-15 / TYPICAL.vdd, "rise": 97.101e-15 / TYPICAL.vdd})
    assert figures.leakage == {"made up": 1e-11}


def test_unmeasured_compared_edge_fails():
    decks = kit_compare.cell_decks(kit_compare.OURS, TYPICAL, CASES / "inverters/GR_INV_X1.spice")
    found = made_up_results(decks)
    found[-1] = [(edge, figures) for edge, figures in found[-1] if not (edge.output_edge == "fall" and edge.load > 0.1e-12)]
    with pytest.raises(CompareError, match="GR_INV_X1: no fall edge was measured at slew 0.0966 ns, load 0.108 pF"):
        kit_compare.figures_of(kit_compare.OURS, "x.spice", (1, 1), TYPICAL, decks, found)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    path = EXTRACTED / "GR_INV_X1.spice"
    assert path.is_file(), f"{path} is missing; signoff extract signoff/goguard.toml writes it"
    (found,) = kit_compare.measure([(kit_compare.OURS, path, (1.92, 5.04))], TYPICAL, tmp_path_factory.mktemp("runs"), 2)
    return found.energy[kit_compare.ENERGY_POINT], path


def hand_figure(path, coupling=kit_compare.MILLER_WEIGHT):
    parasitics = kit_compare.read_netlist(path, "GR_INV_X1")
    shares = kit_compare.output_shares(parasitics, kit_compare.OURS, "Y", TYPICAL.vdd,
                                       lambda device: kit_compare.model_parameters(device, TYPICAL), coupling)
    return kit_compare.hand_energy(shares, TYPICAL.vdd)


def test_simulated_energy_agrees_with_the_hand_calculation(simulated):
    energy, path = simulated
    assert kit_compare.energy_check("GR_INV_X1", energy, hand_figure(path)).passed


def test_planted_factor_two_is_caught(simulated):
    energy, path = simulated
    hand = hand_figure(path)
    assert not kit_compare.energy_check("GR_INV_X1", 2 * energy, hand).passed
    assert not kit_compare.energy_check("GR_INV_X1", energy, 2 * hand).passed


def test_coupling_taken_as_moving_with_the_output_is_caught(simulated):
    energy, path = simulated
    assert not kit_compare.energy_check("GR_INV_X1", energy, hand_figure(path, coupling=0)).passed
