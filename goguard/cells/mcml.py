from dataclasses import dataclass

from goguard import template as t
from goguard.cells.catalogue import MCML_CELLS
from goguard.layout import block as b
from goguard.layout.analog import BAR_METAL, COLUMN_METAL, ENDCAP, PAD, POLY_SPACE, MosString, Rppd, pmos_implant, rppd_row
from goguard.layout.canvas import Canvas
from goguard.tech import RULES

LENGTH = 0.26

# ring Activ to a bar or pad, so their Metal1 clears the ring's
RING_GAP = 0.12
# a bar beyond the ends of the other net's gates
FAR_BAR = ENDCAP + POLY_SPACE
NEAR_BAR = 0.15
EDGE = 0.15
NWELL_EDGE = b.NWELL_OVER_TAP + 0.03
NP_GAP = RULES["NWell.Activ.space"] + b.NWELL_OVER_TAP
# rppd kept this far outside the NWell, so its bulk is the substrate
RESISTOR_NWELL = 0.30


@dataclass(frozen=True)
class Device:
    width: float
    fingers: int

    @property
    def finger(self):
        return round(self.width / self.fingers, 3)


# sizes of cells/MCML_INV.spice; the tail is five units of the bias cell's VBN mirror
INV = {
    "pair": Device(16.0, 8),
    "load": Device(1.0, 1),
    "tail": Device(3.2, 5),
}
INV_RESISTOR = (0.5, 16.0)
TAIL_UNIT = Device(0.64, 1)
RESISTOR_GAP = 0.40


def pair_sequence(fingers, left, right, drain_left, drain_right, common):
    """Two-finger units in A B B A order, each unit a drain between two gates, sources shared."""
    if fingers % 4:
        raise ValueError(f"{fingers} fingers a side do not make whole A B B A groups of two-finger units")
    columns, gates = [common], []
    for group in range(fingers // 4):
        for gate, drain in ((left, drain_left), (right, drain_right), (right, drain_right), (left, drain_left)):
            columns += [drain, common]
            gates += [gate, gate]
    return columns, gates


def load_sequence(fingers, left, right, supply, gate):
    """One-finger units in A B B A order around shared sources; a single finger a side shares one source."""
    if fingers == 1:
        return [left, supply, right], [gate, gate]
    if fingers % 2:
        raise ValueError(f"{fingers} fingers a side do not make whole A B B A groups")
    columns, gates = [left], []
    for group in range(fingers // 2):
        columns += [supply, right, supply, left]
        gates += [gate] * 4
    return columns, gates


def unit_sequence(fingers, source, drain, gate):
    columns = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    return columns, [gate] * fingers


def with_dummies(sequence):
    """A finger at each end whose gate and outer column share the net of the column it flanks.

    Such a dummy is off, and LVS drops it as a shorted device.
    """
    columns, gates = sequence
    return [columns[0]] + list(columns) + [columns[-1]], [columns[0]] + list(gates) + [columns[-1]]


def string_length(gates, length=LENGTH):
    probe = MosString("n", 0.0, 0.0, 1.0, length, ("x",) * (gates + 1), ("g",) * gates)
    return probe.right


def vias_on(canvas, string, net, y):
    for index in string.columns_of(net):
        b.via(canvas, "Via1", string.column_x(index), y)
    xs = [string.column_x(index) for index in string.columns_of(net)]
    return min(xs), max(xs)


# a Via2 with its side enclosure, rounded up so the half height stays on the grid
PIN_HEIGHT = 0.21


def pin_stub(canvas, net, x, y, side, width):
    """Via2 at x on track y under a Metal3 pin that runs from there to the block edge."""
    b.via(canvas, "Via2", x, y)
    half = PIN_HEIGHT / 2
    if side == "left":
        canvas.pin(net, 0, y - half, x + b.WIRE_END, y + half, metal="Metal3")
    else:
        canvas.pin(net, x - b.WIRE_END, y - half, width, y + half, metal="Metal3")


def stripe(canvas, net, y, width, half):
    canvas.pin(net, 0, y - half, width, y + half, metal="Metal3")


def supply_stacks(canvas, ring, side, x0, x1, keep_out=()):
    y = ring.centre(side)
    for x in b.spread(x0, x1, 2.0):
        if any(abs(x - away) < 0.8 for away in keep_out):
            continue
        b.stack(canvas, x, y)


def mcml_inv(canvas):
    pair, load, tail = INV["pair"], INV["load"], INV["tail"]
    if abs(tail.finger - TAIL_UNIT.finger) > 1e-9:
        raise ValueError(f"tail finger {tail.finger} um is not the {TAIL_UNIT.finger} um unit")
    resistor_width, resistor_length = INV_RESISTOR

    pair_columns, pair_gates = with_dummies(pair_sequence(pair.fingers, "A", "A_N", "Y", "Y_N", "tail"))
    tail_columns, tail_gates = with_dummies(unit_sequence(tail.fingers, "VSS", "tail", "VBN"))
    load_columns, load_gates = with_dummies(load_sequence(load.fingers, "Y", "Y_N", "VDD", "VBP"))
    if load.fingers != 1:
        raise ValueError("the risers land on the loads' drain columns, which needs one finger a side")

    # x plan; the output risers land on the loads' drain columns
    escape_x = 0.85
    pair_x = 0.95
    pair_right = pair_x + string_length(len(pair_gates))
    probe = MosString("p", 0.0, 0.0, load.finger, LENGTH, tuple(load_columns), tuple(load_gates))
    load_x = b.snap(pair_right + 0.55 - probe.column_x(1))
    riser_y = load_x + probe.column_x(1)
    riser_yn = load_x + probe.column_x(3)
    tail_x = riser_yn + 0.55
    tail_right = tail_x + string_length(len(tail_gates))
    width = b.whole(tail_right + 0.45 + b.RING + EDGE, t.SITE_WIDTH)
    resistor_x = b.snap(width - EDGE - 1.5 - resistor_length)

    # y plan
    pair_y = EDGE + b.RING + RING_GAP + PAD + FAR_BAR
    ptap_top = pair_y + pair.finger + FAR_BAR + PAD + RING_GAP + b.RING
    resistor_y = b.snap(ptap_top + b.TAP_IMPLANT + RULES["EXTBlock.pSD.space"] + RULES["Rppd.salblock"])
    resistor_top = resistor_y + 2 * resistor_width + RESISTOR_GAP + RULES["Rppd.salblock"]
    ntap_bottom = b.snap(resistor_top + RESISTOR_NWELL + b.NWELL_OVER_TAP)
    load_y = ntap_bottom + b.RING + RING_GAP + PAD + NEAR_BAR
    load_top = load_y + load.finger
    height = b.whole(load_top + RULES["pmos.pSD.enclosure"] + RULES["tap.pSD.enclosure"] + b.RING + NWELL_EDGE, t.ROW_HEIGHT)

    ptap = b.tap_ring(canvas, "p", EDGE, EDGE, width - EDGE, ptap_top)
    ntap = b.tap_ring(canvas, "n", NWELL_EDGE, ntap_bottom, width - NWELL_EDGE, height - NWELL_EDGE)
    b.nwell_over(canvas, ntap)
    vss_metal = ptap.metal("bottom")[1]
    vdd_low = ntap.metal("bottom")[1]

    # pair, gate A above and A_N below
    pair_string = MosString("n", pair_x, pair_y, pair.finger, LENGTH, tuple(pair_columns), tuple(pair_gates))
    _, pair_top = pair_string.draw(canvas)
    bar_a = pair_string.gate_bar(canvas, "A", "top", FAR_BAR)
    bar_an = pair_string.gate_bar(canvas, "A_N", "bottom", FAR_BAR)
    last = len(pair_gates) - 1
    pair_string.tied_dummy(canvas, 0, "top", FAR_BAR, 0, pair_top - 0.01)
    pair_string.tied_dummy(canvas, last, "top", FAR_BAR, last + 1, pair_top - 0.01)

    # tail, gate VBN above and the dummies' pads below
    tail_string = MosString("n", tail_x, pair_y, tail.finger, LENGTH, tuple(tail_columns), tuple(tail_gates))
    column_bottom, _ = tail_string.draw(canvas)
    bar_vbn = tail_string.gate_bar(canvas, "VBN", "top", NEAR_BAR)
    x, y = tail_string.gate_pad(canvas, 0, "bottom", 0.20)
    canvas.box("Metal1", tail_string.column_x(0) - COLUMN_METAL / 2, vss_metal - 0.01, tail_string.column_x(1) + COLUMN_METAL / 2, y + BAR_METAL / 2)
    last = len(tail_gates) - 1
    tail_string.tied_dummy(canvas, last, "bottom", 0.20, last + 1, column_bottom + 0.01)
    for index in tail_string.columns_of("VSS"):
        tail_string.column_metal(canvas, index, vss_metal - 0.01, column_bottom)

    # loads, gate VBP below, the dummies' outer columns strapped over the top
    load_string = MosString("p", load_x, load_y, load.finger, LENGTH, tuple(load_columns), tuple(load_gates))
    load_bottom, load_column_top = load_string.draw(canvas)
    pmos_implant(canvas, load_string, RULES["pmos.pSD.enclosure"], RULES["pmos.pSD.enclosure"])
    bar_vbp = load_string.gate_bar(canvas, "VBP", "bottom", NEAR_BAR)
    load_string.tied_dummy(canvas, 0, "bottom", NEAR_BAR, 0, load_bottom + 0.01)
    last = len(load_gates) - 1
    load_string.tied_dummy(canvas, last, "bottom", NEAR_BAR, last + 1, load_bottom + 0.01)
    for index in load_string.columns_of("VDD"):
        load_string.column_metal(canvas, index, load_column_top - 0.01, ntap.metal("top")[0] + 0.01)
    for first, second in ((0, 1), (len(load_columns) - 2, len(load_columns) - 1)):
        canvas.box("Metal1", load_string.column_x(first) - COLUMN_METAL / 2, load_column_top - BAR_METAL,
                   load_string.column_x(second) + COLUMN_METAL / 2, load_column_top)

    # load resistors, VDD heads on the left joined up to the ntap ring
    resistors = {}
    for index, net in enumerate(("Y", "Y_N")):
        resistors[net] = Rppd(resistor_x, resistor_y + index * (resistor_width + RESISTOR_GAP), resistor_width, resistor_length, horizontal=True)
    rppd_row(canvas, [resistors["Y"], resistors["Y_N"]])
    head_x, _ = resistors["Y"].terminal(0)
    low = resistors["Y"].terminal(0)[1] - resistor_width / 2 + 0.02
    canvas.box("Metal1", head_x - 0.15, low, head_x + 0.15, vdd_low + 0.01)

    # output buses on Metal2; Y_N runs under Y, so each riser meets only its own bus
    yn_bus = pair_y + pair.finger / 2
    y_bus = yn_bus + 0.66
    tail_bus = pair_y + tail.finger / 2
    first, _ = vias_on(canvas, pair_string, "tail", tail_bus)
    _, last = vias_on(canvas, tail_string, "tail", tail_bus)
    b.wire(canvas, "Metal2", first, tail_bus, last, tail_bus)
    first, _ = vias_on(canvas, pair_string, "Y", y_bus)
    b.wire(canvas, "Metal2", first, y_bus, riser_y, y_bus)
    first, _ = vias_on(canvas, pair_string, "Y_N", yn_bus)
    b.wire(canvas, "Metal2", first, yn_bus, riser_yn, yn_bus)
    land = load_y + load.finger / 2
    for x, bus in ((riser_y, y_bus), (riser_yn, yn_bus)):
        b.via(canvas, "Via1", x, land)
        b.wire(canvas, "Metal2", x, bus, x, land)

    # inputs to the left edge
    track_a = b.nearest_track(bar_a.y + 0.2)
    b.via(canvas, "Via1", bar_a.first, bar_a.y)
    b.wire(canvas, "Metal2", bar_a.first, bar_a.y, escape_x, bar_a.y)
    b.wire(canvas, "Metal2", escape_x, bar_a.y, escape_x, track_a)
    pin_stub(canvas, "A", escape_x, track_a, "left", width)

    track_an = b.nearest_track(bar_an.y + 0.2)
    canvas.box("Metal1", escape_x - b.PAD / 2, bar_an.metal_bottom, bar_an.first, bar_an.metal_top)
    b.via(canvas, "Via1", escape_x, bar_an.y)
    b.wire(canvas, "Metal2", escape_x, bar_an.y, escape_x, track_an)
    pin_stub(canvas, "A_N", escape_x, track_an, "left", width)

    # outputs to the right edge, over the resistors' heads
    for net, riser in (("Y", riser_y), ("Y_N", riser_yn)):
        x, y = resistors[net].terminal(1)
        track = b.nearest_track(y)
        b.via(canvas, "Via1", x, y)
        b.jog(canvas, "Metal2", x, y, track)
        b.via(canvas, "Via2", x, track)
        pin_stub(canvas, net, riser, track, "right", width)

    # bias and supply stripes on Metal3
    b.stack(canvas, (bar_vbn.first + bar_vbn.last) / 2, bar_vbn.y)
    stripe(canvas, "VBN", bar_vbn.y, width, 0.20)
    b.stack(canvas, load_string.column_x(2), bar_vbp.y)
    stripe(canvas, "VBP", bar_vbp.y, width, 0.20)
    supply_stacks(canvas, ptap, "bottom", 2.0, width - 2.0, keep_out=(escape_x,))
    stripe(canvas, "VSS", ptap.centre("bottom"), width, 0.25)
    supply_stacks(canvas, ntap, "top", 2.0, width - 2.0)
    stripe(canvas, "VDD", ntap.centre("top"), width, 0.25)

    b.outline(canvas, width, height)
    return width, height


GENERATORS = {
    "MCML_INV": mcml_inv,
}


def draw(name, layout=None):
    if name not in MCML_CELLS:
        raise KeyError(f"{name} is not an MCML cell")
    canvas = Canvas(name, layout)
    GENERATORS[name](canvas)
    return canvas
