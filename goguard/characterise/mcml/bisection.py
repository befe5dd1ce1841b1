from dataclasses import dataclass
from pathlib import Path

from goguard.cells.catalogue import MCML_CELLS
from goguard.characterise import measures as row_measures
from goguard.characterise.decks import LEAD, TAIL, Deck, node
from goguard.characterise.measures import MeasureError

from . import decks as deckmaker
from . import grid, latch, measures
from .decks import DeckError

STEPS = 10
# the cell is disturbed once a switching output's delay grows by this share, or a standing output strays by this
# share of the swing beyond what the first event alone moves it
DISTURBED_SHARE = 0.1
# the high end of a setup or hold search must leave the output settled before the second edge: at 0.5 ns MCML_DLAT's
# falling Q, still mid-swing on its four-segment loads, was pushed back over its midpoint by the closing clock
SEARCH_MARGIN = 1.0e-9
PULSE_SEARCH = 1e-9
RESOLVE = 2e-9
# a heavier load on Q and Q_N slows them by about 6 kOhm (the swing over the tail current) times the load, so each
# search reaches further and each run resolves longer by these times the load
SEARCH_PER_FARAD = 10e3
PULSE_PER_FARAD = 15e3
RESOLVE_PER_FARAD = 40e3
PULSE_LEAD = 2e-9
CLOSE_SETTLE = 1e-9
# a printed gap carries six digits, so the recomputed midpoint may differ from it by this share of the search
ROUNDING_SHARE = 1e-5
KINDS = {"setup": "setup_falling", "hold": "hold_falling", "pulse": "min_pulse_width"}


@dataclass(frozen=True)
class Reference:
    """A run with the first event alone, from the same start as the races that it serves."""

    prefix: str
    index: int
    load: int
    figure: str
    levels: tuple
    first: float
    end: float


@dataclass(frozen=True)
class Race:
    """One table entry at one load: a search between low and high for the least gap from the first event to the second
    at which the cell stores the right level undisturbed."""

    kind: str
    edge: str
    related: int
    constrained: int
    load: int
    figure: str
    levels: tuple
    reference: str
    low: float
    high: float
    first: float
    end: float

    @property
    def prefix(self):
        return f"{self.kind}_{self.edge}_{self.related}_{self.constrained}_{self.load}"


def ramp(index):
    return grid.ramp(grid.CONSTRAINT_SLEWS_NS[index] * 1e-9)


def farads(load):
    return grid.CONSTRAINT_LOADS_PF[load] * 1e-12


def resolve(load):
    return RESOLVE + RESOLVE_PER_FARAD * farads(load)


def events(cell, kind, edge):
    """(start levels of the true inputs, the first event, the second event, what the latch holds at the end) of a race,
    each event as (pin, level); a pulse starts open and is held, with D turned over, before its first event."""
    found = latch.roles(cell)
    new = 1 if edge == "rise" else 0
    if kind == "setup":
        return {found.data: 1 - new, found.enable: 1}, (found.data, new), (found.enable, 0), new
    if kind == "hold":
        return {found.data: 1 - new, found.enable: 1}, (found.enable, 0), (found.data, new), 1 - new
    return {found.data: 1 - new, found.enable: 1}, (found.enable, 1), (found.enable, 0), new


def slews(kind, related, constrained):
    """Slew indices of the first and the second event."""
    return {"setup": (constrained, related), "hold": (related, constrained), "pulse": (related, related)}[kind]


def spread(first_ramp, second_ramp, capacitance):
    """Half the width of a setup or hold search with a capacitance in farads on each output."""
    return (first_ramp + second_ramp) / 2 + SEARCH_MARGIN + SEARCH_PER_FARAD * capacitance


def bounds(kind, first_ramp, second_ramp, load):
    """(low, high) of the search."""
    if kind == "pulse":
        # a pulse is never shorter than its own ramp, which it needs to reach the full swing
        return first_ramp + 1e-12, first_ramp + PULSE_SEARCH + PULSE_PER_FARAD * farads(load)
    half = spread(first_ramp, second_ramp, farads(load))
    return -half, half


def start_time(kind, first_ramp, second_ramp, low):
    """The midpoint of the first event, late enough for the second to start after LEAD at the least gap."""
    if kind == "pulse":
        return data_turn() + ramp(0) / 2 + PULSE_LEAD + first_ramp / 2
    return LEAD + max(first_ramp / 2, second_ramp / 2 - low)


def closing(kind):
    """Moves of the enable ahead of a pulse's first event: the latch closes on the level taken at the operating point."""
    return [(LEAD + ramp(0) / 2, 0, ramp(0))] if kind == "pulse" else []


def data_turn():
    """The midpoint of D's turn ahead of a pulse, once the closed latch has settled."""
    return LEAD + ramp(0) + CLOSE_SETTLE + ramp(0) / 2


def output_levels(cell, stored):
    found = latch.roles(cell)
    return ((found.output, stored), (found.output_bar, 1 - stored))


def races(cell, kind, edge, load):
    found = []
    _, _, _, stored = events(cell, kind, edge)
    figure = "excursion" if kind == "hold" else "delay"
    for related in range(len(grid.CONSTRAINT_SLEWS_NS)):
        for constrained in range(len(grid.CONSTRAINT_SLEWS_NS)) if kind != "pulse" else (related,):
            first, second = (ramp(index) for index in slews(kind, related, constrained))
            low, high = bounds(kind, first, second, load)
            begin = start_time(kind, first, second, low)
            end = begin + max(high, 0) + max(first, second) / 2 + resolve(load)
            reference = f"{kind}_{edge}_reference_{slews(kind, related, constrained)[0]}_{load}"
            found.append(Race(kind, edge, related, constrained, load, figure, output_levels(cell, stored), reference, low, high,
                              begin, end))
    return found


def references(cell, kind, edge, load):
    # the first event alone ends where the race does: D through the open latch, the closing edge on a steady D, or the
    # latch opening for good
    _, _, _, stored = events(cell, kind, edge)
    found = {}
    for race in races(cell, kind, edge, load):
        index = slews(kind, race.related, race.constrained)[0]
        begin = start_time(kind, ramp(index), 0.0, 0.0)
        found.setdefault(race.reference, Reference(race.reference, index, load, race.figure, output_levels(cell, stored), begin,
                                                   begin + ramp(index) / 2 + resolve(load)))
    return list(found.values())


def points(start, moves):
    """(time, level) points of a pin that starts at start and moves as given: (midpoint time, level, ramp)."""
    found, level = [(0, start)], start
    for middle, bit, width in moves:
        found += [(middle - width / 2, level), (middle + width / 2, bit)]
        level = bit
    return found


def alter(cell, vdd, pin, found, tail=()):
    """Alter lines for a pin and its complement; tail holds (vector name, level) points whose times ngspice fills in."""
    complement = dict(deckmaker.pairs(cell))[pin]
    lines = []
    for name, flip in ((pin, False), (complement, True)):
        words = [f"{time:.6g} {deckmaker.level(vdd, 1 - bit if flip else bit):g}" for time, bit in found]
        words += [f"$&{vector} {deckmaker.level(vdd, 1 - bit if flip else bit):g}" for vector, bit in tail]
        lines.append(f"alter @v{node(name)}[pwl] = [ {' '.join(words)} ]")
    return lines


def figure_lines(cell, vdd, figure, levels, begin, end, name):
    """Measures of the end levels, whether they are right, and then the figure of each output, printed as name(quantity, output)."""
    highest_low, lowest_high = measures.output_levels(vdd)
    low, high = grid.input_levels(vdd)
    middle = low + grid.DELAY_SHARE * (high - low)
    lines = [f"meas tran level_{node(output)} find v({node(output)}) at={end:.6g}" for output, _ in levels]
    right = " and ".join(f"(level_{node(output)} {'ge' if bit else 'le'} {lowest_high if bit else highest_low:.6g})" for output, bit in levels)
    lines += [f"let right = {right}"]
    for output, _ in levels:
        lines += [f"let {name('level', output)} = level_{node(output)}", f"print {name('level', output)}"]
    if figure == "excursion":
        for output, bit in levels:
            out = node(output)
            lines += [f"meas tran start_{out} find v({out}) at=0", f"meas tran peak_{out} {'min' if bit else 'max'} v({out}) from=0 to={end:.6g}",
                      f"let excursion_{out} = {'start_' + out + ' - peak_' + out if bit else 'peak_' + out + ' - start_' + out}",
                      f"let {name('excursion', output)} = excursion_{out}", f"print {name('excursion', output)}"]
        return lines
    lines += ["if right"]
    for output, bit in levels:
        out = node(output)
        lines += [f"meas tran cross_{out} when v({out})={middle:.6g} {'rise' if bit else 'fall'}=last",
                  f"let delay_{out} = cross_{out} - {begin:.6g}", f"let {name('delay', output)} = delay_{out}", f"print {name('delay', output)}"]
    return lines + ["end"]


def allowed(figure, variable):
    """The ngspice expression of the most that a figure may be, from the reference's variable."""
    if figure == "delay":
        return f"{1 + DISTURBED_SHARE:g} * ${variable}"
    return f"${variable} + {DISTURBED_SHARE * grid.INPUT_SWING_V:g}"


def limit(figure, reference):
    return (1 + DISTURBED_SHARE) * reference if figure == "delay" else reference + DISTURBED_SHARE * grid.INPUT_SWING_V


def reference_lines(cell, vdd, kind, edge, reference):
    start, first, second, _ = events(cell, kind, edge)
    width = ramp(reference.index)
    lines = [f"* {reference.prefix}", *settled_data(cell, vdd, kind, start)]
    lines += alter(cell, vdd, first[0], points(start[first[0]], closing(kind) + [(reference.first, first[1], width)]))
    if second[0] != first[0]:
        lines += alter(cell, vdd, second[0], points(start[second[0]], []) + [(reference.end, start[second[0]])])
    lines.append(deckmaker.transient(width, reference.end + TAIL))
    lines += figure_lines(cell, vdd, reference.figure, reference.levels, reference.first, reference.end,
                          lambda quantity, output: f"{reference.prefix}_{quantity}_{node(output)}")
    for output, _ in reference.levels:
        variable, figure = f"{reference.prefix}_{node(output)}", f"{reference.figure}_{node(output)}"
        if reference.figure == "delay":
            # a reference that ends wrong has no delay; 0 lets the deck run on, and the reader stops the cell
            lines += [f"set {variable} = 0", "if right", f"set {variable} = \"$&{figure}\"", "end"]
        else:
            lines.append(f"set {variable} = \"$&{figure}\"")
    return lines + ["destroy all"]


def settled_data(cell, vdd, kind, start):
    """A pulse closes the latch and then turns D over ahead of it; the other races start from the operating point."""
    if kind != "pulse":
        return []
    found = latch.roles(cell)
    return alter(cell, vdd, found.data, points(start[found.data], [(data_turn(), 1 - start[found.data], ramp(0))]))


def race_lines(cell, vdd, kind, edge, race):
    start, first, second, _ = events(cell, kind, edge)
    first_ramp, second_ramp = (ramp(index) for index in slews(kind, race.related, race.constrained))
    lines = [f"* {race.prefix}", f"set low = \"{race.low:.6g}\"", f"set high = \"{race.high:.6g}\"", "let count = 0"]
    if race.figure == "excursion":
        lines += [f"let late_{node(output)} = 0" for output, _ in race.levels]
    lines += settled_data(cell, vdd, kind, start)
    ahead = closing(kind) + [(race.first, first[1], first_ramp)]
    if second[0] != first[0]:
        lines += alter(cell, vdd, first[0], points(start[first[0]], ahead))
        ahead = []

    # step 0 runs at the low end and step 1 at the high end, then each step halves the search
    lines += [f"repeat {STEPS + 2}", "if count eq 0", "let gap = $low", "else", "if count eq 1", "let gap = $high", "else",
              "let gap = ($low + $high) / 2", "end", "end",
              f"let begin = {race.first - second_ramp / 2:.6g} + gap", f"let finish = {race.first + second_ramp / 2:.6g} + gap"]
    held = ahead[-1][1] if ahead else start[second[0]]
    lines += alter(cell, vdd, second[0], points(start[second[0]], ahead), (("begin", held), ("finish", second[1])))
    lines.append(deckmaker.transient(min(first_ramp, second_ramp), race.end + TAIL))
    lines += ["set step = \"$&count\"", f"let {race.prefix}_gap_{{$step}} = gap", f"print {race.prefix}_gap_{{$step}}"]
    lines += figure_lines(cell, vdd, race.figure, race.levels, race.first, race.end,
                          lambda quantity, output: f"{race.prefix}_{quantity}_{node(output)}_{{$step}}")
    if race.figure == "delay":
        checks = " and ".join(f"(delay_{node(output)} le {allowed('delay', f'{race.reference}_{node(output)}')})"
                              for output, _ in race.levels)
        lines += ["let works = 0", "if right", f"let works = {checks}", "end"]
    else:
        # a D edge kicks the held outputs through the D pair's gate capacitance however late it comes, so a hold step is
        # held to the larger of the closing edge's own excursion and that of the step at the high end of the search
        for output, _ in race.levels:
            out = node(output)
            lines += ["if count eq 1", f"let late_{out} = excursion_{out}", "end",
                      f"let bound_{out} = ${race.reference}_{out}", f"if late_{out} gt bound_{out}", f"let bound_{out} = late_{out}", "end"]
        checks = " and ".join(f"(excursion_{node(output)} le bound_{node(output)} + {DISTURBED_SHARE * grid.INPUT_SWING_V:g})"
                              for output, _ in race.levels)
        lines.append(f"let works = right and {checks}")
    return lines + [f"let {race.prefix}_works_{{$step}} = works", f"print {race.prefix}_works_{{$step}}",
                    "if count gt 1", "if works", "set high = \"$&gap\"", "else", "set low = \"$&gap\"", "end", "end",
                    "let count = count + 1", "destroy all", "end"]


def race_names(race):
    names = []
    for step in range(STEPS + 2):
        names += [f"{race.prefix}_gap_{step}", f"{race.prefix}_works_{step}"]
        names += [f"{race.prefix}_level_{node(output)}_{step}" for output, _ in race.levels]
        names += [f"{race.prefix}_excursion_{node(output)}_{step}" for output, _ in race.levels if race.figure == "excursion"]
    return names


def load_lines(cell, fixture, load):
    """The load on each output: a capacitor, or at a gate point the gate, its inputs on the outputs, biased and fed as
    the fixture's bias cell feeds it, and its own outputs on the specify point's load."""
    if load not in grid.CONSTRAINT_GATES:
        return [f"cload_{node(output)} {node(output)} 0 {farads(load):.6g}" for output in cell.outputs]
    gate = MCML_CELLS[grid.CONSTRAINT_GATES[load]]
    bias = [cell_name for cell_name, other in MCML_CELLS.items() if other.role == "bias"]
    calls = [line.split() for line in fixture if line.split()[0][0] in "xX" and line.split()[-1] in bias]
    if len(calls) != 1:
        raise DeckError(f"{cell.name}: the fixture holds {len(calls)} bias cells, expected one to bias the load {gate.name}")
    nets = dict(zip(MCML_CELLS[calls[0][-1]].ports, calls[0][1:-1]))
    output = next(pin for pin, other in cell.complements.items() if pin in cell.outputs)
    found = {gate.inputs[0]: node(output), gate.inputs[1]: node(cell.complements[output])}
    found |= {pin: f"load_{node(pin)}" for pin in gate.outputs}
    fed = [*gate.bias, *deckmaker.supplies(gate)]
    if missing := [pin for pin in fed if pin not in nets]:
        raise DeckError(f"{cell.name}: the fixture's bias cell has no {', '.join(missing)} for the load {gate.name}")
    found |= {pin: nets[pin] for pin in fed}
    lines = [f"xload {' '.join(found[pin] for pin in gate.ports)} {gate.name}"]
    return lines + [f"cload_{node(pin)} load_{node(pin)} 0 {grid.SPECIFY_LOAD_PF * 1e-12:.6g}" for pin in gate.outputs]


def constraint_deck(cell, corner, netlists, fixture, kind, edge, load):
    """Every table entry of one constraint and one edge at one load on each output, each found by bisection in a loop
    of alter and tran."""
    vdd = corner.vdd
    start, _, _, _ = events(cell, kind, edge)
    found = latch.roles(cell)
    what = {"setup": f"setup of {found.data}", "hold": f"hold of {found.data}", "pulse": f"{found.enable} pulse"}[kind]
    shown = f"one {grid.CONSTRAINT_GATES[load]}" if load in grid.CONSTRAINT_GATES else f"{grid.CONSTRAINT_LOADS_PF[load] * 1e3:g} fF"
    title = f"{cell.name} {what}, {edge}, {shown}, {corner.name}"
    lines = deckmaker.header(title, cell, corner, netlists, fixture)
    lines += latch.sources(cell, vdd, start)
    lines += load_lines(cell, fixture, load)
    lines += [f".option {deckmaker.OPTIONS}", ".control", "let count = 0", "let gap = 0", "let begin = 0", "let finish = 0"]
    names = []
    for reference in references(cell, kind, edge, load):
        lines += reference_lines(cell, vdd, kind, edge, reference)
        names += [f"{reference.prefix}_level_{node(output)}" for output, _ in reference.levels]
    for race in races(cell, kind, edge, load):
        lines += race_lines(cell, vdd, kind, edge, race)
        names += race_names(race)
    lines += ["quit", ".endc", ".end", ""]
    plan = {"kind": "constraint", "constraint": kind, "edge": edge, "load": load, "races": tuple(races(cell, kind, edge, load)),
            "references": tuple(references(cell, kind, edge, load)), "vdd": vdd}
    return Deck(corner.name, cell.name, f"{kind}_{edge}_{load}", "\n".join(lines), tuple(names), Path(netlists[0]), plan)


def cell_decks(cell, corner, netlists, fixture):
    """The heaviest load first, since its runs are the longest."""
    return [constraint_deck(cell, corner, netlists, fixture, kind, edge, load)
            for load in reversed(range(len(grid.CONSTRAINT_LOADS_PF))) for kind in ("setup", "hold", "pulse") for edge in ("rise", "fall")]


# reading

def right(levels, found, vdd):
    """Whether each output ended at its level, by the static limits."""
    highest_low, lowest_high = measures.output_levels(vdd)
    return all(found[output] >= lowest_high if bit else found[output] <= highest_low for output, bit in levels)


def figures(text, names, source):
    return row_measures.read(text, [name.lower() for name in names], source)


def reference_figures(text, reference, vdd, source):
    """{output: figure} of a reference run, once it ends where it must."""
    levels = figures(text, [f"{reference.prefix}_level_{node(output)}" for output, _ in reference.levels], source)
    ended = {output: levels[f"{reference.prefix}_level_{node(output)}"] for output, _ in reference.levels}
    if not right(reference.levels, ended, vdd):
        shown = ", ".join(f"{output} at {volts:.4f} V" for output, volts in ended.items())
        raise MeasureError(f"{source}: the reference run {reference.prefix} ends with {shown}, not at "
                           + ", ".join(f"{output}={bit}" for output, bit in reference.levels))
    found = figures(text, [f"{reference.prefix}_{reference.figure}_{node(output)}" for output, _ in reference.levels], source)
    return {output: found[f"{reference.prefix}_{reference.figure}_{node(output)}"] for output, _ in reference.levels}


def step_figures(text, race, step, vdd, source):
    """(gap, works as printed, works as recomputed here, {output: figure} or None where the levels are wrong)."""
    prefix = race.prefix
    base = figures(text, [f"{prefix}_gap_{step}", f"{prefix}_works_{step}",
                          *(f"{prefix}_level_{node(output)}_{step}" for output, _ in race.levels)], source)
    ended = {output: base[f"{prefix}_level_{node(output)}_{step}"] for output, _ in race.levels}
    printed = base[f"{prefix}_works_{step}"]
    if printed not in (0.0, 1.0):
        raise MeasureError(f"{source}: {prefix}_works_{step} is {printed:g}, neither 0 nor 1")
    if race.figure == "delay" and not right(race.levels, ended, vdd):
        return base[f"{prefix}_gap_{step}"], printed == 1.0, False, None
    found = figures(text, [f"{prefix}_{race.figure}_{node(output)}_{step}" for output, _ in race.levels], source)
    return base[f"{prefix}_gap_{step}"], printed == 1.0, right(race.levels, ended, vdd), \
        {output: found[f"{prefix}_{race.figure}_{node(output)}_{step}"] for output, _ in race.levels}


def verdict(race, ended, found, printed, references):
    """Whether a step works by its figures; a figure within rounding of its limit takes ngspice's verdict."""
    if not ended or found is None:
        return False
    bounds = {output: limit(race.figure, references[output]) for output in found}
    if any(found[output] > bound + ROUNDING_SHARE * abs(bound) for output, bound in bounds.items()):
        return False
    if any(abs(found[output] - bound) <= ROUNDING_SHARE * abs(bound) for output, bound in bounds.items()):
        return printed
    return True


def search(race, steps, references, source):
    """The least gap at which the cell works, once the steps follow the bisection and their verdicts follow the figures."""
    low, high = race.low, race.high
    tolerance = ROUNDING_SHARE * (race.high - race.low)
    tested, late = [], {}
    for step, (gap, printed, ended, found) in enumerate(steps):
        wanted = race.low if step == 0 else race.high if step == 1 else (low + high) / 2
        if abs(gap - wanted) > tolerance:
            raise MeasureError(f"{source}: {race.prefix} step {step} ran at {gap * 1e12:.3f} ps, where the bisection "
                               f"asks for {wanted * 1e12:.3f} ps")
        if race.figure == "excursion" and step == 1 and found is not None:
            late = found
        works = verdict(race, ended, found, printed, {output: max(value, late.get(output, value)) for output, value in references.items()})
        if works != printed:
            raise MeasureError(f"{source}: {race.prefix} step {step} at {gap * 1e12:.3f} ps is marked "
                               f"{'working' if printed else 'failing'} in ngspice, and its figures say otherwise")
        if step > 1:
            low, high = (low, gap) if works else (gap, high)
        tested.append((gap, works))
    if not tested[1][1]:
        raise MeasureError(f"{source}: {race.prefix} fails at the high end of the search, {race.high * 1e12:.1f} ps")
    if tested[0][1] and race.kind != "pulse":
        raise MeasureError(f"{source}: {race.prefix} works at the low end of the search, {race.low * 1e12:.1f} ps, "
                           "so its limit lies outside the search")
    least = min(gap for gap, works in tested if works)
    if late := sorted(gap for gap, works in tested if not works and gap > least):
        raise MeasureError(f"{source}: {race.prefix} works at {least * 1e12:.3f} ps and fails at {late[0] * 1e12:.3f} ps, "
                           "so it has no single limit")
    return least


def read(text, plan, source):
    """{race prefix: the least gap at which the cell works} of a constraint deck."""
    vdd = plan["vdd"]
    found_references = {reference.prefix: reference_figures(text, reference, vdd, source) for reference in plan["references"]}
    found = {}
    for race in plan["races"]:
        steps = [step_figures(text, race, step, vdd, source) for step in range(STEPS + 2)]
        found[race.prefix] = search(race, steps, found_references[race.reference], source)
    return found


def tables(cell, corner, limits):
    """{(timing type, edge): the table} from each race's limit: setup and hold by enable slew, D slew and load, the
    enable's high pulse by its slew and load, long enough to store either level."""
    count = range(len(grid.CONSTRAINT_SLEWS_NS))
    loads = range(len(grid.CONSTRAINT_LOADS_PF))
    try:
        found = {(KINDS[kind], edge): [[[limits[f"{kind}_{edge}_{i}_{j}_{load}"] for load in loads] for j in count] for i in count]
                 for kind in ("setup", "hold") for edge in ("rise", "fall")}
        found[KINDS["pulse"], "rise"] = [[max(limits[f"pulse_{edge}_{i}_{i}_{load}"] for edge in ("rise", "fall")) for load in loads]
                                         for i in count]
    except KeyError as error:
        raise MeasureError(f"{cell.name}, {corner.name}: the limit {error.args[0]} was not found") from None
    return found
