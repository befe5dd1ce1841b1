import argparse
import os
import sys
import time

from goguard.cells.catalogue import ROW_CELLS
from goguard.corners import CORNERS, UnknownCorner
from goguard.views import liberty, write_atomically

from .cells import CellError, characterise
from .logic import LogicError
from .measures import MeasureError
from .netlist import NetlistError
from .runner import RunError

FAILURES = (CellError, LogicError, MeasureError, NetlistError, RunError, liberty.LibertyError)


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m goguard.characterise",
                                     description="Characterise the row cells in ngspice and write one Liberty file per corner.")
    parser.add_argument("--corner", action="append", dest="corners", metavar="NAME", help=f"default: all of {', '.join(CORNERS)}")
    parser.add_argument("--cell", action="append", dest="cells", metavar="NAME", help="default: every row cell of the catalogue")
    parser.add_argument("--netlists", default="build/extracted", metavar="FOLDER", help="holds CELL.spice (default: build/extracted)")
    parser.add_argument("--out", default="build/lib", metavar="FOLDER", help="for goguard_CORNER.lib (default: build/lib)")
    parser.add_argument("--runs", default="build/char", metavar="FOLDER", help="a run folder per deck (default: build/char)")
    parser.add_argument("--jobs", "--workers", dest="jobs", type=int, default=os.cpu_count(),
                        help="ngspice runs at once, one thread each (default: the core count)")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs takes a count of 1 or more")
    return options


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    corners = list(dict.fromkeys(options.corners or CORNERS))
    cells = list(dict.fromkeys(options.cells or ROW_CELLS))
    started = time.monotonic()
    written = []
    try:
        results = characterise(cells, corners, options.netlists, options.runs, options.jobs)
        if set(cells) == set(ROW_CELLS):
            texts = {}
            for name in corners:
                found = [result for result in results if result.corner.name == name]
                texts[liberty.library_path(options.out, found[0].corner)] = liberty.library_text(found[0].corner, found)
            written = [write_atomically(path, text) for path, text in texts.items()]
        else:
            print("Liberty not written: a library holds every row cell, and this run left some out")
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
