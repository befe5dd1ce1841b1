import re
from pathlib import Path

import pytest

from goguard.cells.catalogue import ROW_CELLS
from goguard.characterise import netlist
from goguard.characterise.cells import CellError, plan
from goguard.corners import UnknownCorner

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/characterise"
INVERTER = ROW_CELLS["GR_INV_X1"]


def test_schematic_ports_pass():
    for cell in ROW_CELLS.values():
        assert netlist.check(ROOT / "cells" / f"{cell.name}.spice", cell).name == f"{cell.name}.spice"


def test_continued_port_line(tmp_path):
    path = tmp_path / "GR_INV_X1.spice"
    path.write_text(".SUBCKT gr_inv_x1 A Y\n+ VDD VSS\nXMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ENDS\n")
    assert netlist.subckt_ports(path, "GR_INV_X1") == ["A", "Y", "VDD", "VSS"]
    netlist.check(path, INVERTER)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match=f"{tmp_path}/GR_INV_X1.spice: no such netlist"):
        netlist.check(tmp_path / "GR_INV_X1.spice", INVERTER)


def test_wrong_port_order_fails():
    path = CASES / "wrong_ports/GR_INV_X1.spice"
    with pytest.raises(netlist.NetlistError, match="GR_INV_X1.spice: .subckt GR_INV_X1 has ports Y A VDD VSS, expected A Y VDD VSS"):
        netlist.check(path, INVERTER)


def test_one_port_short_fails(tmp_path):
    path = tmp_path / "GR_INV_X1.spice"
    path.write_text(".subckt GR_INV_X1 A Y VDD\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="expected A Y VDD VSS"):
        netlist.check(path, INVERTER)


def test_other_subckt_fails(tmp_path):
    path = tmp_path / "GR_INV_X1.spice"
    path.write_text(".subckt GR_INV_X2 A Y VDD VSS\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="no .subckt GR_INV_X1"):
        netlist.check(path, INVERTER)


def test_text_that_is_no_netlist_fails(tmp_path):
    path = tmp_path / "GR_INV_X1.spice"
    path.write_bytes(b"\x00\x1f\x8b garbage")
    with pytest.raises(netlist.NetlistError, match="no .subckt GR_INV_X1"):
        netlist.check(path, INVERTER)


def test_cut_off_netlist_fails(tmp_path):
    path = tmp_path / "GR_INV_X1.spice"
    path.write_text(".subckt GR_INV_X1 A Y VDD VSS\nXMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n")
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.check(path, INVERTER)


def test_plan_checks_corner_before_netlists(tmp_path):
    with pytest.raises(UnknownCorner, match="nocorner"):
        plan(["GR_INV_X1"], ["nocorner"], tmp_path)


def test_plan_names_the_missing_file(tmp_path):
    with pytest.raises(netlist.NetlistError, match="GR_TAP.spice: no such netlist"):
        plan(["GR_TAP"], ["typ_1p20V_25C"], tmp_path)


def test_plan_refuses_an_unknown_cell(tmp_path):
    with pytest.raises(CellError, match="unknown cell 'GR_NOPE'"):
        plan(["GR_NOPE"], ["typ_1p20V_25C"], tmp_path)


# finger merge

SPLIT = """* fingers as Magic writes them
.subckt PAIR A B Y tail VDD VSS
X0 Y A tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0
X1 tail A Y VSS sg13_lv_nmos ad=0.2p pd=1.5u as=0.76p ps=4.76u w=2u l=0.26u pre_layout=0
X2 Y B tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0
X3 tail A Y VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=4u l=0.26u pre_layout=0
X4 VDD Y VSS rppd l=16u w=0.5u
C0 Y VSS 1.5f
X5 tail VSS VSS VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=2u m=2 pre_layout=0
.ends PAIR
"""


def merged_devices(text):
    return {(*line.split()[1:6], dict(word.split("=") for word in line.split()[6:])["w"]): dict(word.split("=") for word in line.split()[6:])
            for line in text.split("\n") if line.startswith("Xmerged")}


def test_fingers_that_share_terminals_merge_with_summed_areas():
    found = merged_devices(netlist.merge_fingers(SPLIT))
    # X0 and X1 are one device with source and drain in either order; Y sorts ahead of tail
    first = found[("Y", "A", "tail", "VSS", "sg13_lv_nmos", "2u")]
    assert first["m"] == "2" and first["w"] == "2u" and first["pre_layout"] == "0"
    assert float(first["ad"]) == pytest.approx((0.38e-12 + 0.76e-12) / 2)
    assert float(first["as"]) == pytest.approx((0.38e-12 + 0.2e-12) / 2)
    assert float(first["pd"]) == pytest.approx((2.38e-6 + 4.76e-6) / 2)
    assert float(first["ps"]) == pytest.approx((2.38e-6 + 1.5e-6) / 2)


def test_other_gate_width_or_count_stay_apart():
    text = netlist.merge_fingers(SPLIT)
    assert len(merged_devices(text)) == 1
    lines = text.split("\n")
    for kept in ("X2 Y B tail", "X3 tail A Y VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=4u",
                 "X5 tail VSS VSS VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=2u m=2"):
        assert sum(line.startswith(kept) for line in lines) == 1, kept


def test_other_lines_stay_as_they_are():
    text = netlist.merge_fingers(SPLIT)
    lines = text.split("\n")
    assert "X4 VDD Y VSS rppd l=16u w=0.5u" in lines and "C0 Y VSS 1.5f" in lines
    assert not any(line.startswith(("X0 ", "X1 ")) for line in lines)
    # the merged instance takes the place of the first finger
    assert [line.split()[0] for line in lines[2:5]] == ["Xmerged0", "X2", "X3"]


def test_schematic_devices_with_no_areas_stay_without_them():
    text = netlist.merge_fingers(".subckt TWO A Y VSS\nX0 Y A VSS VSS sg13_lv_nmos w=2u l=0.26u ng=1 m=1\n"
                                 "X1 VSS A Y VSS sg13_lv_nmos w=2u l=0.26u ng=1 m=1\n.ends TWO\n")
    assert "Xmerged0 VSS A Y VSS sg13_lv_nmos l=0.26u ng=1 w=2u m=2" in text.split("\n")


@pytest.mark.parametrize("broken, message", [
    ("ad=0.38p pd=2.38u", "ad=zero pd=2.38u"),
    ("w=2u l=0.26u pre_layout=0\nX1", "w=2u l=0.26u pre_layout=0 extra\nX1"),
    (".ends PAIR\n", ""),
])
def test_garbled_netlist_fails_the_merge(broken, message):
    with pytest.raises(netlist.NetlistError):
        netlist.merge_fingers(SPLIT.replace(broken, message, 1))


def test_merged_fingers_draw_the_same_currents(tmp_path):
    # a second simulation: the split and the merged pair at one operating point
    from goguard.characterise import runner

    deck = """* finger merge
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.include {netlist}
vdd vdd 0 1.2
va a 0 1.1
vb b 0 1.0
vy y 0 0.95
vt tail 0 0.35
xdut a b y tail vdd 0 PAIR
.control
op
print i(vy) i(vt) i(vdd)
.endc
.end
"""
    models = runner.kit.folder() / "libs.tech/ngspice/models"
    currents = []
    for name, text in (("split", SPLIT), ("merged", netlist.merge_fingers(SPLIT))):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "pair.spice").write_text(text)
        (folder / ".spiceinit").write_text(runner.spiceinit())
        (folder / "deck.sp").write_text(deck.format(models=models, netlist=folder / "pair.spice"))
        done = runner.subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=runner.environment(folder), capture_output=True, text=True)
        found = dict(re.findall(r"(i\(v\w+\)) = (\S+)", done.stdout))
        assert len(found) == 3, done.stdout[-2000:] + done.stderr[-2000:]
        currents.append({key: float(number) for key, number in found.items()})
    split, merged = currents
    assert abs(split["i(vt)"]) > 1e-6
    for key in split:
        assert merged[key] == pytest.approx(split[key], rel=1e-6, abs=1e-15)
