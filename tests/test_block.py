import importlib.util
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from goguard.cells.catalogue import ROW_CELLS

ROOT = Path(__file__).resolve().parent.parent
ODB = ROOT / "build/block/6_final.odb"
READER = ROOT / "block/masters.py"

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
if action == "drop":
    for instance in [each for each in block.getInsts() if each.getMaster().getName() == name]:
        odb.dbInst.destroy(instance)
else:
    library = odb.dbLib.create(database, "nokit", database.getTech(), ",")
    master = odb.dbMaster.create(library, name)
    master.setWidth(480)
    master.setHeight(5040)
    master.setType("CORE")
    master.setFrozen()
    odb.dbInst.create(block, master, "added")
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


@pytest.fixture(scope="module")
def block_masters():
    assert ODB.is_file(), f"{ODB} is missing; run make block"
    return masters(ODB)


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
