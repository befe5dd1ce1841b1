import itertools
from dataclasses import dataclass

from goguard import template as t
from goguard.cells.catalogue import MCML_CELLS
from goguard.layout import block as b
from goguard.layout.analog import BAR_METAL, COLUMN_METAL, ENDCAP, PAD, POLY_SPACE, MosString, Rppd, pmos_implant, rppd_row
from goguard.layout.canvas import Canvas
from goguard.tech import KIT_RULES, RULES

LENGTH = 0.26

# ring Activ to a bar or pad, so their Metal1 clears the ring's
RING_GAP = 0.12
# a pad tied across a 1 um gate runs over 1 um beside the ring, where M1.e asks for the wider space
LONG_RING_GAP = RING_GAP + KIT_RULES["M1.e"] - RULES["Metal1.space"]
# a bar beyond the ends of the other net's gates
FAR_BAR = ENDCAP + POLY_SPACE
NEAR_BAR = 0.15
# poly between two bars, so their Metal1 keeps M1.e's wider space
BAR_SPACE = 0.20
EDGE = 0.15
NWELL_EDGE = b.NWELL_OVER_TAP + 0.03
NP_GAP = RULES["NWell.Activ.space"] + b.NWELL_OVER_TAP
# rppd kept this far outside the NWell, so its bulk is the substrate
RESISTOR_NWELL = 0.30
# PMOS strings apart by more than pSD.b between their implants
PMOS_GAP = 0.80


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
    "tail": Device(24.6, 5),
}
INV_RESISTOR = (0.5, 16.0)
# each load: two in series of two rppd segments in parallel
LOAD_RESISTOR = (2, 2)
TAIL_UNIT = Device(4.92, 1)
TAIL_LENGTH = 2.0
RESISTOR_GAP = 0.40


# sizes of cells/MCML_BIAS.spice; the replica takes the cell's own load, ON device and tail
BIAS = {
    "follower": Device(16.0, 8),
    "cascode": Device(3.2, 2),
    "iref_cap": Device(32.0, 8),
    "amp_in": Device(8.0, 4),
    "amp_load": Device(8.0, 2),
    # the output stage's diode and mirror share one A B B A string, the mirror's fingers narrower
    "out_diode": Device(4.0, 2),
    "out_mirror": Device(3.8, 2),
    "vbp_cap": Device(10.0, 5),
    "vbp_ncap": Device(2.0, 1),
}
BIAS_LENGTH = {
    "mirror": TAIL_LENGTH, "sink": TAIL_LENGTH, "stacked_sink": TAIL_LENGTH, "iref_cap": 4.0, "iref_cap_top": 4.0,
    "amp_in": 2.0, "amp_load": 1.0, "amp_out": 3.0, "vbp_cap": 4.0, "vbp_ncap": 4.0, "vbp2_ncap": 4.0,
}
# the replica's resistor is a cell's load, segment for segment
REPLICA_RESISTOR = LOAD_RESISTOR
# swing reference: three straight segments in series, as the schematic has them
SWING_RESISTOR = (0.5, 19.48, 3)

# stacked replica on VBP2: the replica with a second ON device under the first, whose gate a follower shifts down
STACKED = {
    "follower": Device(40.0, 10),
    "sink": Device(4.92, 1),
    # 6.7% wider than five mirror units, since a two-level tail's drain sits 0.23 V below the unit's
    "tail": Device(26.25, 5),
    "vbp2_ncap": Device(2.0, 1),
}
# the stacked loop's amplifier, load and capacitor are the first loop's under these net names
SECOND_LOOP = {"p1": "p5", "p2": "p6", "n3": "n7", "VBP": "VBP2", "rep": "rep2", "atail": "btail"}
# strings of the stacked loop drawn as the first loop's, and the string each one copies
COPIES = {
    "stacked_mirror": "mirror",
    "stacked_upper": "replica_on",
    "stacked_lower": "replica_on",
    "stacked_out": "amp_out",
    "stacked_amp_in": "amp_in",
    "stacked_amp_load": "amp_load",
    "stacked_load": "replica_load",
    "vbp2_cap": "vbp_cap",
}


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


def quad_sequence(fingers, left, right, drain_left, drain_right, common):
    """Two fingers a side in A B B A order; the outer drains sit at the ends and the inner two share theirs."""
    if fingers != 2:
        raise ValueError(f"{fingers} fingers a side do not make one A B B A group")
    return [drain_left, common, drain_right, common, drain_left], [left, right, right, left]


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


def link(canvas, lower, upper, end):
    """Metal1 joining the heads at one end of two resistors and those between them."""
    (x, y0), (_, y1) = lower.terminal(end), upper.terminal(end)
    canvas.box("Metal1", x - 0.15, y0 - 0.15, x + 0.15, y1 + 0.15)


def load_height():
    series, parallel = LOAD_RESISTOR
    rows = 2 * series * parallel
    width, _ = INV_RESISTOR
    return rows * width + (rows - 1) * RESISTOR_GAP


def load_plan(outputs):
    """Output and right-head net of each load row, from the bottom.

    The first output's rows lie at both ends and the second's between them, A B B A, so that a gradient across the
    row moves both loads alike. Every middle head is on the left. On the right the first output's heads come first,
    then the second's, then the VDD heads of both.
    """
    series, parallel = LOAD_RESISTOR
    if series != 2:
        raise ValueError(f"{series} load segments in series; the left heads hold one middle node a load")
    first, second = outputs
    owners = [first] * parallel + [second] * 2 * parallel + [first] * parallel
    ends = [first] * parallel + [second] * parallel + ["VDD"] * 2 * parallel
    return list(zip(owners, ends))


def runs(rows, nets):
    """Net, lowest and highest row of each run of neighbouring rows whose heads share a net."""
    found = []
    for net, group in itertools.groupby(zip(nets, rows), key=lambda pair: pair[0]):
        group = [row for _, row in group]
        found.append((net, group[0], group[-1]))
    return found


def load_resistors(canvas, x, y, outputs, tracks, vdd_y):
    """Both loads in one rppd row as load_plan lays them out; returns the lowest right head of each net.

    The outputs jog on Metal2 from their heads to their pin tracks, and the VDD heads drop on Metal3 to the VDD stripe.
    """
    plan = load_plan(outputs)
    width, length = INV_RESISTOR
    pitch = width + RESISTOR_GAP
    rows = [Rppd(x, y + index * pitch, width, length, horizontal=True) for index in range(len(plan))]
    rppd_row(canvas, rows)

    # middle nodes; an output's runs join on Metal2 over the other output's heads
    left = runs(rows, [owner for owner, _ in plan])
    for _, low, high in left:
        link(canvas, low, high, 0)
    for net in outputs:
        own = [(low, high) for owner, low, high in left if owner == net]
        for (_, below), (above, _) in zip(own, own[1:]):
            (x_left, y0), (_, y1) = below.terminal(0), above.terminal(0)
            riser(canvas, x_left, y0, y1)

    # right heads; each output jogs down to its track
    right = runs(rows, [end for _, end in plan])
    for _, low, high in right:
        link(canvas, low, high, 1)
    heads = {net: low.terminal(1) for net, low, _ in right}
    first, second = outputs
    reach = {net: (min(heads[net][1], tracks[net]) - b.PAD / 2, max(heads[net][1], tracks[net]) + b.PAD / 2) for net in outputs}
    if reach[second][0] < reach[first][1] + RULES["Metal2.space"]:
        raise ValueError(f"the {second} jog to its track meets the {first} jog")
    for net in outputs:
        x_head, y_head = heads[net]
        b.via(canvas, "Via1", x_head, y_head)
        b.jog(canvas, "Metal2", x_head, y_head, tracks[net])
        b.via(canvas, "Via2", x_head, tracks[net])

    # the VDD stripe lies above the second output's pin, which lies above the first's once their jogs clear
    x_vdd, y_vdd = heads["VDD"]
    if not tracks[second] < vdd_y < y_vdd:
        raise ValueError(f"the VDD stripe at {vdd_y:.3f} um is not between the {second} track and the VDD heads")
    b.stack(canvas, x_vdd, y_vdd)
    b.wire(canvas, "Metal3", x_vdd, vdd_y, x_vdd, y_vdd)
    return heads


def load_region(canvas, ptap_top, ntap_left, width, load):
    """The load resistors' row and the PMOS loads in their ntap ring above a ptap ring that ends at ptap_top: (resistor
    row's y, the loads' y, the block's height, the ptap ring, the ntap ring)."""
    resistor_y = b.snap(ptap_top + b.TAP_IMPLANT + RULES["EXTBlock.pSD.space"] + RULES["Rppd.salblock"])
    resistor_top = resistor_y + load_height() + RULES["Rppd.salblock"]
    ntap_bottom = ptap_top + NP_GAP
    load_y = ntap_bottom + b.RING + RING_GAP + PAD + NEAR_BAR
    ntap_top = load_y + load.finger + RULES["pmos.pSD.enclosure"] + RULES["tap.pSD.enclosure"] + b.RING
    height = b.whole(max(ntap_top + NWELL_EDGE, resistor_top + EDGE), t.ROW_HEIGHT)
    ptap = b.tap_ring(canvas, "p", EDGE, EDGE, width - EDGE, ptap_top)
    ntap = b.tap_ring(canvas, "n", ntap_left, ntap_bottom, width - NWELL_EDGE, ntap_top)
    b.nwell_over(canvas, ntap)
    return resistor_y, load_y, height, ptap, ntap


def mcml_inv(canvas):
    pair, load, tail = INV["pair"], INV["load"], INV["tail"]
    if abs(tail.finger - TAIL_UNIT.finger) > 1e-9:
        raise ValueError(f"tail finger {tail.finger} um is not the {TAIL_UNIT.finger} um unit")
    resistor_width, resistor_length = INV_RESISTOR

    pair_columns, pair_gates = with_dummies(pair_sequence(pair.fingers, "A", "A_N", "Y", "Y_N", "tail"))
    tail_columns, tail_gates = with_dummies(unit_sequence(tail.fingers, "VSS", "tail", "VBN"))
    # the loads take no dummies, since a dummy on Y would add its gate to the output node
    load_columns, load_gates = load_sequence(load.fingers, "Y", "Y_N", "VDD", "VBP")
    if load.fingers != 1:
        raise ValueError("the risers land on the loads' drain columns, which needs one finger a side")

    # x plan: the tail runs under the pair, the resistors sit left of the loads' own ntap ring
    escape_x = 0.85
    pair_x = 0.95
    tail_x = EDGE + b.RING + 0.45
    tail_right = tail_x + string_length(len(tail_gates), TAIL_LENGTH)
    head = Rppd(0.0, 0.0, resistor_width, resistor_length).head
    resistor_x = b.snap(EDGE + RULES["Rppd.implant"] + head)
    ntap_left = b.snap(resistor_x + resistor_length + head + RULES["Rppd.implant"] + RESISTOR_NWELL + b.NWELL_OVER_TAP)
    probe = MosString("p", 0.0, 0.0, load.finger, LENGTH, tuple(load_columns), tuple(load_gates))
    load_x = b.snap(ntap_left + b.RING + 0.45)
    riser_y = load_x + probe.column_x(0)
    riser_yn = load_x + probe.column_x(2)
    load_right = load_x + probe.right
    width = b.whole(max(tail_right + 0.45 + b.RING + EDGE, load_right + 0.45 + b.RING + NWELL_EDGE), t.SITE_WIDTH)

    # y plan: tail, its VBN bar, the pair's A_N bar, the pair, its A bar
    tail_y = EDGE + b.RING + LONG_RING_GAP + PAD + NEAR_BAR
    pair_y = tail_y + tail.finger + NEAR_BAR + PAD + BAR_SPACE + PAD + FAR_BAR
    ptap_top = pair_y + pair.finger + FAR_BAR + PAD + RING_GAP + b.RING
    resistor_y, load_y, height, ptap, ntap = load_region(canvas, ptap_top, ntap_left, width, load)
    vss_metal = ptap.metal("bottom")[1]
    vdd_y = ntap.centre("top")

    # pair, gate A above and A_N below
    pair_string = MosString("n", pair_x, pair_y, pair.finger, LENGTH, tuple(pair_columns), tuple(pair_gates))
    _, pair_top = pair_string.draw(canvas)
    bar_a = pair_string.gate_bar(canvas, "A", "top", FAR_BAR)
    bar_an = pair_string.gate_bar(canvas, "A_N", "bottom", FAR_BAR)
    last = len(pair_gates) - 1
    pair_string.tied_dummy(canvas, 0, "top", FAR_BAR, pair_top - 0.01)
    pair_string.tied_dummy(canvas, last, "top", FAR_BAR, pair_top - 0.01)

    # tail, gate VBN above and the dummies' pads below
    tail_string = MosString("n", tail_x, tail_y, tail.finger, TAIL_LENGTH, tuple(tail_columns), tuple(tail_gates))
    column_bottom, column_top = tail_string.draw(canvas)
    bar_vbn = tail_string.gate_bar(canvas, "VBN", "top", NEAR_BAR)
    x, y = tail_string.gate_pad(canvas, 0, "bottom", NEAR_BAR)
    canvas.box("Metal1", tail_string.column_x(0) - COLUMN_METAL / 2, vss_metal - 0.01, tail_string.column_x(1) + COLUMN_METAL / 2, y + BAR_METAL / 2)
    last = len(tail_gates) - 1
    tail_string.tied_dummy(canvas, last, "bottom", NEAR_BAR, column_bottom + 0.01)
    for index in tail_string.columns_of("VSS"):
        tail_string.column_metal(canvas, index, vss_metal - 0.01, column_bottom)

    # loads, gate VBP below
    load_string = MosString("p", load_x, load_y, load.finger, LENGTH, tuple(load_columns), tuple(load_gates))
    _, load_column_top = load_string.draw(canvas)
    pmos_implant(canvas, load_string, RULES["pmos.pSD.enclosure"], RULES["pmos.pSD.enclosure"])
    bar_vbp = load_string.gate_bar(canvas, "VBP", "bottom", NEAR_BAR)
    for index in load_string.columns_of("VDD"):
        load_string.column_metal(canvas, index, load_column_top - 0.01, ntap.metal("top")[0] + 0.01)

    # load resistors; the outputs' pin tracks lie either side of the VBP stripe
    clearance = 0.20 + KIT_RULES["M3.e"] + PIN_HEIGHT / 2
    tracks = {"Y": b.track_below(bar_vbp.y - clearance), "Y_N": b.track_above(bar_vbp.y + clearance)}
    heads = load_resistors(canvas, resistor_x, resistor_y, ("Y", "Y_N"), tracks, vdd_y)

    # tail bus under the pair's outputs, stretched over the tail's drain risers; the last one ties the dummy
    yn_bus = pair_y + pair.finger / 2
    y_bus = yn_bus + 0.66
    tail_bus = yn_bus - 0.66
    drains = [tail_string.column_x(index) for index in tail_string.columns_of("tail")]
    first, _ = vias_on(canvas, pair_string, "tail", tail_bus)
    b.wire(canvas, "Metal2", first, tail_bus, max(drains), tail_bus)
    for x in drains:
        riser(canvas, x, column_top - 0.3, tail_bus, top=None)

    # output buses on Metal2; Y_N runs under Y, so each riser meets only its own bus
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
    b.jog(canvas, "Metal2", escape_x, bar_an.y, track_an)
    pin_stub(canvas, "A_N", escape_x, track_an, "left", width)

    # outputs to the right edge from the resistors' heads
    for net, riser_x in (("Y", riser_y), ("Y_N", riser_yn)):
        x, _ = heads[net]
        track = tracks[net]
        b.via(canvas, "Via2", riser_x, track)
        canvas.pin(net, min(x, riser_x) - b.WIRE_END, track - PIN_HEIGHT / 2, width, track + PIN_HEIGHT / 2, metal="Metal3")

    # bias and supply stripes on Metal3; VBN drops from its bar into the tail
    vbn_x = (bar_vbn.first + bar_vbn.last) / 2
    vbn_y = b.nearest_track(tail_y + tail.finger / 2)
    riser(canvas, vbn_x, bar_vbn.y, vbn_y, top="Via2")
    stripe(canvas, "VBN", vbn_y, width, 0.20)
    b.stack(canvas, load_string.column_x(1), bar_vbp.y)
    stripe(canvas, "VBP", bar_vbp.y, width, 0.20)
    supply_stacks(canvas, ptap, "bottom", 2.0, width - 2.0, keep_out=(escape_x,))
    stripe(canvas, "VSS", ptap.centre("bottom"), width, 0.25)
    supply_stacks(canvas, ntap, "top", ntap.x0 + 0.8, ntap.x1 - 0.8)
    stripe(canvas, "VDD", vdd_y, width, 0.25)

    b.outline(canvas, width, height)
    return width, height


def bus(canvas, string, net, y, reach=None):
    """Via1 on every column of net at y, joined on Metal2 and stretched to reach."""
    xs = [string.column_x(index) for index in string.columns_of(net)]
    for x in xs:
        b.via(canvas, "Via1", x, y)
    low, high = min(xs), max(xs)
    if reach is not None:
        low, high = min(low, reach), max(high, reach)
    b.wire(canvas, "Metal2", low, y, high, y)


def riser(canvas, x, y0, y1, bottom="Via1", top="Via1"):
    """Metal2 from y0 to y1 at x, with the named via at each end (None for none)."""
    b.wire(canvas, "Metal2", x, y0, x, y1)
    for y, name in ((y0, bottom), (y1, top)):
        if name:
            b.via(canvas, name, x, y)


def drop(canvas, x, y, track):
    """A bar's Via1 at y, a Metal2 jog to track and a Via2 there."""
    b.via(canvas, "Via1", x, y)
    b.jog(canvas, "Metal2", x, y, track)
    b.via(canvas, "Via2", x, track)


def track(canvas, y, x0, x1):
    b.wire(canvas, "Metal3", x0, y, x1, y)


def strap(canvas, string, first, last, y0, y1):
    """Metal1 across columns first to last between y0 and y1."""
    canvas.box("Metal1", string.column_x(first) - COLUMN_METAL / 2, y0, string.column_x(last) + COLUMN_METAL / 2, y1)


@dataclass(frozen=True)
class Loop:
    """String and net names of one replica loop of MCML_BIAS."""

    amp_in: str
    replica: str
    isw_bar: str
    out: str
    diode: str
    loads: tuple
    load_strings: str
    replica_load: str
    bias: str
    cap: str


LOOPS = (
    Loop("amp_in", "rep", "isw", "amp_out", "n3", ("p1", "p2"), "amp_load", "replica_load", "VBP", "vbp_cap"),
    Loop("stacked_amp_in", "rep2", "isw2", "stacked_out", "n7", ("p5", "p6"), "stacked_amp_load", "stacked_load", "VBP2", "vbp2_cap"),
)


def loop_parts(canvas, strings, ends, bars, loop, isw_gap, rise, ptap, ntap):
    """Bars, dummies and straps of one loop's input pair, output stage, amplifier loads, replica load and capacitor;
    returns the x of the replica load's bias stack."""
    amp = strings[loop.amp_in]
    amp.tied_dummy(canvas, 0, "bottom", NEAR_BAR, ends[loop.amp_in][0] + 0.01, both=True)
    amp.tied_dummy(canvas, len(amp.gates) - 1, "bottom", NEAR_BAR, ends[loop.amp_in][0] + 0.01, both=True)
    bars[loop.replica] = amp.gate_bar(canvas, loop.replica, "top", NEAR_BAR)
    bars[loop.isw_bar] = amp.gate_bar(canvas, "ISW", "top", isw_gap)

    # output stage: the diode bar joins both diode columns, so the diode needs no other strap
    out = strings[loop.out]
    bars[loop.diode] = out.gate_bar(canvas, loop.diode, "top", NEAR_BAR)
    diode = bars[loop.diode]
    for index in out.columns_of(loop.diode):
        out.column_metal(canvas, index, ends[loop.out][1] - 0.01, diode.y)
        x = out.column_x(index)
        canvas.box("Metal1", min(x, diode.first), diode.metal_bottom, max(x, diode.last), diode.metal_top)
    # the iref capacitor lies below, so the sources reach VSS through the ring above
    for index in out.columns_of("VSS"):
        riser(canvas, out.column_x(index), rise, ptap.centre("top"))

    # amplifier loads: the first diode's bar above, the second's below, each drain reaching its own bar
    loads = strings[loop.load_strings]
    upper, lower = loop.loads
    bars[upper] = loads.gate_bar(canvas, upper, "top", FAR_BAR)
    bars[lower] = loads.gate_bar(canvas, lower, "bottom", FAR_BAR)
    loads.column_metal(canvas, 1, ends[loop.load_strings][1] - 0.01, bars[upper].y)
    loads.column_metal(canvas, 3, bars[lower].y, ends[loop.load_strings][0] + 0.01)

    # replica load: the cell's load string with its second device off
    replica_load = strings[loop.replica_load]
    bar = bars[loop.replica_load] = replica_load.gate_bar(canvas, loop.bias, "bottom", NEAR_BAR)
    stack_x = replica_load.column_x(1) + 0.10
    canvas.box("Metal1", bar.last, bar.metal_bottom, stack_x + b.PAD / 2, bar.metal_top)
    replica_load.gate_pad(canvas, 1, "top", NEAR_BAR)
    strap(canvas, replica_load, 1, 2, ends[loop.replica_load][1] - 0.01, ntap.metal("top")[0] + 0.01)

    # capacitor, its supply columns up to the ntap ring
    bars[loop.cap] = strings[loop.cap].gate_bar(canvas, loop.bias, "bottom", NEAR_BAR)
    for index in strings[loop.cap].columns_of("VDD"):
        strings[loop.cap].column_metal(canvas, index, ends[loop.cap][1] - 0.01, ntap.metal("top")[0] + 0.01)
    return stack_x


def mcml_bias(canvas):
    unit, load, replica_on, tail = TAIL_UNIT, INV["load"], INV["pair"], INV["tail"]
    follower, cascode, iref_cap = BIAS["follower"], BIAS["cascode"], BIAS["iref_cap"]
    amp_in, amp_load = BIAS["amp_in"], BIAS["amp_load"]
    out_diode, out_mirror, vbp_cap = BIAS["out_diode"], BIAS["out_mirror"], BIAS["vbp_cap"]
    if out_diode.fingers != out_mirror.fingers:
        raise ValueError("the output stage's diode and mirror need as many fingers each")
    if STACKED["sink"].fingers != 1:
        raise ValueError("the stacked follower's sink is drawn as one finger")
    if abs(STACKED["sink"].finger - unit.finger) > 1e-9:
        raise ValueError(f"stacked sink finger {STACKED['sink'].finger} um is not the {unit.finger} um unit")
    if iref_cap.fingers % 2:
        raise ValueError(f"{iref_cap.fingers} IREF capacitor fingers do not split into two equal strings")
    stacked_tail_device, vbp_ncap, vbp2_ncap = STACKED["tail"], BIAS["vbp_ncap"], STACKED["vbp2_ncap"]
    resistor_width, resistor_length = INV_RESISTOR
    swing_width, swing_segment, swing_count = SWING_RESISTOR

    # strings, as columns and gates; the mirror string holds the reference unit and the replica's tail
    replica_tail, _ = unit_sequence(tail.fingers, "VSS", "rtail", "VBN")
    sequences = {
        "mirror": with_dummies((["ref"] + replica_tail, ["VBN"] * (tail.fingers + 1))),
        "sink": with_dummies((["VBN", "VSS", "atail"], ["VBN", "VBN"])),
        "cascode": with_dummies(unit_sequence(cascode.fingers, "ref", "IREF", "VDD")),
        "iref_cap": (["VSS"] * (iref_cap.fingers // 2 + 1), ["IREF"] * (iref_cap.fingers // 2)),
        "iref_cap_top": (["VSS"] * (iref_cap.fingers // 2 + 1), ["IREF"] * (iref_cap.fingers // 2)),
        "follower": with_dummies(unit_sequence(follower.fingers, "VBN", "VDD", "IREF")),
        "replica_on": with_dummies(unit_sequence(replica_on.fingers, "rtail", "rep", "VDD")),
        # the input pair in two-finger units, ISW outside, so that the rep bar spans rep gates alone
        "amp_in": with_dummies(pair_sequence(amp_in.fingers, "ISW", "rep", "p1", "p2", "atail")),
        "amp_out": quad_sequence(out_diode.fingers, "n3", "n3", "n3", "VBP", "VSS"),
        "amp_load": (["VDD", "p1", "VDD", "p2", "VDD", "n3", "VDD", "VBP", "VDD"], ["p1", "p1", "p2", "p2", "p1", "p1", "p2", "p2"]),
        "replica_load": (["rep", "VDD", "VDD"], ["VBP", "VDD"]),
        "vbp_cap": (["VDD"] * (vbp_cap.fingers + 1), ["VBP"] * vbp_cap.fingers),
        "vbp_ncap": (["VSS"] * (vbp_ncap.fingers + 1), ["VBP"] * vbp_ncap.fingers),
    }

    # the stacked loop: its mirror holds the stacked tail and the amplifier's tail unit, as the first mirror holds ref
    stacked_tail, _ = unit_sequence(stacked_tail_device.fingers, "stail", "VSS", "VBN")
    sequences.update({
        "stacked_mirror": with_dummies((stacked_tail + ["btail"], ["VBN"] * (stacked_tail_device.fingers + 1))),
        "stacked_sink": with_dummies((["sfol", "VSS"], ["VBN"])),
        "stacked_follower": with_dummies(unit_sequence(STACKED["follower"].fingers, "sfol", "VDD", "VDD")),
        "stacked_upper": with_dummies(unit_sequence(replica_on.fingers, "sup", "rep2", "VDD")),
        "stacked_lower": with_dummies(unit_sequence(replica_on.fingers, "stail", "sup", "sfol")),
        "vbp2_ncap": (["VSS"] * (vbp2_ncap.fingers + 1), ["VBP2"] * vbp2_ncap.fingers),
    })
    for name in ("stacked_out", "stacked_amp_in", "stacked_amp_load", "stacked_load", "vbp2_cap"):
        columns, gates = sequences[COPIES[name]]
        sequences[name] = ([SECOND_LOOP.get(net, net) for net in columns], [SECOND_LOOP.get(net, net) for net in gates])

    kinds = {name: "p" for name in ("amp_load", "replica_load", "vbp_cap", "stacked_amp_load", "stacked_load", "vbp2_cap")}
    lengths = {name: BIAS_LENGTH.get(name, LENGTH) for name in sequences}
    widths = {
        "mirror": unit.finger, "sink": unit.finger, "cascode": cascode.finger, "iref_cap": iref_cap.finger,
        "follower": follower.finger, "replica_on": replica_on.finger, "amp_in": amp_in.finger,
        "amp_out": max(out_diode.finger, out_mirror.finger), "amp_load": amp_load.finger, "replica_load": load.finger, "vbp_cap": vbp_cap.finger,
        "stacked_sink": STACKED["sink"].finger, "stacked_follower": STACKED["follower"].finger,
        "iref_cap_top": iref_cap.finger, "vbp_ncap": vbp_ncap.finger, "vbp2_ncap": vbp2_ncap.finger,
    }
    gate_widths = {"amp_out": (out_diode.finger, out_mirror.finger, out_mirror.finger, out_diode.finger)}
    for name, first in COPIES.items():
        lengths[name] = lengths[first]
        widths[name] = widths[first]
        if first in gate_widths:
            gate_widths[name] = gate_widths[first]
    # the stacked mirror's tail fingers are wider than the amplifier's tail unit beside them; each dummy takes its neighbour's width
    widths["stacked_mirror"] = max(stacked_tail_device.finger, unit.finger)
    gate_widths["stacked_mirror"] = (stacked_tail_device.finger,) * (stacked_tail_device.fingers + 1) + (unit.finger,) * 2

    def make(name, x, y):
        columns, gates = sequences[name]
        return MosString(kinds.get(name, "n"), b.snap(x), b.snap(y), widths[name], lengths[name], tuple(columns), tuple(gates), gate_widths.get(name, ()))

    def length_of(name):
        return make(name, 0.0, 0.0).right

    # x plan from the upper row: output stage, VBN riser, follower, VDD riser, replica, input pair
    out_x = EDGE + b.RING + 0.45
    vbn_x = b.snap(out_x + length_of("amp_out") + 0.5)
    follower_x = b.snap(vbn_x + 0.45)
    vdd_riser = b.snap(follower_x + length_of("follower") + 0.55)
    replica_x = b.snap(vdd_riser + 0.55)
    rep_riser = b.snap(replica_x + length_of("replica_on") + 0.55)

    # lower row: the cascode's bar reaches the VDD riser just left of the mirror, the sink follows the mirror
    mirror_x = b.snap(vdd_riser + 0.35)
    cascode_x = b.snap(mirror_x - 0.6 - length_of("cascode"))
    iref_cap_x = b.snap(cascode_x - 0.6 - length_of("iref_cap"))
    sink_x = b.snap(mirror_x + length_of("mirror") + 0.6)

    # the input pair starts past the mirror's rtail risers, whose bus runs under the replica
    probe_mirror = make("mirror", mirror_x, 0.0)
    rtail_columns = probe_mirror.columns_of("rtail")[:-1]
    rtail_reach = probe_mirror.column_x(rtail_columns[-1])
    probe_amp = make("amp_in", 0.0, 0.0)
    atail_first = probe_amp.columns_of("atail")[0]
    amp_x = b.snap(max(replica_x + length_of("replica_on") + 1.10, rtail_reach + 0.55 - probe_amp.column_x(atail_first)))
    probe_amp = make("amp_in", amp_x, 0.0)

    # PMOS row: p1 rises straight from the pair into its diode column
    probe_load = make("amp_load", 0.0, 0.0)
    load_x = b.snap(probe_amp.column_x(probe_amp.columns_of("p1")[0]) - probe_load.column_x(1))
    replica_load_x = b.snap(load_x - PMOS_GAP - length_of("replica_load"))
    vbp_cap_x = b.snap(replica_load_x - PMOS_GAP - length_of("vbp_cap"))

    # the first loop's resistors keep the place they had in a block of the first loop alone
    first_right = max(amp_x + length_of("amp_in"), load_x + length_of("amp_load"), sink_x + length_of("sink"))
    resistor_end = b.snap(b.whole(first_right + 0.45 + b.RING + EDGE, t.SITE_WIDTH) - 5.3)

    # stacked loop, upper row: output stage, VDD riser, upper ON device, sfol riser, lower ON device, input pair
    stacked_out_x = b.snap(amp_x + length_of("amp_in") + 0.6)
    stacked_vdd = b.snap(stacked_out_x + length_of("stacked_out") + 0.5)
    upper_x = b.snap(stacked_vdd + 0.55)
    sfol_riser = b.snap(upper_x + length_of("stacked_upper") + 0.55)
    lower_x = b.snap(sfol_riser + 0.55)
    stacked_amp_x = b.snap(lower_x + length_of("stacked_lower") + 1.10)

    # stacked loop, lower row: follower, its sink, then the mirror, from past the first sink or from under the middle of
    # the stacked output stage, whichever lies further right, so that the follower's VDD bar reaches the VDD riser short
    # of its sink and one stail riser reaches the lower ON device
    stacked_follower_x = b.snap(max(sink_x + length_of("sink"), stacked_out_x + length_of("stacked_out") / 2) + 0.6)
    stacked_sink_x = b.snap(stacked_follower_x + length_of("stacked_follower") + 0.6)
    stacked_mirror_x = b.snap(stacked_sink_x + length_of("stacked_sink") + 0.6)
    probe_mirror = make("stacked_mirror", stacked_mirror_x, 0.0)
    stail_riser = probe_mirror.column_x(probe_mirror.columns_of("stail")[1])
    probe_lower = make("stacked_lower", lower_x, 0.0)
    if not probe_lower.column_x(0) < stail_riser < probe_lower.column_x(len(probe_lower.gates)):
        raise ValueError("the stacked mirror's stail riser misses the lower ON device")
    if stacked_vdd + 0.5 > stacked_sink_x:
        raise ValueError("the stacked follower's VDD bar runs into its sink")

    # stacked loop, PMOS row: p5 rises straight from the second pair into its diode column, the stacked replica load
    # beside it; the VBP2 capacitor follows the first loop's loads, over the stacked output stage's VBP2 column
    probe_load = make("stacked_amp_load", 0.0, 0.0)
    probe_amp = make("stacked_amp_in", stacked_amp_x, 0.0)
    second_loads_x = b.snap(probe_amp.column_x(probe_amp.columns_of("p5")[0]) - probe_load.column_x(1))
    stacked_load_x = b.snap(second_loads_x - PMOS_GAP - length_of("stacked_load"))
    vbp2_cap_x = b.snap(load_x + length_of("amp_load") + PMOS_GAP)

    right = max(stacked_amp_x + length_of("stacked_amp_in"), second_loads_x + length_of("stacked_amp_load"), stacked_mirror_x + length_of("stacked_mirror"))
    width = b.whole(right + 0.45 + b.RING + EDGE, t.SITE_WIDTH)
    rows = (
        (("iref_cap", iref_cap_x), ("cascode", cascode_x), ("mirror", mirror_x), ("sink", sink_x),
         ("stacked_follower", stacked_follower_x), ("stacked_sink", stacked_sink_x), ("stacked_mirror", stacked_mirror_x)),
        (("amp_out", out_x), ("follower", follower_x), ("replica_on", replica_x), ("amp_in", amp_x),
         ("stacked_out", stacked_out_x), ("stacked_upper", upper_x), ("stacked_lower", lower_x), ("stacked_amp_in", stacked_amp_x)),
        (("vbp_cap", vbp_cap_x), ("replica_load", replica_load_x), ("amp_load", load_x),
         ("vbp2_cap", vbp2_cap_x), ("stacked_load", stacked_load_x), ("stacked_amp_load", second_loads_x)),
    )
    for row in rows:
        for (name, x), (after, next_x) in zip(row, row[1:]):
            if x + length_of(name) + 0.5 > next_x:
                raise ValueError(f"{name} runs into {after}")
    if iref_cap_x < EDGE + b.RING + 0.45 or vbp_cap_x < NWELL_EDGE + b.RING + 0.45:
        raise ValueError("the bias cell's left strings do not fit inside its rings")

    # top ring: the IREF capacitor's second half and the VBP2 NMOS capacitor in a ptap ring of their own above the
    # ntap ring, left of the resistors, in room the block has anyway
    top_cap_x = EDGE + b.RING + 0.45
    vbp2_ncap_x = b.snap(top_cap_x + length_of("iref_cap_top") + 0.6)
    top_ring_right = b.snap(vbp2_ncap_x + length_of("vbp2_ncap") + 0.45 + b.RING)
    resistor_head = Rppd(0.0, 0.0, resistor_width, resistor_length).head
    resistor_left = b.snap(resistor_end - max(resistor_length, swing_segment)) - resistor_head - RULES["Rppd.implant"]
    if top_ring_right + b.TAP_IMPLANT + RULES["EXTBlock.pSD.space"] > resistor_left:
        raise ValueError("the top ptap ring runs into the resistors")

    # right ring: the VBP NMOS capacitor in a ptap ring of its own at the block's right edge, right of the stacked
    # resistors; VBP and the ring's VSS link rise past the second loads' right end, the only Metal2 way across the
    # ntap ring there, and VBP turns left under the capacitor to its bar, short of the link
    right_ring_right = width - EDGE
    vbp_ncap_x = b.snap(right_ring_right - b.RING - 0.45 - length_of("vbp_ncap"))
    right_ring_left = b.snap(vbp_ncap_x - 0.45 - b.RING)
    x_rep2 = make("stacked_load", stacked_load_x, 0.0).column_x(0)
    rep2_head = Rppd(0.0, 0.0, resistor_width, resistor_length, horizontal=True).terminal(1)[0]
    stacked_resistor_right = b.snap(x_rep2 - rep2_head) + resistor_length + resistor_head + RULES["Rppd.implant"]
    if right_ring_left - b.TAP_IMPLANT - RULES["EXTBlock.pSD.space"] < stacked_resistor_right - 1e-9:
        raise ValueError("the right ptap ring runs into the stacked resistors")
    vbp_ncap_riser = b.snap(make("stacked_amp_load", second_loads_x, 0.0).right + 0.45)
    right_vss_link = b.snap(right_ring_right - b.RING - 0.45)
    vbp_ncap_gate = make("vbp_ncap", vbp_ncap_x, 0.0).gate_x(0)
    if max(vbp_ncap_gate, vbp_ncap_riser) + 0.6 > right_vss_link + 1e-9:
        raise ValueError(f"the right ring's VSS link at {right_vss_link} um meets the VBP wire")

    # y plan; the input pair's ISW bar passes over its rep bar
    lower_y = EDGE + b.RING + LONG_RING_GAP + PAD + 0.20
    lower_row = ("iref_cap", "cascode", "mirror", "sink", "stacked_follower", "stacked_sink", "stacked_mirror")
    upper_row = ("amp_out", "follower", "replica_on", "amp_in", "stacked_out", "stacked_upper", "stacked_lower", "stacked_amp_in")
    lower_bars_top = lower_y + max(widths[name] for name in lower_row) + NEAR_BAR + PAD
    upper_y = b.snap(lower_bars_top + 0.20 + PAD + NEAR_BAR)
    upper_top = upper_y + max(widths[name] for name in upper_row)
    isw_gap = NEAR_BAR + PAD + BAR_SPACE
    ptap_top = upper_top + isw_gap + PAD + RING_GAP + b.RING
    ntap_bottom = ptap_top + NP_GAP
    near_y = ntap_bottom + b.RING + RING_GAP + PAD + NEAR_BAR
    load_y = ntap_bottom + b.RING + RING_GAP + PAD + FAR_BAR
    cap_top = near_y + vbp_cap.finger + RULES["pmos.pSD.enclosure"] + RULES["tap.pSD.enclosure"]
    load_bar_top = load_y + amp_load.finger + FAR_BAR + PAD + RING_GAP
    ntap_top = b.snap(max(cap_top, load_bar_top) + b.RING)
    resistor_y = b.snap(ntap_top + b.NWELL_OVER_TAP + RESISTOR_NWELL + RULES["Rppd.salblock"])
    pitch = resistor_width + RESISTOR_GAP
    resistor_rows = REPLICA_RESISTOR[0] * REPLICA_RESISTOR[1] + swing_count
    resistor_top = resistor_y + (resistor_rows - 1) * pitch + resistor_width + RULES["Rppd.salblock"]
    top_ring_bottom = ntap_top + NP_GAP
    top_y = top_ring_bottom + b.RING + LONG_RING_GAP + PAD + NEAR_BAR
    top_ring_top = top_y + max(widths["iref_cap_top"], widths["vbp2_ncap"]) + RULES["nmos.pSD.space"] + b.TAP_IMPLANT + b.RING
    right_ring_top = top_y + widths["vbp_ncap"] + RULES["nmos.pSD.space"] + b.TAP_IMPLANT + b.RING
    height = b.whole(max(resistor_top, top_ring_top, right_ring_top) + EDGE, t.ROW_HEIGHT)

    ptap = b.tap_ring(canvas, "p", EDGE, EDGE, width - EDGE, ptap_top)
    ntap = b.tap_ring(canvas, "n", NWELL_EDGE, ntap_bottom, width - NWELL_EDGE, ntap_top)
    b.nwell_over(canvas, ntap)
    top_ring = b.tap_ring(canvas, "p", EDGE, top_ring_bottom, top_ring_right, top_ring_top)
    right_ring = b.tap_ring(canvas, "p", right_ring_left, top_ring_bottom, right_ring_right, right_ring_top)
    vss_metal = ptap.metal("bottom")[1]

    strings = {
        "iref_cap": make("iref_cap", iref_cap_x, lower_y),
        "cascode": make("cascode", cascode_x, lower_y),
        "mirror": make("mirror", mirror_x, lower_y),
        "sink": make("sink", sink_x, lower_y),
        "amp_out": make("amp_out", out_x, upper_y),
        "follower": make("follower", follower_x, upper_y),
        "replica_on": make("replica_on", replica_x, upper_y),
        "amp_in": make("amp_in", amp_x, upper_y),
        "amp_load": make("amp_load", load_x, load_y),
        "replica_load": make("replica_load", replica_load_x, near_y),
        "vbp_cap": make("vbp_cap", vbp_cap_x, near_y),
        "stacked_follower": make("stacked_follower", stacked_follower_x, lower_y),
        "stacked_sink": make("stacked_sink", stacked_sink_x, lower_y),
        "stacked_mirror": make("stacked_mirror", stacked_mirror_x, lower_y),
        "stacked_out": make("stacked_out", stacked_out_x, upper_y),
        "stacked_upper": make("stacked_upper", upper_x, upper_y),
        "stacked_lower": make("stacked_lower", lower_x, upper_y),
        "stacked_amp_in": make("stacked_amp_in", stacked_amp_x, upper_y),
        "stacked_amp_load": make("stacked_amp_load", second_loads_x, load_y),
        "stacked_load": make("stacked_load", stacked_load_x, near_y),
        "vbp2_cap": make("vbp2_cap", vbp2_cap_x, near_y),
        "iref_cap_top": make("iref_cap_top", top_cap_x, top_y),
        "vbp2_ncap": make("vbp2_ncap", vbp2_ncap_x, top_y),
        "vbp_ncap": make("vbp_ncap", vbp_ncap_x, top_y),
    }
    ends = {name: string.draw(canvas) for name, string in strings.items()}
    for name in kinds:
        pmos_implant(canvas, strings[name], RULES["pmos.pSD.enclosure"], RULES["pmos.pSD.enclosure"])

    # lower row: VSS columns down to the ring, dummies tied below, gate bars above
    for name in lower_row:
        string = strings[name]
        # each VSS column's metal is drawn over its whole length, since a column beside a narrower finger starts higher
        for index in string.columns_of("VSS"):
            string.column_metal(canvas, index, vss_metal - 0.01, ends[name][1])
        if name != "iref_cap":
            last = len(string.gates) - 1
            string.tied_dummy(canvas, 0, "bottom", 0.20, ends[name][0] + 0.01, both=True)
            string.tied_dummy(canvas, last, "bottom", 0.20, ends[name][0] + 0.01, both=True)
    bars = {
        "iref_cap": strings["iref_cap"].gate_bar(canvas, "IREF", "top", NEAR_BAR),
        "cascode": strings["cascode"].gate_bar(canvas, "VDD", "top", NEAR_BAR),
        "mirror": strings["mirror"].gate_bar(canvas, "VBN", "top", NEAR_BAR),
        "sink": strings["sink"].gate_bar(canvas, "VBN", "top", NEAR_BAR),
    }

    # sink diode: the bar reaches over the drain column
    sink = strings["sink"]
    canvas.box("Metal1", sink.column_x(1) - COLUMN_METAL / 2, bars["sink"].metal_bottom, bars["sink"].first, bars["sink"].metal_top)
    sink.column_metal(canvas, 1, ends["sink"][1] - 0.01, bars["sink"].y)

    # upper row: bars below, dummies tied above, but the input pair has both bars above
    for name in ("follower", "replica_on", "stacked_upper", "stacked_lower"):
        string = strings[name]
        last = len(string.gates) - 1
        string.tied_dummy(canvas, 0, "top", NEAR_BAR, ends[name][1] - 0.01, both=True)
        string.tied_dummy(canvas, last, "top", NEAR_BAR, ends[name][1] - 0.01, both=True)
    amp = strings["amp_in"]
    bars["follower"] = strings["follower"].gate_bar(canvas, "IREF", "bottom", NEAR_BAR)
    bars["replica_on"] = strings["replica_on"].gate_bar(canvas, "VDD", "bottom", NEAR_BAR)

    # amplifier, output stage, loads, replica load and capacitor of each loop
    rise = upper_y + out_mirror.finger / 2
    vbp_stack = loop_parts(canvas, strings, ends, bars, LOOPS[0], isw_gap, rise, ptap, ntap)
    out, loads, replica_load = strings["amp_out"], strings["amp_load"], strings["replica_load"]

    # top and right rings: bars below, VSS columns up to the ring
    for name, net, ring in (("iref_cap_top", "IREF", top_ring), ("vbp2_ncap", "VBP2", top_ring), ("vbp_ncap", "VBP", right_ring)):
        string = strings[name]
        bars[name] = string.gate_bar(canvas, net, "bottom", NEAR_BAR)
        for index in string.columns_of("VSS"):
            string.column_metal(canvas, index, ends[name][1] - 0.01, ring.metal("top")[0] + 0.01)

    # stacked loop, lower row: the follower's drains rise into its VDD bar
    stacked_follower = strings["stacked_follower"]
    bars["stacked_follower"] = stacked_follower.gate_bar(canvas, "VDD", "top", NEAR_BAR)
    for index in stacked_follower.columns_of("VDD"):
        stacked_follower.column_metal(canvas, index, ends["stacked_follower"][1] - 0.01, bars["stacked_follower"].y)
    bars["stacked_sink"] = strings["stacked_sink"].gate_bar(canvas, "VBN", "top", NEAR_BAR)
    bars["stacked_mirror"] = strings["stacked_mirror"].gate_bar(canvas, "VBN", "top", NEAR_BAR)

    # stacked loop, upper row: the ON devices' bars below, the input pair as the first
    bars["stacked_upper"] = strings["stacked_upper"].gate_bar(canvas, "VDD", "bottom", NEAR_BAR)
    bars["stacked_lower"] = strings["stacked_lower"].gate_bar(canvas, "sfol", "bottom", NEAR_BAR)
    second_amp = strings["stacked_amp_in"]
    second_out = strings["stacked_out"]
    second_loads = strings["stacked_amp_load"]
    stacked_load = strings["stacked_load"]
    vbp2_stack = loop_parts(canvas, strings, ends, bars, LOOPS[1], isw_gap, rise, ptap, ntap)

    # resistors, right-aligned: the replica's two by two first, then the swing segments
    # every rmid head is on the left, the replica's VDD and rep heads on the right
    series, parallel = REPLICA_RESISTOR
    resistors = []
    for index in range(series * parallel):
        resistors.append(Rppd(b.snap(resistor_end - resistor_length), resistor_y + index * pitch, resistor_width, resistor_length, horizontal=True))
    for index in range(swing_count):
        resistors.append(Rppd(b.snap(resistor_end - swing_segment), resistor_y + (series * parallel + index) * pitch, swing_width, swing_segment, horizontal=True))
    rppd_row(canvas, resistors)
    replica_vdd, replica_rep = resistors[:parallel], resistors[parallel:series * parallel]
    swing = resistors[series * parallel:]

    link(canvas, replica_vdd[0], replica_vdd[-1], 1)
    link(canvas, replica_rep[0], replica_rep[-1], 1)
    link(canvas, replica_vdd[0], replica_rep[-1], 0)
    link(canvas, swing[0], swing[1], 0)
    link(canvas, swing[1], swing[2], 1)
    x, y = replica_vdd[0].terminal(1)
    canvas.box("Metal1", x - 0.15, ntap.metal("top")[0] + 0.01, x + 0.15, y)

    # stacked replica resistors in the same rows, their rep2 heads over the stacked replica load's drain
    stacked_resistors = [
        Rppd(b.snap(x_rep2 - rep2_head), resistor_y + index * pitch, resistor_width, resistor_length, horizontal=True)
        for index in range(series * parallel)
    ]
    rppd_row(canvas, stacked_resistors)
    stacked_vdd_heads, stacked_rep = stacked_resistors[:parallel], stacked_resistors[parallel:]
    link(canvas, stacked_vdd_heads[0], stacked_vdd_heads[-1], 1)
    link(canvas, stacked_rep[0], stacked_rep[-1], 1)
    link(canvas, stacked_vdd_heads[0], stacked_rep[-1], 0)
    x, y = stacked_vdd_heads[0].terminal(1)
    if abs(x - x_rep2) > 1e-6:
        raise ValueError(f"the stacked replica's rep2 head at {x} um misses its load's drain at {x_rep2} um")
    canvas.box("Metal1", x - 0.15, ntap.metal("top")[0] + 0.01, x + 0.15, y)

    # metal2 and metal3 plan
    lower_via = lower_y + 0.5
    upper_low = upper_y + 0.5
    upper_mid = upper_y + 1.0
    upper_high = upper_y + follower.finger - 0.5
    load_low = load_y + 0.5
    load_high = load_y + amp_load.finger - 0.5
    # the VBN stripe holds the two routing tracks nearest the mirror's bar; IREF keeps M3.e's wide space below it
    vbn_bar = bars["mirror"].y
    vbn_y = b.nearest_track(vbn_bar - t.TRACK_Y / 2) + t.TRACK_Y / 2
    iref_y = vbn_y - 2.5 * t.TRACK_Y
    atail_y = b.snap(vbn_bar + b.PAD / 2 + 0.35)
    isw_y = b.nearest_track(bars["isw"].y)
    rep_y = b.snap(isw_y + 0.47)
    jog_y = b.snap(rep_y + 0.47)
    vbp_y = bars["replica_load"].y
    n3_y = b.snap(vbp_y + 0.47)
    vdd_y = ntap.centre("top")

    # ref between the cascode and the mirror
    cascode, mirror = strings["cascode"], strings["mirror"]
    for string in (cascode, mirror):
        for index in string.columns_of("ref"):
            b.via(canvas, "Via1", string.column_x(index), lower_via)
    b.wire(canvas, "Metal2", cascode.column_x(0), lower_via, mirror.column_x(1), lower_via)

    # IREF: cascode drain, follower and capacitor gates, pin at the left edge
    x = cascode.column_x(cascode.columns_of("IREF")[0])
    riser(canvas, x, ends["cascode"][1] - 0.3, iref_y, top="Via2")
    drop(canvas, strings["iref_cap"].gate_x(1), bars["iref_cap"].y, iref_y)
    drop(canvas, strings["follower"].gate_x(1), bars["follower"].y, iref_y)
    canvas.pin("IREF", 0, iref_y - PIN_HEIGHT / 2, x + b.WIRE_END, iref_y + PIN_HEIGHT / 2, metal="Metal3")

    # the top half's IREF comes down the left edge, left of every string, onto the pin
    iref_edge = top_ring.centre("left")
    top_bar = bars["iref_cap_top"]
    riser(canvas, iref_edge, iref_y, top_bar.y, bottom="Via2", top=None)
    b.wire(canvas, "Metal2", iref_edge, top_bar.y, top_bar.first, top_bar.y)
    b.via(canvas, "Via1", top_bar.first, top_bar.y)

    # the top ring reaches VSS through the output stage's first VSS riser, carried on up
    vss_link = out.column_x(out.columns_of("VSS")[0])
    if not top_bar.first + 0.6 < vss_link < top_ring_right - b.RING - 0.3:
        raise ValueError(f"the top ring's VSS link at {vss_link} um misses its bottom side or meets the IREF wire")
    riser(canvas, vss_link, ptap.centre("top"), top_ring.centre("bottom"))

    # VBN: mirror and sink bars, follower source, stripe across the block
    b.stack(canvas, mirror.gate_x(1), vbn_bar)
    b.stack(canvas, sink.gate_x(1), vbn_bar)
    follower_string = strings["follower"]
    bus(canvas, follower_string, "VBN", upper_low, reach=vbn_x)
    riser(canvas, vbn_x, vbn_y, upper_low, bottom="Via2", top=None)
    stripe(canvas, "VBN", vbn_y, width, 0.30)

    # VDD for the cascode and replica gates and the follower drain, up to the ntap ring
    canvas.box("Metal1", bars["cascode"].last, bars["cascode"].metal_bottom, vdd_riser + 0.15, bars["cascode"].metal_top)
    canvas.box("Metal1", vdd_riser - 0.15, bars["replica_on"].metal_bottom, bars["replica_on"].first, bars["replica_on"].metal_top)
    bus(canvas, follower_string, "VDD", upper_high, reach=vdd_riser)
    riser(canvas, vdd_riser, bars["cascode"].y, ntap.centre("bottom"))
    b.via(canvas, "Via1", vdd_riser, bars["replica_on"].y)

    # rtail from the mirror up to the replica's sources
    replica = strings["replica_on"]
    bus(canvas, replica, "rtail", upper_low, reach=rtail_reach)
    for index in rtail_columns:
        riser(canvas, mirror.column_x(index), lower_via, upper_low, top=None)

    # atail from the sink string across to the input pair, above the VBN stacks
    sink_atail = sink.column_x(sink.columns_of("atail")[0])
    amp_atail = amp.column_x(amp.columns_of("atail")[-1])
    riser(canvas, sink_atail, lower_via, atail_y, top=None)
    b.wire(canvas, "Metal2", amp_atail, atail_y, sink_atail, atail_y)
    riser(canvas, amp_atail, atail_y, upper_low, bottom=None, top=None)
    bus(canvas, amp, "atail", upper_low)

    # rep: replica drain, input gates, replica load, replica resistor
    bus(canvas, replica, "rep", upper_high, reach=rep_riser)
    riser(canvas, rep_riser, upper_high, rep_y, bottom=None, top="Via2")
    rep_gate = amp.gate_x(amp.gates_of("rep")[0])
    drop(canvas, rep_gate, bars["rep"].y, rep_y)
    x_rl = replica_load.column_x(0)
    riser(canvas, x_rl, ends["replica_load"][1] - 0.3, rep_y, top="Via2")
    x_rep, y = replica_rep[0].terminal(1)
    riser(canvas, x_rep, y, rep_y, top="Via2")
    track(canvas, rep_y, min(rep_riser, x_rl, rep_gate, x_rep), max(rep_riser, x_rl, rep_gate, x_rep))

    # ISW: input gates, swing resistor, pin on a routing track at the left edge
    isw_gate = amp.gate_x(amp.gates_of("ISW")[0])
    drop(canvas, isw_gate, bars["isw"].y, isw_y)
    x_isw, y = swing[-1].terminal(0)
    riser(canvas, x_isw, y, isw_y, top="Via2")
    isw_gate2 = second_amp.gate_x(second_amp.gates_of("ISW")[0])
    drop(canvas, isw_gate2, bars["isw2"].y, isw_y)
    canvas.pin("ISW", 0, isw_y - PIN_HEIGHT / 2, max(isw_gate, x_isw, isw_gate2) + b.WIRE_END, isw_y + PIN_HEIGHT / 2, metal="Metal3")

    # amplifier nodes up to the loads; p2 and n3 step sideways on Metal3, VBP through its stripe
    bus(canvas, amp, "p1", upper_mid)
    riser(canvas, amp.column_x(amp.columns_of("p1")[0]), upper_mid, load_low, bottom=None)
    bus(canvas, amp, "p2", upper_high)
    p2 = amp.column_x(amp.columns_of("p2")[0])
    riser(canvas, p2, upper_high, jog_y, bottom=None, top="Via2")
    riser(canvas, loads.column_x(3), jog_y, load_low, bottom="Via2")
    track(canvas, jog_y, loads.column_x(3), p2)
    n3 = out.column_x(0)
    riser(canvas, n3, upper_y + out_mirror.finger / 2, n3_y, top="Via2")
    riser(canvas, loads.column_x(5), n3_y, load_low, bottom="Via2")
    track(canvas, n3_y, n3, loads.column_x(5))
    riser(canvas, out.column_x(out.columns_of("VBP")[0]), upper_y + out_mirror.finger / 2, vbp_y, top="Via2")
    riser(canvas, loads.column_x(7), vbp_y, load_low, bottom="Via2")

    # VBP: replica load and capacitor bars, stripe across the block
    b.stack(canvas, vbp_stack, vbp_y)
    b.stack(canvas, bars["vbp_cap"].first, vbp_y)
    stripe(canvas, "VBP", vbp_y, width, PIN_HEIGHT / 2)

    # VBP up to the NMOS capacitor in the right ring, which reaches VSS through a link from the ptap ring
    vbp_ncap_bar = bars["vbp_ncap"]
    riser(canvas, vbp_ncap_riser, vbp_y, vbp_ncap_bar.y, bottom="Via2", top=None)
    b.wire(canvas, "Metal2", vbp_ncap_riser, vbp_ncap_bar.y, vbp_ncap_bar.first, vbp_ncap_bar.y)
    b.via(canvas, "Via1", vbp_ncap_bar.first, vbp_ncap_bar.y)
    riser(canvas, right_vss_link, ptap.centre("top"), right_ring.centre("bottom"))

    # amplifier loads' sources up to the ntap ring
    vdd_load = b.snap(load_x - 0.5)
    bus(canvas, loads, "VDD", load_high, reach=vdd_load)
    riser(canvas, vdd_load, load_high, ntap.centre("top"), bottom=None)

    # the swing resistor's VDD head sits above the replica's rep heads, so it drops to the VDD stripe on Metal3
    x_swing, y = swing[0].terminal(1)
    b.stack(canvas, x_swing, y)
    b.wire(canvas, "Metal3", x_swing, vdd_y, x_swing, y)

    # stacked loop: VBN drops from the mirror's and the sink's bars
    stacked_mirror, stacked_sink = strings["stacked_mirror"], strings["stacked_sink"]
    drop(canvas, stacked_mirror.gate_x(1), bars["stacked_mirror"].y, vbn_y)
    drop(canvas, stacked_sink.gate_x(1), bars["stacked_sink"].y, vbn_y)

    # VDD for the follower and the upper ON device's gate, up to the ntap ring
    canvas.box("Metal1", bars["stacked_follower"].last, bars["stacked_follower"].metal_bottom, stacked_vdd + 0.15, bars["stacked_follower"].metal_top)
    canvas.box("Metal1", stacked_vdd - 0.15, bars["stacked_upper"].metal_bottom, bars["stacked_upper"].first, bars["stacked_upper"].metal_top)
    riser(canvas, stacked_vdd, bars["stacked_follower"].y, ntap.centre("bottom"))
    b.via(canvas, "Via1", stacked_vdd, bars["stacked_upper"].y)

    # sfol: follower sources and sink drain, up into the lower ON device's bar
    bus(canvas, stacked_follower, "sfol", lower_via, reach=sfol_riser)
    bus(canvas, stacked_sink, "sfol", lower_via)
    canvas.box("Metal1", sfol_riser - 0.15, bars["stacked_lower"].metal_bottom, bars["stacked_lower"].first, bars["stacked_lower"].metal_top)
    riser(canvas, sfol_riser, lower_via, bars["stacked_lower"].y, bottom=None)

    # stail from the mirror up into the lower ON device's sources, sup between the two ON devices
    stacked_upper, stacked_lower = strings["stacked_upper"], strings["stacked_lower"]
    bus(canvas, stacked_mirror, "stail", lower_via)
    riser(canvas, stail_riser, lower_via, upper_low, bottom=None, top=None)
    bus(canvas, stacked_lower, "stail", upper_low)
    bus(canvas, stacked_upper, "sup", upper_mid, reach=stacked_lower.column_x(stacked_lower.columns_of("sup")[-1]))
    bus(canvas, stacked_lower, "sup", upper_mid)

    # btail from the mirror across to the second input pair, as atail
    mirror_btail = stacked_mirror.column_x(stacked_mirror.columns_of("btail")[0])
    amp_btail = second_amp.column_x(second_amp.columns_of("btail")[-1])
    riser(canvas, mirror_btail, lower_via, atail_y, top=None)
    b.wire(canvas, "Metal2", amp_btail, atail_y, mirror_btail, atail_y)
    riser(canvas, amp_btail, atail_y, upper_low, bottom=None, top=None)
    bus(canvas, second_amp, "btail", upper_low)

    # rep2: upper ON device's drains, input gates, stacked replica load and resistor on one riser
    bus(canvas, stacked_upper, "rep2", upper_high)
    rep2_riser = stacked_upper.column_x(stacked_upper.columns_of("rep2")[-1])
    riser(canvas, rep2_riser, upper_high, rep_y, bottom=None, top="Via2")
    rep2_gate = second_amp.gate_x(second_amp.gates_of("rep2")[0])
    drop(canvas, rep2_gate, bars["rep2"].y, rep_y)
    _, y = stacked_rep[0].terminal(1)
    riser(canvas, x_rep2, y, rep_y, top="Via2")
    b.via(canvas, "Via1", x_rep2, ends["stacked_load"][1] - 0.3)
    track(canvas, rep_y, min(rep2_riser, rep2_gate, x_rep2), max(rep2_riser, rep2_gate, x_rep2))

    # second amplifier's nodes up to its loads
    bus(canvas, second_amp, "p5", upper_mid)
    riser(canvas, second_amp.column_x(second_amp.columns_of("p5")[0]), upper_mid, load_low, bottom=None)
    bus(canvas, second_amp, "p6", upper_high)
    p6 = second_amp.column_x(second_amp.columns_of("p6")[0])
    riser(canvas, p6, upper_high, jog_y, bottom=None, top="Via2")
    riser(canvas, second_loads.column_x(3), jog_y, load_low, bottom="Via2")
    track(canvas, jog_y, second_loads.column_x(3), p6)
    n7 = second_out.column_x(0)
    riser(canvas, n7, upper_y + out_mirror.finger / 2, n3_y, top="Via2")
    riser(canvas, second_loads.column_x(5), n3_y, load_low, bottom="Via2")
    track(canvas, n3_y, n7, second_loads.column_x(5))

    # VBP2: the output drain rises through the capacitor's bar to a stripe across the block at the loads' lower via row
    vbp2_y = load_low
    x = second_out.column_x(second_out.columns_of("VBP2")[0])
    if not bars["vbp2_cap"].first <= x <= bars["vbp2_cap"].last:
        raise ValueError("the VBP2 riser misses the capacitor's bar")
    riser(canvas, x, upper_y + out_mirror.finger / 2, vbp2_y, top="Via2")
    b.via(canvas, "Via1", x, bars["vbp2_cap"].y)
    riser(canvas, vbp2_stack, bars["stacked_load"].y, vbp2_y, top="Via2")
    b.stack(canvas, second_loads.column_x(7), vbp2_y)
    stripe(canvas, "VBP2", vbp2_y, width, PIN_HEIGHT / 2)

    # VBP2 up to the NMOS capacitor in the top ring
    vbp2_ncap_riser = strings["vbp2_ncap"].gate_x(0)
    riser(canvas, vbp2_ncap_riser, vbp2_y, bars["vbp2_ncap"].y, bottom="Via2")

    # second amplifier loads' sources up to the ntap ring
    second_vdd_load = b.snap(second_loads_x - 0.5)
    bus(canvas, second_loads, "VDD", load_high, reach=second_vdd_load)
    riser(canvas, second_vdd_load, load_high, ntap.centre("top"), bottom=None)

    # supply stripes
    supply_stacks(canvas, ptap, "bottom", 2.0, width - 2.0)
    stripe(canvas, "VSS", ptap.centre("bottom"), width, 0.25)
    risers = [x_isw, x_rep, vdd_load, x_rep2, second_vdd_load, vss_link, vbp2_ncap_riser, vbp_ncap_riser, right_vss_link]
    supply_stacks(canvas, ntap, "top", 2.0, width - 2.0, keep_out=risers)
    stripe(canvas, "VDD", vdd_y, width, 0.25)

    b.outline(canvas, width, height)
    return width, height


GENERATORS = {
    "MCML_INV": mcml_inv,
    "MCML_BIAS": mcml_bias,
}


def draw(name, layout=None):
    if name not in MCML_CELLS:
        raise KeyError(f"{name} is not an MCML cell")
    canvas = Canvas(name, layout)
    GENERATORS[name](canvas)
    return canvas


# the two-level cells reuse this module's helpers and add themselves to GENERATORS on import
from goguard.cells import mcml_stacked  # noqa: E402,F401
