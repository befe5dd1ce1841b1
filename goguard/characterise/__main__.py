import argparse
import os
import sys
import time

from goguard.cells.catalogue import MCML_CELLS, ROW_CELLS
from goguard.corners import CORNERS, UnknownCorner
from goguard.kit import KitError
from goguard.views import liberty, write_atomically

from . import mcml
from .cells import CellError, characterise
from .logic import LogicError
from .mcml.decks import DeckError
from .mcml.fixture import FixtureError
from .measures import MeasureError
from .netlist import NetlistError
from .runner import RunError

FAILURES = (KitError, CellError, DeckError, FixtureError, LogicError, MeasureError, NetlistError, RunError, liberty.LibertyError)


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m goguard.characterise",
                                     description="Characterise the row cells and the MCML cells in ngspice and write one Liberty "
                                                 "file per family and corner.")
    parser.add_argument("--corner", action="append", dest="corners", metavar="NAME", help=f"default: all of {', '.join(CORNERS)}")
    parser.add_argument("--cell", action="append", dest="cells", metavar="NAME",
                        help="default: every row cell and every MCML logic and latch cell of the catalogue")
    parser.add_argument("--netlists", default="build/extracted", metavar="FOLDER", help="holds CELL.spice (default: build/extracted)")
    parser.add_argument("--out", default="build/lib", metavar="FOLDER", help="for the Liberty files (default: build/lib)")
    parser.add_argument("--runs", default="build/char", metavar="FOLDER", help="a run folder per deck (default: build/char)")
    parser.add_argument("--config", default="signoff/goguard.toml", metavar="FILE",
                        help="signoff configuration whose [[cell]] fixtures the MCML decks carry (default: signoff/goguard.toml)")
    parser.add_argument("--lef", default="build/lef", metavar="FOLDER", help="holds CELL.lef of each MCML cell, for its area "
                                                                               "(default: build/lef)")
    parser.add_argument("--jobs", "--workers", dest="jobs", type=int, default=os.cpu_count(),
                        help="ngspice runs at once, one thread each (default: the core count)")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs takes a count of 1 or more")
    return options


def libraries(options, corners, row_cells, mcml_cells):
    """{path: text} of every library that this run's cells complete."""
    texts = {}
    if row_cells:
        results = characterise(row_cells, corners, options.netlists, options.runs, options.jobs)
        if set(row_cells) == set(ROW_CELLS):
            for name in corners:
                found = [result for result in results if result.corner.name == name]
                texts[liberty.library_path(options.out, found[0].corner)] = liberty.library_text(found[0].corner, found)
        else:
            print("row Liberty not written: a library holds every row cell, and this run left some out")
    if mcml_cells:
        bias = [cell for cell in MCML_CELLS.values() if cell.role == "bias"]
        areas = {name: liberty.block_area(options.lef, name) for name in [*mcml_cells, *(cell.name for cell in bias)]}
        results = mcml.characterise(mcml_cells, corners, options.netlists, options.runs, options.jobs, options.config)
        if set(mcml_cells) == set(mcml.timed_cells()):
            for name in corners:
                found = [result for result in results if result.corner.name == name]
                path = liberty.library_path(options.out, found[0].corner, liberty.MCML)
                texts[path] = liberty.mcml_library_text(found[0].corner, found, areas, bias)
        else:
            print("MCML Liberty not written: a library holds every MCML logic and latch cell, and this run left some out")
    return texts


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    corners = list(dict.fromkeys(options.corners or CORNERS))
    cells = list(dict.fromkeys(options.cells or [*ROW_CELLS, *mcml.timed_cells()]))
    row_cells = [name for name in cells if name not in mcml.timed_cells()]
    mcml_cells = [name for name in cells if name in mcml.timed_cells()]
    started = time.monotonic()
    try:
        texts = libraries(options, corners, row_cells, mcml_cells)
        written = [write_atomically(path, text) for path, text in texts.items()]
    except UnknownCorner as error:
        print(f"characterise: {error.args[0]}", file=sys.stderr)
        return 1
    except FAILURES as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    print(f"characterised {len(cells)} cells at {len(corners)} corners in {time.monotonic() - started:.1f} s with {options.jobs} jobs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
