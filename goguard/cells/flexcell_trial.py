import argparse
import os
import shutil
import subprocess
import sys
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from goguard import kit
from goguard import template as t
from goguard.layout.canvas import LayoutError, read_cell
from goguard.tech import LAYERS

MAX_JOBS = 2
DEFAULT_RAILS = (0.44, 1.12, 0.22)

# goguard cell, nearest flexcell cell, factory call
TARGETS = (
    ("GR_INV_X1", "inv_x1", lambda factory: factory.inv(drive=1)),
    ("GR_TIEHL", "zeroone_x1", lambda factory: factory.zeroone()),
    ("GR_TAP", "tie", lambda factory: factory.fill(well_tie=True)),
    ("GR_TAP", "tie_diff", lambda factory: factory.fill(well_tie=True, max_diff=True)),
)


class TrialError(RuntimeError):
    pass


@dataclass(frozen=True)
class Properties:
    height: float
    width: float
    vss_rail: tuple | None
    vdd_rail: tuple | None
    poly: str
    ptap_ring: str
    ntap_ring: str


@dataclass
class DrcResult:
    count: int
    rules: Counter


@dataclass
class Row:
    target: str
    canvas: str
    cell: str
    gds: Path | None = None
    error: str | None = None
    properties: Properties | None = None
    fault: str | None = None
    drc: DrcResult | None = None
    drc_error: str | None = None


# measurement

def read_top(path, name):
    try:
        return read_cell(path, name)
    except LayoutError as error:
        raise TrialError(str(error)) from None


def _region(layout, cell, name):
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def rail_extent(metal, left, right, y, reach):
    """Band around y where metal covers the whole span left..right, as (bottom, top) in dbu."""
    band = db.Region(db.Box(left, y - reach, right, y + reach))
    gaps = band - metal
    bottom, top = y - reach, y + reach
    for gap in gaps.each():
        box = gap.bbox()
        if box.bottom < y < box.top:
            return None
        if box.top <= y:
            bottom = max(bottom, box.top)
        if box.bottom >= y:
            top = min(top, box.bottom)
    if top <= bottom:
        return None
    return bottom, top


def ring_state(taps, devices):
    if taps.is_empty():
        return "none"
    holes = taps.holes()
    if devices.is_empty():
        return "tap only" if holes.is_empty() else "closed"
    if holes.is_empty() or not (devices - holes).is_empty():
        return "open"
    return "closed"


def measure(path, name):
    layout, cell = read_top(path, name)
    dbu = layout.dbu

    outline = _region(layout, cell, "prBoundary")
    if outline.is_empty():
        raise TrialError(f"{path}: cell {name} has no outline on prBoundary {LAYERS['prBoundary']}")
    box = outline.bbox()

    activ = _region(layout, cell, "Activ")
    poly = _region(layout, cell, "GatPoly")
    implant = _region(layout, cell, "pSD")
    well = _region(layout, cell, "NWell")
    metal = _region(layout, cell, "Metal1")

    # diffusion kinds
    nmos = activ - implant - well
    pmos = activ & implant & well
    ptap = (activ & implant) - well
    ntap = (activ & well) - implant

    # gates
    if (poly & nmos).is_empty() or (poly & pmos).is_empty():
        sharing = "no pair"
    elif poly.overlapping(nmos).overlapping(pmos).is_empty():
        sharing = "split"
    else:
        sharing = "shared"

    # rails, searched half a row either side of each edge
    reach = box.height() // 2
    rails = []
    for y in (box.bottom, box.top):
        extent = rail_extent(metal, box.left, box.right, y, reach)
        rails.append(None if extent is None else (round((extent[0] - y) * dbu, 4), round((extent[1] - y) * dbu, 4)))

    return Properties(
        height=round(box.height() * dbu, 4),
        width=round(box.width() * dbu, 4),
        vss_rail=rails[0],
        vdd_rail=rails[1],
        poly=sharing,
        ptap_ring=ring_state(ptap, nmos),
        ntap_ring=ring_state(ntap, pmos),
    )


# drc

def drc_command(gds, topcell, run_dir):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise TrialError("PYTHON_EXE must be set for the kit's DRC runner")
    try:
        runner = kit.folder() / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    except kit.KitError as error:
        raise TrialError(str(error)) from None
    if not runner.is_file():
        raise TrialError(f"{runner}: DRC runner not found")
    # one part and one thread per run keeps each run on a single core
    return [
        python, str(runner), f"--path={gds}", f"--topcell={topcell}", f"--run_dir={run_dir}",
        "--no_density", "--mp=1", "--density_thr=1",
    ]


def read_report(report):
    report = Path(report)
    if not report.is_file():
        raise TrialError(f"{report}: DRC report not found")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(report))
    except RuntimeError as error:
        raise TrialError(f"{report}: unreadable DRC report ({error})") from None
    rules = Counter()
    for item in database.each_item():
        category = database.category_by_id(item.category_id())
        if category is None:
            raise TrialError(f"{report}: marker without a rule")
        rules[category.path().replace("'", "")] += 1
    return DrcResult(sum(rules.values()), rules)


def judge_drc(returncode, report):
    """The runner exits 1 both on violations and on its own errors, so the report decides."""
    if returncode not in (0, 1):
        raise TrialError(f"DRC runner exited with {returncode}")
    result = read_report(report)
    if returncode == 0 and result.count:
        raise TrialError(f"DRC runner passed but {report} holds {result.count} markers")
    if returncode == 1 and not result.count:
        raise TrialError(f"DRC runner failed and {report} holds no markers; see its log")
    return result


def run_drc(gds, topcell, run_dir):
    gds, run_dir = Path(gds), Path(run_dir)
    command = drc_command(gds.resolve(), topcell, run_dir.resolve())

    # stale reports from an earlier run would be read as this run's result
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)

    with open(run_dir / "runner.out", "w") as log:
        returncode = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    return judge_drc(returncode, run_dir / f"{gds.stem}_{topcell}_full.lyrdb")


# generation

def row_canvas(rail):
    from c4m.flexcell import StdCellCanvas
    from c4m.pdk import ihpsg13g2 as kit

    default = kit.stdcellcanvas
    return StdCellCanvas(
        tech=kit.tech,
        nmos=default.nmos, nmos_min_w=default._nmos_min_w,
        pmos=default.pmos, pmos_min_w=default._pmos_min_w,
        cell_height=t.ROW_HEIGHT, cell_horplacement_grid=t.SITE_WIDTH,
        m1_vssrail_width=rail, m1_vddrail_width=rail,
        well_edge_height=t.NWELL_BOTTOM,
    )


def canvases(rails):
    from c4m.pdk import ihpsg13g2 as kit

    found = [("kit", kit.stdcellcanvas)]
    for rail in rails:
        found.append((f"row-{rail:.2f}", row_canvas(rail)))
    return found


def export(cell, path):
    from c4m.pdk import ihpsg13g2 as kit
    from pdkmaster.io.klayout import export2db

    layout = export2db(
        cell, gds_layers=kit.gds_layers, textgds_layers=kit.textgds_layers,
        add_pin_label=True,
    )
    top = layout.cell(cell.name)
    boundary = cell.layout.boundary
    if boundary is None:
        raise TrialError(f"{cell.name} has no boundary")

    # flexcell keeps the outline off the stream; draw it where goguard's cells carry theirs
    scale = 1 / layout.dbu
    top.shapes(layout.layer(*LAYERS["prBoundary"])).insert(db.Box(
        round(boundary.left * scale), round(boundary.bottom * scale),
        round(boundary.right * scale), round(boundary.top * scale),
    ))

    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def generate(out, rails):
    from c4m.flexcell import factory as flexfactory
    from c4m.pdk import ihpsg13g2 as kit
    from pdkmaster.design import library

    rows = []
    for name, canvas in canvases(rails):
        lib = library.RoutingGaugeLibrary(name=f"trial_{name}", tech=kit.tech, routinggauge=canvas.routinggauge)
        factory = flexfactory.StdCellFactory(
            lib=lib, cktfab=kit.cktfab, layoutfab=kit.layoutfab, canvas=canvas,
        )
        for target, cell_name, make in TARGETS:
            row = Row(target, name, cell_name)
            rows.append(row)
            try:
                # the layout is built on first use in some cells, so touch it inside the guard
                cell = make(factory)
                cell.layout
            except Exception as error:
                row.error = f"{type(error).__name__}: {error}"
                continue

            # a failed export is this tool's fault, not a flexcell result
            row.cell = cell.name
            path = Path(out) / name / f"{cell.name}.gds"
            try:
                export(cell, path)
            except Exception as error:
                row.fault = f"export failed: {type(error).__name__}: {error}"
            else:
                row.gds = path
    return rows


def reference(out):
    from goguard.cells import row as goguard_row

    rows = []
    for target in goguard_row.GENERATORS:
        path = Path(out) / "goguard" / f"{target}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        goguard_row.draw(target).write(path)
        rows.append(Row(target, "goguard", target, gds=path))
    return rows


# report

def _rail(extent):
    if extent is None:
        return "none"
    bottom, top = extent
    return f"{top - bottom:.2f} ({bottom:+.2f}..{top:+.2f})"


def _generated(row):
    return "yes" if row.error is None else "no"


def table(rows):
    header = (
        "target", "canvas", "cell", "generated", "height", "width", "sites",
        "vss rail", "vdd rail", "nmos/pmos poly", "ptap ring", "ntap ring", "drc",
    )
    lines = []
    for row in rows:
        cells = [row.target, row.canvas, row.cell, _generated(row)]
        if row.properties is not None:
            found = row.properties
            cells += [
                f"{found.height:.2f}", f"{found.width:.2f}", f"{found.width / t.SITE_WIDTH:g}",
                _rail(found.vss_rail), _rail(found.vdd_rail),
                found.poly, found.ptap_ring, found.ntap_ring,
            ]
        else:
            cells += ["-"] * 8
        if row.drc is not None:
            cells.append(str(row.drc.count))
        elif row.drc_error is not None:
            cells.append("error")
        else:
            cells.append("-")
        lines.append(cells)
    widths = [max(len(str(value)) for value in column) for column in zip(header, *lines)]
    text = ["  ".join(value.ljust(width) for value, width in zip(header, widths)).rstrip()]
    for cells in lines:
        text.append("  ".join(str(value).ljust(width) for value, width in zip(cells, widths)).rstrip())
    return "\n".join(text)


def details(rows):
    text = []
    for row in rows:
        label = f"{row.canvas}/{row.cell}"
        if row.error is not None:
            text.append(f"{label}: generation failed: {row.error}")
        if row.fault is not None:
            text.append(f"{label}: {row.fault}")
        if row.drc_error is not None:
            text.append(f"{label}: drc failed to run: {row.drc_error}")
        if row.drc is not None and row.drc.count:
            rules = ", ".join(f"{rule} {count}" for rule, count in sorted(row.drc.rules.items()))
            text.append(f"{label}: drc {row.drc.count}: {rules}")
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m goguard.cells.flexcell_trial")
    parser.add_argument("--out", required=True)
    parser.add_argument("--rails", nargs="+", type=float, default=list(DEFAULT_RAILS))
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    args = parser.parse_args(argv)
    out = Path(args.out)

    rows = reference(out) + generate(out, args.rails)

    for row in rows:
        if row.gds is None:
            continue
        try:
            row.properties = measure(row.gds, row.cell)
        except TrialError as error:
            row.fault = f"measurement failed: {error}"

    def check(row):
        try:
            row.drc = run_drc(row.gds, row.cell, out / "drc" / row.canvas / row.cell)
        except (TrialError, OSError) as error:
            row.drc_error = str(error)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        list(pool.map(check, [row for row in rows if row.gds is not None]))

    print(f"flexcell trial, {datetime.now().astimezone():%Y-%m-%d %H:%M %Z}")
    print(table(rows))
    print()
    print(details(rows))
    broken = [row for row in rows if row.fault or row.drc_error]
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
