import itertools
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

from goguard.characterise import logic
from goguard.characterise.decks import LEAD, TAIL, Deck, model_lines, node
from goguard.characterise.decks import OPTIONS as ROW_OPTIONS

from . import grid

SETTLE_BASE = 32e-9
SETTLE_PER_FARAD = 50e3
# the longest time step, whatever the input ramp: ngspice's breakpoints at each pwl corner and its truncation error
# already hold the edges; against steps no longer than the ramp and 20 ps, MCML_INV's delays moved by at most 0.22%
# and its slews by 0.45%, in a quarter of the time
STEP_LIMIT = 100e-12
# operating points go straight to gmin stepping, because the plain Newton start meets a singular matrix at the
# rppd loads, which the runner would take for a failed run; with MCML_BIAS's second replica loop the default gmin
# factor of 10 meets one too, in a PMOS mirror of the replica amplifier, and a factor of 4 steps past it. On the
# merged extracted netlists the stacked replica's follower node still went singular while gmin stepped down, since its
# follower and sink may both be off there, so every node takes 1 TOhm to ground; the operating points agreed to seven
# digits with and without it
OPTIONS = f"{ROW_OPTIONS} noopiter gminfactor=4 rshunt=1e12"


class DeckError(ValueError):
    pass


@dataclass(frozen=True)
class Edge:
    """One output edge in one window of a timing run, at one load."""

    output: str
    output_edge: str
    input_edge: str
    window: int
    start: float
    end: float
    load: float
    index: int

    def measure(self, quantity):
        return f"{quantity}_{node(self.output)}_{self.window}_{self.index}"


def pairs(cell):
    """[(true input, complement)] of a differential cell; every input must belong to exactly one pair."""
    found = [(pin, other) for pin, other in cell.complements.items() if pin in cell.inputs]
    paired = [name for pair in found for name in pair]
    if strays := [pin for pin in cell.inputs if paired.count(pin) != 1]:
        raise DeckError(f"{cell.name}: inputs {', '.join(strays)} are not in exactly one complementary pair")
    return found


def arcs(cell):
    """Arcs from the true input of each pair; the complement switches with it and has no arc of its own."""
    return logic.arcs(SimpleNamespace(name=cell.name, functions=cell.functions, inputs=[pin for pin, _ in pairs(cell)]))


def state(cell, true_levels):
    """The input vector, in port order, that sets each true input as given and its complement opposite."""
    given = dict(true_levels)
    levels = given | {other: 1 - given[pin] for pin, other in pairs(cell)}
    return tuple((pin, levels[pin]) for pin in cell.inputs)


def states(cell):
    """Every legal input vector, each pair at opposite levels, as (pin, level) pairs in port order."""
    true_inputs = [pin for pin, _ in pairs(cell)]
    return [state(cell, zip(true_inputs, bits)) for bits in itertools.product((0, 1), repeat=len(true_inputs))]


def supplies(cell):
    power = [pin.name for pin in cell.pins if pin.use == "POWER"]
    ground = [pin.name for pin in cell.pins if pin.use == "GROUND"]
    if len(power) != 1 or len(ground) != 1:
        raise DeckError(f"{cell.name}: expected one power and one ground pin, found {power} and {ground}")
    return power[0], ground[0]


def header(title, cell, corner, netlists, fixture):
    """Models, the cell, its supplies and then the fixture's lines, as signoff places them."""
    power, ground = supplies(cell)
    lines = [f"* {title}", *model_lines(corner), ".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f'.include "{Path(path).resolve()}"' for path in netlists]
    lines += [f"xdut {' '.join(map(node, cell.ports))} {cell.name}",
              f"v{node(power)} {node(power)} 0 {corner.vdd:g}", f"v{node(ground)} {node(ground)} 0 0"]
    return lines + list(fixture)


def level(vdd, bit):
    low, high = grid.input_levels(vdd)
    return high if bit else low


def static_deck(cell, corner, netlists, fixture):
    """The operating point in every legal input state, for the static power and the output levels."""
    power, _ = supplies(cell)
    lines = header(f"{cell.name} static power, {corner.name}", cell, corner, netlists, fixture)
    lines += [f"v{node(pin)} {node(pin)} 0 {level(corner.vdd, 0):g}" for pin in cell.inputs]
    lines += [f".option {OPTIONS}", ".control"]
    names, found = [], states(cell)
    for k, vector in enumerate(found):
        lines += [f"alter v{node(pin)} dc = {level(corner.vdd, bit):g}" for pin, bit in vector]
        lines += ["op", f"let supply_{k} = i(v{node(power)})", f"print supply_{k}"]
        names.append(f"supply_{k}")
        for output in cell.outputs:
            lines += [f"let level_{node(output)}_{k} = v({node(output)})", f"print level_{node(output)}_{k}"]
            names.append(f"level_{node(output)}_{k}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    plan = {"kind": "static", "states": tuple(found), "vdd": corner.vdd}
    return Deck(corner.name, cell.name, "static", "\n".join(lines), tuple(names), Path(netlists[0]), plan)


def hold_time(slew, load):
    # long on purpose: each switching edge kicks VBN and VBP by about 0.3 mV, and the bias loops take some 20 ns to pull
    # the outputs back within 0.1% of the swing, which each window is checked for; the two-level cells' extracted
    # netlists, whose followers load VBN, still missed that by 0.1 mV after 24 ns
    return SETTLE_BASE + 2 * grid.ramp(slew) + SETTLE_PER_FARAD * load


def waveform(slew, hold, vdd):
    """(pwl points of a true input that rises and then falls, the two windows)."""
    low, high = grid.input_levels(vdd)
    ramp = grid.ramp(slew)
    rise = LEAD
    fall = rise + ramp + hold
    end = fall + ramp + hold
    points = [(0, low), (rise, low), (rise + ramp, high), (fall, high), (fall + ramp, low), (end, low)]
    return points, ((rise, fall), (fall, end))


def complement(points, vdd):
    low, high = grid.input_levels(vdd)
    return [(time, low + high - volts) for time, volts in points]


def pwl(points):
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


def transient(ramp, end):
    return f"tran {min(ramp, STEP_LIMIT) / 20:.4g} {end:.6g} 0 {STEP_LIMIT:.4g}"


def edge_lines(edge, pin, vdd):
    """Measures of one output edge; its thresholds come from the output's own values at the window's ends."""
    output = node(edge.output)
    start, end = edge.measure("start"), edge.measure("end")
    middle, first, second = edge.measure("middle"), edge.measure("first"), edge.measure("second")
    low, high = grid.input_levels(vdd)
    threshold = low + grid.DELAY_SHARE * (high - low)
    after = f"td={edge.start:.6g}"
    return [
        f"meas tran {start} find v({output}) at={edge.start:.6g}",
        f"meas tran {end} find v({output}) at={edge.end:.6g}",
        f"let {middle} = {start} + {grid.DELAY_SHARE:g} * ({end} - {start})",
        f"let {first} = {start} + {grid.SLEW_LOWER:g} * ({end} - {start})",
        f"let {second} = {start} + {grid.SLEW_UPPER:g} * ({end} - {start})",
        f"meas tran {edge.measure('delay')} trig v({pin}) val={threshold:.6g} {edge.input_edge}=1 {after}"
        f" targ v({output}) val=$&{middle} {edge.output_edge}=1 {after}",
        f"meas tran {edge.measure('lastdelay')} trig v({pin}) val={threshold:.6g} {edge.input_edge}=1 {after}"
        f" targ v({output}) val=$&{middle} {edge.output_edge}=last",
        f"meas tran {edge.measure('slew')} trig v({output}) val=$&{first} {edge.output_edge}=1 {after}"
        f" targ v({output}) val=$&{second} {edge.output_edge}=1 {after}",
    ]


def window_names(cell, window, index):
    inputs = [f"{quantity}_{node(pin)}_{window}_{index}" for pin in cell.inputs for quantity in ("charge", "leak")]
    return [f"supply_{window}_{index}", f"standing_{window}_{index}", *inputs]


def timing_deck(cell, corner, netlists, fixture, pin, side, slew_index):
    """One input slew of one complementary pair in one side state, every output loaded alike, over every load."""
    power, _ = supplies(cell)
    complements = dict(pairs(cell))
    slew = grid.SLEWS_NS[slew_index] * 1e-9
    vdd = corner.vdd
    low, high = grid.input_levels(vdd)
    when = f" when {logic.when(side)}" if side else ""
    title = f"{cell.name} {pin} and {complements[pin]}{when}, slew {slew * 1e9:g} ns, {corner.name}"
    lines = header(title, cell, corner, netlists, fixture)

    # side pairs, the switching pair and the loads
    for other, bit in side:
        lines += [f"v{node(other)} {node(other)} 0 {level(vdd, bit):g}", f"v{node(complements[other])} {node(complements[other])} 0 {level(vdd, 1 - bit):g}"]
    lines += [f"v{node(pin)} {node(pin)} 0 pwl(0 {low:g} 1 {low:g})", f"v{node(complements[pin])} {node(complements[pin])} 0 pwl(0 {high:g} 1 {high:g})"]
    lines += [f"cload_{node(name)} {node(name)} 0 1f" for name in cell.outputs]
    lines += [f".option {OPTIONS}", ".control"]

    # one run per load, each with a rising and a falling true input
    senses = {arc.output: arc.sense for arc in arcs(cell) if arc.pin == pin and side in arc.sides}
    edges, names = [], []
    for k, load in enumerate(grid.LOADS_PF):
        farads = load * 1e-12
        points, windows = waveform(slew, hold_time(slew, farads), vdd)
        ramp = grid.ramp(slew)
        lines += [f"alter @v{node(pin)}[pwl] = [ {pwl(points)} ]",
                  f"alter @v{node(complements[pin])}[pwl] = [ {pwl(complement(points, vdd))} ]"]
        lines += [f"alter cload_{node(name)} = {farads:.6g}" for name in cell.outputs]
        lines.append(transient(ramp, points[-1][0] + TAIL))
        for window, ((start, end), input_edge) in enumerate(zip(windows, ("rise", "fall"))):
            for output, sense in senses.items():
                follows = input_edge if sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[input_edge]
                edge = Edge(output, follows, input_edge, window, start, end, farads, k)
                lines += edge_lines(edge, node(pin), vdd)
                names += [edge.measure(quantity) for quantity in ("start", "end", "delay", "lastdelay", "slew")]
                edges.append(edge)
            span = f"from={start:.6g} to={end:.6g}"
            lines += [f"meas tran supply_{window}_{k} integ i(v{node(power)}) {span}",
                      f"meas tran standing_{window}_{k} find i(v{node(power)}) at={end:.6g}"]
            for name in cell.inputs:
                lines += [f"meas tran charge_{node(name)}_{window}_{k} integ i(v{node(name)}) {span}",
                          f"meas tran leak_{node(name)}_{window}_{k} find i(v{node(name)}) at={end:.6g}"]
            names += window_names(cell, window, k)
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    plan = {"kind": "timing", "pin": pin, "side": side, "slew_index": slew_index, "edges": tuple(edges), "vdd": vdd,
            "inputs": tuple(cell.inputs)}
    name = pin + (f"_{logic.when(side).replace('!', 'n').replace('&', '_')}" if side else "") + f"_s{slew_index}"
    return Deck(corner.name, cell.name, name, "\n".join(lines), tuple(names), Path(netlists[0]), plan)


def cell_decks(cell, corner, netlists, fixture):
    decks = [static_deck(cell, corner, netlists, fixture)]
    sides = {}
    for arc in arcs(cell):
        sides.setdefault(arc.pin, dict.fromkeys(arc.sides)).update(dict.fromkeys(arc.sides))
    for pin, found in sides.items():
        for side in found:
            decks += [timing_deck(cell, corner, netlists, fixture, pin, side, k) for k in range(len(grid.SLEWS_NS))]
    return decks
