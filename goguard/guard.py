import argparse
import concurrent.futures
import itertools
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from goguard import template as t
from goguard.build import CELLS
from goguard.cells.catalogue import ROW_CELLS
from goguard.layout.canvas import DBU, LayoutError, read_cell
from goguard.views import run_line

DECK = Path(__file__).resolve().parent.parent / "rules" / "guard.drc"
RULES = ("ring.closed", "ring.width", "ring.poly")
ARRAY = "GUARD_ABUTTED"
ARRAY_TARGET = "abutted rows"

# room between abutted groups, wider than the NWell and implant overhangs
GROUP_SPACE = 2.4
GROUPS_PER_LINE = 8
LISTED = 20


class GuardError(RuntimeError):
    pass


@dataclass(frozen=True)
class Violation:
    rule: str
    box: db.DBox
    place: str = ""

    def where(self):
        b = self.box
        text = f"{b.left:.3f},{b.bottom:.3f} .. {b.right:.3f},{b.top:.3f} um"
        return f"{text} in {self.place}" if self.place else text


@dataclass
class Result:
    target: str
    gds: Path
    violations: list = field(default_factory=list)
    error: str = ""

    def count(self, rule):
        return sum(1 for violation in self.violations if violation.rule == rule)

    @property
    def passed(self):
        return not self.error and not self.violations

    def lines(self):
        if self.error:
            return [f"{self.target}: error: {self.error}"]
        lines = [f"{self.target}: {v.rule} at {v.where()}" for v in self.violations[:LISTED]]
        if len(self.violations) > LISTED:
            lines.append(f"{self.target}: and {len(self.violations) - LISTED} more")
        return lines


def value_box(value):
    if value.is_polygon():
        return value.polygon().bbox()
    if value.is_edge_pair():
        return value.edge_pair().bbox()
    if value.is_box():
        return value.box()
    if value.is_edge():
        return value.edge().bbox()
    raise GuardError(f"unparsed value {value.to_s()!r}")


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise GuardError(f"{path}: no report written")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(path))
    except RuntimeError as error:
        raise GuardError(f"{path}: garbled report ({error})") from None

    names = [category.name() for category in database.each_category()]
    missing = [rule for rule in RULES if rule not in names]
    unknown = [name for name in names if name not in RULES]
    if missing:
        raise GuardError(f"{path}: no section for {', '.join(missing)}")
    if unknown:
        raise GuardError(f"{path}: unknown rule {', '.join(unknown)}")

    violations = []
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name()
        values = list(item.each_value())
        if not values:
            raise GuardError(f"{path}: {rule} item without a shape")
        for value in values:
            violations.append(Violation(rule, value_box(value)))
    return violations


def run_deck(gds, report, deck=DECK, klayout="klayout"):
    gds, report = Path(gds), Path(report)
    if not gds.is_file():
        raise GuardError(f"{gds}: layout not found")
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    command = [klayout, "-b", "-r", str(deck), "-rd", f"input={gds.resolve()}", "-rd", f"report={report.resolve()}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise GuardError(f"{klayout}: not found") from None
    if result.returncode != 0:
        lines = [line for line in (result.stderr + result.stdout).splitlines() if line.strip()]
        reason = lines[0] if lines else "no message"
        raise GuardError(f"{gds}: deck exited {result.returncode}: {reason}")
    return read_report(report)


def placements(first, second, widths):
    """Two cells side by side in three rows that share rails (N, FS, N), each cell upright or mirrored."""
    height = t.ROW_HEIGHT
    for first_mirror, second_mirror in itertools.product((False, True), repeat=2):
        group = []
        for row in range(3):
            flipped = row == 1
            y = row * height + (height if flipped else 0)
            x = 0.0
            for name, mirror in ((first, first_mirror), (second, second_mirror)):
                width = widths[name]
                if mirror and flipped:
                    trans = db.DTrans(db.DTrans.R180, x + width, y)
                elif mirror:
                    trans = db.DTrans(db.DTrans.M90, x + width, y)
                elif flipped:
                    trans = db.DTrans(db.DTrans.M0, x, y)
                else:
                    trans = db.DTrans(x, y)
                group.append((name, trans))
                x += width
        label = f"{first}{' mirrored' if first_mirror else ''} | {second}{' mirrored' if second_mirror else ''}"
        yield label, group


def abutted_array(gds_dir, cells, path):
    """Every ordered pair of row cells, abutted in both flips; returns each group's box and name."""
    layout = db.Layout()
    layout.dbu = DBU
    for name in cells:
        try:
            _, source = read_cell(Path(gds_dir) / f"{name}.gds", name)
        except LayoutError as error:
            raise GuardError(str(error)) from None
        layout.create_cell(name).copy_tree(source)

    top = layout.create_cell(ARRAY)
    widths = {name: ROW_CELLS[name].sites * t.SITE_WIDTH for name in cells}
    pitch_x = 2 * max(widths.values()) + GROUP_SPACE
    pitch_y = 3 * t.ROW_HEIGHT + GROUP_SPACE
    groups = []
    pairs = itertools.product(cells, repeat=2)
    for index, (label, group) in enumerate(placement for pair in pairs for placement in placements(*pair, widths)):
        origin = db.DVector((index % GROUPS_PER_LINE) * pitch_x, (index // GROUPS_PER_LINE) * pitch_y)
        for name, trans in group:
            placed = db.DTrans(origin) * trans
            top.insert(db.DCellInstArray(layout.cell(name).cell_index(), placed))
        width = sum(widths[name] for name, _ in group[:2])
        groups.append((label, db.DBox(origin.x, origin.y, origin.x + width, origin.y + 3 * t.ROW_HEIGHT)))

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return groups


def group_of(box, groups):
    centre = box.center()
    for label, area in groups:
        if area.enlarged(t.SITE_WIDTH, t.SITE_WIDTH).contains(centre):
            return label
    return "no group"


def check(target, gds, out, deck=DECK, groups=None):
    result = Result(target, Path(gds))
    try:
        violations = run_deck(gds, Path(out) / f"{target.replace(' ', '_')}.lyrdb", deck)
    except GuardError as error:
        result.error = str(error)
        return result
    if groups:
        violations = [Violation(v.rule, v.box, group_of(v.box, groups)) for v in violations]
    result.violations = violations
    return result


def report_text(results, command):
    lines = [
        "written by goguard.guard",
        f"run: {command}",
        f"at: {run_line()}",
        "deck: rules/guard.drc",
        "",
    ]
    name_width = max(len("target"), *(len(result.target) for result in results))
    lines.append("  ".join(["target".ljust(name_width), *(rule.ljust(11) for rule in RULES)]).rstrip())
    for result in results:
        if result.error:
            cells = ["error".ljust(11)] * len(RULES)
        else:
            cells = [("pass" if not result.count(rule) else f"fail {result.count(rule)}").ljust(11) for rule in RULES]
        lines.append("  ".join([result.target.ljust(name_width), *cells]).rstrip())

    failures = [result for result in results if not result.passed]
    if failures:
        lines.append("")
        for result in failures:
            lines.extend(result.lines())
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m goguard.guard")
    parser.add_argument("--gds", default="build/gds", help="folder of the cells' GDS")
    parser.add_argument("--cells", nargs="*", default=CELLS)
    parser.add_argument("--block", help="routed block GDS")
    parser.add_argument("--out", default="build/guard")
    parser.add_argument("--report", help="default: OUT/guard.txt")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        print(f"guard: unknown cell {', '.join(unknown)}", file=sys.stderr)
        return 1
    out = Path(args.out)
    targets = [Result(name, Path(args.gds) / f"{name}.gds") for name in args.cells]
    groups = None
    rows = [name for name in args.cells if name in ROW_CELLS]
    if rows:
        array = Result(ARRAY_TARGET, out / f"{ARRAY}.gds")
        try:
            groups = abutted_array(args.gds, rows, array.gds)
        except GuardError as error:
            array.error = str(error)
        targets.append(array)
    if args.block:
        targets.append(Result("routed block", Path(args.block)))

    def run(target):
        if target.error:
            return target
        return check(target.target, target.gds, out, groups=groups if target.target == ARRAY_TARGET else None)

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(run, targets))

    command = "python -m goguard.guard " + " ".join(argv if argv is not None else sys.argv[1:])
    report = Path(args.report) if args.report else out / "guard.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(report_text(results, command.strip()))

    for result in results:
        for line in result.lines():
            print(f"guard: {line}", file=sys.stderr)
    failed = [result for result in results if not result.passed]
    print(f"guard: {len(results) - len(failed)} of {len(results)} layouts pass {', '.join(RULES)}; report {report}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
