import klayout.db as db
import klayout.rdb as rdb
import pytest

from goguard.cells import flexcell_trial as trial
from goguard.tech import LAYERS

HEIGHT = 5.04
WIDTH = 2.0


def box(x0, y0, x1, y1):
    return db.Region(db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))


def frame(outer, inner):
    return box(*outer) - box(*inner)


def write(tmp_path, shapes, name="T", outline=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    if outline:
        shapes = {**shapes, "prBoundary": shapes.get("prBoundary", db.Region()) + box(0, 0, WIDTH, HEIGHT)}
    for layer, region in shapes.items():
        cell.shapes(layout.layer(*LAYERS[layer])).insert(region)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def rails(vss=0.44, vdd=0.44):
    return box(0, -vss / 2, WIDTH, vss / 2) + box(0, HEIGHT - vdd / 2, WIDTH, HEIGHT + vdd / 2)


def shared_inverter():
    return {
        "NWell": box(0, 2.5, WIDTH, 5.2),
        "Activ": box(0.5, 0.5, 1.5, 1.5) + box(0.5, 3.5, 1.5, 4.5),
        "pSD": box(0.3, 3.3, 1.7, 4.7),
        "GatPoly": box(0.9, 0.3, 1.05, 4.7),
        "Metal1": rails(),
    }


def ringed_inverter(ptap_gap=0.0, psd_gap=0.0, stray_nmos=False):
    ptap = frame((0.1, 0.1, 1.9, 2.2), (0.4, 0.4, 1.6, 1.9))
    ptap_implant = frame((0.05, 0.05, 1.95, 2.25), (0.35, 0.35, 1.65, 1.95))
    if ptap_gap:
        ptap -= box(1.0, 0.0, 1.0 + ptap_gap, 0.5)
    if psd_gap:
        ptap_implant -= box(1.0, 0.0, 1.0 + psd_gap, 0.5)
    nmos = box(0.6, 0.6, 1.4, 1.6)
    if stray_nmos:
        nmos += box(2.3, 0.6, 2.6, 1.6)
    return {
        "NWell": box(0, 2.5, WIDTH, 5.2),
        "Activ": ptap + nmos + frame((0.1, 2.8, 1.9, 4.9), (0.4, 3.1, 1.6, 4.6)) + box(0.6, 3.4, 1.4, 4.3),
        "pSD": ptap_implant + box(0.5, 3.3, 1.5, 4.4),
        "GatPoly": box(0.95, 0.45, 1.1, 1.75) + box(0.95, 3.2, 1.1, 4.5),
        "Metal1": rails(),
    }


def test_shared_poly_without_ring(tmp_path):
    found = trial.measure(write(tmp_path, shared_inverter()), "T")
    assert (found.height, found.width) == (HEIGHT, WIDTH)
    assert found.vss_rail == (-0.22, 0.22)
    assert found.vdd_rail == (-0.22, 0.22)
    assert found.poly == "shared"
    assert (found.ptap_ring, found.ntap_ring) == ("none", "none")


def test_split_gates_inside_closed_rings(tmp_path):
    found = trial.measure(write(tmp_path, ringed_inverter()), "T")
    assert found.poly == "split"
    assert (found.ptap_ring, found.ntap_ring) == ("closed", "closed")


@pytest.mark.parametrize("broken", [{"ptap_gap": 0.005}, {"psd_gap": 0.005}, {"stray_nmos": True}])
def test_ring_just_open(tmp_path, broken):
    found = trial.measure(write(tmp_path, ringed_inverter(**broken)), "T")
    assert (found.ptap_ring, found.ntap_ring) == ("open", "closed")


def test_tap_without_devices():
    solid = box(0, 0, 1, 1)
    assert trial.ring_state(solid, db.Region()) == "tap only"
    assert trial.ring_state(frame((0, 0, 1, 1), (0.3, 0.3, 0.7, 0.7)), db.Region()) == "closed"


@pytest.mark.parametrize("vss, vdd", [(0.44, 0.30), (0.30, 0.44)])
def test_unequal_rails_in_both_orders(tmp_path, vss, vdd):
    shapes = shared_inverter()
    shapes["Metal1"] = rails(vss, vdd)
    found = trial.measure(write(tmp_path, shapes), "T")
    assert found.vss_rail == (-vss / 2, vss / 2)
    assert found.vdd_rail == (-vdd / 2, vdd / 2)


@pytest.mark.parametrize("below, above", [(0.05, 0.20), (0.20, 0.05)])
def test_rail_stops_at_the_nearest_gap_on_each_side(below, above):
    metal = (
        box(0, -0.22, WIDTH, 0.22)
        + box(0, -0.22 - below - 0.3, WIDTH, -0.22 - below)
        + box(0, 0.22 + above, WIDTH, 0.22 + above + 0.3)
        + box(0.4, 0.22, 0.6, 0.22 + above)
    )
    assert trial.rail_extent(metal, 0, 2000, 0, 2520) == (-220, 220)


def test_rail_one_grid_short_of_the_edge_is_no_rail():
    metal = box(0, -0.22, WIDTH - 0.001, 0.22)
    assert trial.rail_extent(metal, 0, 2000, 0, 2520) is None


def test_missing_layout_raises(tmp_path):
    with pytest.raises(trial.TrialError, match="layout not found"):
        trial.measure(tmp_path / "absent.gds", "T")


def test_garbled_layout_raises(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(trial.TrialError, match="unreadable layout"):
        trial.measure(path, "T")


def test_truncated_layout_raises(tmp_path):
    path = write(tmp_path, shared_inverter())
    path.write_bytes(path.read_bytes()[:200])
    with pytest.raises(trial.TrialError, match="unreadable layout"):
        trial.measure(path, "T")


def test_wrong_cell_and_missing_outline_raise(tmp_path):
    path = write(tmp_path, shared_inverter())
    with pytest.raises(trial.TrialError, match="no cell named U"):
        trial.measure(path, "U")
    bare = write(tmp_path, shared_inverter(), name="B", outline=False)
    with pytest.raises(trial.TrialError, match="no outline"):
        trial.measure(bare, "B")


def drc_report(path, markers):
    database = rdb.ReportDatabase("")
    cell = database.create_cell("T")
    for rule, count in markers.items():
        category = database.create_category(rule)
        for _ in range(count):
            database.create_item(cell.rdb_id(), category.rdb_id())
    database.save(str(path))
    return path


def test_drc_report_counts_per_rule(tmp_path):
    report = drc_report(tmp_path / "r.lyrdb", {"M1.b": 2, "Act.a": 1})
    result = trial.judge_drc(1, report)
    assert result.count == 3
    assert result.rules == {"M1.b": 2, "Act.a": 1}
    assert trial.judge_drc(0, drc_report(tmp_path / "clean.lyrdb", {})).count == 0


@pytest.mark.parametrize("returncode, markers, message", [
    (0, {"M1.b": 1}, "passed but"),
    (1, {}, "holds no markers"),
    (2, {}, "exited with 2"),
])
def test_drc_outcome_that_disagrees_raises(tmp_path, returncode, markers, message):
    report = drc_report(tmp_path / "r.lyrdb", markers)
    with pytest.raises(trial.TrialError, match=message):
        trial.judge_drc(returncode, report)


def test_missing_or_garbled_drc_report_raises(tmp_path):
    with pytest.raises(trial.TrialError, match="DRC report not found"):
        trial.judge_drc(1, tmp_path / "absent.lyrdb")
    garbled = tmp_path / "garbled.lyrdb"
    garbled.write_text("<report-database><garbage")
    with pytest.raises(trial.TrialError, match="unreadable DRC report"):
        trial.judge_drc(1, garbled)


def test_drc_runner_of_an_absent_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PYTHON_EXE", "python3")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(trial.TrialError, match="DRC runner not found"):
        trial.drc_command(tmp_path / "T.gds", "T", tmp_path / "drc")
    monkeypatch.delenv("PYTHON_EXE")
    with pytest.raises(trial.TrialError, match="must be set"):
        trial.drc_command(tmp_path / "T.gds", "T", tmp_path / "drc")
