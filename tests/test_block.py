import importlib.util
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from goguard.cells.catalogue import MCML_CELLS, ROW_CELLS

ROOT = Path(__file__).resolve().parent.parent
ODB = Path(os.environ.get("BLOCK_BUILD", ROOT / "build")) / "block/6_final.odb"
READER = ROOT / "block/masters.py"
NET_READER = ROOT / "block/nets.py"

spec = importlib.util.spec_from_file_location("block_overlay", ROOT / "block/overlay.py")
overlay = importlib.util.module_from_spec(spec)
spec.loader.exec_module(overlay)

SITE = "SITE GR_SITE\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.480 BY 5.040 ;\nEND GR_SITE\n"

EDIT = """
import sys
import odb

source, target, action, name = sys.argv[1:5]
database = odb.dbDatabase.create()
odb.read_db(database, source)
block = database.getChip().getBlock()
net = block.findNet(name)


def edit_net(change):
    # odb refuses to connect to or disconnect from a dont_touch net, so the flag
    # is lifted for the edit and put back after it
    net.setDoNotTouch(False)
    change()
    net.setDoNotTouch(True)


def nokit_master(name, pins, width):
    library = database.findLib("nokit") or odb.dbLib.create(database, "nokit", database.getTech(), ",")
    master = odb.dbMaster.create(library, name)
    master.setWidth(width)
    master.setHeight(5040)
    master.setType("CORE")
    for pin, direction in pins:
        odb.dbMTerm.create(master, pin, direction, "SIGNAL")
    master.setFrozen()
    return master


def attach():
    instance = odb.dbInst.create(block, database.findMaster("GR_INV_X1"), "added")
    instance.findITerm("A").connect(net)


def splice():
    buffered = odb.dbNet.create(block, name + "_buffered")
    for iterm in list(net.getITerms()):
        if iterm.getMTerm().getIoType() == "INPUT":
            iterm.disconnect()
            iterm.connect(buffered)
    buffer = odb.dbInst.create(block, nokit_master("GR_BUF_X4", [("A", "INPUT"), ("X", "OUTPUT")], 3840), "spliced")
    buffer.findITerm("A").connect(net)
    buffer.findITerm("X").connect(buffered)
    buffered.setDoNotTouch(True)


if action == "drop":
    for instance in [each for each in block.getInsts() if each.getMaster().getName() == name]:
        odb.dbInst.destroy(instance)
elif action == "add":
    odb.dbInst.create(block, nokit_master(name, [], 480), "added")
elif action == "attach":
    edit_net(attach)
elif action == "splice":
    edit_net(splice)
elif action == "release":
    net.setDoNotTouch(False)
else:
    raise SystemExit(f"unknown edit {action}")
odb.write_db(database, target)
print("edited")
"""


def masters(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; make block writes it")
    run = subprocess.run(["openroad", "-python", "-exit", str(READER), str(path)], capture_output=True, text=True)
    found = re.findall(r"(?m)^master (\S+) (\d+)$", run.stdout)
    end = re.search(r"(?m)^end \S+ (\d+)$", run.stdout)
    if run.returncode or not end or sum(int(count) for _, count in found) != int(end[1]):
        raise RuntimeError(f"openroad could not read {path} (exit {run.returncode}): {run.stdout[-1500:]} {run.stderr[-1500:]}")
    return {name: int(count) for name, count in found}


def faults(counts):
    missing = [f"{name} is not in the block" for name in ROW_CELLS if counts.get(name, 0) < 1]
    kit = [f"the kit cell {name} is in the block" for name in sorted(counts) if name.lower().startswith("sg13g2_")]
    return missing + kit


def edited(tmp_path, action, name):
    script, target = tmp_path / "edit.py", tmp_path / f"{action}_{name}.odb"
    script.write_text(EDIT)
    run = subprocess.run(["openroad", "-python", "-exit", str(script), str(ODB), str(target), action, name],
                         capture_output=True, text=True)
    assert run.returncode == 0 and "edited" in run.stdout, run.stdout[-1500:] + run.stderr[-1500:]
    return target


def parse_nets(text):
    nets, current = {}, None
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["net"] and len(fields) == 4 and fields[3] in ("0", "1"):
            current = nets[fields[1]] = {"type": fields[2], "dont_touch": fields[3] == "1", "pins": [], "ports": []}
        elif fields[:1] == ["pin"] and len(fields) == 4 and current:
            current["pins"].append(tuple(fields[1:]))
        elif fields[:1] == ["port"] and len(fields) == 2 and current:
            current["ports"].append(fields[1])
        elif fields[:1] == ["end"] and len(fields) == 3 and fields[2].isdigit() and int(fields[2]) == len(nets):
            return nets
        elif fields[:1] in (["net"], ["pin"], ["port"], ["end"]):
            raise ValueError(f"unreadable line in the net listing: {line}")
    raise ValueError("the net listing has no closing line")


def nets(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; make block writes it")
    run = subprocess.run(["openroad", "-python", "-exit", str(NET_READER), str(path)], capture_output=True, text=True)
    try:
        if run.returncode:
            raise ValueError(f"exit {run.returncode}")
        return parse_nets(run.stdout)
    except ValueError as error:
        raise RuntimeError(f"openroad could not list the nets of {path} ({error}): {run.stdout[-1500:]} {run.stderr[-1500:]}")


def mcml_signal_pin(master, pin):
    cell = MCML_CELLS.get(master)
    return cell is not None and any(each.name == pin and each.use not in ("POWER", "GROUND") for each in cell.pins)


def mcml_faults(connections):
    found, faults = 0, []
    for name, net in sorted(connections.items()):
        mcml_pins = [(instance, pin) for instance, master, pin in net["pins"] if mcml_signal_pin(master, pin)]
        if not mcml_pins:
            continue
        found += 1
        if net["type"] in ("POWER", "GROUND"):
            faults += [f"the MCML pin {instance}/{pin} is on the supply net {name}" for instance, pin in mcml_pins]
            continue
        faults += [f"{instance}/{pin} ({master}) is on the MCML net {name}"
                   for instance, master, pin in net["pins"] if master not in MCML_CELLS]
        if not net["dont_touch"]:
            faults.append(f"the MCML net {name} is not dont_touch")
    return faults if found else ["no net in the block is on an MCML pin"]


@pytest.fixture(scope="module")
def block_masters():
    assert ODB.is_file(), f"{ODB} is missing; run make block"
    return masters(ODB)


@pytest.fixture(scope="module")
def block_nets():
    assert ODB.is_file(), f"{ODB} is missing; run make block"
    return nets(ODB)


def test_block_uses_every_row_cell_and_no_kit_cell(block_masters):
    assert not faults(block_masters), faults(block_masters)


@pytest.mark.parametrize("name", list(ROW_CELLS))
def test_block_without_one_cell_fails(block_masters, tmp_path, name):
    counts = masters(edited(tmp_path, "drop", name))
    assert name not in counts
    assert faults(counts) == [f"{name} is not in the block"]


def test_block_with_a_kit_cell_fails(block_masters, tmp_path):
    counts = masters(edited(tmp_path, "add", "sg13g2_inv_1"))
    assert counts["sg13g2_inv_1"] == 1
    assert faults(counts) == ["the kit cell sg13g2_inv_1 is in the block"]


def test_one_instance_of_each_cell_is_enough():
    assert faults({name: 1 for name in ROW_CELLS}) == []


@pytest.mark.parametrize("name", list(ROW_CELLS))
def test_no_instance_of_a_cell_fails(name):
    counts = {each: 1 for each in ROW_CELLS} | {name: 0}
    assert faults(counts) == [f"{name} is not in the block"]


def test_empty_block_fails():
    assert len(faults({})) == len(ROW_CELLS)


def test_missing_database_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        masters(tmp_path / "6_final.odb")


def test_garbled_database_fails(tmp_path):
    garbled = tmp_path / "6_final.odb"
    garbled.write_bytes(b"not a database\n" * 64)
    with pytest.raises(RuntimeError):
        masters(garbled)


def test_cut_off_database_fails(block_masters, tmp_path):
    cut = tmp_path / "6_final.odb"
    cut.write_bytes(ODB.read_bytes()[: ODB.stat().st_size // 2])
    with pytest.raises(RuntimeError):
        masters(cut)


# MCML nets

def test_mcml_nets_carry_only_mcml_pins_and_ports(block_nets):
    assert not mcml_faults(block_nets), mcml_faults(block_nets)


def test_every_mcml_instance_is_in_the_block(block_masters):
    wanted = {"MCML_BIAS": 1, "MCML_INV": 4, "MCML_AND2": 1, "MCML_DLAT": 1}
    assert {name: block_masters.get(name) for name in wanted} == wanted, block_masters


@pytest.mark.parametrize("net", ["d2", "mcml_y", "vbn", "iref", "vbp2", "g", "mcml_q_n"])
def test_row_cell_on_an_mcml_net_fails(block_nets, tmp_path, net):
    connections = nets(edited(tmp_path, "attach", net))
    assert ("added", "GR_INV_X1", "A") in connections[net]["pins"]
    assert mcml_faults(connections) == [f"added/A (GR_INV_X1) is on the MCML net {net}"]


def test_buffer_spliced_into_vbp_fails(block_nets, tmp_path):
    connections = nets(edited(tmp_path, "splice", "vbp"))
    assert [pin for _, master, pin in connections["vbp_buffered"]["pins"] if master == "MCML_INV"] == ["VBP"] * 4
    assert mcml_faults(connections) == [
        "spliced/A (GR_BUF_X4) is on the MCML net vbp",
        "spliced/X (GR_BUF_X4) is on the MCML net vbp_buffered",
    ]


def test_mcml_net_without_dont_touch_fails(block_nets, tmp_path):
    connections = nets(edited(tmp_path, "release", "vbn"))
    assert mcml_faults(connections) == ["the MCML net vbn is not dont_touch"]


def test_missing_database_fails_the_net_listing(tmp_path):
    with pytest.raises(FileNotFoundError):
        nets(tmp_path / "6_final.odb")


def test_garbled_database_fails_the_net_listing(tmp_path):
    garbled = tmp_path / "6_final.odb"
    garbled.write_bytes(b"not a database\n" * 64)
    with pytest.raises(RuntimeError):
        nets(garbled)


def test_cut_off_database_fails_the_net_listing(block_nets, tmp_path):
    cut = tmp_path / "6_final.odb"
    cut.write_bytes(ODB.read_bytes()[: ODB.stat().st_size // 2])
    with pytest.raises(RuntimeError):
        nets(cut)


def listed(*nets):
    return {name: {"type": kind, "dont_touch": True, "pins": list(pins), "ports": list(ports)}
            for name, kind, pins, ports in nets}


CHAIN = listed(
    ("vbp", "SIGNAL", [("bias", "MCML_BIAS", "VBP"), ("first", "MCML_INV", "VBP")], []),
    ("out", "SIGNAL", [("first", "MCML_INV", "Y")], ["out"]),
    ("a", "SIGNAL", [("row", "GR_INV_X1", "A")], ["a"]),
    ("VDD", "POWER", [("bias", "MCML_BIAS", "VDD"), ("row", "GR_INV_X1", "VDD")], ["VDD"]),
)


def test_mcml_pins_and_ports_alone_pass():
    assert mcml_faults(CHAIN) == []


def test_one_row_cell_pin_on_an_mcml_net_fails():
    connections = CHAIN | listed(("out", "SIGNAL", [("first", "MCML_INV", "Y"), ("row", "GR_INV_X1", "A")], ["out"]))
    assert mcml_faults(connections) == ["row/A (GR_INV_X1) is on the MCML net out"]


def test_mcml_signal_pin_on_a_supply_net_fails():
    connections = CHAIN | listed(("VDD", "POWER", [("bias", "MCML_BIAS", "IREF"), ("row", "GR_INV_X1", "VDD")], []))
    assert mcml_faults(connections) == ["the MCML pin bias/IREF is on the supply net VDD"]


def test_block_without_an_mcml_net_fails():
    assert mcml_faults({"a": CHAIN["a"]}) == ["no net in the block is on an MCML pin"]


def test_net_listing_without_its_closing_line_fails():
    with pytest.raises(ValueError):
        parse_nets("net a SIGNAL 0\npin inv0 GR_INV_X1 A\n")


def test_net_listing_with_a_garbled_line_fails():
    with pytest.raises(ValueError):
        parse_nets("net a SIGNAL 0\npin inv0 GR_INV_X1\nend goguard_block 1\n")


# platform overlay

def lef_folder(tmp_path, site=SITE, skip=None):
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef/GR_SITE.lef").write_text("# header\n" + site)
    for name in ROW_CELLS:
        body = "" if name == skip else f"MACRO {name}\n  CLASS CORE ;\nEND {name}\n"
        (tmp_path / f"lef/{name}.lef").write_text("# header\n" + body)
    return tmp_path


def test_cell_lef_puts_the_site_first(tmp_path):
    out = tmp_path / "cells.lef"
    overlay.cell_lef(lef_folder(tmp_path), list(ROW_CELLS), out)
    text = out.read_text()
    assert text.index("SITE GR_SITE") < min(text.index(f"MACRO {name}") for name in ROW_CELLS)
    assert text.count("END LIBRARY") == 1 and text.rstrip().endswith("END LIBRARY")


def test_cell_lef_without_a_macro_fails(tmp_path):
    with pytest.raises(SystemExit):
        overlay.cell_lef(lef_folder(tmp_path, skip="GR_INV_X1"), list(ROW_CELLS), tmp_path / "cells.lef")


def test_cell_lef_with_another_site_fails(tmp_path):
    with pytest.raises(SystemExit):
        overlay.cell_lef(lef_folder(tmp_path, site=SITE.replace("GR_SITE", "NOKIT_SITE")), list(ROW_CELLS), tmp_path / "cells.lef")


def macro_folder(tmp_path, kind="BLOCK", skip=None):
    (tmp_path / "lef").mkdir()
    for name in MCML_CELLS:
        if name != skip:
            (tmp_path / f"lef/{name}.lef").write_text(f"# header\nMACRO {name}\n  CLASS {kind} ;\nEND {name}\n")
    return tmp_path


def test_block_lef_holds_each_macro_and_no_site(tmp_path):
    out = tmp_path / "macros.lef"
    overlay.block_lef(macro_folder(tmp_path), list(MCML_CELLS), out)
    text = out.read_text()
    assert all(f"MACRO {name}" in text for name in MCML_CELLS) and "SITE" not in text
    assert text.count("END LIBRARY") == 1 and text.rstrip().endswith("END LIBRARY")


def test_block_lef_with_a_core_macro_fails(tmp_path):
    with pytest.raises(SystemExit):
        overlay.block_lef(macro_folder(tmp_path, kind="CORE"), list(MCML_CELLS), tmp_path / "macros.lef")


def test_block_lef_without_a_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        overlay.block_lef(macro_folder(tmp_path, skip="MCML_BIAS"), list(MCML_CELLS), tmp_path / "macros.lef")


def gds_folder(tmp_path, wrong=None):
    (tmp_path / "gds").mkdir()
    for name in ROW_CELLS:
        layout = db.Layout()
        cell = layout.create_cell("OTHER" if name == wrong else name)
        cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 480, 5040))
        layout.write(str(tmp_path / f"gds/{name}.gds"))
    return tmp_path


def test_cell_gds_holds_each_cell(tmp_path):
    overlay.cell_gds(gds_folder(tmp_path), list(ROW_CELLS), tmp_path / "cells.gds")
    merged = db.Layout()
    merged.read(str(tmp_path / "cells.gds"))
    assert sorted(cell.name for cell in merged.each_cell()) == sorted(ROW_CELLS)


def test_cell_gds_without_the_cell_fails(tmp_path):
    with pytest.raises(SystemExit):
        overlay.cell_gds(gds_folder(tmp_path, wrong="GR_TIEHL"), list(ROW_CELLS), tmp_path / "cells.gds")


def test_cell_gds_without_a_file_fails(tmp_path):
    folder = gds_folder(tmp_path)
    (folder / "gds/GR_TAP.gds").unlink()
    with pytest.raises(SystemExit):
        overlay.cell_gds(folder, list(ROW_CELLS), tmp_path / "cells.gds")


def kit_config(tmp_path, drop=None):
    config = tmp_path / "config.mk"
    lines = [f"export {name} = x\n" for name in overlay.OVERRIDDEN if name != drop]
    config.write_text("".join(lines) + "export DONT_USE_CELLS += x\n")
    return config


def test_soften_lets_the_design_set_the_kit_values(tmp_path):
    config = kit_config(tmp_path)
    overlay.soften(config)
    text = config.read_text()
    assert all(f"export {name} ?= x" in text for name in overlay.OVERRIDDEN)
    assert "export DONT_USE_CELLS ?= x" in text


def test_soften_a_changed_kit_config_fails(tmp_path):
    with pytest.raises(SystemExit):
        overlay.soften(kit_config(tmp_path, drop="PLACE_SITE"))
