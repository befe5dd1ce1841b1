import importlib.util
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from goguard import build, guard
from goguard import template as t
from goguard.cells.catalogue import ROW_CELLS

CASES = Path(__file__).parent / "cases" / "guard"


def load_rings():
    spec = importlib.util.spec_from_file_location("rings", CASES / "rings.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rings = load_rings()


def deck(tmp_path, **options):
    layout = rings.draw(tmp_path / "case.gds", **options)
    return guard.run_deck(layout, tmp_path / "case.lyrdb")


def rules_of(violations):
    return sorted({violation.rule for violation in violations})


def test_closed_ring_passes(tmp_path):
    assert deck(tmp_path) == []


@pytest.mark.parametrize("side", ["p", "n"])
def test_one_site_gap_fails_ring_closed(tmp_path, side):
    violations = deck(tmp_path, gap=0.48, gap_on=side)
    assert rules_of(violations) == ["ring.closed"]
    x0, y0, x1, y1 = rings.NMOS
    offset = 0.0 if side == "p" else rings.NWELL_Y + 0.4
    box = violations[0].box
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx((x0, y0 + offset, x1, y1 + offset))


def test_hairline_gap_fails_ring_closed(tmp_path):
    assert rules_of(deck(tmp_path, gap=0.01)) == ["ring.closed"]


def test_ring_just_under_the_width_fails(tmp_path):
    violations = deck(tmp_path, width=0.29)
    assert rules_of(violations) == ["ring.width"]
    assert len(violations) == 8


def test_ring_at_the_width_passes(tmp_path):
    assert deck(tmp_path, width=0.30) == []


def test_poly_over_ring_fails_ring_poly(tmp_path):
    violations = deck(tmp_path, poly_over_ring=True)
    assert rules_of(violations) == ["ring.poly"]
    box = violations[0].box
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx((0.6, 0.0, 0.73, 0.30))


def test_solid_tap_is_accepted(tmp_path):
    assert deck(tmp_path, solid=True) == []


def test_layout_without_taps_fails(tmp_path):
    with pytest.raises(guard.GuardError, match="no ptap or ntap Activ"):
        deck(tmp_path, taps=False)


def test_layout_with_two_top_cells_fails(tmp_path):
    with pytest.raises(guard.GuardError, match="multiple top cells"):
        deck(tmp_path, second_top=True)


def test_missing_gds_fails(tmp_path, capsys):
    out = tmp_path / "out"
    assert guard.main(["--gds", str(tmp_path), "--cells", "MCML_INV", "--out", str(out)]) == 1
    assert "MCML_INV.gds: layout not found" in capsys.readouterr().err
    assert "MCML_INV  error" in (out / "guard.txt").read_text()


def test_unreadable_gds_fails(tmp_path, capsys):
    (tmp_path / "MCML_INV.gds").write_bytes(b"\x00\x06\x00\x02garbage")
    assert guard.main(["--gds", str(tmp_path), "--cells", "MCML_INV", "--out", str(tmp_path / "out")]) == 1
    assert "MCML_INV: error" in capsys.readouterr().err


def test_unreadable_row_cell_fails_the_array(tmp_path, capsys):
    (tmp_path / "GR_TAP.gds").write_bytes(b"\x00\x06\x00\x02garbage")
    assert guard.main(["--gds", str(tmp_path), "--cells", "GR_TAP", "--out", str(tmp_path / "out")]) == 1
    assert "abutted rows: error" in capsys.readouterr().err


def test_missing_klayout_fails(tmp_path):
    layout = rings.draw(tmp_path / "case.gds")
    with pytest.raises(guard.GuardError, match="not found"):
        guard.run_deck(layout, tmp_path / "case.lyrdb", klayout="no-such-klayout")


def test_unknown_cell_is_refused(tmp_path, capsys):
    assert guard.main(["--cells", "GR_NAND9", "--out", str(tmp_path)]) == 1
    assert "unknown cell GR_NAND9" in capsys.readouterr().err


def write_report(path, categories, value=None):
    database = rdb.ReportDatabase("case")
    cell = database.create_cell("GUARD_CASE")
    for name in categories:
        category = database.create_category(name)
    if value is not None:
        item = database.create_item(cell.rdb_id(), category.rdb_id())
        item.add_value(value)
    database.save(str(path))
    return path


def test_report_with_every_rule_reads(tmp_path):
    polygon = db.DPolygon(db.DBox(0, 0, 1, 2))
    violations = guard.read_report(write_report(tmp_path / "r.lyrdb", guard.RULES, polygon))
    assert [violation.rule for violation in violations] == ["ring.poly"]
    assert violations[0].box == db.DBox(0, 0, 1, 2)


def test_missing_report_fails(tmp_path):
    with pytest.raises(guard.GuardError, match="no report written"):
        guard.read_report(tmp_path / "none.lyrdb")


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "r.lyrdb"
    path.write_text("<report-database><items><item>")
    with pytest.raises(guard.GuardError, match="garbled report"):
        guard.read_report(path)


def test_report_without_a_rule_fails(tmp_path):
    path = write_report(tmp_path / "r.lyrdb", ["ring.closed", "ring.width"])
    with pytest.raises(guard.GuardError, match="no section for ring.poly"):
        guard.read_report(path)


def test_report_with_an_unknown_rule_fails(tmp_path):
    path = write_report(tmp_path / "r.lyrdb", [*guard.RULES, "ring.other"])
    with pytest.raises(guard.GuardError, match="unknown rule ring.other"):
        guard.read_report(path)


def test_report_with_an_unparsed_value_fails(tmp_path):
    path = write_report(tmp_path / "r.lyrdb", guard.RULES, "text only")
    with pytest.raises(guard.GuardError, match="unparsed value"):
        guard.read_report(path)


def test_array_abuts_every_pair_in_both_flips(tmp_path):
    names = list(ROW_CELLS)
    build.build_gds(names, tmp_path)
    groups = guard.abutted_array(tmp_path, names, tmp_path / "array.gds")
    assert len(groups) == 4 * len(names) ** 2

    layout = db.Layout()
    layout.read(str(tmp_path / "array.gds"))
    boundary = layout.layer(189, 4)
    outlines = [
        instance.dcplx_trans * instance.cell.dbbox_per_layer(boundary)
        for instance in layout.cell(guard.ARRAY).each_inst()
    ]
    assert len(outlines) == 6 * len(groups)

    # each group is a closed 2 x 3 block of outlines without gap or overlap
    for label, area in groups:
        inside = [outline for outline in outlines if area.contains(outline.center())]
        assert len(inside) == 6, label
        assert sum(outline.area() for outline in inside) == pytest.approx(area.area())
        union = db.DBox()
        for outline in inside:
            union += outline
        assert (union.left, union.bottom, union.right, union.top) == pytest.approx((area.left, area.bottom, area.right, area.top)), label
    assert {round(outline.height(), 6) for outline in outlines} == {t.ROW_HEIGHT}


def test_array_names_the_group_of_a_violation(tmp_path):
    groups = [("first", db.DBox(0, 0, 4, 15)), ("second", db.DBox(10, 0, 14, 15))]
    assert guard.group_of(db.DBox(11, 1, 12, 2), groups) == "second"
    assert guard.group_of(db.DBox(1, 1, 2, 2), groups) == "first"
    assert guard.group_of(db.DBox(7, 1, 8, 2), groups) == "no group"


def test_every_drawn_cell_passes(tmp_path):
    build.build_gds(build.CELLS, tmp_path / "gds")
    assert guard.main(["--gds", str(tmp_path / "gds"), "--out", str(tmp_path / "out")]) == 0
    text = (tmp_path / "out" / "guard.txt").read_text()
    for name in [*build.CELLS, guard.ARRAY_TARGET]:
        assert f"{name} " in text
    assert "fail" not in text and "error" not in text


def test_report_lists_a_bounded_number_of_violations():
    violations = [guard.Violation("ring.width", db.DBox(index, 0, index + 1, 1)) for index in range(guard.LISTED + 5)]
    text = guard.report_text([guard.Result("GR_CASE", Path("case.gds"), violations)], "case")
    assert ["GR_CASE", "pass", "fail", "25", "pass"] in [line.split() for line in text.splitlines()]
    assert text.count("GR_CASE: ring.width at") == guard.LISTED
    assert "GR_CASE: and 5 more" in text
