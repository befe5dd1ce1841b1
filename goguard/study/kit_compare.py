import argparse
import ast
import math
import re
import shlex
import sys
import time
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from goguard import kit
from goguard.cells.catalogue import ROW_CELLS, SUPPLIES, Pin, RowCell
from goguard.characterise import cells as characterised
from goguard.characterise import decks as deckmaker
from goguard.characterise import grid, logic, measures, netlist, runner
from goguard.corners import corner as find_corner
from goguard.views import liberty, write_atomically

CORNER = "typ_1p20V_25C"

# compared points in ns and pF, each a point of the characteriser's index and of the kit's delay tables
SLEW_NS = 0.0966
LOADS_PF = (0.001, 0.0234, 0.108)
ENERGY_POINT = (0.0186, 0.001)
POINT_TOLERANCE = 1e-6
DECK_TAG = "c"

ENERGY_FACTOR = 1.5
DELAY_LIMIT = 0.10
CAPACITANCE_LIMIT = 0.15
MILLER_WEIGHT = 2
EPSILON_0 = 8.8541878176e-12
WIDTH_UNIT = 1e-6
MODEL_FILE = "sg13g2_moslv_parm.lib"
CORNER_FILE = "cornerMOSlv.lib"
MODELS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}
JUNCTION = ("cjorbot", "cjorsti", "cjorgat", "vbirbot", "vbirsti", "vbirgat", "pbot", "psti", "pgat")
OVERLAP = ("epsroxo", "toxovo", "lov", "wot", "dwq", "cfrw")
SWITCHES = {"swjuncap": 3, "swjunasym": 0, "swgeo": 1}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*('[^']*'|[^\s']+)")
FEMTO, PICO = 1e15, 1e12

OURS = ROW_CELLS["GR_INV_X1"]

# the kit's subckt has its own port order, and the decks place xdut's nodes in the order of cell.ports
KIT_CELL = RowCell("sg13g2_inv_1", 3, (Pin("Y", "OUTPUT"), Pin("A", "INPUT")) + SUPPLIES, {"Y": "!A"})


class CompareError(ValueError):
    pass


def kit_library():
    return kit.folder() / "libs.ref/sg13g2_stdcell"


def kit_lef():
    return kit_library() / "lef/sg13g2_stdcell.lef"


def kit_liberty(corner):
    return kit_library() / f"lib/sg13g2_stdcell_{corner.name}.lib"


def spice_value(word, where):
    match = SPICE_NUMBER.fullmatch(word)
    if not match:
        raise CompareError(f"{where}: {word!r} is no number")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def lef_size(path, macro):
    """(width, height) in um of a MACRO."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: no such LEF file")
    text = path.read_text(errors="replace")
    block = re.search(rf"(?ms)^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$", text)
    if not block:
        raise CompareError(f"{path}: no MACRO {macro}")
    size = re.search(r"(?m)^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block[1])
    if not size:
        raise CompareError(f"{path}: MACRO {macro} has no SIZE")
    try:
        return float(size[1]), float(size[2])
    except ValueError:
        raise CompareError(f"{path}: MACRO {macro} has an unreadable SIZE ({size[0].strip()})") from None


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    values: dict


@dataclass(frozen=True)
class Parasitics:
    path: Path
    ports: tuple
    devices: tuple
    capacitors: tuple


def read_netlist(path, name):
    """The devices and capacitors of .subckt name in an extracted netlist. A line that is neither fails, naming the file."""
    path = Path(path)
    ports = netlist.subckt_ports(path, name)
    lines = []
    for at, line in enumerate(path.read_text(errors="replace").split("\n"), 1):
        if line.lstrip().startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
        else:
            lines.append((at, line))
    start = next(k for k, (_, line) in enumerate(lines) if [word.lower() for word in line.split()[:2]] == [".subckt", name.lower()])
    devices, capacitors, closed = [], [], False
    for at, line in lines[start + 1:]:
        words = line.split()
        where = f"{path}: line {at}"
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".ends":
            closed = True
            break
        if head.startswith("x") and len(words) >= 6 and all("=" not in word for word in words[1:6]):
            values = {}
            for word in words[6:]:
                key, equals, value = word.partition("=")
                if not equals or not key:
                    raise CompareError(f"{where}: cannot read {word!r} in {line.strip()!r}")
                values[key.lower()] = spice_value(value, where)
            devices.append(Device(words[0], tuple(words[1:5]), words[5], values))
        elif head.startswith("c") and len(words) == 4:
            capacitors.append((words[0], words[1], words[2], spice_value(words[3], where)))
        else:
            raise CompareError(f"{where}: cannot read {line.strip()!r}")
    if not closed:
        raise CompareError(f"{path}: .subckt {name} has no .ends")
    if not devices:
        raise CompareError(f"{path}: .subckt {name} holds no device")
    return Parasitics(path, tuple(ports), tuple(devices), tuple(capacitors))


def evaluate(text, names, where):
    """A model card value: a number or a quoted expression of + - * / over numbers and parameters."""
    text = text.strip().strip("'").strip()

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise CompareError(f"{where}: {node.id} is not defined")
            return float(names[node.id.lower()])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            return value(node.operand) * (-1 if isinstance(node.op, ast.USub) else 1)
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = value(node.left), value(node.right)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right, ast.Mult: lambda: left * right,
                          ast.Div: lambda: left / right}
            return operations[type(node.op)]()
        raise CompareError(f"{where}: cannot evaluate {text!r}")

    try:
        return value(ast.parse(text, mode="eval"))
    except (SyntaxError, ZeroDivisionError) as error:
        raise CompareError(f"{where}: cannot evaluate {text!r} ({error})") from None


def corner_parameters(path, section):
    """The .param values of one .LIB section of the kit's corner file."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: no such model file")
    found = re.search(rf"(?ims)^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\s+{re.escape(section)}\s*$", path.read_text(errors="replace"))
    if not found:
        raise CompareError(f"{path}: no section {section}")
    values = {}
    for line in found[1].split("\n"):
        if line.strip().lower().startswith(".param"):
            for key, raw in ASSIGNMENT.findall(line):
                values[key.lower()] = evaluate(raw, {}, f"{path}: {key} of {section}")
    return values


def model_card(path, model):
    """{parameter: text} of one .model card."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: no such model file")
    lines = path.read_text(errors="replace").split("\n")
    start = next((at for at, line in enumerate(lines) if [word.lower() for word in line.split()[:2]] == [".model", model.lower()]), None)
    if start is None:
        raise CompareError(f"{path}: no .model {model}")
    card = {}
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        card |= {key.lower(): raw for key, raw in ASSIGNMENT.findall(line)}
    return card


def model_parameters(device, corner, folder=None):
    """The junction and overlap parameters of a device's model at a corner, as its instance sets them."""
    folder = Path(folder or deckmaker.models_folder())
    model = MODELS.get(device.model.lower())
    if model is None:
        raise CompareError(f"{device.name}: model {device.model} has no junction data here (known: {', '.join(MODELS)})")
    names = corner_parameters(folder / CORNER_FILE, f"mos_{corner.process}")
    names |= {"pre_layout": device.values.get("pre_layout", 1.0), "ng": device.values.get("ng", 1.0), "rfmode": 0.0}
    card = model_card(folder / MODEL_FILE, model)
    values = {}
    for key in JUNCTION + OVERLAP + tuple(SWITCHES):
        if key not in card:
            raise CompareError(f"{folder / MODEL_FILE}: .model {model} has no {key}")
        values[key] = evaluate(card[key], names, f"{folder / MODEL_FILE}: {key} of {model}")
    for key, wanted in SWITCHES.items():
        if values[key] != wanted:
            raise CompareError(f"{folder / MODEL_FILE}: {key} of {model} is {values[key]:g}, and the hand calculation takes {wanted}")
    return values


@dataclass(frozen=True)
class Share:
    label: str
    farads: float
    weight: int

    @property
    def counted(self):
        return self.farads * self.weight


def swing_capacitance(zero_bias, built_in, grading, volts):
    """Charge over volts of a junction with JUNCAP2's C0 (1 + V/Vbi)^-P, reverse biased from 0 to volts."""
    return zero_bias * built_in / (1 - grading) * ((1 + volts / built_in) ** (1 - grading) - 1) / volts


def output_shares(parasitics, cell, output, vdd, parameters, coupling=MILLER_WEIGHT):
    """The capacitances on an output node, each with the number of times a rise and fall pair charges it.

    parameters(device) gives the model values. A capacitance to an input counts coupling times, twice for an
    inverting cell driven by a step, since the input and the output then move apart by 2 VDD."""
    inputs = {pin.upper() for pin in cell.inputs}
    shares = []

    # wiring from the extraction
    for name, first, second, farads in parasitics.capacitors:
        ends = {first.upper(), second.upper()}
        if output.upper() in ends and len(ends) == 2:
            other = (ends - {output.upper()}).pop()
            shares.append(Share(f"{name}, {output} to {other}", farads, coupling if other in inputs else 1))

    # drain junctions, overlap and fringe
    for device in parasitics.devices:
        drain, gate, source, _ = device.nodes
        sides = [side for side, node in (("d", drain), ("s", source)) if node.upper() == output.upper()]
        if not sides:
            continue
        if len(sides) > 1:
            raise CompareError(f"{parasitics.path}: {device.name} has both its drain and its source on {output}")
        side = sides[0]
        missing = [key for key in ("w", f"a{side}", f"p{side}") if key not in device.values]
        if missing:
            raise CompareError(f"{parasitics.path}: {device.name} has no {', '.join(missing)}")
        if device.values.get("ng", 1) != 1 or device.values.get("m", 1) != 1:
            raise CompareError(f"{parasitics.path}: {device.name} has several fingers or a multiplier, which the hand calculation leaves out")
        found = parameters(device)
        width = device.values["w"]
        gate_edge = width - 2 * found["wot"]
        isolation_edge = device.values[f"p{side}"] - gate_edge
        if isolation_edge < 0:
            raise CompareError(f"{parasitics.path}: {device.name} has a perimeter shorter than its gate edge")
        junction = [("bottom", found["cjorbot"] * device.values[f"a{side}"], found["vbirbot"], found["pbot"]),
                    ("isolation edge", found["cjorsti"] * isolation_edge, found["vbirsti"], found["psti"]),
                    ("gate edge", found["cjorgat"] * gate_edge, found["vbirgat"], found["pgat"])]
        for label, zero_bias, built_in, grading in junction:
            shares.append(Share(f"{device.name} {device.model} junction, {label}", swing_capacitance(zero_bias, built_in, grading, vdd), 1))
        weight = coupling if gate.upper() in inputs else 1
        overlap = EPSILON_0 * found["epsroxo"] * (gate_edge + found["dwq"]) * found["lov"] / found["toxovo"]
        fringe = found["cfrw"] * (width + found["dwq"]) / WIDTH_UNIT
        shares.append(Share(f"{device.name} {device.model} gate-drain overlap", overlap, weight))
        shares.append(Share(f"{device.name} {device.model} outer fringe", fringe, weight))
    if not shares:
        raise CompareError(f"{parasitics.path}: nothing is connected to {output}")
    return shares


def hand_energy(shares, vdd):
    """Energy the supply gives per rise and fall pair to the counted capacitance, short circuit left out."""
    return sum(share.counted for share in shares) * vdd ** 2


@dataclass(frozen=True)
class EnergyCheck:
    cell: str
    simulated: float
    hand: float
    factor: float

    @property
    def ratio(self):
        return self.simulated / self.hand

    @property
    def passed(self):
        return 1 / self.factor <= self.ratio <= self.factor


def energy_check(cell, simulated, hand, factor=ENERGY_FACTOR):
    if not (simulated > 0 and hand > 0):
        raise CompareError(f"{cell}: energies must be above zero to compare (simulated {simulated:.3g} J, hand calculation {hand:.3g} J)")
    return EnergyCheck(cell, simulated, hand, factor)


@dataclass(frozen=True)
class Agreement:
    figure: str
    measured: float
    listed: float
    limit: float

    @property
    def deviation(self):
        return self.measured / self.listed - 1

    @property
    def passed(self):
        return abs(self.deviation) <= self.limit


def listed_figures(path, cell, slew, loads):
    """{figure: value in s or F} from the kit's Liberty: delays at (slew, load) and the input capacitances."""
    path = Path(path)
    try:
        library = liberty.read(path)
    except liberty.LibertyError as error:
        raise CompareError(str(error)) from None
    time_scale = liberty.unit_scale(library.attributes.get("time_unit"), liberty.TIME_UNITS, f"{path}: time_unit", CompareError)
    load_scale = liberty.unit_scale(library.attributes.get("capacitive_load_unit"), liberty.CAPACITANCE_UNITS,
                                    f"{path}: capacitive_load_unit", CompareError)
    templates = {each.name: each for each in library.all("lu_table_template")}
    group = next((each for each in library.all("cell") if each.name == cell.name), None)
    if group is None:
        raise CompareError(f"{path}: no cell {cell.name}")
    pins = {each.name: each for each in group.all("pin")}
    (pin,), (output,) = cell.inputs, cell.outputs
    if pin not in pins or output not in pins:
        raise CompareError(f"{path}: cell {cell.name} lacks pin {pin if pin not in pins else output}")
    arc = next((each for each in pins[output].all("timing") if each.attributes.get("related_pin") == pin), None)
    if arc is None:
        raise CompareError(f"{path}: cell {cell.name} has no timing from {pin} to {output}")
    found = {}
    for edge in ("rise", "fall"):
        table = arc.first(f"cell_{edge}")
        if table is None:
            raise CompareError(f"{path}: cell {cell.name} has no cell_{edge} table from {pin} to {output}")
        for load in loads:
            where = f"{path}: cell_{edge} of {cell.name}"
            value = liberty.table_entry(table, slew / time_scale, load / load_scale, where, CompareError, templates)
            found[("delay", edge, load)] = value * time_scale
    for key in ("rise_capacitance", "fall_capacitance", "capacitance"):
        word = pins[pin].attributes.get(key)
        if word is None:
            raise CompareError(f"{path}: pin {pin} of {cell.name} has no {key}")
        try:
            found[(key,)] = float(word) * load_scale
        except (TypeError, ValueError):
            raise CompareError(f"{path}: {key} of {cell.name} pin {pin} is no number ({word!r})") from None
    return found


def liberty_agreements(measured, listed, delay_limit=DELAY_LIMIT, capacitance_limit=CAPACITANCE_LIMIT):
    """Each figure listed in the Liberty against the same figure measured, with its limit."""
    agreements = []
    for key, value in listed.items():
        if key not in measured:
            raise CompareError(f"no measured figure for {' '.join(map(str, key))}")
        if key[0] == "delay":
            label = f"{key[1]} delay at {key[2] * PICO:g} pF"
            limit = delay_limit
        else:
            label = key[0].replace("_", " ")
            limit = capacitance_limit
        agreements.append(Agreement(label, measured[key], value, limit))
    return agreements


@dataclass
class Figures:
    cell: object
    netlist: Path
    size: tuple
    leakage: dict
    delay: dict
    slew: dict
    energy: dict
    capacitance: dict

    @property
    def area(self):
        return self.size[0] * self.size[1]

    @property
    def input_capacitance(self):
        return (self.capacitance["rise"] + self.capacitance["fall"]) / 2

    def listed_keys(self):
        found = {("delay", edge, load * 1e-12): self.delay[edge][load] for edge in ("rise", "fall") for load in LOADS_PF}
        found[("rise_capacitance",)] = self.capacitance["rise"]
        found[("fall_capacitance",)] = self.capacitance["fall"]
        found[("capacitance",)] = self.input_capacitance
        return found


def index_point(points, wanted, unit, what):
    """wanted, once it is found exactly once among the points of an index."""
    liberty.index_position(points, wanted, what, CompareError, rel_tol=POINT_TOLERANCE, label=f"the compared {wanted:g} {unit}")
    return wanted


def simulated_points():
    """(slews in ns, loads in pF) of the timing decks: the compared ones and the energy point, and no others."""
    slews = {index_point(grid.SLEWS_NS, slew, "ns", "grid.SLEWS_NS") for slew in (SLEW_NS, ENERGY_POINT[0])}
    loads = {index_point(grid.LOADS_PF, load, "pF", "grid.LOADS_PF") for load in (*LOADS_PF, ENERGY_POINT[1])}
    return tuple(sorted(slews)), tuple(sorted(loads))


def cell_decks(cell, corner, path):
    """The static deck and a timing deck at each simulated slew, over the simulated loads."""
    (arc,) = logic.arcs(cell)
    slews, loads = simulated_points()
    timing = [deckmaker.timing_deck(cell, corner, path, arc, (), k, slews, loads, DECK_TAG) for k in range(len(slews))]
    return [deckmaker.static_deck(cell, corner, path)] + timing


def figures_of(cell, path, size, corner, decks, found):
    leakage = next(result for deck, result in zip(decks, found) if deck.plan["kind"] == "static")
    _, loads = simulated_points()

    # each output edge by its slew and load
    edges = {}
    for deck, result in zip(decks, found):
        if deck.plan["kind"] != "timing":
            continue
        for edge, (delay, slew, energy, charge) in result:
            edges[(deck.plan["slew"], loads[edge.index], edge.output_edge)] = {
                "delay": delay, "slew": slew, "energy": energy, "charge": charge, "input edge": edge.input_edge}

    def measured(slew, load, output_edge):
        if (slew, load, output_edge) not in edges:
            raise CompareError(f"{cell.name}: no {output_edge} edge was measured at slew {slew:g} ns, load {load:g} pF")
        return edges[(slew, load, output_edge)]

    delay = {edge: {load: measured(SLEW_NS, load, edge)["delay"] for load in LOADS_PF} for edge in ("rise", "fall")}
    slew = {edge: {load: measured(SLEW_NS, load, edge)["slew"] for load in LOADS_PF} for edge in ("rise", "fall")}
    energy = {point: sum(measured(*point, edge)["energy"] for edge in ("rise", "fall"))
              for point in [(SLEW_NS, load) for load in LOADS_PF] + [ENERGY_POINT]}

    # input charge at the smallest compared load
    capacitance = {}
    for output_edge in ("rise", "fall"):
        figures = measured(SLEW_NS, min(LOADS_PF), output_edge)
        capacitance[figures["input edge"]] = abs(figures["charge"]) / corner.vdd
    return Figures(cell, Path(path), size, leakage, delay, slew, energy, capacitance)


def measure(pairs, corner, root, jobs):
    """[Figures] of each (cell, netlist, LEF size), from one batch of ngspice runs."""
    work = []
    for cell, path, size in pairs:
        netlist.check(path, cell)
        work.append((cell, path, size, cell_decks(cell, corner, path)))
    owners = {id(deck): cell for cell, _, _, decks in work for deck in decks}
    found = runner.run_all([deck for *_, decks in work for deck in decks], Path(root), jobs,
                           lambda deck, text: characterised.interpret(owners[id(deck)], deck, text, root))
    results, at = [], 0
    for cell, path, size, decks in work:
        results.append(figures_of(cell, path, size, corner, decks, found[at:at + len(decks)]))
        at += len(decks)
    return results


def hand_shares(cell, path, corner, folder=None):
    parasitics = read_netlist(path, cell.name)
    (output,) = cell.outputs
    return output_shares(parasitics, cell, output, corner.vdd, lambda device: model_parameters(device, corner, folder))


@dataclass
class Study:
    corner: object
    ours: Figures
    kit: Figures
    shares: dict
    energy: list
    agreements: list
    liberty: Path
    command: str
    started: datetime
    seconds: float
    jobs: int

    @property
    def passed(self):
        return all(check.passed for check in self.energy) and all(check.passed for check in self.agreements)


def study(netlists, lef_folder, root, jobs, command):
    started, clock = datetime.now(timezone.utc), time.monotonic()
    corner = find_corner(CORNER)
    loads = [load * 1e-12 for load in LOADS_PF]
    slew = SLEW_NS * 1e-9
    paths = {cell.name: Path(netlists) / f"{cell.name}.spice" for cell in (OURS, KIT_CELL)}

    # everything read before anything runs
    simulated_points()
    sizes = {OURS.name: lef_size(Path(lef_folder) / f"{OURS.name}.lef", OURS.name), KIT_CELL.name: lef_size(kit_lef(), KIT_CELL.name)}
    shares = {cell.name: hand_shares(cell, paths[cell.name], corner) for cell in (OURS, KIT_CELL)}
    listed = listed_figures(kit_liberty(corner), KIT_CELL, slew, loads)

    ours, theirs = measure([(cell, paths[cell.name], sizes[cell.name]) for cell in (OURS, KIT_CELL)], corner, root, jobs)
    energy = [energy_check(result.cell.name, result.energy[ENERGY_POINT], hand_energy(shares[result.cell.name], corner.vdd))
              for result in (ours, theirs)]
    agreements = liberty_agreements(theirs.listed_keys(), listed)
    return Study(corner, ours, theirs, shares, energy, agreements, kit_liberty(corner), command, started, time.monotonic() - clock, jobs)


def number(value, digits=4):
    return f"{value:.{digits}g}"


def results_rows(result):
    ours, theirs = result.ours, result.kit
    rows = [("area (um²)", ours.area, theirs.area, 1)]
    for quantity, table, unit in (("delay", "delay", "ps"), ("output slew", "slew", "ps")):
        for edge in ("rise", "fall"):
            for load in LOADS_PF:
                rows.append((f"{edge} {quantity} at {load:g} pF ({unit})", getattr(ours, table)[edge][load],
                             getattr(theirs, table)[edge][load], PICO))
    for load in LOADS_PF:
        rows.append((f"energy, rise plus fall, at {load:g} pF (fJ)", ours.energy[(SLEW_NS, load)], theirs.energy[(SLEW_NS, load)],
                     FEMTO))
    for state in ours.leakage:
        rows.append((f"leakage with {logic.when(state)} (pW)", ours.leakage[state], theirs.leakage[state], PICO))
    rows.append(("input capacitance of A (fF)", ours.input_capacitance, theirs.input_capacitance, FEMTO))
    return [(label, number(a * scale), number(b * scale), number(a / b, 3) if b else "none") for label, a, b, scale in rows]


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(map(str, row)) + " |" for row in rows]


def listing(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def verdicts(result):
    energy = [check.cell for check in result.energy if not check.passed]
    failing = [check.figure for check in result.agreements if not check.passed]
    first = ("The energy check passes for both cells." if not energy else
             f"The energy check fails for {listing(energy)}.")
    if failing:
        second = (f"Of the {len(result.agreements)} figures set against the kit's Liberty, {len(result.agreements) - len(failing)} "
                  f"are within their limits, and the {listing(failing)} {'is' if len(failing) == 1 else 'are'} not.")
    else:
        second = f"All {len(result.agreements)} figures set against the kit's Liberty are within their limits."
    return f"{first} {second}"


def report(result):
    corner, ours, theirs = result.corner, result.ours, result.kit
    loads = listing([f"{load:g}" for load in LOADS_PF])
    when = result.started.strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        "# GR_INV_X1 against sg13g2_inv_1",
        "",
        "GR_INV_X1 is the ringed inverter of goguard, and sg13g2_inv_1 is the smallest inverter of the kit's sg13g2_stdcell "
        "library. Both are simulated on the netlists that signoff extracts from their layouts, with the characteriser's own "
        "decks, runs and measures, at the same input slew and the same loads.",
        "",
        "## Run",
        "",
        f"The figures on this page come from `{result.command}`, run on {when} in {result.seconds:.1f} s with "
        f"{result.jobs} ngspice jobs of one thread each. It read `{ours.netlist}` and `{theirs.netlist}`, which "
        "`signoff extract signoff/goguard.toml` and `signoff extract signoff/goguard.toml sg13g2_inv_1` write. "
        f"The corner is {corner.name}, at {corner.vdd:g} V and {corner.temp:g} °C with the {corner.process} models. "
        f"The input slew is {SLEW_NS:g} ns and the loads are {loads} pF, all points of the index of "
        f"the kit's delay tables. {verdicts(result)}",
        "",
        "## Results",
        "",
        "Delays run from 50 % of the input to 50 % of the output, and slews from 20 % to 80 % of the output. Energy is the "
        "characteriser's internal energy, the charge the supply gives during an edge times VDD, less the standing current and, "
        "on a rising output, less the load's own C VDD². Leakage is the supply current times VDD in each input state. Input "
        "capacitance is the charge that the source of A gives during an edge at the smallest load, over VDD. It is the same "
        "for a rising and a falling input, since the charge runs between the same two settled states. The ratio is GR_INV_X1 "
        f"over sg13g2_inv_1. Areas are from the LEF views, `lef/{OURS.name}.lef` and `{kit.shown(kit_lef())}`.",
        "",
        *table(("figure", OURS.name, KIT_CELL.name, "ratio"), results_rows(result)),
        "",
    ]
    lines += energy_section(result)
    lines += liberty_section(result)
    lines += limits_section(result)
    return "\n".join(lines) + "\n"


def energy_section(result):
    vdd = result.corner.vdd
    shares = result.shares[OURS.name]
    check = next(check for check in result.energy if check.cell == OURS.name)
    point_slew, point_load = ENERGY_POINT
    rows = [(share.label, number(share.farads * FEMTO), share.weight, number(share.counted * FEMTO)) for share in shares]
    rows.append(("total", "", "", number(sum(share.counted for share in shares) * FEMTO)))
    if check.simulated < check.hand:
        sign = ("The simulated figure is the lower, so at this point the charge passed to the rails outweighs the "
                "short-circuit energy and the channel charge.")
    else:
        sign = ("The simulated figure is the higher, by the short-circuit energy and the channel charge less the charge "
                "passed to the rails.")
    checks = [(each.cell, number(each.simulated * FEMTO), number(each.hand * FEMTO), number(each.ratio, 3),
               number((each.simulated - each.hand) * FEMTO, 3), "pass" if each.passed else "FAIL") for each in result.energy]
    return [
        "## Energy against a hand calculation",
        "",
        f"The hand calculation takes the capacitance on Y of `{result.ours.netlist}` and charges it from the supply once per "
        "rise and fall pair, so E = C VDD². The wiring is the extraction's Cw capacitors on Y. The drain junction of each "
        "device has JUNCAP2's bottom, isolation edge and gate edge parts, from ad and pd, with the gate edge taken as the "
        "effective width W − 2 wot and the isolation edge as pd less that width, as swjuncap = 3 sets them. Each part's charge "
        "over a reverse bias from 0 V to VDD is C0 Vbi / (1 − P) ((1 + VDD / Vbi)^(1 − P) − 1), and the table lists that "
        "charge over VDD. The parameters cjorbot, cjorsti, cjorgat, vbirbot, vbirsti, vbirgat, pbot, psti and pgat of the "
        f"models sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp are read from `{kit.shown(deckmaker.models_folder() / MODEL_FILE)}`, with "
        f"the factors of section mos_{result.corner.process} of `{kit.shown(deckmaker.models_folder() / CORNER_FILE)}`. The gate-drain "
        "overlap is ε0 epsroxo (W − 2 wot + dwq) lov / toxovo, with lov at pre_layout = 0 as the extracted instances set it, "
        "and the outer fringe is cfrw (W + dwq) / 1 um.",
        "",
        "The Y to A wiring, the overlap and the fringe lie between the input and the output, which move in opposite directions, "
        f"so each takes a swing of 2 VDD and counts twice. The check is made at the smallest slew of the kit's index, {point_slew:g} ns, "
        f"and the smallest load, {point_load:g} pF, where the input edge is the fastest against the output's. Counting twice is "
        "exact only for a step at the input. During a ramp, the device that still holds the output passes part of the coupled "
        "charge to its own rail instead of the supply, which lowers the simulated figure, while short-circuit current and the "
        "channel charge of the switching devices raise it. The difference between the figures holds these. The simulated "
        "figure is the characteriser's rise energy plus fall energy at that point, and the check passes when the two agree "
        f"within a factor of {ENERGY_FACTOR:g}.",
        "",
        *table(("part on Y", "C (fF)", "counted", "counted C (fF)"), rows),
        "",
        f"At VDD = {vdd:g} V the hand figure of {OURS.name} is {number(check.hand * FEMTO)} fJ and the simulated one "
        f"{number(check.simulated * FEMTO)} fJ, a ratio of {number(check.ratio, 3)}. {sign} The kit cell goes through the "
        "same calculation on its own netlist.",
        "",
        *table(("cell", "simulated (fJ)", "hand calculation (fJ)", "ratio", "difference (fJ)", "verdict"), checks),
        "",
    ]


def liberty_section(result):
    rows = []
    for each in result.agreements:
        scale = PICO if each.figure.endswith("pF") else FEMTO
        unit = "ps" if scale == PICO else "fF"
        rows.append((f"{each.figure} ({unit})", number(each.measured * scale), number(each.listed * scale),
                     f"{each.deviation * 100:+.1f} %", f"{each.limit * 100:g} %", "pass" if each.passed else "FAIL"))
    return [
        "## Kit cell against the kit's Liberty",
        "",
        f"The kit cell's measured delays and input capacitance are set against `{kit.shown(result.liberty)}` at the same slew and loads. "
        f"They are points of its index, so no table is interpolated. Delays must agree within {DELAY_LIMIT * 100:g} %. Input "
        f"capacitance must agree within {CAPACITANCE_LIMIT * 100:g} %, since the Liberty's own rise_capacitance_range and "
        "fall_capacitance_range reach about 12 % to either side of the listed value, and the measure here is one slew and one "
        "load of that range. The deviation is the measured figure over the listed one, less one.",
        "",
        *table(("figure", "measured", "Liberty", "deviation", "limit", "verdict"), rows),
        "",
    ]


def limits_section(result):
    return [
        "## Limits",
        "",
        "The kit's Liberty does not record the netlist or the input waveform it was made with, so the check against it tests "
        "this method and the Magic extraction together. The characteriser drives a straight ramp, and the measured delays fall "
        "furthest below the Liberty where the input ramp and the output edge take about the same time, which is where the "
        "shape of the input waveform matters most. Magic's extraction gives lumped capacitances and no wire resistance. The "
        "hand calculation takes the junction parameters at their reference temperature, trj, and the overlap at its oxide "
        "value, although PSP lowers it when the overlap region depletes. Input capacitance is the charge between two settled "
        "states, so it holds the coupling to Y in full. The comparison covers one corner, one slew and three loads, and "
        "leakage is the VDD current alone.",
    ]


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m goguard.study.kit_compare",
                                     description="Set GR_INV_X1 against the kit's sg13g2_inv_1 on their extracted netlists.")
    parser.add_argument("--out", required=True, metavar="FILE", help="the report, in Markdown")
    parser.add_argument("--netlists", default="build/extracted", metavar="FOLDER", help="holds CELL.spice (default: build/extracted)")
    parser.add_argument("--lef", default="lef", metavar="FOLDER", help=f"holds {OURS.name}.lef (default: lef)")
    parser.add_argument("--runs", default="build/kit_compare", metavar="FOLDER", help="a run folder per deck (default: build/kit_compare)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each (default: 2)")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs takes a count of 1 or more")
    return options


FAILURES = (kit.KitError, CompareError, characterised.CellError, logic.LogicError, measures.MeasureError, netlist.NetlistError, runner.RunError)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    options = arguments(argv)
    command = "python -m goguard.study.kit_compare " + shlex.join(argv)
    try:
        result = study(options.netlists, options.lef, options.runs, options.jobs, command)
    except FAILURES as error:
        print(f"kit_compare: {error}", file=sys.stderr)
        return 1
    write_atomically(options.out, report(result))
    print(f"wrote {options.out}")
    for check in result.energy:
        print(f"energy of {check.cell}: simulated {check.simulated * FEMTO:.4g} fJ, hand calculation {check.hand * FEMTO:.4g} fJ, "
              f"ratio {check.ratio:.3g}, {'pass' if check.passed else 'FAIL'}")
    for check in result.agreements:
        print(f"{KIT_CELL.name} {check.figure}: {check.deviation * 100:+.1f} % of the Liberty, limit {check.limit * 100:g} %, "
              f"{'pass' if check.passed else 'FAIL'}")
    print(f"ran in {result.seconds:.1f} s with {options.jobs} jobs")
    if not result.passed:
        print("kit_compare: a cross-check fails; see the report", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
