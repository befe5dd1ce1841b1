import math
import re
from dataclasses import dataclass, field

from . import grid

VALUE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)", re.I)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\w+)|\.?meas(?:ure)?\s+\w+\s+(\w+).*failed!)", re.I)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?", re.I)
SETTLED_SHARE = 0.01
LEVEL_SHARE = 0.1
REPEATED_SHARE = 0.001


class MeasureError(ValueError):
    pass


def read(text, names, source):
    """{name: value} for each expected measure. A missing, failed, repeated or unreadable one is an error that names it."""
    failed = {(match[1] or match[2]).lower() for match in map(FAILED.match, text.split("\n")) if match}
    seen = {}
    for line in text.split("\n"):
        if (match := VALUE.match(line)) and match[1].lower() in names:
            seen.setdefault(match[1].lower(), []).append(match[2])
    values = {}
    for name in names:
        if name in failed:
            raise MeasureError(f"{source}: measure {name} failed")
        if name not in seen:
            raise MeasureError(f"{source}: measure {name} is missing")
        if len(seen[name]) > 1:
            raise MeasureError(f"{source}: measure {name} is printed {len(seen[name])} times")
        word = seen[name][0]
        if not NUMBER.fullmatch(word) or not math.isfinite(float(word)):
            raise MeasureError(f"{source}: measure {name} is unreadable ({word!r})")
        values[name] = float(word)
    return values


@dataclass
class Timing:
    """Tables of one arc, [slew][load], in seconds and joules."""

    delay: dict = field(default_factory=dict)
    slew: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)


def empty_table():
    return [[None] * len(grid.LOADS_PF) for _ in grid.SLEWS_NS]


def edge_figures(values, edge, vdd, source):
    """(delay, slew, internal energy, input charge) of one output edge at one load."""
    delay, last = values[edge.measure("delay")], values[edge.measure("lastdelay")]
    if abs(last - delay) > REPEATED_SHARE * abs(delay) + 1e-15:
        raise MeasureError(f"{source}: the output crosses its threshold more than once on the {edge.output_edge} edge at load {edge.load * 1e15:g} fF")
    settled = values[edge.measure("settled")]
    rail = vdd if edge.output_edge == "rise" else 0.0
    if abs(settled - rail) > SETTLED_SHARE * vdd:
        raise MeasureError(f"{source}: the output is at {settled:.4g} V, not within {SETTLED_SHARE:.0%} of {rail:g} V, "
                           f"at the end of the {edge.output_edge} window at load {edge.load * 1e15:g} fF")
    slew = values[edge.measure("slew")] / grid.SLEW_DERATE
    if slew <= 0:
        raise MeasureError(f"{source}: the {edge.output_edge} slew at load {edge.load * 1e15:g} fF is {slew:.3g} s")
    span = edge.end - edge.start
    drawn = -vdd * (values[edge.measure("supply")] - values[edge.measure("standing")] * span)
    # the supply charges the load only on a rising output
    energy = drawn - (edge.load * vdd ** 2 if edge.output_edge == "rise" else 0.0)
    charge = values[edge.measure("charge")] - values[edge.measure("leak")] * span
    return delay, slew, energy, charge


def edges(deck, values, source):
    """[(edge, its figures)] of one timing deck."""
    return [(edge, edge_figures(values, edge, deck.plan["vdd"], source)) for edge in deck.plan["edges"]]


def timing(decks, found):
    """{(arc, side): Timing} and {(pin, input edge): [charges]} from the edges of the timing decks of one cell and corner."""
    tables, charges = {}, {}
    for deck, figures in zip(decks, found):
        if deck.plan["kind"] != "timing":
            continue
        plan = deck.plan
        timed = tables.setdefault((plan["arc"], plan["side"]), Timing())
        for edge, (delay, slew, energy, charge) in figures:
            for table, figure in ((timed.delay, delay), (timed.slew, slew), (timed.energy, energy)):
                table.setdefault(edge.output_edge, empty_table())[plan["slew_index"]][edge.index] = figure
            if edge.index == 0:
                charges.setdefault((plan["arc"].pin, edge.input_edge), []).append(abs(charge))
    return tables, charges


def slowest(candidates):
    """Of several side states' Timing, per entry: the longest delay, and the slew and energy of that same state."""
    candidates = list(candidates)
    if not candidates:
        raise MeasureError("no side state to choose from")
    merged = Timing()
    for edge, first in candidates[0].delay.items():
        for table in (merged.delay, merged.slew, merged.energy):
            table[edge] = [[None] * len(row) for row in first]
        for i, j in ((i, j) for i, row in enumerate(first) for j in range(len(row))):
            worst = max(candidates, key=lambda found: found.delay[edge][i][j])
            merged.delay[edge][i][j] = worst.delay[edge][i][j]
            merged.slew[edge][i][j] = worst.slew[edge][i][j]
            merged.energy[edge][i][j] = worst.energy[edge][i][j]
    return merged


def complete(table, what, slews=grid.SLEWS_NS, loads=grid.LOADS_PF):
    missing = [(i, j) for i, row in enumerate(table) for j, value in enumerate(row) if value is None]
    if missing:
        raise MeasureError(f"{what}: {len(missing)} entries were not measured, first at slew {slews[missing[0][0]]} ns, "
                           f"load {loads[missing[0][1]]} pF")
    return table


def static(deck, values, functions, source):
    """{state: leakage in watts}, once every output sits at the level its function gives."""
    plan = deck.plan
    vdd, leakage = plan["vdd"], {}
    for k, state in enumerate(plan["states"]):
        levels = dict(state)
        for output, function in functions.items():
            wanted = function(levels)
            volts = values[f"level_{output.lower()}_{k}"]
            if abs(volts - vdd * wanted) > LEVEL_SHARE * vdd:
                shown = " ".join(f"{pin}={level}" for pin, level in state) or "no inputs"
                raise MeasureError(f"{source}: {output} is at {volts:.3f} V with {shown}, and its function gives {wanted}")
        leakage[state] = -vdd * values[f"supply_{k}"]
    return leakage
