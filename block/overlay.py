import argparse
import re
import shutil
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from goguard.cells.catalogue import MCML_CELLS, ROW_CELLS  # noqa: E402


# the kit sets these with plain export after the design config is read
OVERRIDDEN = ["PLACE_SITE", "TIEHI_CELL_AND_PORT", "TIELO_CELL_AND_PORT", "MIN_BUF_CELL_AND_PORTS", "ABC_DRIVER_CELL"]


def copy_kit(kit, platform):
    # the kit's cells, macros and I/O stay behind: only its rules and scripts are copied
    for path in kit.iterdir():
        if path.is_file():
            shutil.copyfile(path, platform / path.name)
    (platform / "lef").mkdir()
    shutil.copyfile(kit / "lef/sg13g2_tech.lef", platform / "lef/sg13g2_tech.lef")
    shutil.copytree(kit / "drc", platform / "drc")


def soften(config):
    text = config.read_text()
    for name in OVERRIDDEN:
        text, count = re.subn(rf"(?m)^export {name} *=", f"export {name} ?=", text)
        if count != 1:
            raise SystemExit(f"{config}: expected one plain export of {name}, found {count}")
    # the kit appends its own cells to DONT_USE_CELLS, which this library does not hold
    text, count = re.subn(r"(?m)^export DONT_USE_CELLS \+=", "export DONT_USE_CELLS ?=", text)
    if count != 1:
        raise SystemExit(f"{config}: expected one DONT_USE_CELLS +=, found {count}")
    config.write_text(text)


def macros(build, names):
    found = []
    for name in names:
        path = build / f"lef/{name}.lef"
        if not path.is_file():
            raise SystemExit(f"{path} is missing")
        macro = re.search(rf"(?ms)^MACRO {name}\s.*?^END {name}\s*$", path.read_text())
        if not macro:
            raise SystemExit(f"{path}: no MACRO {name}")
        found.append(macro[0])
    return found


def write_lef(parts, out):
    header = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;'
    out.write_text("\n".join(part.strip("\n") + "\n" for part in [header, *parts]) + "END LIBRARY\n")


def cell_lef(build, names, out):
    site = (build / "lef/GR_SITE.lef").read_text()
    blocks = re.findall(r"(?ms)^SITE (\S+).*?^END \1\s*$", site)
    if blocks != ["GR_SITE"]:
        raise SystemExit(f"{build}/lef/GR_SITE.lef: expected the site GR_SITE, found {blocks}")
    write_lef([re.search(r"(?ms)^SITE GR_SITE.*?^END GR_SITE\s*$", site)[0], *macros(build, names)], out)


def block_lef(build, names, out):
    parts = macros(build, names)
    for name, macro in zip(names, parts):
        if not re.search(r"(?m)^\s*CLASS BLOCK\s*;", macro):
            raise SystemExit(f"{build}/lef/{name}.lef: {name} is not CLASS BLOCK")
    write_lef(parts, out)


def cell_gds(build, names, out):
    # each cell is flattened, so subcells of one file cannot replace same-named subcells of another
    merged = db.Layout()
    merged.dbu = 0.001
    for name in names:
        path = build / f"gds/{name}.gds"
        if not path.is_file():
            raise SystemExit(f"{path} is missing")
        layout = db.Layout()
        layout.read(str(path))
        if not layout.has_cell(name):
            raise SystemExit(f"{path}: no cell {name}")
        if layout.dbu != merged.dbu:
            raise SystemExit(f"{path}: database unit {layout.dbu}, not {merged.dbu}")
        cell = layout.cell(name)
        cell.flatten(-1, True)
        merged.create_cell(name).copy_tree(cell)
    merged.write(str(out))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--kit", type=Path, required=True)
    parser.add_argument("--build", type=Path, required=True)
    args = parser.parse_args()

    platform = args.build / "platform/ihp-sg13g2"
    if platform.exists():
        shutil.rmtree(platform)
    platform.mkdir(parents=True)
    copy_kit(args.kit, platform)
    soften(platform / "config.mk")

    names = list(ROW_CELLS)
    for folder in ("gds", "lib"):
        (platform / folder).mkdir()
    cell_lef(args.build, names, platform / "lef/goguard.lef")
    cell_gds(args.build, names, platform / "gds/goguard.gds")
    block_lef(args.build, list(MCML_CELLS), platform / "lef/goguard_mcml.lef")
    cell_gds(args.build, list(MCML_CELLS), platform / "gds/goguard_mcml.gds")
    for lib in sorted((args.build / "lib").glob("goguard_*.lib")):
        shutil.copyfile(lib, platform / "lib" / lib.name)
    for name in ("goguard_typ_1p20V_25C.lib", "goguard_mcml_typ_1p20V_25C.lib"):
        if not (platform / "lib" / name).exists():
            raise SystemExit(f"{args.build}/lib/{name} is missing")
    print(f"platform in {platform}: {len(names)} row cells, {len(MCML_CELLS)} macros")


if __name__ == "__main__":
    main()
