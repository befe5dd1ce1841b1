import importlib.util
import itertools
from pathlib import Path

import klayout.db as db
import pytest

from goguard import guard
from goguard import template as t

CASES = Path(__file__).parent / "cases" / "guard"


def load_probe():
    spec = importlib.util.spec_from_file_location("probe", CASES / "probe.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


probe = load_probe()


def deck(tmp_path, generator, *args, **options):
    tmp_path.mkdir(parents=True, exist_ok=True)
    layout = generator(tmp_path / "case.gds", *args, **options)
    return guard.run_deck(layout, tmp_path / "case.lyrdb")


def rules_of(violations):
    return sorted({violation.rule for violation in violations})


# rings the hardening asks for

def test_device_columns_with_an_inner_bar_pass(tmp_path):
    assert deck(tmp_path, probe.columns) == []


def test_decap_run_into_the_bars_passes(tmp_path):
    assert deck(tmp_path, probe.decap) == []


def test_antenna_diode_inside_the_ring_passes(tmp_path):
    assert deck(tmp_path, probe.antenna, inside=True) == []


def test_mcml_ring_of_touching_boxes_off_grid_passes(tmp_path):
    assert deck(tmp_path, probe.rectangle_ring, origin=(10.0015, 7.0035)) == []


def test_butted_tap_inside_a_whole_ring_passes(tmp_path):
    assert deck(tmp_path, probe.butted_tap) == []


def test_ring_closed_by_a_neighbour_fails_alone(tmp_path):
    assert rules_of(deck(tmp_path / "alone", probe.borrowed_bars, neighbour=False)) == ["ring.closed"]
    assert deck(tmp_path / "abutted", probe.borrowed_bars, neighbour=True) == []


# rings that break it

def test_implant_gap_in_the_inner_strip_fails(tmp_path):
    violations = deck(tmp_path, probe.implant_gap)
    assert rules_of(violations) == ["ring.closed"]
    boxes = {tuple(round(value, 3) for value in (v.box.left, v.box.bottom, v.box.right, v.box.top)) for v in violations}
    assert (0.72, t.PTAP_INNER[0], 1.2, t.PTAP_INNER[1]) in boxes


def test_antenna_diode_outside_the_ring_fails(tmp_path):
    assert rules_of(deck(tmp_path, probe.antenna, inside=False)) == ["ring.closed"]


def test_ring_just_under_the_width_fails(tmp_path):
    assert rules_of(deck(tmp_path, probe.rectangle_ring, width=0.299)) == ["ring.width"]


@pytest.mark.parametrize(
    "overlap",
    [
        0.0,
        0.05,
    ],
)
def test_ring_pinched_at_a_corner_fails(tmp_path, overlap):
    rules = rules_of(deck(tmp_path, probe.pinched_ring, overlap))
    assert rules and set(rules) <= {"ring.closed", "ring.width"}


@pytest.mark.parametrize(
    "device, nwell, expected",
    [
        ("p", "ring", ["ring.poly"]),
        ("n", "solid", ["ring.poly"]),
        ("p", "island", ["ring.closed"]),
    ],
)
def test_device_in_the_wrong_well_fails(tmp_path, device, nwell, expected):
    assert rules_of(deck(tmp_path, probe.well, device, nwell)) == expected


# abutted rows

def test_array_meets_every_facing_edge_in_both_row_orientations():
    widths = {"GR_A": 0.96, "GR_B": 1.44}
    seen = set()
    for first, second in itertools.product(widths, repeat=2):
        for _, group in guard.placements(first, second, widths):
            rows = [group[index:index + 2] for index in range(0, 6, 2)]
            for row, ((left, left_trans), (right, right_trans)) in enumerate(rows):
                seam = widths[left]
                ends = {
                    side: (trans * db.DPoint(x, 0.0)).x
                    for side, trans, x in (
                        ("left of first", left_trans, 0.0),
                        ("right of first", left_trans, widths[left]),
                        ("left of second", right_trans, 0.0),
                        ("right of second", right_trans, widths[right]),
                    )
                }
                facing = tuple(side for side, x in ends.items() if abs(x - seam) < 1e-9)
                assert len(facing) == 2, (first, second, row)
                vss = (left_trans * db.DPoint(0.0, t.VSS_Y)).y
                seen.add((first, second, "FS" if vss > row * t.ROW_HEIGHT + 1e-9 else "N", facing))

            # VDD shared by the first two rows, VSS by the last two
            vdd = [(trans * db.DPoint(0.0, t.VDD_Y)).y for _, trans in group]
            vss = [(trans * db.DPoint(0.0, t.VSS_Y)).y for _, trans in group]
            assert vdd[0] == pytest.approx(vdd[2]) and vss[2] == pytest.approx(vss[4])
    assert len(seen) == 4 * 2 * 4
