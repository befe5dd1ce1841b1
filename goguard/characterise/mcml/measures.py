from goguard.characterise import measures as row_measures
from goguard.characterise.measures import MeasureError

from . import grid

# a window that ended 0.4% of the swing short of the operating point moved falling slews by 1%, through the 20%
# threshold on the slow tail, so windows must end within 0.1%
SETTLED_SHARE = 0.001
REPEATED_SHARE = 0.001


def empty_table():
    return [[None] * len(grid.LOADS_PF) for _ in grid.SLEWS_NS]


def output_levels(vdd):
    """(highest 0, lowest 1) of an output."""
    return vdd - grid.OUTPUT_LOW_BELOW_VDD, vdd - grid.OUTPUT_HIGH_BELOW_VDD


def static(deck, values, functions, source):
    """({state: static power in watts}, {state: {output: volts}}), once every output sits at its function's level."""
    plan = deck.plan
    vdd = plan["vdd"]
    highest_low, lowest_high = output_levels(vdd)
    power, levels = {}, {}
    for k, state in enumerate(plan["states"]):
        inputs = dict(state)
        levels[state] = {}
        for output, function in functions.items():
            volts = values[f"level_{output.lower()}_{k}"]
            wanted = function(inputs)
            if (wanted and volts < lowest_high) or (not wanted and volts > highest_low):
                shown = " ".join(f"{pin}={bit}" for pin, bit in state)
                limit = f"at least {lowest_high:.3f} V" if wanted else f"at most {highest_low:.3f} V"
                raise MeasureError(f"{source}: {output} is at {volts:.3f} V with {shown}, and its function gives {wanted} ({limit})")
            levels[state][output] = volts
        power[state] = -vdd * values[f"supply_{k}"]
        if power[state] <= 0:
            raise MeasureError(f"{source}: the static power in state {k} is {power[state]:.3g} W; a current-mode cell draws its tail current")
    return power, levels


def edge_figures(values, edge, source):
    """(delay, slew, start volts, end volts) of one output edge at one load."""
    where = f"the {edge.output_edge} edge of {edge.output} at load {edge.load * 1e15:g} fF"
    delay, last = values[edge.measure("delay")], values[edge.measure("lastdelay")]
    if abs(last - delay) > REPEATED_SHARE * abs(delay) + 1e-15:
        raise MeasureError(f"{source}: {where} crosses its threshold more than once")
    start, end = values[edge.measure("start")], values[edge.measure("end")]
    if (end > start) != (edge.output_edge == "rise"):
        raise MeasureError(f"{source}: {where} goes from {start:.4f} V to {end:.4f} V")
    slew = values[edge.measure("slew")]
    if slew <= 0:
        raise MeasureError(f"{source}: the slew of {where} is {slew:.3g} s")
    return delay, slew, start, end


def window_figures(values, deck, window, index):
    """(supply charge less the standing current's, {input: charge less its standing current}) of one window."""
    edge = next(edge for edge in deck.plan["edges"] if edge.window == window and edge.index == index)
    span = edge.end - edge.start
    supply = values[f"supply_{window}_{index}"] - values[f"standing_{window}_{index}"] * span
    charges = {pin: values[f"charge_{pin.lower()}_{window}_{index}"] - values[f"leak_{pin.lower()}_{window}_{index}"] * span
               for pin in deck.plan["inputs"]}
    return supply, charges


def timing(deck, values, source):
    """({edge: its figures}, {(window, load index): window figures}) of one timing deck."""
    edges = {edge: edge_figures(values, edge, source) for edge in deck.plan["edges"]}
    windows = {(edge.window, edge.index): window_figures(values, deck, edge.window, edge.index) for edge in deck.plan["edges"]}
    return edges, windows


def window_energy(edges, windows, edge, vdd):
    """What the supply gives in the edge's window beyond its standing current, less C * VDD**2 for each output that
    rises there: the Liberty convention, which leaves the load's own charge to the timing tool's switching energy."""
    supply, _ = windows[edge.window, edge.index]
    rising = [other for other in edges if other.window == edge.window and other.index == edge.index and other.output_edge == "rise"]
    return -vdd * supply - sum(other.load for other in rising) * vdd ** 2


def settled(edge, start, end, levels, before, after, source):
    """Each end of an edge must lie within SETTLED_SHARE of the swing from the output's operating point in that state."""
    swing = abs(levels[after][edge.output] - levels[before][edge.output])
    for name, volts, state in (("start", start, before), ("end", end, after)):
        wanted = levels[state][edge.output]
        if abs(volts - wanted) > SETTLED_SHARE * swing:
            raise MeasureError(f"{source}: {edge.output} is at {volts:.4f} V at the {name} of the {edge.output_edge} window "
                               f"at load {edge.load * 1e15:g} fF, not within {SETTLED_SHARE:.1%} of its {swing:.3f} V swing "
                               f"from its operating point of {wanted:.4f} V")


def complete(table, what):
    return row_measures.complete(table, what, grid.SLEWS_NS, grid.LOADS_PF)


