import argparse
import os
import sys
from pathlib import Path

from goguard.characterise import runner
from goguard.characterise.decks import Deck
from goguard.characterise.measures import MeasureError, read as read_measures
from goguard.views import liberty

from . import bisection, grid, measures
from .bisection import DISTURBED_SHARE

CELL = "MCML_DLAT"
DATA = "D"
ENABLE = "CLK"
OUTPUTS = ("q", "q_n")
# Q drives A and Q_N drives A_N of the load
LOAD_CELL = "MCML_INV"
LOAD_PINS = ("A", "A_N")
SLEW_NS = 0.2
LONG_SHARE = 0.05
SHORT_SHARE = 0.3
EDGES = {"rise": 1, "fall": 0}
# pin, related pin and timing type of each constraint
GROUPS = {"setup": (DATA, ENABLE, "setup_falling"), "hold": (DATA, ENABLE, "hold_falling"),
          "pulse": (ENABLE, ENABLE, "min_pulse_width")}
SLEW_VARIABLES = ("related_pin_transition", "constrained_pin_transition")
LOAD_VARIABLE = "related_out_total_output_net_capacitance"
# runs of each edge: 0 the first event alone (setup: the open latch, pulse: 2 ns over the table, hold: D held),
# 1 the long gap, 2 the short gap (hold: D turning at the high end of the characteriser's search)
RUNS = (0, 1, 2)


class BenchError(ValueError):
    pass


def load_capacitance(library, path):
    """The larger input capacitance of the load cell's two pins, in the library's unit."""
    cells = [group for group in library.all("cell") if group.name == LOAD_CELL]
    if len(cells) != 1:
        raise BenchError(f"{path} holds {len(cells)} cells named {LOAD_CELL}, expected one")
    found = []
    for name in LOAD_PINS:
        pins = [group for group in cells[0].all("pin") if group.name == name]
        if len(pins) != 1 or "capacitance" not in pins[0].attributes:
            raise BenchError(f"{path}: {LOAD_CELL} holds no single pin {name} with a capacitance")
        try:
            found.append(float(pins[0].attributes["capacitance"]))
        except ValueError:
            raise BenchError(f"{path}: the capacitance of {LOAD_CELL} pin {name} is no number") from None
    return max(found)


def table_value(table, templates, slew, load, where):
    """A constraint table at a slew that is a point of each slew index, interpolated linearly along a load index."""
    template = templates.get(table.name)
    if template is None:
        raise BenchError(f"{where}: there is no template {table.name}")
    variables = [template.attributes[key] for key in ("variable_1", "variable_2", "variable_3") if key in template.attributes]
    try:
        indices = [liberty.table_index(table, templates, f"index_{k + 1}") for k in range(len(variables))]
        flat = [value for row in liberty.values(table) for value in row]
    except liberty.LibertyError as error:
        raise BenchError(f"{where}: {error}") from None
    count = 1
    for index in indices:
        count *= len(index)
    if not variables or len(flat) != count:
        raise BenchError(f"{where}: {len(flat)} values for an index of {' by '.join(str(len(index)) for index in indices) or 'no'} points")
    # weights of the flat entries, the last variable fastest
    weights = {0: 1.0}
    for variable, index in zip(variables, indices):
        if variable in SLEW_VARIABLES:
            position = liberty.index_position(index, slew, f"{where} {variable}", BenchError, rel_tol=1e-6)
            parts = [(position, 1.0)]
        elif variable == LOAD_VARIABLE:
            if len(index) < 2 or not index[0] <= load <= index[-1]:
                raise BenchError(f"{where}: the load {load:g} lies outside the load index ({', '.join(f'{point:g}' for point in index)})")
            low = min(max(k for k in range(len(index)) if index[k] <= load), len(index) - 2)
            share = (load - index[low]) / (index[low + 1] - index[low])
            parts = [(low, 1 - share), (low + 1, share)]
        else:
            raise BenchError(f"{where}: the variable {variable} is no slew or load of a constraint")
        weights = {at * len(index) + k: weight * part for at, weight in weights.items() for k, part in parts}
    return sum(flat[at] * weight for at, weight in weights.items())


def constraints(path, kind, slew_ns=SLEW_NS):
    """({edge of D: the constraint in seconds}, the load in farads) at one slew of both pins and the load cell's input
    capacitance; the pulse, which serves either level, for both edges."""
    library = liberty.read(path)
    pin_name, related, timing_type = GROUPS[kind]
    where = f"{path}: {CELL}"
    scale = liberty.unit_scale(library.attributes.get("time_unit"), liberty.TIME_UNITS, path, BenchError)
    cells = [group for group in library.all("cell") if group.name == CELL]
    if len(cells) != 1:
        raise BenchError(f"{path} holds {len(cells)} cells named {CELL}, expected one")
    pins = [group for group in cells[0].all("pin") if group.name == pin_name]
    if len(pins) != 1:
        raise BenchError(f"{where} holds {len(pins)} pins named {pin_name}, expected one")
    groups = [group for group in pins[0].all("timing")
              if group.attributes.get("timing_type") == timing_type and group.attributes.get("related_pin") == related]
    if len(groups) != 1:
        raise BenchError(f"{where} pin {pin_name} holds {len(groups)} {timing_type} groups against {related}, expected one")
    output = groups[0].attributes.get("related_output_pin")
    if output is not None and output.lower() not in OUTPUTS:
        raise BenchError(f"{where} pin {pin_name}: the {timing_type} group's related_output_pin is {output}, not Q or Q_N")
    templates = {group.name: group for group in library.all("lu_table_template")}
    load = load_capacitance(library, path)
    found = {}
    for edge in ("rise",) if kind == "pulse" else EDGES:
        table = groups[0].first(f"{edge}_constraint")
        if table is None:
            raise BenchError(f"{where} pin {pin_name} has no {timing_type} {edge}_constraint")
        found[edge] = table_value(table, templates, slew_ns, load, f"{where} {timing_type} {edge}") * scale
    farads = load * liberty.unit_scale(library.attributes.get("capacitive_load_unit"), liberty.CAPACITANCE_UNITS, path, BenchError)
    return ({edge: found["rise"] for edge in EDGES} if kind == "pulse" else found), farads


def gaps(table):
    """{run: {edge: seconds}} of the long and the short runs: the table plus 5% and less 30% of its size."""
    return {1: {edge: value + LONG_SHARE * abs(value) for edge, value in table.items()},
            2: {edge: value - SHORT_SHARE * abs(value) for edge, value in table.items()}}


def late(load):
    """The high end of the characteriser's hold search at 0.2 ns slews and a load in farads."""
    ramp = grid.ramp(SLEW_NS * 1e-9)
    return bisection.spread(ramp, ramp, load)


def deck_text(template, header, netlist, kind, table, load):
    """The bench deck with the models, the cells and the gaps after its title line."""
    lines = template.split("\n")
    if not lines[0].strip() or lines[0].startswith((".", "*")):
        raise BenchError("the bench deck has no title line")
    found = gaps(table)
    if kind == "pulse" and (least := min(found[2].values())) < grid.ramp(SLEW_NS * 1e-9):
        raise BenchError(f"the short pulse of {least * 1e12:.1f} ps is shorter than the clock's ramp")
    params = [f"table_{edge}={table[edge]:.6g}" for edge in EDGES]
    params += [f"{name}_{edge}={found[run][edge]:.6g}" for run, name in ((1, "long"), (2, "short")) for edge in EDGES]
    params.append(f"late={late(load):.6g}")
    added = [f'.include "{header}"', f'.include "{netlist}"', f".param {' '.join(params)}"]
    return "\n".join(lines[:1] + added + lines[1:])


def names(kind):
    quantities = ("start", "least", "most", "level") if kind == "hold" else ("level", "delay")
    return [f"{quantity}_{out}_{rising}_{run}" for quantity in quantities for out in OUTPUTS for rising in EDGES.values() for run in RUNS]


def switching(rising):
    """{output: whether it ends high} as D rises or falls."""
    return {"q": bool(rising), "q_n": not rising}


def ended(values, out, rising, run, high, vdd):
    highest_low, lowest_high = measures.output_levels(vdd)
    volts = values[f"level_{out}_{rising}_{run}"]
    return volts >= lowest_high if high else volts <= highest_low


def delays(values, vdd, source):
    """{edge: (the long run's {output: delay ratio}, the short run's ratios or None where it stores the wrong level)}, the
    ratios over the delays of the first event alone; the first event alone and the long run must end at the new level."""
    found = {}
    for edge, rising in EDGES.items():
        for run in (0, 1):
            for out, high in switching(rising).items():
                if not ended(values, out, rising, run, high, vdd):
                    volts = values[f"level_{out}_{rising}_{run}"]
                    raise BenchError(f"{source}: with D {edge}, {out} ends run {run} at {volts:.4f} V, not at its {'1' if high else '0'} level")
        reference = {}
        for out in OUTPUTS:
            reference[out] = values[f"delay_{out}_{rising}_0"]
            if reference[out] <= 0:
                raise BenchError(f"{source}: with D {edge}, {out}'s delay in run 0 is {reference[out] * 1e12:.1f} ps")
        long = {out: values[f"delay_{out}_{rising}_1"] / reference[out] for out in OUTPUTS}
        stored = all(ended(values, out, rising, 2, high, vdd) for out, high in switching(rising).items())
        found[edge] = long, {out: values[f"delay_{out}_{rising}_2"] / reference[out] for out in OUTPUTS} if stored else None
    return found


def disturbed(short):
    """Whether the short run fails the criterion: the wrong level, or a switching output over 10% late."""
    return short is None or max(short.values()) > 1 + DISTURBED_SHARE


def excursions(values, vdd, source):
    """{edge: {output: the long run's excursion over its bound}}: the bound is the larger excursion of CLK alone and of D
    turning at the high end of the characteriser's search, and 10% of the input swing; every run must end at the level
    held."""
    found = {}
    for edge, rising in EDGES.items():
        held = switching(1 - rising)
        moved = {}
        for run in RUNS:
            for out, high in held.items():
                # a long run that loses the level has moved by more than the swing's half, which the ratio shows
                if run != 1 and not ended(values, out, rising, run, high, vdd):
                    volts = values[f"level_{out}_{rising}_{run}"]
                    raise BenchError(f"{source}: with D {edge}, {out} ends run {run} at {volts:.4f} V, not at its held {'1' if high else '0'} level")
                start = values[f"start_{out}_{rising}_{run}"]
                moved[out, run] = start - values[f"least_{out}_{rising}_{run}"] if high else values[f"most_{out}_{rising}_{run}"] - start
        found[edge] = {out: moved[out, 1] / (max(moved[out, 0], moved[out, 2], 0.0) + DISTURBED_SHARE * grid.INPUT_SWING_V)
                       for out in OUTPUTS}
    return found


def printed(kind, table, found):
    """Each edge's figures, then the larger, which the spec rows bound."""
    lines = []
    runs = gaps(table)
    for edge in EDGES:
        lines.append(f"table_{edge}_ns = {table[edge] * 1e9:.6g}")
        lines.append(f"long_{edge}_ns = {runs[1][edge] * 1e9:.6g}")
        if kind == "hold":
            lines += [f"excursion_ratio_{out}_{edge} = {ratio:.6g}" for out, ratio in found[edge].items()]
            lines.append(f"excursion_ratio_{edge} = {max(found[edge].values()):.6g}")
            continue
        long, short = found[edge]
        lines += [f"delay_ratio_{out}_{edge} = {ratio:.6g}" for out, ratio in long.items()]
        lines.append(f"delay_ratio_{edge} = {max(long.values()):.6g}")
        lines.append(f"short_{edge}_ns = {runs[2][edge] * 1e9:.6g}")
        lines += [f"short_ratio_{out}_{edge} = {ratio:.6g}" for out, ratio in (short or {}).items()]
        lines.append(f"short_disturbed_{edge} = {int(disturbed(short))}")
    return lines


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m goguard.characterise.mcml.constraint_bench",
                                     description="Benches mcml_dlat_setup, mcml_dlat_hold and mcml_dlat_pulse for signoff: runs "
                                                 "the deck at the Liberty's constraint plus 5% and less 30% and prints the figures.")
    parser.add_argument("--kind", required=True, choices=tuple(GROUPS), help="the constraint")
    parser.add_argument("--deck", required=True, help="the bench deck")
    parser.add_argument("--liberty", required=True, help="the MCML Liberty; {corner} stands for SIGNOFF_CORNER")
    return parser.parse_args(argv)


def environment():
    keys = ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    if missing := [key for key in keys if not os.environ.get(key)]:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
    found = {key: os.environ[key] for key in keys}
    try:
        found["SIGNOFF_VDD"] = float(found["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {found['SIGNOFF_VDD']!r}, no number") from None
    return found


def main(argv=None):
    args = arguments(argv)
    try:
        env = environment()
        table, load = constraints(args.liberty.replace("{corner}", env["SIGNOFF_CORNER"]), args.kind)
        template = Path(args.deck)
        if not template.is_file():
            raise BenchError(f"{template}: no such deck")
        text = deck_text(template.read_text(), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], args.kind, table, load)
        deck = Deck(env["SIGNOFF_CORNER"], CELL, args.kind, text, tuple(names(args.kind)), Path(env["SIGNOFF_NETLIST"]), {})
        log = runner.run(deck, env["SIGNOFF_DIR"], runner.spiceinit())
        source = str(deck.log(env["SIGNOFF_DIR"]))
        values = read_measures(log, names(args.kind), source)
        found = excursions(values, env["SIGNOFF_VDD"], source) if args.kind == "hold" else delays(values, env["SIGNOFF_VDD"], source)
    except (BenchError, MeasureError, runner.RunError, liberty.LibertyError) as error:
        print(f"mcml_dlat_{args.kind}: {error}", file=sys.stderr)
        return 1
    print("\n".join(printed(args.kind, table, found)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
