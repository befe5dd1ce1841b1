from pathlib import Path

from goguard.cells.catalogue import MCML_CELLS
from goguard.characterise import netlist, runner
from goguard.characterise import measures as row_measures
from goguard.characterise import cells as row_cells
from goguard.characterise.cells import CellError, CellResult, functions
from goguard.corners import corner as find_corner

from . import bisection, grid, latch, measures
from . import decks as deckmaker
from . import fixture as fixtures

ROLES = ("logic", "latch")


def timed_cells():
    return [name for name, cell in MCML_CELLS.items() if cell.role in ROLES]


def catalogue_cell(name):
    if name not in timed_cells():
        raise CellError(f"'{name}' is no MCML logic or latch cell (known: {', '.join(timed_cells())})")
    return MCML_CELLS[name]


def cell_decks(cell, corner, paths, fixture):
    if cell.role == "latch":
        return latch.cell_decks(cell, corner, paths, fixture) + bisection.cell_decks(cell, corner, paths, fixture)
    return deckmaker.cell_decks(cell, corner, paths, fixture)


def plan(cell_names, corner_names, folder, config):
    """(cells, corners, {cell name: [netlists]}, {cell name: fixture lines}), each checked before anything runs."""
    corners = [find_corner(name) for name in corner_names]
    cells = [catalogue_cell(name) for name in cell_names]
    paths, fixture = {}, {}
    for cell in cells:
        if cell.role == "latch":
            latch.arcs(cell)
        else:
            deckmaker.arcs(cell)
        fixture[cell.name] = fixtures.lines(config, cell.name)
        around = [name for name in fixtures.subcircuits(fixture[cell.name], MCML_CELLS) if name != cell.name]
        # a latch's constraints are searched with a gate on its outputs at some loads
        loads = [name for name in grid.CONSTRAINT_GATES.values() if cell.role == "latch" and name not in around]
        paths[cell.name] = [netlist.check(Path(folder, f"{name}.spice"), MCML_CELLS[name]) for name in [cell.name, *around, *loads]]
    return cells, corners, paths, fixture


def interpret(cell, deck, text, root):
    source = deck.log(root)
    if deck.plan["kind"] == "constraint":
        return bisection.read(text, deck.plan, source)
    values = row_measures.read(text, deck.measures, source)
    if cell.role == "latch":
        return latch.static(cell, deck, values, source) if deck.plan["kind"] == "static" else latch.timing(deck, values, source)
    if deck.plan["kind"] == "static":
        return measures.static(deck, values, functions(cell), source)
    return measures.timing(deck, values, source)


def static_figures(cell, corner, decks, found):
    static = [figures for deck, figures in zip(decks, found) if deck.plan["kind"] == "static"]
    if len(static) != 1:
        raise CellError(f"{cell.name}, {corner.name}: expected one static deck, found {len(static)}")
    return static[0]


def gather(cell, corner, decks, found, root):
    if cell.role == "latch":
        return gather_latch(cell, corner, decks, found, root)
    power, levels = static_figures(cell, corner, decks, found)

    # tables of each pin, side state and output, every window checked against the operating points
    tables, charges = {}, {}
    for deck, (edges, windows) in zip(decks, found):
        if deck.plan["kind"] != "timing":
            continue
        pin, side, row = deck.plan["pin"], deck.plan["side"], deck.plan["slew_index"]
        low, high = (deckmaker.state(cell, side + ((pin, bit),)) for bit in (0, 1))
        for edge, (delay, slew, start, end) in edges.items():
            measures.settled(edge, start, end, levels, *((low, high) if edge.window == 0 else (high, low)), deck.log(root))
            energy = measures.window_energy(edges, windows, edge, corner.vdd)
            timed = tables.setdefault((pin, side, edge.output), row_measures.Timing())
            for table, figure in ((timed.delay, delay), (timed.slew, slew), (timed.energy, energy)):
                table.setdefault(edge.output_edge, measures.empty_table())[row][edge.index] = figure
        # only the switching pair: a side pair's charge is what the switching one couples into it
        switching = (pin, dict(deckmaker.pairs(cell))[pin])
        for (window, index), (_, inputs) in windows.items():
            if index == 0:
                for name in switching:
                    rising = dict(high if window == 0 else low)[name] == 1
                    charges.setdefault((name, "rise" if rising else "fall"), []).append(abs(inputs[name]))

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


def gather_latch(cell, corner, decks, found, root):
    power, levels = static_figures(cell, corner, decks, found)
    timed = [(deck, figures) for deck, figures in zip(decks, found) if deck.plan["kind"] == "timing"]
    tables, charges = latch.gather_timing(cell, corner, *zip(*timed), levels, root) if timed else ({}, {})
    arcs = latch.checked_arcs(cell, corner, tables)
    limits = {}
    for deck, figures in zip(decks, found):
        if deck.plan["kind"] == "constraint":
            limits.update(figures)
    constraints = bisection.tables(cell, corner, limits)
    capacitance = row_cells.capacitance(cell, corner, charges, grid.INPUT_SWING_V)
    return latch.LatchResult(cell, corner, power, capacitance, arcs, constraints)


def characterise(cell_names, corner_names, folder, root, workers, config):
    """[CellResult] for each corner and MCML cell, in that order."""
    cells, corners, paths, fixture = plan(cell_names, corner_names, folder, config)
    # an extracted MCML cell holds every finger as a device of its own, which made each run some 2.5 times slower
    paths = {name: [netlist.merged_copy(path, Path(root, "netlists")) for path in found] for name, found in paths.items()}
    work = [(cell, corner, cell_decks(cell, corner, paths[cell.name], fixture[cell.name])) for corner in corners for cell in cells]
    owners = {id(deck): cell for cell, _, decks in work for deck in decks}
    found = runner.run_all([deck for _, _, decks in work for deck in decks], Path(root), workers,
                           lambda deck, text: interpret(owners[id(deck)], deck, text, root))
    results, at = [], 0
    for cell, corner, decks in work:
        results.append(gather(cell, corner, decks, found[at:at + len(decks)], root))
        at += len(decks)
    return results
