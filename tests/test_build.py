from pathlib import Path

import klayout.db as db
import pytest

from goguard import build, template
from goguard.cells import row
from goguard.cells.catalogue import ROW_CELLS
from goguard.layout.canvas import Canvas
from goguard.views import lef


def test_every_cell_draws_to_its_catalogue_width(tmp_path):
    build.build_gds(list(ROW_CELLS), tmp_path)
    for name, cell in ROW_CELLS.items():
        layout = db.Layout()
        layout.read(str(tmp_path / f"{name}.gds"))
        boundary = layout.layer(189, 4)
        box = layout.cell(name).bbox_per_layer(boundary)
        assert box.width() * layout.dbu == pytest.approx(cell.sites * template.SITE_WIDTH)
        assert box.height() * layout.dbu == pytest.approx(template.ROW_HEIGHT)


def test_rebuilt_gds_is_identical(tmp_path):
    build.build_gds(["GR_INV_X1"], tmp_path / "first")
    build.build_gds(["GR_INV_X1"], tmp_path / "second")
    first = (tmp_path / "first" / "GR_INV_X1.gds").read_bytes()
    assert first == (tmp_path / "second" / "GR_INV_X1.gds").read_bytes()


def test_lef_pins_follow_the_catalogue(tmp_path):
    build.build_gds(["GR_INV_X1"], tmp_path)
    build.build_lef(["GR_INV_X1"], tmp_path, tmp_path / "lef")
    text = (tmp_path / "lef" / "GR_INV_X1.lef").read_text()
    for pin in ("A", "Y", "VDD", "VSS"):
        assert f"PIN {pin}\n" in text
    assert "SIZE 1.920 BY 5.040" in text
    assert "SITE GR_SITE" in (tmp_path / "lef" / "GR_SITE.lef").read_text()


def test_missing_gds_names_the_file(tmp_path, capsys):
    assert build.main(["lef", "--cells", "GR_INV_X1", "--gds", str(tmp_path), "--out", str(tmp_path / "lef")]) == 1
    assert "GR_INV_X1.gds: layout not found" in capsys.readouterr().err
    assert not (tmp_path / "lef" / "GR_INV_X1.lef").exists()


def test_garbled_gds_keeps_the_old_lef(tmp_path, capsys):
    (tmp_path / "lef").mkdir()
    old = tmp_path / "lef" / "GR_INV_X1.lef"
    old.write_text("old view\n")
    (tmp_path / "GR_INV_X1.gds").write_bytes(b"\x00\x06\x00\x02garbage")
    assert build.main(["lef", "--cells", "GR_INV_X1", "--gds", str(tmp_path), "--out", str(tmp_path / "lef")]) == 1
    assert "GR_INV_X1.gds: unreadable layout" in capsys.readouterr().err
    assert old.read_text() == "old view\n"


def test_unknown_cell_is_refused(tmp_path, capsys):
    assert build.main(["gds", "--cells", "GR_NAND9", "--out", str(tmp_path)]) == 1
    assert "unknown cell GR_NAND9" in capsys.readouterr().err


def test_pin_without_label_fails():
    canvas = Canvas("GR_INV_X1")
    row.gr_inv_x1(canvas, 4 * template.SITE_WIDTH)
    canvas.box("Metal1.pin", 1.5, 1.0, 1.6, 1.2)
    with pytest.raises(ValueError, match="carries labels none"):
        lef.cell_lef(canvas.cell, ROW_CELLS["GR_INV_X1"])


def test_pin_missing_from_layout_fails():
    canvas = Canvas("GR_INV_X1")
    row.gr_tap(canvas, 4 * template.SITE_WIDTH)
    with pytest.raises(ValueError, match=r"missing \['A', 'Y'\]"):
        lef.cell_lef(canvas.cell, ROW_CELLS["GR_INV_X1"])


def test_finger_just_past_the_region_fails():
    canvas = Canvas("probe")
    with pytest.raises(ValueError, match="does not fit"):
        row.diffusion(canvas, "n", 0.36, 1.17, template.MAX_FINGER + 0.005)
    row.diffusion(canvas, "n", 0.36, 1.17, template.MAX_FINGER)


def test_gate_contact_outside_its_pad_fails():
    canvas = Canvas("probe")
    with pytest.raises(ValueError, match="not enclosed"):
        row.gate(canvas, "n", 0.70, 0.74, 0.33, 0.83, contact_x=0.475)
    row.gate(canvas, "n", 0.70, 0.74, 0.33, 0.83, contact_x=0.48)
