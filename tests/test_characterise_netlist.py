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
