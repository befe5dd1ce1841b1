import argparse
import os
import sys
import tempfile
from pathlib import Path

from goguard import template
from goguard.cells import mcml, row
from goguard.cells.catalogue import MCML_CELLS, ROW_CELLS
from goguard.layout.canvas import LayoutError, read_cell
from goguard.views import lef


CELLS = [*ROW_CELLS, *mcml.GENERATORS]


class BuildError(RuntimeError):
    pass


def write_atomic(path, writer):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=path.suffix)
    os.close(handle)
    try:
        writer(temporary)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)


def write_text(path, text):
    write_atomic(path, lambda name: Path(name).write_text(text))


def build_gds(cells, out):
    for name in cells:
        canvas = row.draw(name) if name in ROW_CELLS else mcml.draw(name)
        write_atomic(Path(out) / f"{name}.gds", canvas.write)


def build_lef(cells, gds, out):
    write_text(Path(out) / f"{template.SITE_NAME}.lef", lef.site_lef())
    for name in cells:
        try:
            layout, cell = read_cell(Path(gds) / f"{name}.gds", name)
            if name in ROW_CELLS:
                text = lef.cell_lef(cell, ROW_CELLS[name])
            else:
                text = lef.block_lef(cell, MCML_CELLS[name])
        except (LayoutError, ValueError) as error:
            raise BuildError(str(error)) from None
        write_text(Path(out) / f"{name}.lef", text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m goguard.build")
    parser.add_argument("view", choices=["gds", "lef"])
    parser.add_argument("--cells", nargs="*", default=CELLS)
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in CELLS]
    try:
        if unknown:
            raise BuildError(f"unknown cell {', '.join(unknown)}")
        if args.view == "gds":
            build_gds(args.cells, args.out)
        else:
            build_lef(args.cells, args.gds, args.out)
    except BuildError as error:
        print(f"goguard: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
