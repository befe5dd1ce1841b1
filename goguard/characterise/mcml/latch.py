import re
from dataclasses import dataclass, field
from pathlib import Path

from goguard.characterise.cells import CellResult
from goguard.characterise.logic import Arc
from goguard.characterise.decks import LEAD, TAIL, Deck, node
from goguard.characterise.measures import MeasureError, Timing

from . import decks as deckmaker
from . import grid, measures

# D moves this long after the closing edge's ramp has ended, far past any hold time of the table
CLOSE_GAP = 1e-9
STATIC_SETTLE = 2 * deckmaker.SETTLE_BASE


@dataclass
class LatchResult(CellResult):
    """A latch's figures, with its constraints: {(timing type, edge): rows of seconds by related, then constrained slew}."""

    constraints: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Roles:
    enable: str
    data: str
    output: str
    output_bar: str


@dataclass(frozen=True)
class Window:
    """One step of a latch timing run at one load: from the first move of its pins to the next step."""

    number: int
    index: int
    start: float
    end: float
    pin: str
    input_edge: str
    before: tuple
    after: tuple


def roles(cell):
    """The latch's pins by their part, once the catalogue entry holds together."""
    complements = dict(deckmaker.pairs(cell))
    enable, data = (cell.latch.get(key) for key in ("enable", "data_in"))
    if enable not in complements or data not in complements or enable == data:
        raise deckmaker.DeckError(f"{cell.name}: the latch needs an enable and a data_in, each the true pin of a complementary pair")
    if strays := sorted(set(complements) - {enable, data}):
        raise deckmaker.DeckError(f"{cell.name}: inputs {', '.join(strays)} are neither the latch's enable nor its data_in")
    outputs = [(pin, other) for pin, other in cell.complements.items() if pin in cell.outputs and other in cell.outputs]
    if len(outputs) != 1 or len(cell.outputs) != 2:
        raise deckmaker.DeckError(f"{cell.name}: a latch needs one complementary pair of outputs")
    output, output_bar = outputs[0]
    state, state_bar = (cell.functions.get(pin, "") for pin in (output, output_bar))
    names = {pin.name for pin in cell.pins}
    if not all(re.fullmatch(r"[A-Za-z_]\w*", word) and word not in names for word in (state, state_bar)) or state == state_bar:
        raise deckmaker.DeckError(f"{cell.name}: the functions of {output} and {output_bar} must each name one latch state, "
                                  f"not a pin (found {state!r} and {state_bar!r})")
    return Roles(enable, data, output, output_bar)


def state(cell, enable, data, stored):
    """The input vector in port order and, under the true output's name, the level that the latch holds."""
    found = roles(cell)
    vector = deckmaker.state(cell, ((found.enable, enable), (found.data, data)))
    return vector + ((found.output, data if enable else stored),)


def states(cell):
    """Both transparent states, then the four held ones."""
    return [state(cell, 1, data, data) for data in (0, 1)] + [state(cell, 0, data, stored) for data in (0, 1) for stored in (0, 1)]


def outputs_of(cell, found):
    stored = dict(found)[roles(cell).output]
    return {roles(cell).output: stored, roles(cell).output_bar: 1 - stored}


def functions(cell):
    found = roles(cell)
    return {found.output: lambda levels: levels[found.output], found.output_bar: lambda levels: 1 - levels[found.output]}


def arcs(cell):
    found = roles(cell)
    transparent = ((found.enable, 1),)
    return [Arc(found.data, found.output, "positive_unate", (transparent,), "combinational"),
            Arc(found.data, found.output_bar, "negative_unate", (transparent,), "combinational"),
            Arc(found.enable, found.output, "", (((found.data, 0),), ((found.data, 1),)), "rising_edge"),
            Arc(found.enable, found.output_bar, "", (((found.data, 0),), ((found.data, 1),)), "rising_edge")]


def sources(cell, vdd, levels):
    complements = dict(deckmaker.pairs(cell))
    lines = []
    for pin, bit in levels.items():
        lines += [f"v{node(pin)} {node(pin)} 0 pwl(0 {deckmaker.level(vdd, bit):g} 1 {deckmaker.level(vdd, bit):g})",
                  f"v{node(complements[pin])} {node(complements[pin])} 0 pwl(0 {deckmaker.level(vdd, 1 - bit):g} 1 "
                  f"{deckmaker.level(vdd, 1 - bit):g})"]
    return lines


def driven(cell, vdd, pin, points):
    """Alter lines for a true pin and its complement, from (time, level) points."""
    complement = dict(deckmaker.pairs(cell))[pin]
    volts = [(time, deckmaker.level(vdd, bit)) for time, bit in points]
    return [f"alter @v{node(pin)}[pwl] = [ {deckmaker.pwl(volts)} ]",
            f"alter @v{node(complement)}[pwl] = [ {deckmaker.pwl(deckmaker.complement(volts, vdd))} ]"]


# static power and levels

def static_deck(cell, corner, netlists, fixture):
    """The operating point of each transparent state, and each held state at the end of a run that closes the latch
    and then sets D: an operating point of a held state comes out at the level that D leans to, whatever is held."""
    found = roles(cell)
    power, _ = deckmaker.supplies(cell)
    vdd = corner.vdd
    lines = deckmaker.header(f"{cell.name} static power, {corner.name}", cell, corner, netlists, fixture)
    lines += sources(cell, vdd, {found.data: 0, found.enable: 1})
    lines += [f".option {deckmaker.OPTIONS}", ".control"]
    ramp = grid.ramp(grid.SLEWS_NS[0] * 1e-9)
    names = []
    for k, vector in enumerate(states(cell)):
        levels = dict(vector)
        stored = levels[found.output]
        if levels[found.enable]:
            lines += [line for pin in (found.data, found.enable) for line in driven(cell, vdd, pin, [(0, levels[pin]), (1, levels[pin])])]
            lines += ["op", f"let supply_{k} = i(v{node(power)})", f"print supply_{k}"]
            lines += [line for output in cell.outputs for line in (f"let level_{node(output)}_{k} = v({node(output)})",
                                                                    f"print level_{node(output)}_{k}")]
        else:
            moved = LEAD + ramp + CLOSE_GAP
            end = moved + ramp + STATIC_SETTLE
            lines += driven(cell, vdd, found.enable, [(0, 1), (LEAD, 1), (LEAD + ramp, 0), (end, 0)])
            lines += driven(cell, vdd, found.data, [(0, stored), (moved, stored), (moved + ramp, levels[found.data]), (end, levels[found.data])])
            lines += [deckmaker.transient(ramp, end + TAIL), f"meas tran supply_{k} find i(v{node(power)}) at={end:.6g}"]
            for output in cell.outputs:
                lines += [f"meas tran level_{node(output)}_{k} find v({node(output)}) at={end:.6g}",
                          f"meas tran early_{node(output)}_{k} find v({node(output)}) at={end - deckmaker.SETTLE_BASE:.6g}"]
                names.append(f"early_{node(output)}_{k}")
        names += [f"supply_{k}", *(f"level_{node(output)}_{k}" for output in cell.outputs)]
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    plan = {"kind": "static", "states": tuple(states(cell)), "vdd": vdd}
    return Deck(corner.name, cell.name, "static", "\n".join(lines), tuple(names), Path(netlists[0]), plan)


def static(cell, deck, values, source):
    """As the logic cells' static figures, once each held state has stopped moving by the end of its run."""
    for k, vector in enumerate(deck.plan["states"]):
        for output in cell.outputs:
            early = values.get(f"early_{node(output)}_{k}")
            if early is not None and abs(values[f"level_{node(output)}_{k}"] - early) > measures.SETTLED_SHARE * grid.INPUT_SWING_V:
                shown = " ".join(f"{pin}={bit}" for pin, bit in vector)
                raise MeasureError(f"{source}: {output} still moves by {abs(values[f'level_{node(output)}_{k}'] - early) * 1e3:.3f} mV "
                                   f"over the last {deckmaker.SETTLE_BASE * 1e9:g} ns of the run that holds {shown}")
    return measures.static(deck, values, functions(cell), source)


# timing

def transparent_steps(cell, ramp):
    """D rises and falls while the latch is open."""
    found = roles(cell)
    return ((found.data, 1, 0.0),), ((found.data, 0, 0.0),)


def opening_steps(cell, ramp):
    """The latch closes and D turns over, then it opens onto the new level; once with D rising, once falling."""
    found = roles(cell)
    lag = ramp + CLOSE_GAP
    return (((found.enable, 0, 0.0), (found.data, 1, lag)), ((found.enable, 1, 0.0),),
            ((found.enable, 0, 0.0), (found.data, 0, lag)), ((found.enable, 1, 0.0),))


def walk(cell, start, steps, ramp, hold):
    """(windows as (start, end, pin, level, before, after), pwl points of each true pin) of one load, from a transparent start."""
    found = roles(cell)
    levels = dict(start)
    stored = levels[found.data]
    points = {pin: [(0, bit)] for pin, bit in levels.items()}
    windows, at = [], LEAD
    for moves in steps:
        before = state(cell, levels[found.enable], levels[found.data], stored)
        for pin, bit, lag in sorted(moves, key=lambda move: move[2]):
            points[pin] += [(at + lag, levels[pin]), (at + lag + ramp, bit)]
            levels[pin] = bit
            stored = levels[found.data] if levels[found.enable] else stored
        end = at + max(lag for _, _, lag in moves) + ramp + hold
        after = state(cell, levels[found.enable], levels[found.data], stored)
        windows.append((at, end, moves[0][0], moves[0][1], before, after))
        at = end
    for pin in points:
        points[pin].append((at, levels[pin]))
    return windows, points


def timing_deck(cell, corner, netlists, fixture, name, steps, slew_index):
    """Steps from the transparent state with D low, every output loaded alike, over every load."""
    found = roles(cell)
    complements = dict(deckmaker.pairs(cell))
    power, _ = deckmaker.supplies(cell)
    slew = grid.SLEWS_NS[slew_index] * 1e-9
    ramp = grid.ramp(slew)
    vdd = corner.vdd
    start = {found.data: 0, found.enable: 1}
    lines = deckmaker.header(f"{cell.name} {name}, slew {slew * 1e9:g} ns, {corner.name}", cell, corner, netlists, fixture)
    lines += sources(cell, vdd, start)
    lines += [f"cload_{node(output)} {node(output)} 0 1f" for output in cell.outputs]
    lines += [f".option {deckmaker.OPTIONS}", ".control"]
    windows, edges, names = [], [], []
    for k, load in enumerate(grid.LOADS_PF):
        farads = load * 1e-12
        walked, points = walk(cell, start, steps(cell, ramp), ramp, deckmaker.hold_time(slew, farads))
        lines += [line for pin, found_points in points.items() for line in driven(cell, vdd, pin, found_points)]
        lines += [f"alter cload_{node(output)} = {farads:.6g}" for output in cell.outputs]
        lines.append(deckmaker.transient(ramp, walked[-1][1] + TAIL))
        for number, (begin, end, pin, bit, before, after) in enumerate(walked):
            window = Window(number, k, begin, end, pin, "rise" if bit else "fall", before, after)
            windows.append(window)
            was, now = outputs_of(cell, before), outputs_of(cell, after)
            for output in cell.outputs:
                if was[output] != now[output]:
                    edge = deckmaker.Edge(output, "rise" if now[output] else "fall", window.input_edge, number, begin, end, farads, k)
                    lines += deckmaker.edge_lines(edge, node(pin), vdd)
                    names += [edge.measure(quantity) for quantity in ("start", "end", "delay", "lastdelay", "slew")]
                    edges.append(edge)
            span = f"from={begin:.6g} to={end:.6g}"
            lines += [f"meas tran supply_{number}_{k} integ i(v{node(power)}) {span}",
                      f"meas tran standing_{number}_{k} find i(v{node(power)}) at={end:.6g}"]
            names += [f"supply_{number}_{k}", f"standing_{number}_{k}"]
            for moving in (pin, complements[pin]):
                lines += [f"meas tran charge_{node(moving)}_{number}_{k} integ i(v{node(moving)}) {span}",
                          f"meas tran leak_{node(moving)}_{number}_{k} find i(v{node(moving)}) at={end:.6g}"]
                names += [f"charge_{node(moving)}_{number}_{k}", f"leak_{node(moving)}_{number}_{k}"]
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    plan = {"kind": "timing", "windows": tuple(windows), "edges": tuple(edges), "slew_index": slew_index, "vdd": vdd,
            "pairs": tuple(deckmaker.pairs(cell))}
    return Deck(corner.name, cell.name, f"{name}_s{slew_index}", "\n".join(lines), tuple(names), Path(netlists[0]), plan)


def cell_decks(cell, corner, netlists, fixture):
    """The static deck, then for each slew the transparent and the opening runs."""
    found = roles(cell)
    decks = [static_deck(cell, corner, netlists, fixture)]
    for k in range(len(grid.SLEWS_NS)):
        decks += [timing_deck(cell, corner, netlists, fixture, found.data, transparent_steps, k),
                  timing_deck(cell, corner, netlists, fixture, found.enable, opening_steps, k)]
    return decks


def timing(deck, values, source):
    """({edge: its figures}, {(window, load index): (supply charge less the standing current's, {pin: charge})})."""
    edges = {edge: measures.edge_figures(values, edge, source) for edge in deck.plan["edges"]}
    complements = dict(deck.plan["pairs"])
    windows = {}
    for window in deck.plan["windows"]:
        number, k = window.number, window.index
        span = window.end - window.start
        supply = values[f"supply_{number}_{k}"] - values[f"standing_{number}_{k}"] * span
        charges = {pin: values[f"charge_{node(pin)}_{number}_{k}"] - values[f"leak_{node(pin)}_{number}_{k}"] * span
                   for pin in (window.pin, complements[window.pin])}
        windows[number, k] = supply, charges
    return edges, windows


def gather_timing(cell, corner, decks, found, levels, root):
    """({(pin, output): Timing}, {(pin, edge): [charges]}) from the timing decks, each window checked against the levels."""
    tables, charges = {}, {}
    for deck, (edges, windows) in zip(decks, found):
        row = deck.plan["slew_index"]
        by_number = {(window.number, window.index): window for window in deck.plan["windows"]}
        complements = dict(deck.plan["pairs"])
        for edge, (delay, slew, start, end) in edges.items():
            window = by_number[edge.window, edge.index]
            measures.settled(edge, start, end, levels, window.before, window.after, deck.log(root))
            energy = measures.window_energy(edges, windows, edge, corner.vdd)
            timed = tables.setdefault((window.pin, edge.output), Timing())
            for table, figure in ((timed.delay, delay), (timed.slew, slew), (timed.energy, energy)):
                table.setdefault(edge.output_edge, measures.empty_table())[row][edge.index] = figure
        for window in deck.plan["windows"]:
            if window.index == 0:
                for pin in (window.pin, complements[window.pin]):
                    rising = dict(window.after)[pin] == 1
                    charges.setdefault((pin, "rise" if rising else "fall"), []).append(abs(windows[window.number, 0][1][pin]))
    return tables, charges


def checked_arcs(cell, corner, tables):
    found = []
    for arc in arcs(cell):
        timed = tables.get((arc.pin, arc.output))
        if timed is None:
            raise MeasureError(f"{cell.name}, {corner.name}: {arc.name} was not measured")
        for kind in ("delay", "slew", "energy"):
            if set(getattr(timed, kind)) != {"rise", "fall"}:
                raise MeasureError(f"{cell.name}, {corner.name}: {arc.name} lacks a rise or a fall {kind} table")
            for edge in ("rise", "fall"):
                measures.complete(getattr(timed, kind)[edge], f"{cell.name} {arc.name} {kind} {edge}, {corner.name}")
        found.append((arc, timed))
    return found
