import itertools

import klayout.db as db
import pytest

from goguard import build, template
from goguard.cells import mcml, mcml_stacked
from goguard.cells.catalogue import MCML_CELLS
from goguard.layout import block
from goguard.layout.analog import MosString, Rppd, rppd_row
from goguard.layout.canvas import Canvas
from goguard.tech import LAYERS
from goguard.views import lef

CELLS = list(MCML_CELLS)
STRIPES = ("VDD", "VSS", "VBN", "VBP", "VBP2")


@pytest.fixture(scope="module")
def drawn():
    return {name: mcml.draw(name) for name in CELLS}


def region(canvas, name):
    return db.Region(canvas.cell.begin_shapes_rec(canvas.layer(name))).merged()


def um(value):
    return int(round(value * 1000))


def outline(canvas):
    box = region(canvas, "prBoundary").bbox()
    return box.width() / 1000, box.height() / 1000


@pytest.mark.parametrize("name", CELLS)
def test_outline_is_whole_sites_and_rows(drawn, name):
    width, height = outline(drawn[name])
    assert width / template.SITE_WIDTH == pytest.approx(round(width / template.SITE_WIDTH))
    assert height / template.ROW_HEIGHT == pytest.approx(round(height / template.ROW_HEIGHT))
    everything = db.Region(drawn[name].cell.bbox())
    assert (everything - db.Region(db.Box(0, 0, um(width), um(height)))).is_empty()


@pytest.mark.parametrize("name", CELLS)
def test_every_diffusion_sits_in_its_own_ring(drawn, name):
    canvas = drawn[name]
    activ, implant, well, poly = (region(canvas, layer) for layer in ("Activ", "pSD", "NWell", "GatPoly"))
    for taps, devices in (
        ((activ & implant) - well, activ - implant - well),
        ((activ & well) - implant, activ & implant & well),
    ):
        devices = devices.interacting(poly)
        assert not devices.is_empty()
        assert (devices - taps.holes()).is_empty()
        assert taps.width_check(um(0.30)).is_empty()
        assert (poly & taps).is_empty()


@pytest.mark.parametrize("name", CELLS)
def test_ports_are_labelled_metal3_pins_on_an_edge(drawn, name):
    canvas = drawn[name]
    width, _ = outline(canvas)
    pins = region(canvas, "Metal3.pin")
    labels = {text.string: text.position() for text in db.Texts(canvas.cell.begin_shapes_rec(canvas.layer("Metal3.text"))).each()}
    assert set(labels) == set(MCML_CELLS[name].ports)
    for port, position in labels.items():
        shape = [polygon for polygon in pins.each() if polygon.inside(position)]
        assert len(shape) == 1, port
        box = shape[0].bbox()
        assert box.left == 0 or box.right == um(width), port
        if port in STRIPES:
            assert (box.left, box.right) == (0, um(width)), port
    supplies = [pin for pin in pins.each() if pin.inside(labels["VDD"]) or pin.inside(labels["VSS"])]
    for bias in MCML_CELLS[name].bias:
        assert not any(pin.inside(labels[bias]) for pin in supplies), bias


@pytest.mark.parametrize("name", CELLS)
def test_block_lef_follows_the_outline_and_catalogue(drawn, tmp_path, name):
    build.build_gds([name], tmp_path)
    build.build_lef([name], tmp_path, tmp_path / "lef")
    text = (tmp_path / "lef" / f"{name}.lef").read_text()
    width, height = outline(drawn[name])
    assert "CLASS BLOCK ;" in text
    assert f"SIZE {width:.3f} BY {height:.3f} ;" in text
    assert "SITE" not in text
    for pin in MCML_CELLS[name].pins:
        block_text = text.split(f"  PIN {pin.name}\n")[1].split(f"  END {pin.name}\n")[0]
        assert f"USE {pin.use} ;" in block_text
        assert "LAYER Metal3 ;" in block_text
    obstruction = text.split("  OBS\n")[1]
    for metal in ("Metal1", "Metal2"):
        assert f"LAYER {metal} ;\n      RECT 0.000 0.000 {width:.3f} {height:.3f} ;" in obstruction


def test_bias_pins_are_analog_and_supplies_power():
    for cell in MCML_CELLS.values():
        uses = {pin.name: pin.use for pin in cell.pins}
        assert uses["VDD"] == "POWER" and uses["VSS"] == "GROUND"
        for name in cell.bias:
            assert uses[name] == "ANALOG"


def test_block_without_outline_fails():
    canvas = mcml.draw("MCML_INV")
    canvas.cell.shapes(canvas.layer("prBoundary")).clear()
    with pytest.raises(ValueError, match="outline"):
        lef.block_lef(canvas.cell, MCML_CELLS["MCML_INV"])


def test_block_off_the_row_grid_fails():
    canvas = mcml.draw("MCML_INV")
    boundary = canvas.cell.shapes(canvas.layer("prBoundary"))
    box = db.Region(boundary).bbox()
    boundary.clear()
    boundary.insert(db.Box(0, 0, box.right, box.top + 5))
    with pytest.raises(ValueError, match="not a whole number of rows"):
        lef.block_lef(canvas.cell, MCML_CELLS["MCML_INV"])


def test_block_pin_without_label_fails():
    canvas = mcml.draw("MCML_INV")
    canvas.box("Metal3.pin", 5.0, 7.0, 5.5, 7.2)
    with pytest.raises(ValueError, match="carries labels none"):
        lef.block_lef(canvas.cell, MCML_CELLS["MCML_INV"])


def test_block_missing_a_port_fails():
    canvas = mcml.draw("MCML_INV")
    with pytest.raises(ValueError, match=r"missing \['IREF', 'ISW', 'VBP2'\]"):
        lef.block_lef(canvas.cell, MCML_CELLS["MCML_BIAS"])


def test_unknown_block_is_refused(tmp_path, capsys):
    with pytest.raises(KeyError):
        mcml.draw("MCML_NAND9")
    assert build.main(["gds", "--cells", "MCML_NAND9", "--out", str(tmp_path)]) == 1
    assert "unknown cell MCML_NAND9" in capsys.readouterr().err


def test_rebuilt_blocks_are_identical(tmp_path):
    build.build_gds(CELLS, tmp_path / "first")
    build.build_gds(CELLS, tmp_path / "second")
    for name in CELLS:
        assert (tmp_path / "first" / f"{name}.gds").read_bytes() == (tmp_path / "second" / f"{name}.gds").read_bytes()


def test_tail_units_are_one_device(drawn):
    unit = (um(mcml.TAIL_LENGTH), um(mcml.TAIL_UNIT.finger))
    stacked = (um(mcml.TAIL_LENGTH), um(mcml.STACKED["tail"].finger))
    assert mcml.STACKED["tail"].finger == pytest.approx(5.25)
    units, fingers = {}, {}
    for name in CELLS:
        sizes = gate_sizes(drawn[name])
        units[name], fingers[name] = sizes.get(unit, 0), sizes.get(stacked, 0)
    # MCML_INV: five tail units and two dummies; MCML_AND2 and MCML_DLAT: two follower sinks and two dummies
    # MCML_BIAS: reference, five replica tail units, sink, amplifier tail and four dummies, in the stacked loop's
    # mirror the amplifier tail and its dummy, and the stacked follower's sink and its two dummies
    assert units == {"MCML_INV": 7, "MCML_AND2": 4, "MCML_DLAT": 4, "MCML_BIAS": 17}
    # MCML_AND2 and MCML_DLAT: five 5.25 um tail fingers and two dummies; MCML_BIAS: the stacked tail and its dummy
    assert fingers == {"MCML_INV": 0, "MCML_AND2": 7, "MCML_DLAT": 7, "MCML_BIAS": 6}


def test_tail_off_the_unit_fails(monkeypatch):
    monkeypatch.setitem(mcml.INV, "tail", mcml.Device(5 * mcml.TAIL_UNIT.finger + 0.05, 5))
    with pytest.raises(ValueError, match=f"is not the {mcml.TAIL_UNIT.finger} um unit"):
        mcml.draw("MCML_INV")


@pytest.mark.parametrize("name", ["MCML_AND2", "MCML_DLAT"])
@pytest.mark.parametrize("width", [4.925, 4.915])
def test_sink_off_the_unit_fails(monkeypatch, name, width):
    # 5 nm either side of the 4.92 um unit
    monkeypatch.setattr(mcml_stacked, "SINK", mcml.Device(width, 1))
    with pytest.raises(ValueError, match=f"sink finger {width} um is not the {mcml.TAIL_UNIT.finger} um unit"):
        mcml.draw(name)


@pytest.mark.parametrize("width", [4.925, 4.915])
def test_stacked_sink_off_the_unit_fails(monkeypatch, width):
    monkeypatch.setitem(mcml.STACKED, "sink", mcml.Device(width, 1))
    with pytest.raises(ValueError, match=f"stacked sink finger {width} um is not the {mcml.TAIL_UNIT.finger} um unit"):
        mcml.draw("MCML_BIAS")


@pytest.mark.parametrize("name", ["MCML_AND2", "MCML_DLAT"])
@pytest.mark.parametrize("width, fingers", [(26.275, 5), (26.225, 5), (31.5, 6)])
@pytest.mark.parametrize("changed", ["cell", "replica"])
def test_two_level_tail_off_the_stacked_replica_fails(monkeypatch, name, width, fingers, changed):
    # 26.275 and 26.225 um put each finger 5 nm either side of the replica's 5.25 um
    if changed == "cell":
        monkeypatch.setattr(mcml_stacked, "TAIL", mcml.Device(width, fingers))
    else:
        monkeypatch.setitem(mcml.STACKED, "tail", mcml.Device(width, fingers))
    with pytest.raises(ValueError, match="is not the stacked replica's"):
        mcml.draw(name)


def gate_sizes(canvas, kind=None):
    gates = region(canvas, "GatPoly") & region(canvas, "Activ")
    if kind == "n":
        gates -= region(canvas, "pSD")
    elif kind == "p":
        gates &= region(canvas, "pSD")
    sizes = {}
    for gate in gates.each():
        size = (gate.bbox().width(), gate.bbox().height())
        sizes[size] = sizes.get(size, 0) + 1
    return sizes


def test_bias_capacitors_are_drawn_to_size(drawn):
    nmos, pmos = gate_sizes(drawn["MCML_BIAS"], "n"), gate_sizes(drawn["MCML_BIAS"], "p")
    iref_cap, vbp_cap = mcml.BIAS["iref_cap"], mcml.BIAS["vbp_cap"]
    vbp_ncap, vbp2_ncap = mcml.BIAS["vbp_ncap"], mcml.STACKED["vbp2_ncap"]
    assert (iref_cap.width, iref_cap.fingers) == (32.0, 8)
    assert (vbp_ncap.width, vbp_ncap.fingers, vbp2_ncap.width, vbp2_ncap.fingers) == (2.0, 1, 2.0, 1)
    # XCREF: eight 4 um fingers, half in the lower row and half in the top ring
    assert nmos[(um(mcml.BIAS_LENGTH["iref_cap"]), um(iref_cap.finger))] == iref_cap.fingers
    assert mcml.BIAS_LENGTH["iref_cap_top"] == mcml.BIAS_LENGTH["iref_cap"]
    # XCVBPN and XCVBP2N, one 2 um by 4 um finger each, beside the five fingers each of XCVBP and XCVBP2
    assert mcml.BIAS_LENGTH["vbp_ncap"] == mcml.BIAS_LENGTH["vbp2_ncap"] == 4.0
    assert nmos[(um(4.0), um(2.0))] == vbp_ncap.fingers + vbp2_ncap.fingers
    assert pmos[(um(mcml.BIAS_LENGTH["vbp_cap"]), um(vbp_cap.finger))] == 2 * vbp_cap.fingers


def test_bias_amplifier_pairs_are_drawn_to_size(drawn):
    nmos = gate_sizes(drawn["MCML_BIAS"], "n")
    amp_in = mcml.BIAS["amp_in"]
    assert (amp_in.width, amp_in.fingers, mcml.BIAS_LENGTH["amp_in"]) == (8.0, 4, 2.0)
    # XAREF, XAREP, XBREF and XBREP: four 2 um by 2 um fingers each, and a dummy at each end of both pairs
    assert nmos[(um(2.0), um(amp_in.finger))] == 4 * amp_in.fingers + 4


def test_amplifier_pair_keeps_its_rep_gates_together():
    columns, gates = mcml.pair_sequence(mcml.BIAS["amp_in"].fingers, "ISW", "rep", "p1", "p2", "atail")
    assert gates == ["ISW", "ISW", "rep", "rep", "rep", "rep", "ISW", "ISW"]
    assert columns == ["atail", "p1", "atail", "p2", "atail", "p2", "atail", "p1", "atail"]


def resistor_sizes(canvas):
    sizes = {}
    for body in region(canvas, "PolyRes").each():
        size = (body.bbox().width(), body.bbox().height())
        sizes[size] = sizes.get(size, 0) + 1
    return sizes


@pytest.mark.parametrize("name", CELLS)
def test_load_resistors_are_drawn_to_size(drawn, name):
    width, length = mcml.INV_RESISTOR
    assert (width, length, mcml.LOAD_RESISTOR) == (0.5, 16.0, (2, 2))
    sizes = resistor_sizes(drawn[name])
    # four segments a load: two loads in a logic cell, the replica's and the stacked replica's in the bias cell,
    # which also holds the three swing segments
    expected = {(um(length), um(width)): 8}
    if name == "MCML_BIAS":
        expected[(um(mcml.SWING_RESISTOR[1]), um(mcml.SWING_RESISTOR[0]))] = mcml.SWING_RESISTOR[2]
    assert sizes == expected


@pytest.mark.parametrize("name", ["MCML_INV", "MCML_AND2", "MCML_DLAT"])
def test_load_segments_are_one_stacked_row(drawn, name):
    bodies = sorted((body.bbox() for body in region(drawn[name], "PolyRes").each()), key=lambda box: box.bottom)
    assert len({(box.left, box.right) for box in bodies}) == 1
    pitch = um(mcml.INV_RESISTOR[0] + mcml.RESISTOR_GAP)
    assert [upper.bottom - lower.bottom for lower, upper in zip(bodies, bodies[1:])] == [pitch] * 7


@pytest.mark.parametrize("parallel", [1, 2, 3])
def test_load_plan_is_common_centroid(monkeypatch, parallel):
    monkeypatch.setattr(mcml, "LOAD_RESISTOR", (2, parallel))
    plan = mcml.load_plan(("Y", "Y_N"))
    rows = {net: [index for index, (owner, _) in enumerate(plan) if owner == net] for net in ("Y", "Y_N")}
    assert len(rows["Y"]) == len(rows["Y_N"]) == 2 * parallel
    assert sum(rows["Y"]) == sum(rows["Y_N"])
    for net in ("Y", "Y_N"):
        assert sorted(end for owner, end in plan if owner == net) == ["VDD"] * parallel + [net] * parallel
    # the right heads of one net lie next to each other
    ends = [end for _, end in plan]
    assert [net for net, _ in itertools.groupby(ends)] == ["Y", "Y_N", "VDD"]


@pytest.mark.parametrize("series", [1, 3])
def test_load_plan_needs_two_in_series(monkeypatch, series):
    monkeypatch.setattr(mcml, "LOAD_RESISTOR", (series, 2))
    with pytest.raises(ValueError, match=f"{series} load segments in series"):
        mcml.load_plan(("Y", "Y_N"))


# rows from y = 0 at a 0.9 um pitch: the Y head at 0.25 um, the Y_N head at 2.05 um and the VDD heads from 3.85 um
@pytest.mark.parametrize(
    "tracks, vdd_y, message",
    [
        ({"Y": 0.385, "Y_N": 1.0}, 2.0, None),
        ({"Y": 0.395, "Y_N": 1.0}, 2.0, "Y_N jog to its track meets the Y jog"),
        ({"Y": -0.5, "Y_N": 0.865}, 2.0, None),
        ({"Y": -0.5, "Y_N": 0.855}, 2.0, "Y_N jog to its track meets the Y jog"),
        ({"Y": -0.5, "Y_N": 2.5}, 3.0, None),
        ({"Y": -0.5, "Y_N": 1.0}, 1.005, None),
        ({"Y": -0.5, "Y_N": 1.0}, 0.995, "VDD stripe at 0.995 um is not between the Y_N track and the VDD heads"),
        ({"Y": -0.5, "Y_N": 1.0}, 3.845, None),
        ({"Y": -0.5, "Y_N": 1.0}, 3.855, "VDD stripe at 3.855 um is not between"),
    ],
)
def test_load_tracks_and_vdd_stripe_just_clear(tracks, vdd_y, message):
    canvas = Canvas("probe")
    if message is None:
        heads = mcml.load_resistors(canvas, 0.0, 0.0, ("Y", "Y_N"), tracks, vdd_y)
        assert [round(heads[net][1], 3) for net in ("Y", "Y_N", "VDD")] == [0.25, 2.05, 3.85]
    else:
        with pytest.raises(ValueError, match=message):
            mcml.load_resistors(canvas, 0.0, 0.0, ("Y", "Y_N"), tracks, vdd_y)


def test_load_without_a_track_fails():
    with pytest.raises(KeyError, match="Y_N"):
        mcml.load_resistors(Canvas("probe"), 0.0, 0.0, ("Y", "Y_N"), {"Y": -0.5}, 2.0)


def test_iref_capacitor_of_odd_fingers_fails(monkeypatch):
    monkeypatch.setitem(mcml.BIAS, "iref_cap", mcml.Device(36.0, 9))
    with pytest.raises(ValueError, match="do not split into two equal strings"):
        mcml.draw("MCML_BIAS")


def test_top_ring_just_clear_of_the_resistors(monkeypatch):
    # a swing segment of 34.64 um brings the resistors' EXTBlock to its least space from the top ring's pSD
    monkeypatch.setattr(mcml, "SWING_RESISTOR", (0.5, 34.64, 3))
    mcml.draw("MCML_BIAS")
    monkeypatch.setattr(mcml, "SWING_RESISTOR", (0.5, 34.645, 3))
    with pytest.raises(ValueError, match="top ptap ring runs into the resistors"):
        mcml.draw("MCML_BIAS")


def test_top_ring_vss_link_clear_of_the_iref_wire(monkeypatch):
    # the IREF wire's via comes within 0.6 um of the link at a 5.18 um top capacitor length; two fingers a half
    # keep the longer gates clear of the resistors
    monkeypatch.setitem(mcml.BIAS, "iref_cap", mcml.Device(16.0, 4))
    monkeypatch.setitem(mcml.BIAS_LENGTH, "iref_cap_top", 5.175)
    mcml.draw("MCML_BIAS")
    monkeypatch.setitem(mcml.BIAS_LENGTH, "iref_cap_top", 5.185)
    with pytest.raises(ValueError, match="VSS link"):
        mcml.draw("MCML_BIAS")


def test_top_ring_vss_link_on_its_bottom_side(monkeypatch):
    # one-finger capacitors of short gates pull the top ring's right side in past the link at 0.92 um
    monkeypatch.setitem(mcml.BIAS, "iref_cap", mcml.Device(8.0, 2))
    monkeypatch.setitem(mcml.BIAS_LENGTH, "iref_cap_top", 0.5)
    monkeypatch.setitem(mcml.BIAS_LENGTH, "vbp2_ncap", 0.925)
    mcml.draw("MCML_BIAS")
    monkeypatch.setitem(mcml.BIAS_LENGTH, "vbp2_ncap", 0.915)
    with pytest.raises(ValueError, match="VSS link"):
        mcml.draw("MCML_BIAS")


# a 20.98 um capacitor gate brings the right ring's pSD to its least space from the stacked resistors' EXTBlock; a
# 0.52 um gate puts the bar's VBP via, right of the riser, 0.6 um from the VSS link; amplifier loads of 2.215 um gates
# move the second loads' right end, and the VBP riser beside it, to 0.615 um from the VSS link, and 2.22 um to 0.58 um
@pytest.mark.parametrize("key, inside, past, message", [
    ("vbp_ncap", 20.98, 20.985, "right ptap ring runs into the stacked resistors"),
    ("vbp_ncap", 0.52, 0.515, "VSS link at 120.0 um meets the VBP wire"),
    ("amp_load", 2.215, 2.22, "VSS link at 120.0 um meets the VBP wire"),
])
def test_right_ring_just_inside_and_past_its_limits(monkeypatch, key, inside, past, message):
    monkeypatch.setitem(mcml.BIAS_LENGTH, key, inside)
    mcml.draw("MCML_BIAS")
    monkeypatch.setitem(mcml.BIAS_LENGTH, key, past)
    with pytest.raises(ValueError, match=message):
        mcml.draw("MCML_BIAS")


@pytest.mark.parametrize("name", ["MCML_AND2", "MCML_DLAT"])
def test_two_level_devices_are_drawn_to_size(drawn, name):
    sizes = gate_sizes(drawn[name])
    follower = mcml_stacked.FOLLOWER
    # followers: ten fingers a side and two dummies; sinks: one 4.92 um finger a side and two dummies
    assert sizes[(um(mcml.LENGTH), um(follower.finger))] == 2 * follower.fingers + 2
    assert (mcml_stacked.SINK.width, mcml_stacked.SINK.fingers) == (4.92, 1)
    assert sizes[(um(mcml.TAIL_LENGTH), um(mcml_stacked.SINK.finger))] == 4
    # pairs: eight fingers a side and two dummies, two pairs in MCML_AND2 and three in MCML_DLAT
    pairs = {"MCML_AND2": 2, "MCML_DLAT": 3}[name]
    assert sizes[(um(mcml.LENGTH), um(mcml.INV["pair"].finger))] == pairs * 18
    # loads as MCML_INV's
    assert sizes[(um(mcml.LENGTH), um(mcml.INV["load"].finger))] == 2


def test_follower_sequence_is_common_centroid():
    columns, gates = mcml_stacked.follower_sequence(10, "s", "t", "A", "B", "d")
    positions = {net: [index for index, gate in enumerate(gates) if gate == net] for net in "AB"}
    assert len(positions["A"]) == len(positions["B"]) == 10
    assert sum(positions["A"]) == sum(positions["B"])
    assert columns[1::2] == ["d"] * 10
    for index, gate in enumerate(gates):
        sources = {columns[index], columns[index + 1]} - {"d"}
        assert sources == ({"s"} if gate == "A" else {"t"})


def test_follower_sequence_needs_whole_groups():
    with pytest.raises(ValueError, match="whole"):
        mcml_stacked.follower_sequence(9, "s", "t", "A", "B", "d")
    mcml_stacked.follower_sequence(2, "s", "t", "A", "B", "d")


def test_sinks_other_than_one_finger_a_side_fail(monkeypatch):
    monkeypatch.setattr(mcml_stacked, "SINK", mcml.Device(4.92, 2))
    with pytest.raises(ValueError, match="one finger"):
        mcml.draw("MCML_AND2")


def test_lower_pair_just_clear_of_the_tail_drains(monkeypatch):
    # the pair's left end lands on the first tail drain's riser when the riser gap is 2.0 um
    monkeypatch.setattr(mcml_stacked, "RISER_GAP", 2.0)
    mcml.draw("MCML_DLAT")
    monkeypatch.setattr(mcml_stacked, "RISER_GAP", 2.005)
    with pytest.raises(ValueError, match="tail's drains reach past"):
        mcml.draw("MCML_DLAT")


def test_two_level_plans_of_both_cells_hold():
    mcml_stacked.check_plan(mcml_stacked.AND2, MCML_CELLS["MCML_AND2"].outputs)
    mcml_stacked.check_plan(mcml_stacked.DLAT, MCML_CELLS["MCML_DLAT"].outputs)


def replaced(plan, **changes):
    return mcml_stacked.TwoLevel(**{**plan.__dict__, **changes})


@pytest.mark.parametrize(
    "changes, message",
    [
        ({"middle": "Y_N", "high": "Q"}, "are not the cell's"),
        ({"upper": mcml_stacked.DLAT.upper + mcml_stacked.DLAT.upper[1:]}, "3 upper pairs"),
        ({"upper": ()}, "0 upper pairs"),
        ({"drains": ("hsrc", "dsrc")}, "the left riser carries hsrc"),
        ({"upper": mcml_stacked.DLAT.upper[::-1]}, "the left riser carries dsrc"),
        ({"upper": (mcml_stacked.DLAT.upper[0], mcml_stacked.UpperPair("Q_N", "Q", "Q", "Q_N", "hsrc"))}, "gated by Q above"),
        ({"drains": ("dsrc", "tail")}, "lands on no upper bus"),
    ],
)
def test_two_level_plan_out_of_order_fails(changes, message):
    with pytest.raises(ValueError, match=message):
        mcml_stacked.check_plan(replaced(mcml_stacked.DLAT, **changes), ["Q", "Q_N"])


def test_first_upper_pair_on_the_outputs_fails():
    first = mcml_stacked.UpperPair("Y", "A_N", "Y_N", "Y", "up")
    with pytest.raises(ValueError, match="from the left edge"):
        mcml_stacked.check_plan(replaced(mcml_stacked.AND2, upper=(first,)), ["Y", "Y_N"])


def test_pair_sequence_is_common_centroid():
    columns, gates = mcml.pair_sequence(8, "A", "B", "Y", "Z", "s")
    positions = {net: [index for index, gate in enumerate(gates) if gate == net] for net in "AB"}
    assert len(positions["A"]) == len(positions["B"]) == 8
    assert sum(positions["A"]) == sum(positions["B"])
    assert columns[::2] == ["s"] * 9


def test_quad_sequence_is_common_centroid():
    columns, gates = mcml.quad_sequence(2, "A", "B", "Y", "Z", "s")
    assert gates == ["A", "B", "B", "A"]
    assert columns == ["Y", "s", "Z", "s", "Y"]
    for fingers in (1, 3):
        with pytest.raises(ValueError, match="one A B B A group"):
            mcml.quad_sequence(fingers, "A", "B", "Y", "Z", "s")


def test_pair_sequence_needs_whole_groups():
    with pytest.raises(ValueError, match="whole"):
        mcml.pair_sequence(6, "A", "B", "Y", "Z", "s")
    mcml.pair_sequence(4, "A", "B", "Y", "Z", "s")


def test_load_sequence_shares_its_source():
    assert mcml.load_sequence(1, "Y", "Z", "VDD", "G") == (["Y", "VDD", "Z"], ["G", "G"])
    with pytest.raises(ValueError, match="whole"):
        mcml.load_sequence(3, "Y", "Z", "VDD", "G")


def test_dummies_take_the_net_they_flank():
    columns, gates = mcml.with_dummies((["a", "b", "c"], ["g", "g"]))
    assert columns == ["a", "a", "b", "c", "c"]
    assert gates == ["a", "g", "g", "c"]


def test_whole_rounds_up_just_past_a_step():
    assert block.whole(10.08, template.ROW_HEIGHT) == pytest.approx(10.08)
    assert block.whole(10.085, template.ROW_HEIGHT) == pytest.approx(15.12)
    assert block.whole(0.47, template.SITE_WIDTH) == pytest.approx(0.48)


def test_tracks_below_and_above_include_their_own_track():
    track = block.track_y(10)
    assert block.track_below(track) == pytest.approx(track)
    assert block.track_below(track - 0.001) == pytest.approx(block.track_y(9))
    assert block.track_above(track) == pytest.approx(track)
    assert block.track_above(track + 0.001) == pytest.approx(block.track_y(11))


def test_spread_keeps_its_pitch_and_grid():
    points = block.spread(0.0, 1.0, 0.34)
    assert points[0] == 0.0 and points[-1] == 1.0
    assert all(second - first >= 0.34 - 1e-9 for first, second in zip(points, points[1:]))
    assert all(abs(point / block.GRID - round(point / block.GRID)) < 1e-6 for point in block.spread(0.0, 1.001, 0.3))


def test_string_checks_its_description():
    with pytest.raises(ValueError, match="columns"):
        MosString("n", 0, 0, 1.0, 0.26, ("a", "b"), ("g", "g"))
    with pytest.raises(ValueError, match="neither"):
        MosString("x", 0, 0, 1.0, 0.26, ("a", "b"), ("g",))
    with pytest.raises(ValueError, match="holds no contact"):
        MosString("n", 0, 0, 0.295, 0.26, ("a", "b"), ("g",))
    MosString("n", 0, 0, 0.30, 0.26, ("a", "b"), ("g",))


def test_string_checks_its_finger_widths():
    columns, gates = ("a", "b", "c"), ("g", "g")
    with pytest.raises(ValueError, match="finger widths"):
        MosString("n", 0, 0, 1.0, 0.26, columns, gates, (1.0,))
    with pytest.raises(ValueError, match="exceed"):
        MosString("n", 0, 0, 1.0, 0.26, columns, gates, (1.0, 1.005))
    with pytest.raises(ValueError, match="holds no contact"):
        MosString("n", 0, 0, 1.0, 0.26, columns, gates, (1.0, 0.295))
    MosString("n", 0, 0, 1.0, 0.26, columns, gates, (1.0, 0.30))


@pytest.mark.parametrize("widths", [(2.0, 1.9), (1.9, 2.0)])
def test_string_fingers_take_their_own_widths(widths):
    canvas = Canvas("probe")
    MosString("n", 0, 0, 2.0, 1.0, ("a", "b", "c"), ("g", "g"), widths).draw(canvas)
    gates = sorted((region(canvas, "GatPoly") & region(canvas, "Activ")).each(), key=lambda gate: gate.bbox().left)
    assert [gate.bbox().height() for gate in gates] == [um(width) for width in widths]


def test_output_stage_fingers_must_pair(monkeypatch):
    monkeypatch.setitem(mcml.BIAS, "out_mirror", mcml.Device(5.7, 3))
    with pytest.raises(ValueError, match="as many fingers"):
        mcml.draw("MCML_BIAS")


def test_stacked_sink_must_be_one_finger(monkeypatch):
    monkeypatch.setitem(mcml.STACKED, "sink", mcml.Device(4.92, 2))
    with pytest.raises(ValueError, match="drawn as one finger"):
        mcml.draw("MCML_BIAS")


@pytest.mark.parametrize("follower", [mcml.Device(8.0, 2), mcml.Device(80.0, 20)])
def test_stacked_follower_that_moves_the_mirror_fails(monkeypatch, follower):
    monkeypatch.setitem(mcml.STACKED, "follower", follower)
    with pytest.raises(ValueError, match="stail riser misses"):
        mcml.draw("MCML_BIAS")


def stacked_follower_left(canvas):
    follower = mcml.STACKED["follower"]
    gates = region(canvas, "GatPoly") & region(canvas, "Activ")
    sizes = (um(mcml.LENGTH), um(follower.finger))
    return min(gate.bbox().left for gate in gates.each() if (gate.bbox().width(), gate.bbox().height()) == sizes) / 1000


def test_stacked_follower_follows_the_first_sink_past_the_output_stage_middle(monkeypatch):
    # first sink gates of 6.765 um end its string short of the middle of the stacked output stage, and the stacked
    # loop's lower row keeps its place; at 6.8 um the sink's four gates push that row 0.14 um right
    default = stacked_follower_left(mcml.draw("MCML_BIAS"))
    monkeypatch.setitem(mcml.BIAS_LENGTH, "sink", 6.765)
    assert stacked_follower_left(mcml.draw("MCML_BIAS")) == pytest.approx(default)
    monkeypatch.setitem(mcml.BIAS_LENGTH, "sink", 6.8)
    assert stacked_follower_left(mcml.draw("MCML_BIAS")) == pytest.approx(default + 0.14)


def test_stacked_follower_bar_into_its_sink_fails(monkeypatch):
    monkeypatch.setitem(mcml.STACKED, "follower", mcml.Device(24.0, 6))
    with pytest.raises(ValueError, match="runs into its sink"):
        mcml.draw("MCML_BIAS")


def test_short_vbp_capacitor_misses_the_vbp2_riser(monkeypatch):
    monkeypatch.setitem(mcml.BIAS, "vbp_cap", mcml.Device(6.0, 3))
    with pytest.raises(ValueError, match="misses the capacitor's bar"):
        mcml.draw("MCML_BIAS")


def test_gate_bar_checks_its_side_and_net():
    string = MosString("n", 0, 0, 1.0, 0.26, ("a", "b"), ("g",))
    canvas = Canvas("probe")
    with pytest.raises(ValueError, match="no gate"):
        string.gate_bar(canvas, "h", "top", 0.36)
    with pytest.raises(ValueError, match="neither"):
        string.gate_bar(canvas, "g", "left", 0.36)
    with pytest.raises(ValueError, match="too near"):
        string.gate_bar(canvas, "g", "top", 0.065)
    string.gate_bar(canvas, "g", "top", 0.07)


def test_rppd_below_the_kit_minimum_fails():
    with pytest.raises(ValueError, match="width"):
        Rppd(0, 0, 0.495, 2.0)
    with pytest.raises(ValueError, match="length"):
        Rppd(0, 0, 0.5, 0.495)
    Rppd(0, 0, 0.5, 0.5)


def test_rppd_follows_the_kit_layers():
    canvas = Canvas("probe")
    Rppd(0, 0, 0.5, 4.0).draw(canvas)
    body = region(canvas, "PolyRes")
    assert body.bbox() == db.Box(0, 0, 500, 4000)
    heads = region(canvas, "GatPoly")
    assert heads.count() == 2 and (heads & body).is_empty()
    assert (region(canvas, "SalBlock") ^ body.sized(um(0.2), 0, 2)).is_empty()
    assert (body.sized(um(0.2), 0, 2) + heads.sized(um(0.18)) - region(canvas, "EXTBlock")).is_empty()
    assert ((body + heads).sized(um(0.18)) - region(canvas, "pSD")).is_empty()
    assert (region(canvas, "Cont") - heads).is_empty()
    assert region(canvas, "Cont").separation_check(region(canvas, "SalBlock"), um(0.2)).is_empty()


def test_rppd_row_needs_separate_rows():
    canvas = Canvas("probe")
    with pytest.raises(ValueError, match="apart"):
        rppd_row(canvas, [Rppd(0, 0, 0.5, 4.0, True), Rppd(0, 0.4, 0.5, 4.0, True)])
    with pytest.raises(ValueError, match="alike"):
        rppd_row(canvas, [Rppd(0, 0, 0.5, 4.0, True), Rppd(0, 1.0, 0.5, 4.0, False)])


def test_ring_needs_a_hole():
    with pytest.raises(ValueError, match="no hole"):
        block.tap_ring(Canvas("probe"), "p", 0, 0, 0.72, 2.0)
    with pytest.raises(ValueError, match="neither"):
        block.tap_ring(Canvas("probe"), "x", 0, 0, 2.0, 2.0)


def test_crooked_wire_fails():
    with pytest.raises(ValueError, match="not straight"):
        block.wire(Canvas("probe"), "Metal2", 0, 0, 1, 1)


def test_layers_come_from_the_kit_table():
    assert LAYERS["PolyRes"] == (128, 0)
    assert LAYERS["Metal3.pin"] == (30, 2)
