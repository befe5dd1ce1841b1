from dataclasses import dataclass

from goguard import template as t
from goguard.cells import mcml
from goguard.cells.catalogue import MCML_CELLS
from goguard.cells.mcml import (
    BAR_SPACE,
    EDGE,
    FAR_BAR,
    INV,
    INV_RESISTOR,
    LENGTH,
    LONG_RING_GAP,
    NEAR_BAR,
    NWELL_EDGE,
    PIN_HEIGHT,
    RESISTOR_NWELL,
    RING_GAP,
    STACKED,
    TAIL_LENGTH,
    TAIL_UNIT,
    Device,
    bus,
    load_region,
    load_resistors,
    load_sequence,
    pair_sequence,
    pin_stub,
    riser,
    string_length,
    stripe,
    supply_stacks,
    unit_sequence,
    with_dummies,
)
from goguard.layout import block as b
from goguard.layout.analog import BAR_METAL, COLUMN_METAL, PAD, MosString, Rppd, pmos_implant
from goguard.tech import KIT_RULES, RULES

# sizes of cells/MCML_AND2.spice and cells/MCML_DLAT.spice beside those of MCML_INV
FOLLOWER = Device(40.0, 10)
SINK = Device(4.92, 1)
TAIL = Device(26.25, 5)

# string ends to the risers and links beside them
RISER_GAP = 0.45
LINK_PITCH = 0.55
STRING_GAP = 0.60


@dataclass(frozen=True)
class UpperPair:
    top: str
    bottom: str
    top_drain: str
    bottom_drain: str
    common: str


@dataclass(frozen=True)
class TwoLevel:
    """A lower pair on the tail with upper pairs on its drains; the lower pair's gates come through source followers.

    inputs gate the followers, whose sources are shifted, the lower pair's top and bottom gates. drains are the
    lower pair's drains under those gates: the first rises at its left end, the second at its right end.
    """

    inputs: tuple
    shifted: tuple
    drains: tuple
    upper: tuple
    middle: str
    high: str


AND2 = TwoLevel(
    inputs=("B", "B_N"),
    shifted=("bs", "bsn"),
    drains=("up", "Y"),
    upper=(UpperPair("A", "A_N", "Y_N", "Y", "up"),),
    middle="Y",
    high="Y_N",
)

DLAT = TwoLevel(
    inputs=("CLK", "CLK_N"),
    shifted=("cs", "csn"),
    drains=("dsrc", "hsrc"),
    upper=(UpperPair("D", "D_N", "Q_N", "Q", "dsrc"), UpperPair("Q", "Q_N", "Q_N", "Q", "hsrc")),
    middle="Q_N",
    high="Q",
)


def follower_sequence(fingers, left, right, gate_left, gate_right, drain):
    """One-finger units in A B B A order around shared drains; each source column takes its own side's gate."""
    if fingers % 2:
        raise ValueError(f"{fingers} fingers a side do not make whole A B B A groups")
    columns, gates = [left], []
    for group in range(fingers // 2):
        columns += [drain, right, drain, left]
        gates += [gate_left, gate_right, gate_right, gate_left]
    return columns, gates


def check_plan(cell, outputs):
    if set(outputs) != {cell.middle, cell.high}:
        raise ValueError(f"outputs {cell.middle} and {cell.high} are not the cell's {outputs}")
    if not 1 <= len(cell.upper) <= 2:
        raise ValueError(f"{len(cell.upper)} upper pairs; the plan holds an input pair and at most one pair after it")
    first = cell.upper[0]
    if first.common != cell.drains[0]:
        raise ValueError(f"the left riser carries {cell.drains[0]}, but the first upper pair sits on {first.common}")
    if {first.top, first.bottom} & set(outputs):
        raise ValueError("the first upper pair takes its gates from the left edge")
    for pair in cell.upper[1:]:
        if (pair.top, pair.bottom) != (cell.high, cell.middle):
            raise ValueError(f"a pair after the first is gated by {cell.high} above and {cell.middle} below")
    if cell.drains[1] not in {pair.common for pair in cell.upper[1:]} | {cell.middle}:
        raise ValueError(f"the right riser's {cell.drains[1]} lands on no upper bus")


def two_level(canvas, cell):
    pair, load, tail, replica = INV["pair"], INV["load"], TAIL, STACKED["tail"]
    if SINK.fingers != 1:
        raise ValueError("each sink is one finger, either side of a shared VSS column")
    if abs(SINK.finger - TAIL_UNIT.finger) > 1e-9:
        raise ValueError(f"sink finger {SINK.finger} um is not the {TAIL_UNIT.finger} um unit")
    if abs(tail.finger - replica.finger) > 1e-9 or tail.fingers != replica.fingers:
        raise ValueError(f"tail of {tail.fingers} x {tail.finger} um is not the stacked replica's {replica.fingers} x {replica.finger} um")
    if load.fingers != 1:
        raise ValueError("the risers land on the loads' drain columns, which needs one finger a side")
    resistor_width, resistor_length = INV_RESISTOR
    outputs = MCML_CELLS[canvas.name].outputs
    check_plan(cell, outputs)
    top_gate, bottom_gate = cell.shifted

    lower_columns, lower_gates = with_dummies(pair_sequence(pair.fingers, top_gate, bottom_gate, *cell.drains, "tail"))
    upper_sequences = [
        with_dummies(pair_sequence(pair.fingers, upper.top, upper.bottom, upper.top_drain, upper.bottom_drain, upper.common))
        for upper in cell.upper
    ]
    follower_columns, follower_gates = with_dummies(follower_sequence(FOLLOWER.fingers, top_gate, bottom_gate, *cell.inputs, "VDD"))
    sink_columns, sink_gates = with_dummies(([top_gate, "VSS", bottom_gate], ["VBN", "VBN"]))
    tail_columns, tail_gates = with_dummies(unit_sequence(tail.fingers, "VSS", "tail", "VBN"))
    load_columns, load_gates = load_sequence(load.fingers, cell.high, cell.middle, "VDD", "VBP2")

    # x plan: tail and sinks below, lower pair and followers above them, the upper pairs on top
    escape_x = 0.85
    upper_x = 0.95
    tail_x = EDGE + b.RING + 0.45
    pair_length = string_length(len(lower_gates))
    tail_string = MosString("n", tail_x, 0.0, tail.finger, TAIL_LENGTH, tuple(tail_columns), tuple(tail_gates))
    # the last tail column is the dummy's, strapped below, so the drains before it rise into the pair
    tail_drains = [tail_string.column_x(index) for index in tail_string.columns_of("tail")[:-1]]
    lower_x = b.snap(max(tail_drains) + RISER_GAP - pair_length)
    left_riser = b.snap(lower_x - RISER_GAP)
    right_riser = b.snap(lower_x + pair_length + RISER_GAP)
    top_link = b.snap(right_riser + LINK_PITCH)
    bottom_link = b.snap(top_link + LINK_PITCH)
    follower_x = b.snap(bottom_link + 0.50)
    sink_x = b.snap(tail_string.right + STRING_GAP)
    if lower_x < escape_x + 0.55:
        raise ValueError("the lower pair runs into the input escapes")
    if min(tail_drains) < lower_x + 0.3:
        raise ValueError("the tail's drains reach past the lower pair's left end")

    upper_xs = [upper_x]
    for _ in cell.upper[1:]:
        upper_xs.append(b.snap(upper_xs[-1] + pair_length + STRING_GAP))
    spans = {upper.common: (x, x + pair_length) for upper, x in zip(cell.upper, upper_xs)}
    start, end = spans[cell.drains[0]]
    if not start + 0.3 < left_riser < end - 0.3:
        raise ValueError(f"the left riser at {left_riser} um misses the {cell.drains[0]} pair")
    if cell.drains[1] in spans:
        start, end = spans[cell.drains[1]]
        if not start + 0.3 < right_riser < end - 0.3:
            raise ValueError(f"the right riser at {right_riser} um misses the {cell.drains[1]} pair")
    elif any(x + pair_length + 0.3 > right_riser for x in upper_xs):
        raise ValueError(f"the right riser at {right_riser} um runs through an upper pair")
    # the hold pair's lower bar reaches past its right end and rises to the middle bus there
    hold_link = b.snap(upper_xs[-1] + pair_length + 0.35) if len(cell.upper) > 1 else None
    upper_right = max(*(x + pair_length for x in upper_xs), right_riser, hold_link or 0.0)

    # the resistors sit left of the loads' ntap ring, the loads' drains above the output risers
    head = Rppd(0.0, 0.0, resistor_width, resistor_length).head
    resistor_x = b.snap(EDGE + RULES["Rppd.implant"] + head)
    ntap_left = b.snap(resistor_x + resistor_length + head + RULES["Rppd.implant"] + RESISTOR_NWELL + b.NWELL_OVER_TAP)
    probe = MosString("p", 0.0, 0.0, load.finger, LENGTH, tuple(load_columns), tuple(load_gates))
    load_x = b.snap(max(ntap_left + b.RING + 0.45, upper_right + STRING_GAP - probe.column_x(0)))
    riser_high = load_x + probe.column_x(0)
    riser_middle = load_x + probe.column_x(2)
    load_right = load_x + probe.right

    follower_probe = MosString("n", follower_x, 0.0, FOLLOWER.finger, LENGTH, tuple(follower_columns), tuple(follower_gates))
    vdd_columns = [follower_probe.column_x(index) for index in follower_probe.columns_of("VDD")]
    vdd_riser = min((x for x in vdd_columns if x > riser_middle + STRING_GAP), default=None)
    if vdd_riser is None:
        raise ValueError("the followers end before the output risers, so their VDD has no way up")
    sink_right = sink_x + string_length(len(sink_gates), TAIL_LENGTH)
    inner_right = max(follower_probe.right, sink_right, upper_right)
    width = b.whole(max(inner_right + 0.45 + b.RING + EDGE, load_right + 0.45 + b.RING + NWELL_EDGE), t.SITE_WIDTH)

    # y plan: tail and sinks, lower pair and followers, upper pairs above the followers' top bar
    tail_y = EDGE + b.RING + LONG_RING_GAP + PAD + NEAR_BAR
    lower_y = tail_y + tail.finger + NEAR_BAR + PAD + BAR_SPACE + PAD + FAR_BAR
    upper_y = lower_y + FOLLOWER.finger + FAR_BAR + PAD + BAR_SPACE + PAD + FAR_BAR
    ptap_top = upper_y + pair.finger + FAR_BAR + PAD + RING_GAP + b.RING
    resistor_y, load_y, height, ptap, ntap = load_region(canvas, ptap_top, ntap_left, width, load)
    vss_metal = ptap.metal("bottom")[1]
    vdd_y = ntap.centre("top")

    # tail, VBN bar above, dummies strapped below: the first to the ring, the last across both its columns
    tail_string = MosString("n", tail_x, tail_y, tail.finger, TAIL_LENGTH, tuple(tail_columns), tuple(tail_gates))
    tail_bottom, tail_top = tail_string.draw(canvas)
    bar_tail = tail_string.gate_bar(canvas, "VBN", "top", NEAR_BAR)
    x, y = tail_string.gate_pad(canvas, 0, "bottom", NEAR_BAR)
    canvas.box("Metal1", tail_string.column_x(0) - COLUMN_METAL / 2, vss_metal - 0.01, tail_string.column_x(1) + COLUMN_METAL / 2, y + BAR_METAL / 2)
    tail_string.tied_dummy(canvas, len(tail_gates) - 1, "bottom", NEAR_BAR, tail_bottom + 0.01, both=True)
    for index in tail_string.columns_of("VSS"):
        tail_string.column_metal(canvas, index, vss_metal - 0.01, tail_bottom)

    # follower current sinks, on the tail's row
    sink = MosString("n", sink_x, tail_y, SINK.finger, TAIL_LENGTH, tuple(sink_columns), tuple(sink_gates))
    sink_bottom, _ = sink.draw(canvas)
    bar_sink = sink.gate_bar(canvas, "VBN", "top", NEAR_BAR)
    sink.tied_dummy(canvas, 0, "bottom", NEAR_BAR, sink_bottom + 0.01, both=True)
    sink.tied_dummy(canvas, len(sink_gates) - 1, "bottom", NEAR_BAR, sink_bottom + 0.01, both=True)
    for index in sink.columns_of("VSS"):
        sink.column_metal(canvas, index, vss_metal - 0.01, sink_bottom)

    # lower pair, the top gate's bar above and the bottom gate's below
    lower = MosString("n", lower_x, lower_y, pair.finger, LENGTH, tuple(lower_columns), tuple(lower_gates))
    _, lower_top = lower.draw(canvas)
    bar_top_gate = lower.gate_bar(canvas, top_gate, "top", FAR_BAR)
    bar_bottom_gate = lower.gate_bar(canvas, bottom_gate, "bottom", FAR_BAR)
    for index in (0, len(lower_gates) - 1):
        lower.tied_dummy(canvas, index, "top", FAR_BAR, lower_top - 0.01)

    # followers, inputs on the bars
    follower = MosString("n", follower_x, lower_y, FOLLOWER.finger, LENGTH, tuple(follower_columns), tuple(follower_gates))
    _, follower_top = follower.draw(canvas)
    bar_input = follower.gate_bar(canvas, cell.inputs[0], "top", FAR_BAR)
    bar_input_n = follower.gate_bar(canvas, cell.inputs[1], "bottom", FAR_BAR)
    for index in (0, len(follower_gates) - 1):
        follower.tied_dummy(canvas, index, "top", FAR_BAR, follower_top - 0.01)

    # upper pairs
    uppers = []
    for upper, x, (columns, gates) in zip(cell.upper, upper_xs, upper_sequences):
        string = MosString("n", x, upper_y, pair.finger, LENGTH, tuple(columns), tuple(gates))
        _, top = string.draw(canvas)
        bars = (string.gate_bar(canvas, upper.top, "top", FAR_BAR), string.gate_bar(canvas, upper.bottom, "bottom", FAR_BAR))
        for index in (0, len(gates) - 1):
            string.tied_dummy(canvas, index, "top", FAR_BAR, top - 0.01)
        uppers.append((upper, string, bars))

    # loads, gate VBP2 below
    load_string = MosString("p", load_x, load_y, load.finger, LENGTH, tuple(load_columns), tuple(load_gates))
    _, load_column_top = load_string.draw(canvas)
    pmos_implant(canvas, load_string, RULES["pmos.pSD.enclosure"], RULES["pmos.pSD.enclosure"])
    bar_vbp = load_string.gate_bar(canvas, "VBP2", "bottom", NEAR_BAR)
    for index in load_string.columns_of("VDD"):
        load_string.column_metal(canvas, index, load_column_top - 0.01, ntap.metal("top")[0] + 0.01)

    # load resistors; the outputs' pin tracks lie either side of the VBP2 stripe
    clearance = 0.20 + KIT_RULES["M3.e"] + PIN_HEIGHT / 2
    output_tracks = {outputs[0]: b.track_below(bar_vbp.y - clearance), outputs[1]: b.track_above(bar_vbp.y + clearance)}
    heads = load_resistors(canvas, resistor_x, resistor_y, outputs, output_tracks, vdd_y)

    # tail bus under the lower pair's drains, fed by the tail's drain risers
    tail_bus = lower_y + pair.finger / 2 - 0.66
    left_bus = lower_y + pair.finger / 2
    right_bus = left_bus + 0.66
    bus(canvas, lower, "tail", tail_bus)
    for x in tail_drains:
        riser(canvas, x, tail_top - 0.3, tail_bus, top=None)

    # lower pair's drains: one out to each end and up to its upper bus
    common_bus = upper_y + pair.finger / 2 - 0.66
    middle_bus = upper_y + pair.finger / 2
    high_bus = middle_bus + 0.66
    bus(canvas, lower, cell.drains[0], left_bus, reach=left_riser)
    riser(canvas, left_riser, left_bus, common_bus, bottom=None, top=None)
    bus(canvas, lower, cell.drains[1], right_bus, reach=right_riser)
    right_top = middle_bus if cell.drains[1] == cell.middle else common_bus
    riser(canvas, right_riser, right_bus, right_top, bottom=None, top=None)

    # follower buses: the bottom gate's source lowest, then the top gate's, VDD on top
    shifted_low = lower_y + 0.5
    shifted_high = lower_y + 1.8
    vdd_bus = lower_y + FOLLOWER.finger - 0.7
    bus(canvas, follower, bottom_gate, shifted_low, reach=bottom_link)
    bus(canvas, follower, top_gate, shifted_high, reach=top_link)
    bus(canvas, follower, "VDD", vdd_bus)
    riser(canvas, vdd_riser, vdd_bus, ntap.centre("bottom"), bottom=None)

    # bottom gate: its bar reaches right, under the right riser, to a link up to the followers' bus
    canvas.box("Metal1", bar_bottom_gate.last, bar_bottom_gate.metal_bottom, bottom_link + b.PAD / 2, bar_bottom_gate.metal_top)
    riser(canvas, bottom_link, bar_bottom_gate.y, shifted_low, top=None)

    # top gate: the right dummy's pad blocks its bar, so it crosses the right riser on Metal3
    b.stack(canvas, bar_top_gate.last, bar_top_gate.y)
    b.wire(canvas, "Metal3", bar_top_gate.last, bar_top_gate.y, top_link, bar_top_gate.y)
    sink_bus = tail_y + SINK.finger / 2
    riser(canvas, top_link, sink_bus, bar_top_gate.y, bottom=None, top="Via2")

    # sinks: the top gate's drain back along the tail's row to the link, the bottom gate's straight up
    bus(canvas, sink, top_gate, sink_bus, reach=top_link)
    x = sink.column_x(sink.columns_of(bottom_gate)[0])
    if not follower.x < x < follower.right:
        raise ValueError(f"the sink's {bottom_gate} column at {x} um is not under the followers")
    riser(canvas, x, sink_bus, shifted_low, top=None)

    # upper row: each pair's common bus, the outputs' buses across both pairs
    for upper, string, _ in uppers:
        reach = left_riser if upper.common == cell.drains[0] else right_riser
        bus(canvas, string, upper.common, common_bus, reach=reach)
    for net, y, end in ((cell.middle, middle_bus, riser_middle), (cell.high, high_bus, riser_high)):
        xs = [string.column_x(index) for _, string, _ in uppers for index in string.columns_of(net)]
        for x in xs:
            b.via(canvas, "Via1", x, y)
        b.wire(canvas, "Metal2", min(xs), y, end, y)
    land = load_y + load.finger / 2
    for x, y in ((riser_high, high_bus), (riser_middle, middle_bus)):
        b.via(canvas, "Via1", x, land)
        b.wire(canvas, "Metal2", x, y, x, land)

    # hold pair: the high output's bar drops to its bus, the middle output's bar reaches right to a link
    for upper, string, (bar_high, bar_middle) in uppers[1:]:
        x = string.gate_x(string.gates_of(cell.high)[0])
        riser(canvas, x, bar_high.y, high_bus, top=None)
        canvas.box("Metal1", bar_middle.last, bar_middle.metal_bottom, hold_link + b.PAD / 2, bar_middle.metal_top)
        riser(canvas, hold_link, bar_middle.y, middle_bus, top=None)

    # inputs to the left edge: the first upper pair's as MCML_INV's, the followers' on long tracks
    first, _, (bar_a, bar_an) = uppers[0]
    track_a = b.nearest_track(bar_a.y + 0.2)
    b.via(canvas, "Via1", bar_a.first, bar_a.y)
    b.wire(canvas, "Metal2", bar_a.first, bar_a.y, escape_x, bar_a.y)
    b.wire(canvas, "Metal2", escape_x, bar_a.y, escape_x, track_a)
    pin_stub(canvas, first.top, escape_x, track_a, "left", width)

    track_an = b.nearest_track(bar_an.y + 0.2)
    canvas.box("Metal1", escape_x - b.PAD / 2, bar_an.metal_bottom, bar_an.first, bar_an.metal_top)
    b.via(canvas, "Via1", escape_x, bar_an.y)
    b.jog(canvas, "Metal2", escape_x, bar_an.y, track_an)
    pin_stub(canvas, first.bottom, escape_x, track_an, "left", width)

    tracks = [track_a, track_an]
    for net, bar in ((cell.inputs[0], bar_input), (cell.inputs[1], bar_input_n)):
        track = b.nearest_track(bar.y + 0.2)
        if any(abs(track - other) < t.TRACK_Y - 1e-9 for other in tracks):
            raise ValueError(f"the {net} pin's track at {track} um is taken")
        tracks.append(track)
        b.via(canvas, "Via1", bar.first, bar.y)
        b.jog(canvas, "Metal2", bar.first, bar.y, track)
        pin_stub(canvas, net, bar.first, track, "left", width)

    # outputs to the right edge from the resistors' heads
    risers = {cell.high: riser_high, cell.middle: riser_middle}
    for net in outputs:
        x, _ = heads[net]
        track = output_tracks[net]
        riser(canvas, risers[net], land, track, bottom=None, top="Via2")
        canvas.pin(net, min(x, risers[net]) - b.WIRE_END, track - PIN_HEIGHT / 2, width, track + PIN_HEIGHT / 2, metal="Metal3")

    # bias and supply stripes on Metal3; VBN drops from the tail's and the sinks' bars
    vbn_y = b.nearest_track(tail_y + tail.finger / 2)
    riser(canvas, (bar_tail.first + bar_tail.last) / 2, bar_tail.y, vbn_y, top="Via2")
    riser(canvas, bar_sink.last, bar_sink.y, vbn_y, top="Via2")
    stripe(canvas, "VBN", vbn_y, width, 0.20)
    b.stack(canvas, load_string.column_x(1), bar_vbp.y)
    stripe(canvas, "VBP2", bar_vbp.y, width, 0.20)
    supply_stacks(canvas, ptap, "bottom", 2.0, width - 2.0)
    stripe(canvas, "VSS", ptap.centre("bottom"), width, 0.25)
    supply_stacks(canvas, ntap, "top", ntap.x0 + 0.8, ntap.x1 - 0.8)
    stripe(canvas, "VDD", vdd_y, width, 0.25)

    b.outline(canvas, width, height)
    return width, height


def mcml_and2(canvas):
    return two_level(canvas, AND2)


def mcml_dlat(canvas):
    return two_level(canvas, DLAT)


GENERATORS = {
    "MCML_AND2": mcml_and2,
    "MCML_DLAT": mcml_dlat,
}

mcml.GENERATORS.update(GENERATORS)
