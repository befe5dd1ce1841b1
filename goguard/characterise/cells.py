from dataclasses import dataclass
from pathlib import Path

from goguard.cells.catalogue import ROW_CELLS
from goguard.corners import corner as find_corner

from . import decks as deckmaker
from . import logic, measures, netlist, runner

LEAKAGE_FLOOR_W = -1e-15


class CellError(ValueError):
    pass


@dataclass
class CellResult:
    cell: object
    corner: object
    leakage: dict
    capacitance: dict
    arcs: list

    @property
    def mean_leakage(self):
        return sum(self.leakage.values()) / len(self.leakage)


def catalogue_cell(name):
    try:
        return ROW_CELLS[name]
    except KeyError:
        raise CellError(f"unknown cell '{name}' (known: {', '.join(ROW_CELLS)})") from None


def netlist_path(folder, cell):
    return Path(folder) / f"{cell.name}.spice"


def plan(cell_names, corner_names, folder):
    """(cells, corners, {cell name: netlist}), each checked before anything runs."""
    corners = [find_corner(name) for name in corner_names]
    cells = [catalogue_cell(name) for name in cell_names]
    for cell in cells:
        logic.arcs(cell)
    paths = {cell.name: netlist.check(netlist_path(folder, cell), cell) for cell in cells}
    return cells, corners, paths


def functions(cell):
    trees = {output: logic.parse(text) for output, text in cell.functions.items()}
    return {output: (lambda levels, tree=tree: logic.evaluate(tree, levels)) for output, tree in trees.items()}


def leakage_of(found, source):
    checked = {}
    for state, watts in found.items():
        if watts < LEAKAGE_FLOOR_W:
            shown = logic.when(state) or "no inputs"
            raise measures.MeasureError(f"{source}: leakage with {shown} is {watts:.3g} W, below zero")
        checked[state] = max(0.0, watts)
    return checked


def interpret(cell, deck, text, root):
    """The leakage of a static deck, or the edges of a timing deck, checked as soon as its run ends."""
    source = deck.log(root)
    values = measures.read(text, deck.measures, source)
    if deck.plan["kind"] == "static":
        return leakage_of(measures.static(deck, values, functions(cell), source), source)
    return measures.edges(deck, values, source)


def gather(cell, corner, decks, found):
    leakage = [figures for deck, figures in zip(decks, found) if deck.plan["kind"] == "static"]
    if len(leakage) != 1:
        raise CellError(f"{cell.name}, {corner.name}: expected one static deck, found {len(leakage)}")

    tables, charges = measures.timing(decks, found)
    arcs = []
    for arc in logic.arcs(cell):
        timed = measures.slowest(tables[arc, side] for side in arc.sides)
        for kind in ("delay", "slew", "energy"):
            for edge, table in getattr(timed, kind).items():
                measures.complete(table, f"{cell.name} {arc.name} {kind} {edge}, {corner.name}")
        arcs.append((arc, timed))

    return CellResult(cell, corner, leakage[0], capacitance(cell, corner, charges, corner.vdd), arcs)


def capacitance(cell, corner, charges, swing):
    """{pin: {edge: mean input charge over the input swing}}."""
    found = {}
    for pin in cell.inputs:
        rise, fall = (charges.get((pin, edge)) for edge in ("rise", "fall"))
        if not rise or not fall:
            raise CellError(f"{cell.name}, {corner.name}: no charge was measured on {pin}")
        found[pin] = {"rise": sum(rise) / len(rise) / swing, "fall": sum(fall) / len(fall) / swing}
    return found


def characterise(cell_names, corner_names, folder, root, workers):
    """[CellResult] for each corner and cell, in that order."""
    cells, corners, paths = plan(cell_names, corner_names, folder)
    work = [(cell, corner, deckmaker.cell_decks(cell, corner, paths[cell.name])) for corner in corners for cell in cells]
    owners = {id(deck): cell for cell, _, decks in work for deck in decks}
    found = runner.run_all([deck for _, _, decks in work for deck in decks], Path(root), workers,
                           lambda deck, text: interpret(owners[id(deck)], deck, text, root))
    results, at = [], 0
    for cell, corner, decks in work:
        results.append(gather(cell, corner, decks, found[at:at + len(decks)]))
        at += len(decks)
    return results
