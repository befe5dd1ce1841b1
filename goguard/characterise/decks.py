from dataclasses import dataclass
from pathlib import Path

from goguard import kit

from . import grid, logic

LEAD = 0.1e-9
TAIL = 0.01e-9
OPTIONS = "klu method=gear reltol=1e-4 chgtol=1e-16 trtol=1 abstol=1e-12"


@dataclass(frozen=True)
class Deck:
    corner: str
    cell: str
    name: str
    text: str
    measures: tuple
    netlist: Path
    plan: dict

    @property
    def folder(self):
        return Path(self.corner, self.cell, self.name)

    def log(self, root):
        return Path(root, self.folder, "ngspice.log")


@dataclass(frozen=True)
class Edge:
    """One output edge of a timing run: its window, and the names of its measures at one load."""

    output_edge: str
    input_edge: str
    start: float
    end: float
    load: float
    index: int

    def measure(self, quantity):
        return f"{quantity}_{self.output_edge}_{self.index}"


def models_folder():
    return kit.folder() / "libs.tech/ngspice/models"


def model_lines(corner):
    # the kit has no ss or ff section for resistors, capacitors and bipolars, so those stay typical
    folder = models_folder()
    diodes = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = (("MOSlv", f"mos_{corner.process}"), ("MOShv", f"mos_{corner.process}"), ("RES", "res_typ"),
                ("CAP", "cap_typ"), ("HBT", "hbt_typ"), ("DIO", f"dio_{diodes}"))
    return [f".lib {folder}/corner{file}.lib {section}" for file, section in sections]


def node(port):
    return port.lower()


def header(title, cell, corner, netlist):
    lines = [f"* {title}", *model_lines(corner), ".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
             f'.include "{Path(netlist).resolve()}"', f"xdut {' '.join(map(node, cell.ports))} {cell.name}"]
    for pin in cell.pins:
        if pin.use == "POWER":
            lines.append(f"v{node(pin.name)} {node(pin.name)} 0 {corner.vdd:g}")
        elif pin.use == "GROUND":
            lines.append(f"v{node(pin.name)} {node(pin.name)} 0 0")
    return lines


def waveform(slew, hold):
    """(pwl points of an input that rises and then falls, the two windows)."""
    ramp = grid.ramp(slew)
    rise = LEAD
    fall = rise + ramp + hold
    end = fall + ramp + hold
    points = [(0, 0), (rise, 0), (rise + ramp, 1), (fall, 1), (fall + ramp, 0), (end, 0)]
    return points, ((rise, fall), (fall, end))


def hold_time(slew, load):
    # generous on purpose: each window is checked afterwards for a settled output
    return 1e-9 + 2 * grid.ramp(slew) + 40e3 * (load + 10e-15)


def timing_deck(cell, corner, netlist, arc, side, slew_index, slews=grid.SLEWS_NS, loads=grid.LOADS_PF, tag="s"):
    """One input slew of one arc in one side state, both output edges, over every load (ns and pF, the index by default)."""
    slew = slews[slew_index] * 1e-9
    vdd = corner.vdd
    pin, output = node(arc.pin), node(arc.output)
    state = dict(side)
    title = f"{cell.name} {arc.pin} to {arc.output}" + (f" when {logic.when(side)}" if side else "") + f", slew {slew * 1e9:g} ns, {corner.name}"
    lines = header(title, cell, corner, netlist)

    # side inputs, the driven input and the loads
    lines += [f"v{node(name)} {node(name)} 0 {vdd * level:g}" for name, level in state.items()]
    lines += [f"v{pin} {pin} 0 pwl(0 0 1 0)"]
    lines += [f"cload_{node(name)} {node(name)} 0 1f" for name in cell.outputs]
    lines += [f".option {OPTIONS}", ".control"]

    # one run per load, each with both output edges
    edges, names = [], []
    first, second = ("rise", "fall") if arc.sense == "positive_unate" else ("fall", "rise")
    for k, load in enumerate(loads):
        farads = load * 1e-12
        points, windows = waveform(slew, hold_time(slew, farads))
        pwl = " ".join(f"{time:.6g} {vdd * share:g}" for time, share in points)
        step = min(grid.ramp(slew), 20e-12) / 20
        limit = min(grid.ramp(slew), 1e-9) / 10
        lines += [f"alter @v{pin}[pwl] = [ {pwl} ]", f"alter cload_{output} = {farads:.6g}",
                  f"tran {step:.4g} {points[-1][0] + TAIL:.6g} 0 {limit:.4g}"]
        for (output_edge, input_edge), (start, end) in zip(((first, "rise"), (second, "fall")), windows):
            edge = Edge(output_edge, input_edge, start, end, farads, k)
            low, high = (grid.SLEW_LOWER * vdd, grid.SLEW_UPPER * vdd)
            slew_from, slew_to = (low, high) if output_edge == "rise" else (high, low)
            window = f"from={start:.6g} to={end:.6g}"
            lines += [
                f"meas tran {edge.measure('delay')} trig v({pin}) val={grid.INPUT_THRESHOLD * vdd:g} {input_edge}=1 td={start:.6g}"
                f" targ v({output}) val={grid.OUTPUT_THRESHOLD * vdd:g} {output_edge}=1 td={start:.6g}",
                f"meas tran {edge.measure('lastdelay')} trig v({pin}) val={grid.INPUT_THRESHOLD * vdd:g} {input_edge}=1 td={start:.6g}"
                f" targ v({output}) val={grid.OUTPUT_THRESHOLD * vdd:g} {output_edge}=last",
                f"meas tran {edge.measure('slew')} trig v({output}) val={slew_from:g} {output_edge}=1 td={start:.6g}"
                f" targ v({output}) val={slew_to:g} {output_edge}=1 td={start:.6g}",
                f"meas tran {edge.measure('settled')} find v({output}) at={end:.6g}",
                f"meas tran {edge.measure('supply')} integ i(v{node(supply(cell))}) {window}",
                f"meas tran {edge.measure('standing')} find i(v{node(supply(cell))}) at={end:.6g}",
                f"meas tran {edge.measure('charge')} integ i(v{pin}) {window}",
                f"meas tran {edge.measure('leak')} find i(v{pin}) at={end:.6g}",
            ]
            names += [edge.measure(quantity) for quantity in ("delay", "lastdelay", "slew", "settled", "supply", "standing", "charge", "leak")]
            edges.append(edge)
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    plan = {"kind": "timing", "arc": arc, "side": side, "slew_index": slew_index, "slew": slews[slew_index], "edges": tuple(edges),
            "vdd": vdd}
    name = f"{arc.name}" + (f"_{logic.when(side).replace('!', 'n').replace('&', '_')}" if side else "") + f"_{tag}{slew_index}"
    return Deck(corner.name, cell.name, name, "\n".join(lines), tuple(names), Path(netlist), plan)


def supply(cell):
    return next(pin.name for pin in cell.pins if pin.use == "POWER")


def static_deck(cell, corner, netlist):
    """The operating point in every input state, for leakage and the output levels."""
    lines = header(f"{cell.name} leakage, {corner.name}", cell, corner, netlist)
    lines += [f"v{node(pin)} {node(pin)} 0 0" for pin in cell.inputs]
    lines += [f".option {OPTIONS}", ".control"]
    names, states = [], logic.states(cell)
    for k, state in enumerate(states):
        lines += [f"alter v{node(pin)} dc = {corner.vdd * level:g}" for pin, level in state]
        lines += ["op", f"let supply_{k} = i(v{node(supply(cell))})", f"print supply_{k}"]
        names.append(f"supply_{k}")
        for output in cell.outputs:
            lines += [f"let level_{node(output)}_{k} = v({node(output)})", f"print level_{node(output)}_{k}"]
            names.append(f"level_{node(output)}_{k}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    plan = {"kind": "static", "states": tuple(states), "vdd": corner.vdd}
    return Deck(corner.name, cell.name, "static", "\n".join(lines), tuple(names), Path(netlist), plan)


def cell_decks(cell, corner, netlist):
    decks = [static_deck(cell, corner, netlist)]
    for arc in logic.arcs(cell):
        for side in arc.sides:
            decks += [timing_deck(cell, corner, netlist, arc, side, k) for k in range(len(grid.SLEWS_NS))]
    return decks
