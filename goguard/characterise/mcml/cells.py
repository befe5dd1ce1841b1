from pathlib import Path

from goguard.cells.catalogue import MCML_CELLS
from goguard.characterise import netlist, runner
from goguard.characterise import measures as row_measures
from goguard.characterise import cells as row_cells
from goguard.characterise.cells import CellError, CellResult, functions
from goguard.corners import corner as find_corner

from . import decks as deckmaker
from . import fixture as fixtures
from . import grid, measures


def logic_cells():
    return [name for name, cell in MCML_CELLS.items() if cell.role == "logic"]


def catalogue_cell(name):
    if name not in logic_cells():
        raise CellError(f"'{name}' is no MCML logic cell (known: {', '.join(logic_cells())})")
    return MCML_CELLS[name]


def plan(cell_names, corner_names, folder, config):
    """(cells, corners, {cell name: [netlists]}, {cell name: fixture lines}), each checked before anything runs."""
    corners = [find_corner(name) for name in corner_names]
    cells = [catalogue_cell(name) for name in cell_names]
    paths, fixture = {}, {}
    for cell in cells:
        deckmaker.arcs(cell)
        fixture[cell.name] = fixtures.lines(config, cell.name)
        around = [name for name in fixtures.subcircuits(fixture[cell.name], MCML_CELLS) if name != cell.name]
        paths[cell.name] = [netlist.check(Path(folder, f"{name}.spice"), MCML_CELLS[name]) for name in [cell.name, *around]]
    return cells, corners, paths, fixture


def interpret(cell, deck, text, root):
    source = deck.log(root)
    values = row_measures.read(text, deck.measures, source)
    if deck.plan["kind"] == "static":
        return measures.static(deck, values, functions(cell), source)
    return measures.timing(deck, values, source)


def window_energy(edges, windows, edge, vdd):
    """What the supply gives in the edge's window beyond its standing current, less C * VDD**2 for each output that
    rises there: the Liberty convention, which leaves the load's own charge to the timing tool's switching energy."""
    supply, _ = windows[edge.window, edge.index]
    rising = [other for other in edges if other.window == edge.window and other.index == edge.index and other.output_edge == "rise"]
    return -vdd * supply - sum(other.load for other in rising) * vdd ** 2


def gather(cell, corner, decks, found, root):
    static = [figures for deck, figures in zip(decks, found) if deck.plan["kind"] == "static"]
    if len(static) != 1:
        raise CellError(f"{cell.name}, {corner.name}: expected one static deck, found {len(static)}")
    power, levels = static[0]

    # tables of each pin, side state and output, every window checked against the operating points
    tables, charges = {}, {}
    for deck, (edges, windows) in zip(decks, found):
        if deck.plan["kind"] != "timing":
            continue
        pin, side, row = deck.plan["pin"], deck.plan["side"], deck.plan["slew_index"]
        low, high = (deckmaker.state(cell, side + ((pin, bit),)) for bit in (0, 1))
        for edge, (delay, slew, start, end) in edges.items():
            measures.settled(edge, start, end, levels, *((low, high) if edge.window == 0 else (high, low)), deck.log(root))
            energy = window_energy(edges, windows, edge, corner.vdd)
            timed = tables.setdefault((pin, side, edge.output), row_measures.Timing())
            for table, figure in ((timed.delay, delay), (timed.slew, slew), (timed.energy, energy)):
                table.setdefault(edge.output_edge, measures.empty_table())[row][edge.index] = figure
        for (window, index), (_, inputs) in windows.items():
            if index == 0:
                for name, charge in inputs.items():
                    rising = dict(high if window == 0 else low)[name] == 1
                    charges.setdefault((name, "rise" if rising else "fall"), []).append(abs(charge))

    # the slowest side state of each arc
    arcs = []
    for arc in deckmaker.arcs(cell):
        found_sides = [tables.get((arc.pin, side, arc.output)) for side in arc.sides]
        if None in found_sides:
            raise CellError(f"{cell.name}, {corner.name}: {arc.name} was not measured in every side state")
        for timed in found_sides:
            for kind in ("delay", "slew", "energy"):
                if set(getattr(timed, kind)) != {"rise", "fall"}:
                    raise CellError(f"{cell.name}, {corner.name}: {arc.name} lacks a rise or a fall {kind} table")
        timed = row_measures.slowest(found_sides)
        for kind in ("delay", "slew", "energy"):
            for edge in ("rise", "fall"):
                measures.complete(getattr(timed, kind)[edge], f"{cell.name} {arc.name} {kind} {edge}, {corner.name}")
        arcs.append((arc, timed))

    # input capacitance, charge over the input swing at the smallest load
    return CellResult(cell, corner, power, row_cells.capacitance(cell, corner, charges, grid.INPUT_SWING_V), arcs)


def characterise(cell_names, corner_names, folder, root, workers, config):
    """[CellResult] for each corner and MCML cell, in that order."""
    cells, corners, paths, fixture = plan(cell_names, corner_names, folder, config)
    work = [(cell, corner, deckmaker.cell_decks(cell, corner, paths[cell.name], fixture[cell.name])) for corner in corners for cell in cells]
    owners = {id(deck): cell for cell, _, decks in work for deck in decks}
    found = runner.run_all([deck for _, _, decks in work for deck in decks], Path(root), workers,
                           lambda deck, text: interpret(owners[id(deck)], deck, text, root))
    results, at = [], 0
    for cell, corner, decks in work:
        results.append(gather(cell, corner, decks, found[at:at + len(decks)], root))
        at += len(decks)
    return results
