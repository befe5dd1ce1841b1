import argparse
import shlex
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from goguard.cells.catalogue import ROW_CELLS
from goguard.corners import CORNERS, UnknownCorner
from goguard.corners import corner as find_corner
from goguard.kit import KitError
from goguard.views import liberty, run_line, write_atomically

from . import cells as characterised
from . import decks as deckmaker
from . import logic, measures, netlist, runner

LIMIT_SHARE = 0.03
LIMIT_SECONDS = 2e-12
TABLES = (("delay", "rise", "cell_rise"), ("delay", "fall", "cell_fall"), ("slew", "rise", "rise_transition"),
          ("slew", "fall", "fall_transition"))
PLACES = ("load", "slew", "centre")
PLACE_NAMES = {"load": "load midpoints", "slew": "slew midpoints", "centre": "centres"}
PENDING = "report:interpolation:"
LOAD_UNITS = {"pf": 1.0, "ff": 1e-3}


class InterpolationError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    """A place between index points: a load midpoint at an index slew, a slew midpoint at an index load, or a table-cell centre."""

    place: str
    slew: float
    load: float


@dataclass(frozen=True)
class Error:
    cell: str
    arc: str
    corner: str
    table: str
    point: Point
    measured: float
    listed: float

    @property
    def difference(self):
        return self.listed - self.measured

    @property
    def share(self):
        return self.difference / self.measured

    @property
    def allowed(self):
        return max(LIMIT_SHARE * abs(self.measured), LIMIT_SECONDS)

    @property
    def score(self):
        return abs(self.difference) / self.allowed

    @property
    def passed(self):
        return self.score <= 1

    @property
    def key(self):
        point = self.point
        return f"{PENDING}{self.cell}/{self.arc}/{self.corner}/{self.table}/{point.place}/s{point.slew:g}/l{point.load:g}"

    def reason(self):
        return (f"{self.share * 100:+.2f}% ({self.difference * 1e12:+.2f} ps) against ngspice at slew {self.point.slew:g} ns "
                f"and load {self.point.load:g} pF, past {limit_text()}")


def limit_text():
    return f"{LIMIT_SHARE * 100:g}% or {LIMIT_SECONDS * 1e12:g} ps"


def midpoints(values):
    return [(low + high) / 2 for low, high in zip(values, values[1:])]


def points(slews, loads):
    """Every load midpoint at each index slew, every slew midpoint at each index load, and every table-cell centre."""
    found = [Point("load", slew, load) for slew in slews for load in midpoints(loads)]
    found += [Point("slew", slew, load) for slew in midpoints(slews) for load in loads]
    found += [Point("centre", slew, load) for slew in midpoints(slews) for load in midpoints(loads)]
    return found


def segment(index, value, what):
    if len(index) < 2 or any(high <= low for low, high in zip(index, index[1:])):
        raise InterpolationError(f"{what} is not a rising list of two or more points")
    if not index[0] <= value <= index[-1]:
        raise InterpolationError(f"{what}: {value:g} lies outside {index[0]:g} to {index[-1]:g}")
    return min(max(k for k, point in enumerate(index) if point <= value), len(index) - 2)


def bilinear(slews, loads, rows, slew, load, what="table"):
    i, j = segment(slews, slew, f"{what} index_1"), segment(loads, load, f"{what} index_2")
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise InterpolationError(f"{what} holds {len(rows)} rows of {[len(row) for row in rows]} values against a "
                                 f"{len(slews)} by {len(loads)} index")
    across = (slew - slews[i]) / (slews[i + 1] - slews[i])
    along = (load - loads[j]) / (loads[j + 1] - loads[j])
    near = rows[i][j] + along * (rows[i][j + 1] - rows[i][j])
    far = rows[i + 1][j] + along * (rows[i + 1][j + 1] - rows[i + 1][j])
    return near + across * (far - near)


@dataclass
class Table:
    slews: list
    loads: list
    rows: list
    scale: float

    def at(self, point, what):
        return bilinear(self.slews, self.loads, self.rows, point.slew, point.load, what) * self.scale


def library_scales(library, path):
    time_scale = liberty.unit_scale(library.attributes.get("time_unit"), liberty.TIME_UNITS, f"{path}: time_unit", InterpolationError)
    load_scale = liberty.unit_scale(library.attributes.get("capacitive_load_unit"), LOAD_UNITS, f"{path}: capacitive_load_unit",
                                    InterpolationError)
    return time_scale, load_scale


def arc_tables(path, cell, arc):
    """{table name: Table} of one arc in a Liberty file, with loads in pF and values in seconds."""
    try:
        library = liberty.read(path)
    except liberty.LibertyError as error:
        raise InterpolationError(str(error)) from None
    time_scale, load_scale = library_scales(library, path)
    templates = {group.name: group for group in library.all("lu_table_template")}
    group = next((each for each in library.all("cell") if each.name == cell.name), None)
    if group is None:
        raise InterpolationError(f"{path}: no cell {cell.name}")
    pin = next((each for each in group.all("pin") if each.name == arc.output), None)
    if pin is None:
        raise InterpolationError(f"{path}: cell {cell.name} has no pin {arc.output}")
    timings = [each for each in pin.all("timing") if each.attributes.get("related_pin") == arc.pin]
    if len(timings) != 1:
        raise InterpolationError(f"{path}: {cell.name} has {len(timings)} timing groups from {arc.pin} to {arc.output}, expected one")
    found = {}
    for _, _, name in TABLES:
        table = timings[0].first(name)
        where = f"{path}: {name} of {cell.name} {arc.pin} to {arc.output}"
        if table is None:
            raise InterpolationError(f"{where} is missing")
        try:
            slews = liberty.table_index(table, templates, "index_1")
            loads = [load * load_scale for load in liberty.table_index(table, templates, "index_2")]
            rows = liberty.values(table)
        except liberty.LibertyError as error:
            raise InterpolationError(f"{where}: {error}") from None
        found[name] = Table(slews, loads, rows, time_scale)
    indices = {(tuple(table.slews), tuple(table.loads)) for table in found.values()}
    if len(indices) != 1:
        raise InterpolationError(f"{path}: the tables of {cell.name} {arc.pin} to {arc.output} do not share one index")
    return found


def sweeps(slews, loads):
    """[(slew, [loads])]: one ngspice sweep per slew that has points, the loads in rising order."""
    wanted = {}
    for point in points(slews, loads):
        wanted.setdefault(point.slew, set()).add(point.load)
    return [(slew, sorted(found)) for slew, found in sorted(wanted.items())]


def arc_decks(cell, corner, path, arc, slews, loads):
    plan = sweeps(slews, loads)
    sweep_slews = [slew for slew, _ in plan]
    return [deckmaker.timing_deck(cell, corner, path, arc, side, k, slews=sweep_slews, loads=tuple(sweep_loads), tag="i")
            for side in arc.sides for k, (_, sweep_loads) in enumerate(plan)]


def measured_points(decks, found):
    """{(output edge, slew, load): (delay, slew)} of the slowest side state at each point."""
    slowest = {}
    for deck, edges in zip(decks, found):
        slew = deck.plan["slew"]
        for edge, (delay, output_slew, _, _) in edges:
            key = (edge.output_edge, slew, round(edge.load * 1e12, 12))
            if key not in slowest or delay > slowest[key][0]:
                slowest[key] = (delay, output_slew)
    return slowest


def compare(cell, arc, corner, tables, measured):
    errors = []
    first = next(iter(tables.values()))
    for point in points(first.slews, first.loads):
        for quantity, edge, name in TABLES:
            key = (edge, point.slew, round(point.load, 12))
            if key not in measured:
                raise InterpolationError(f"{cell.name} {arc.name} {corner.name}: no {edge} edge measured at slew {point.slew:g} ns, "
                                         f"load {point.load:g} pF")
            delay, slew = measured[key]
            value = delay if quantity == "delay" else slew
            errors.append(Error(cell.name, arc.name, corner.name, name, point, value,
                                tables[name].at(point, f"{name} of {cell.name}")))
    return errors


def worst(errors):
    if not errors:
        raise InterpolationError("no point to choose the worst from")
    return max(errors, key=lambda error: error.score)


@dataclass
class Result:
    cell: object
    corner: object
    arcs: dict

    @property
    def errors(self):
        return [error for found in self.arcs.values() for error in found]


def measure(libraries, cell_names, corner_names, folder, root, jobs):
    """[Result] per corner and cell, every arc of each cell compared at every point between its index points."""
    corners = [find_corner(name) for name in corner_names]
    cells = [characterised.catalogue_cell(name) for name in cell_names]
    work = []
    for corner in corners:
        path = libraries.get(corner.name)
        if path is None:
            raise InterpolationError(f"no Liberty file given for {corner.name}")
        for cell in cells:
            netlist_path = netlist.check(characterised.netlist_path(folder, cell), cell)
            for arc in logic.arcs(cell):
                tables = arc_tables(path, cell, arc)
                first = next(iter(tables.values()))
                work.append((cell, corner, arc, tables, arc_decks(cell, corner, netlist_path, arc, first.slews, first.loads)))
    owners = {id(deck): cell for cell, _, _, _, decks in work for deck in decks}
    decks = [deck for *_, found in work for deck in found]
    found = runner.run_all(decks, Path(root), jobs, lambda deck, text: characterised.interpret(owners[id(deck)], deck, text, root))
    results = {(corner.name, cell.name): Result(cell, corner, {}) for corner in corners for cell in cells}
    at = 0
    for cell, corner, arc, tables, arc_found in work:
        measured = measured_points(arc_found, found[at:at + len(arc_found)])
        at += len(arc_found)
        results[corner.name, cell.name].arcs[arc.name] = compare(cell, arc, corner, tables, measured)
    return list(results.values())


def pending_keys(path):
    """The keys of the interpolation rows in a pending list."""
    path = Path(path)
    if not path.is_file():
        raise InterpolationError(f"{path}: no such pending list")
    keys = set()
    for line in path.read_text().split("\n"):
        words = line.split()
        if words and not words[0].startswith("#") and words[0].startswith(PENDING):
            if len(words) < 2:
                raise InterpolationError(f"{path}: row {words[0]} has no reason")
            keys.add(words[0])
    return keys


def listing(errors, listed, measured):
    """(points past the limit without a row, rows of the measured cells and corners under which nothing fails)."""
    failing = {error.key for error in errors if not error.passed}
    own = {key for key in listed if tuple(key[len(PENDING):].split("/")[0:3:2]) in measured}
    return sorted(failing - listed), sorted(own - failing)


def picoseconds(value):
    return f"{value * 1e12:.2f}"


def report_text(results, command, seconds, jobs, listed):
    lines = ["written by goguard.characterise.interpolation", f"run: {command}", f"at: {run_line()}, {seconds:.0f} s with {jobs} jobs",
             f"limit: {LIMIT_SHARE * 100:g}% of ngspice or {LIMIT_SECONDS * 1e12:g} ps, whichever is larger, for delay and output slew",
             "points: each load midpoint at every index slew, each slew midpoint at every index load, each table-cell centre",
             "each row: the worst point of its kind, by its share of the limit",
             ""]
    header = ("cell", "arc", "corner", "table", "points", "slew (ns)", "load (pF)", "ngspice (ps)", "Liberty (ps)", "error",
              "of limit", "count", "past")
    rows = []
    for result in results:
        if not result.arcs:
            rows.append((result.cell.name, "-", result.corner.name, "no timing arc", "", "", "", "", "", "", "", "0", "0"))
        for arc, errors in result.arcs.items():
            for _, _, name in TABLES:
                for place in PLACES:
                    found = [error for error in errors if error.table == name and error.point.place == place]
                    top = worst(found)
                    rows.append((result.cell.name, arc, result.corner.name, name, PLACE_NAMES[place], f"{top.point.slew:g}",
                                 f"{top.point.load:g}", picoseconds(top.measured), picoseconds(top.listed),
                                 f"{top.share * 100:+.2f}%", f"{top.score * 100:.0f}%", str(len(found)),
                                 str(sum(not error.passed for error in found))))
    widths = [max(len(row[k]) for row in [header, *rows]) for k in range(len(header))]
    lines += ["  ".join(word.ljust(width) for word, width in zip(row, widths)).rstrip() for row in [header, *rows]]
    errors = [error for result in results for error in result.errors]
    past = [error for error in errors if not error.passed]
    lines += ["", f"points past the limit: {len(past)} of {len(errors)}"]
    for error in sorted(past, key=lambda error: -error.score):
        lines.append(f"{error.key}  {error.reason()}{'' if error.key in listed else '  (not in signoff/pending)'}")
    return "\n".join(lines) + "\n"


def points_text(results):
    lines = ["cell arc corner table place slew_ns load_pf ngspice_ps liberty_ps error_pct"]
    for error in (error for result in results for error in result.errors):
        lines.append(f"{error.cell} {error.arc} {error.corner} {error.table} {error.point.place} {error.point.slew:g} "
                     f"{error.point.load:g} {picoseconds(error.measured)} {picoseconds(error.listed)} {error.share * 100:.3f}")
    return "\n".join(lines) + "\n"


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m goguard.characterise.interpolation",
                                     description="Compare the row Liberty between its index points with ngspice on the extracted "
                                                 "netlists.")
    parser.add_argument("--lib", default="build/lib", metavar="FOLDER", help="holds goguard_CORNER.lib (default: build/lib)")
    parser.add_argument("--netlists", default="build/extracted", metavar="FOLDER", help="holds CELL.spice (default: build/extracted)")
    parser.add_argument("--runs", default="build/interpolation", metavar="FOLDER", help="a run folder per deck, and points.txt")
    parser.add_argument("--report", default="build/interpolation/interpolation.txt", metavar="FILE")
    parser.add_argument("--pending", default="signoff/pending", metavar="FILE", help="the pending list whose rows each miss needs")
    parser.add_argument("--corner", action="append", dest="corners", metavar="NAME", help=f"default: all of {', '.join(CORNERS)}")
    parser.add_argument("--cell", action="append", dest="cells", metavar="NAME", help="default: every row cell of the catalogue")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each (default: 2)")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs takes a count of 1 or more")
    return options


FAILURES = (KitError, InterpolationError, characterised.CellError, logic.LogicError, measures.MeasureError, netlist.NetlistError,
            runner.RunError)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    options = arguments(argv)
    corners = list(dict.fromkeys(options.corners or CORNERS))
    cells = list(dict.fromkeys(options.cells or ROW_CELLS))
    started = time.monotonic()
    try:
        libraries = {name: liberty.library_path(options.lib, find_corner(name)) for name in corners}
        listed = pending_keys(options.pending)
        results = measure(libraries, cells, corners, options.netlists, options.runs, options.jobs)
    except UnknownCorner as error:
        print(f"interpolation: {error.args[0]}", file=sys.stderr)
        return 1
    except FAILURES as error:
        print(f"interpolation: {error}", file=sys.stderr)
        return 1
    command = "python -m goguard.characterise.interpolation " + shlex.join(argv)
    text = report_text(results, command, time.monotonic() - started, options.jobs, listed)
    write_atomically(options.report, text)
    write_atomically(Path(options.runs, "points.txt"), points_text(results))
    print(text, end="")
    measured = {(cell, corner) for cell in cells for corner in corners}
    unlisted, stale = listing([error for result in results for error in result.errors], listed, measured)
    for key in unlisted:
        print(f"interpolation: {key} is past the limit and has no row in {options.pending}", file=sys.stderr)
    for key in stale:
        print(f"interpolation: {key} stands in {options.pending}, and the point is within the limit or was not measured",
              file=sys.stderr)
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    sys.exit(main())
