import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from goguard.corners import UnknownCorner
from goguard.corners import corner as find_corner
from goguard.kit import KitError
from goguard.views import liberty

from . import decks, measures, netlist, runner

CELL = "GR_INV_X1"
EDGES = ("rise", "fall")

# the two benches agree within 0.006 fJ at both corners, and a doubled fall edge is off by 0.3 fJ or more (make energy, 2026-12-21)
LIMIT_J = 0.05e-15

LEAD = 50e-12
SETTLE = 2e-9
SETTLE_RESISTANCE = 50e3
STEPS_PER_RAMP = 50
RAIL_SHARE = 0.001
OPTIONS = "klu method=gear reltol=1e-5 abstol=1e-13 chgtol=1e-17"
MEASURES = ("standing", "supply", "charge", "begin", "settled")

VOLTAGE_UNITS = {"v": 1.0, "mv": 1e-3}
FEMTO = 1e15


class EnergyError(ValueError):
    pass


@dataclass(frozen=True)
class Listing:
    """The energy of both output edges of one arc at one point of a Liberty file, in SI units."""

    path: Path
    corner: object
    cell: str
    pin: str
    output: str
    sense: str
    power: str
    ground: str
    pins: tuple
    slew: float
    load: float
    ramps: dict
    energy: dict


@dataclass(frozen=True)
class Verdict:
    edge: str
    listed: float
    simulated: float
    limit: float

    @property
    def difference(self):
        return self.listed - self.simulated

    @property
    def passed(self):
        return abs(self.difference) <= self.limit


def text_of(value):
    return " ".join(value) if isinstance(value, list) else value


def number(group, key, where):
    word = group.attributes.get(key)
    if word is None:
        raise EnergyError(f"{where} has no {key}")
    try:
        value = float(text_of(word))
    except ValueError:
        raise EnergyError(f"{where}: {key} is no number ({text_of(word)!r})") from None
    if not math.isfinite(value):
        raise EnergyError(f"{where}: {key} is {value}")
    return value


def points(group, key, where):
    try:
        return liberty.table_index(group, {}, key)
    except liberty.LibertyError as error:
        raise EnergyError(f"{where}: {error}") from None


def only(groups, what, where):
    if len(groups) != 1:
        raise EnergyError(f"{where} has {'no' if not groups else len(groups)} {what}" + ("" if not groups else ", expected one"))
    return groups[0]


def template_variables(library, table, where):
    template = next((group for group in library.all("power_lut_template") if group.name == table.name), None)
    if template is None:
        raise EnergyError(f"{where} names the template {table.name or '(none)'}, which the library does not define")
    found = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
    if found != ("input_transition_time", "total_output_net_capacitance"):
        raise EnergyError(f"{where}: template {table.name} has variables {found[0]} and {found[1]}, expected "
                          "input_transition_time and total_output_net_capacitance")


def ramp_share(library, input_edge, where):
    """The share of a rail-to-rail ramp that the slew thresholds of an input edge span, after the slew derate."""
    lower = number(library, f"slew_lower_threshold_pct_{input_edge}", where)
    upper = number(library, f"slew_upper_threshold_pct_{input_edge}", where)
    if not 0 <= lower < upper <= 100:
        raise EnergyError(f"{where}: slew thresholds {lower:g} and {upper:g} % of the {input_edge} edge are out of order")
    derate = number(library, "slew_derate_from_library", where) if "slew_derate_from_library" in library.attributes else 1.0
    if derate <= 0:
        raise EnergyError(f"{where}: slew_derate_from_library is {derate:g}")
    return (upper - lower) / 100 / derate


def corner_of(library, where):
    name = text_of(library.attributes.get("default_operating_conditions", ""))
    if not name:
        raise EnergyError(f"{where} has no default_operating_conditions")
    try:
        corner = find_corner(name)
    except UnknownCorner as error:
        raise EnergyError(f"{where}: {error.args[0]}") from None
    for key, wanted in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        if not math.isclose(number(library, key, where), wanted, abs_tol=1e-9):
            raise EnergyError(f"{where}: {key} is {number(library, key, where):g}, and corner {name} has {wanted:g}")
    return corner


def listing(path, cell=CELL):
    """The rise and fall energy of the cell's one arc, at the smallest slew and load of the rise_power index."""
    path = Path(path)
    try:
        library = liberty.read(path)
    except liberty.LibertyError as error:
        raise EnergyError(str(error)) from None
    where = str(path)
    corner = corner_of(library, where)
    time_scale = liberty.unit_scale(library.attributes.get("time_unit"), liberty.TIME_UNITS, f"{where}: time_unit", EnergyError)
    load_scale = liberty.unit_scale(library.attributes.get("capacitive_load_unit"), liberty.CAPACITANCE_UNITS, f"{where}: capacitive_load_unit",
                                    EnergyError)
    voltage_scale = liberty.unit_scale(library.attributes.get("voltage_unit"), VOLTAGE_UNITS, f"{where}: voltage_unit", EnergyError)

    # the cell, its supplies and its one arc
    group = next((each for each in library.all("cell") if each.name == cell), None)
    if group is None:
        raise EnergyError(f"{where}: no cell {cell}")
    where = f"{path}: cell {cell}"
    supplies = {kind: [pin.name for pin in group.all("pg_pin") if pin.attributes.get("pg_type") == kind]
                for kind in ("primary_power", "primary_ground")}
    power, ground = (only(supplies[kind], f"pg_pin of type {kind}", where) for kind in ("primary_power", "primary_ground"))
    pins = group.all("pin")
    arcs = [(pin, each) for pin in pins if pin.attributes.get("direction") == "output" for each in pin.all("internal_power")]
    output, energy_group = only(arcs, "internal_power group on an output pin", where)
    related = energy_group.attributes.get("related_pin")
    if not related:
        raise EnergyError(f"{where}: the internal_power of pin {output.name} has no related_pin")
    if related not in [pin.name for pin in pins if pin.attributes.get("direction") == "input"]:
        raise EnergyError(f"{where}: related_pin {related} of pin {output.name} is no input pin")
    if others := [pin.name for pin in pins if pin.attributes.get("direction") == "input" and pin.name != related]:
        raise EnergyError(f"{where}: inputs {', '.join(others)} would need side states, which this check does not drive")
    timing = only([each for each in output.all("timing") if each.attributes.get("related_pin") == related],
                  f"timing group from {related} to {output.name}", where)
    sense = timing.attributes.get("timing_sense")
    if sense not in ("positive_unate", "negative_unate"):
        raise EnergyError(f"{where}: timing_sense from {related} to {output.name} is {sense or 'missing'}, not unate")

    # the point, by value, and both tables there
    tables = {edge: only(energy_group.all(f"{edge}_power"), f"{edge}_power table from {related} to {output.name}", where)
              for edge in EDGES}
    for edge, table in tables.items():
        template_variables(library, table, f"{where}: {edge}_power")
    slew = min(points(tables["rise"], "index_1", f"{where}: rise_power"))
    load = min(points(tables["rise"], "index_2", f"{where}: rise_power"))
    if slew <= 0 or load < 0:
        raise EnergyError(f"{where}: the smallest point of the rise_power index is slew {slew:g}, load {load:g}")
    energy_scale = load_scale * voltage_scale ** 2
    energy = {edge: liberty.table_entry(table, slew, load, f"{where}: {edge}_power", EnergyError, rel_tol=1e-9) * energy_scale
              for edge, table in tables.items()}
    inputs = {edge: input_edge(edge, sense) for edge in EDGES}
    ramps = {edge: slew * time_scale / ramp_share(library, inputs[edge], where) for edge in EDGES}

    names = tuple(pin.name for pin in pins) + (power, ground)
    return Listing(path, corner, cell, related, output.name, sense, power, ground, names, slew * time_scale, load * load_scale,
                   ramps, energy)


def input_edge(output_edge, sense):
    if sense == "positive_unate":
        return output_edge
    return "fall" if output_edge == "rise" else "rise"


def node(name):
    return name.lower()


def bench(found, path, output_edge):
    """A deck that settles the cell at its operating point and then moves one output edge, measuring each charge."""
    ports = netlist.subckt_ports(path, found.cell)
    if sorted(map(str.upper, ports)) != sorted(map(str.upper, found.pins)):
        raise EnergyError(f"{path}: .subckt {found.cell} has ports {' '.join(ports) or '(none)'}, and the Liberty has pins "
                          f"{' '.join(found.pins)}")
    vdd = found.corner.vdd
    pin, output, supply = node(found.pin), node(found.output), node(found.power)
    rising = input_edge(output_edge, found.sense) == "rise"
    before, after = (0.0, vdd) if rising else (vdd, 0.0)
    ramp = found.ramps[output_edge]
    start, end = LEAD, LEAD + ramp + SETTLE + SETTLE_RESISTANCE * found.load
    title = (f"{found.cell} {found.pin} to {found.output}, output {output_edge} from the operating point, "
             f"slew {found.slew * 1e9:g} ns, load {found.load * 1e12:g} pF, {found.corner.name}")
    lines = [f"* {title}", *decks.model_lines(found.corner), ".option seed=1", f".temp {found.corner.temp:g}",
             f'.include "{Path(path).resolve()}"', f"xdut {' '.join(map(node, ports))} {found.cell}",
             f"v{supply} {supply} 0 {vdd:g}", f"v{node(found.ground)} {node(found.ground)} 0 0",
             f"v{pin} {pin} 0 pwl(0 {after:g} 1 {after:g})",
             f"vload {output} load 0", f"cload load 0 {found.load:.6g}",
             f".option {OPTIONS}", ".control"]

    # the standing current comes from the operating point after the edge, so the input starts there
    lines += ["op", f"let standing = i(v{supply})", "print standing", "destroy all"]

    # the edge itself, from the operating point before it
    wave = f"0 {before:g} {start:.6g} {before:g} {start + ramp:.6g} {after:g} {end:.6g} {after:g}"
    window = f"from={start:.6g} to={end:.6g}"
    lines += [f"alter @v{pin}[pwl] = [ {wave} ]",
              f"tran {ramp / STEPS_PER_RAMP / 4:.4g} {end + LEAD:.6g} 0 {min(ramp, SETTLE) / STEPS_PER_RAMP:.4g}",
              f"meas tran supply integ i(v{supply}) {window}",
              f"meas tran charge integ i(vload) {window}",
              f"meas tran begin find v({output}) at={start:.6g}",
              f"meas tran settled find v({output}) at={end:.6g}",
              "quit", ".endc", ".end", ""]
    plan = {"edge": output_edge, "vdd": vdd, "start": start, "end": end}
    return decks.Deck(found.corner.name, found.cell, f"edge_{output_edge}", "\n".join(lines), MEASURES, Path(path), plan)


def edge_energy(deck, values, source):
    """Internal energy of one edge: the supply's energy over the window less the standing current, and on a rising output
    less the energy that the measured load charge took from the supply."""
    plan = deck.plan
    vdd, edge = plan["vdd"], plan["edge"]
    before, after = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    for name, rail, moment in (("begin", before, "start"), ("settled", after, "end")):
        if abs(values[name] - rail) > RAIL_SHARE * vdd:
            raise measures.MeasureError(f"{source}: the output is at {values[name]:.4g} V at the {moment} of the {edge} window, "
                                        f"not within {RAIL_SHARE:.1%} of {rail:g} V")
    drawn = -vdd * (values["supply"] - values["standing"] * (plan["end"] - plan["start"]))
    return drawn - (vdd * values["charge"] if edge == "rise" else 0.0)


def interpret(deck, text, root):
    source = deck.log(root)
    return edge_energy(deck, measures.read(text, deck.measures, source), source)


def simulate(found, path, root, jobs):
    """{edge: internal energy in J} from the edge benches."""
    benches = [bench(found, path, edge) for edge in EDGES]
    energies = runner.run_all(benches, Path(root), jobs, lambda deck, text: interpret(deck, text, root))
    return dict(zip(EDGES, energies))


def compare(listed, simulated, limit=LIMIT_J):
    return [Verdict(edge, listed[edge], simulated[edge], limit) for edge in EDGES]


def report(found, path, verdicts):
    lines = [f"{found.cell} internal energy from {found.pin} to {found.output} at slew {found.slew * 1e9:g} ns and load "
             f"{found.load * 1e12:g} pF, {found.corner.name}",
             f"Liberty {found.path}, netlist {path}",
             f"{'edge':6}{'Liberty (fJ)':>14}{'second bench (fJ)':>19}{'difference (fJ)':>17}{'limit (fJ)':>12}  verdict"]
    for verdict in verdicts:
        lines.append(f"{verdict.edge:6}{verdict.listed * FEMTO:>14.4f}{verdict.simulated * FEMTO:>19.4f}"
                     f"{verdict.difference * FEMTO:>17.4f}{verdict.limit * FEMTO:>12.3g}  {'pass' if verdict.passed else 'FAIL'}")
    return lines


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m goguard.characterise.edge_energy",
                                     description=f"Check the rise and fall internal energy of {CELL} in a Liberty file against "
                                                 "one ngspice bench per output edge.")
    parser.add_argument("--liberty", required=True, metavar="FILE", help="the row Liberty file of one corner")
    parser.add_argument("--netlists", default="build/extracted", metavar="FOLDER",
                        help=f"holds {CELL}.spice, the netlist the Liberty was made from (default: build/extracted)")
    parser.add_argument("--runs", default="build/edge_energy", metavar="FOLDER", help="a run folder per bench "
                                                                                       "(default: build/edge_energy)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each (default: 2)")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs takes a count of 1 or more")
    return options


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    path = Path(options.netlists) / f"{CELL}.spice"
    try:
        found = listing(options.liberty)
        verdicts = compare(found.energy, simulate(found, path, options.runs, options.jobs))
    except (EnergyError, KitError, liberty.LibertyError, measures.MeasureError, netlist.NetlistError, runner.RunError) as error:
        print(f"edge_energy: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(found, path, verdicts)))
    failed = [verdict.edge for verdict in verdicts if not verdict.passed]
    print(f"edge energy FAIL on {' and '.join(failed)}" if failed else "edge energy pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
