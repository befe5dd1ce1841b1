import math
import re
from dataclasses import dataclass
from pathlib import Path

from goguard.characterise import grid, logic
from goguard.characterise.mcml import grid as mcml_grid

from . import write_atomically

NANO, PICO = 1e9, 1e12


class LibertyError(ValueError):
    pass


@dataclass(frozen=True)
class Family:
    prefix: str
    description: str
    slews: tuple
    loads: tuple
    input_threshold: float
    output_threshold: float
    slew_lower: float
    slew_upper: float
    slew_derate: float = 1.0
    constraint_slews: tuple = ()
    constraint_loads: tuple = ()

    @property
    def delay_template(self):
        return f"delay_{len(self.slews)}x{len(self.loads)}"

    @property
    def energy_template(self):
        return f"energy_{len(self.slews)}x{len(self.loads)}"

    @property
    def constraint_template(self):
        return f"constraint_{len(self.constraint_slews)}x{len(self.constraint_slews)}x{len(self.constraint_loads)}"

    @property
    def pulse_template(self):
        return f"pulse_{len(self.constraint_slews)}x{len(self.constraint_loads)}"

    @property
    def max_capacitance(self):
        return self.loads[-1]

    @property
    def max_transition(self):
        return self.slews[-1]


ROW = Family("goguard", "row cells", grid.SLEWS_NS, grid.LOADS_PF, grid.INPUT_THRESHOLD, grid.OUTPUT_THRESHOLD,
             grid.SLEW_LOWER, grid.SLEW_UPPER, grid.SLEW_DERATE)
MCML = Family("goguard_mcml", "MCML cells", mcml_grid.SLEWS_NS, mcml_grid.LOADS_PF, mcml_grid.DELAY_SHARE,
              mcml_grid.DELAY_SHARE, mcml_grid.SLEW_LOWER, mcml_grid.SLEW_UPPER, constraint_slews=mcml_grid.CONSTRAINT_SLEWS_NS,
              constraint_loads=mcml_grid.CONSTRAINT_LOADS_PF)
DELAY_TEMPLATE = ROW.delay_template
ENERGY_TEMPLATE = ROW.energy_template
MAX_CAPACITANCE_PF = ROW.max_capacitance
MAX_TRANSITION_NS = ROW.max_transition


def library_name(corner, family=ROW):
    return f"{family.prefix}_{corner.name}"


def library_path(folder, corner, family=ROW):
    return Path(folder, f"{library_name(corner, family)}.lib")


def family_of(name):
    """The family whose library a name of the form PREFIX_CORNER belongs to, the longest prefix first."""
    for family in sorted((ROW, MCML), key=lambda found: -len(found.prefix)):
        if name.startswith(f"{family.prefix}_"):
            return family
    raise LibertyError(f"library {name} belongs to no goguard family")


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def index(values):
    return '"' + ", ".join(map(number, values)) + '"'


def table(kind, template, rows, scale, indent, family=ROW, indices=None):
    """A table over the family's slews and loads, or over the given indices: one row for one, nested rows for more, the
    last index fastest."""
    pad = " " * indent
    indices = (family.slews, family.loads) if indices is None else indices
    lines = [f"{pad}{kind} ({template}) {{", *(f"{pad}  index_{k} ({index(points)});" for k, points in enumerate(indices, 1))]
    if len(indices) == 1:
        return lines + [f'{pad}  values ("{", ".join(number(value * scale) for value in rows)}");', f"{pad}}}"]
    for _ in indices[2:]:
        rows = [row for outer in rows for row in outer]
    body = f", \\\n{pad}    ".join('"' + ", ".join(number(value * scale) for value in row) + '"' for row in rows)
    return lines + [f"{pad}  values ( \\", f"{pad}    {body} \\", f"{pad}  );", f"{pad}}}"]


def header(corner, family=ROW):
    name = library_name(corner, family)
    thresholds = [("input_threshold_pct", family.input_threshold), ("output_threshold_pct", family.output_threshold),
                  ("slew_lower_threshold_pct", family.slew_lower), ("slew_upper_threshold_pct", family.slew_upper)]
    lines = [f"library ({name}) {{",
             f'  comment : "goguard {family.description} at {corner.name}, process {corner.process}, from goguard.characterise";',
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1, pf);",
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             "  nom_process : 1;",
             f"  nom_temperature : {number(corner.temp)};",
             f"  nom_voltage : {number(corner.vdd)};",
             f"  voltage_map (VDD, {number(corner.vdd)});",
             "  voltage_map (VSS, 0);"]
    lines += [f"  {key}_{edge} : {number(share * 100)};" for key, share in thresholds for edge in ("rise", "fall")]
    lines += [f"  slew_derate_from_library : {number(family.slew_derate)};",
              "  default_cell_leakage_power : 0;",
              "  default_fanout_load : 1;",
              "  default_inout_pin_cap : 0;",
              "  default_input_pin_cap : 0;",
              "  default_output_pin_cap : 0;",
              f"  default_max_transition : {number(family.max_transition)};",
              f"  operating_conditions ({corner.name}) {{",
              "    process : 1;",
              f"    temperature : {number(corner.temp)};",
              f"    voltage : {number(corner.vdd)};",
              "  }",
              f"  default_operating_conditions : {corner.name};"]
    for kind, template, variable in (("lu_table_template", family.delay_template, "input_net_transition"),
                                     ("power_lut_template", family.energy_template, "input_transition_time")):
        lines += [f"  {kind} ({template}) {{", f"    variable_1 : {variable};", "    variable_2 : total_output_net_capacitance;",
                  f"    index_1 ({index(family.slews)});", f"    index_2 ({index(family.loads)});", "  }"]
    if family.constraint_slews:
        slews, loads = index(family.constraint_slews), index(family.constraint_loads)
        lines += [f"  lu_table_template ({family.constraint_template}) {{", "    variable_1 : related_pin_transition;",
                  "    variable_2 : constrained_pin_transition;", "    variable_3 : related_out_total_output_net_capacitance;",
                  f"    index_1 ({slews});", f"    index_2 ({slews});", f"    index_3 ({loads});", "  }",
                  f"  lu_table_template ({family.pulse_template}) {{", "    variable_1 : related_pin_transition;",
                  "    variable_2 : related_out_total_output_net_capacitance;", f"    index_1 ({slews});", f"    index_2 ({loads});", "  }"]
    return lines


def supplies(cell):
    power = [pin.name for pin in cell.pins if pin.use == "POWER"]
    ground = [pin.name for pin in cell.pins if pin.use == "GROUND"]
    if len(power) != 1 or len(ground) != 1:
        raise LibertyError(f"{cell.name}: expected one power and one ground pin, found {power} and {ground}")
    return power[0], ground[0]


def leakage_lines(result):
    lines = [f"    cell_leakage_power : {number(result.mean_leakage * PICO)};"]
    if result.cell.inputs:
        for state, watts in result.leakage.items():
            lines += ["    leakage_power () {", f'      when : "{logic.when(state)}";', f"      value : {number(watts * PICO)};", "    }"]
    return lines


def supply_lines(power, ground):
    lines = []
    for pin, kind in ((power, "primary_power"), (ground, "primary_ground")):
        lines += [f"    pg_pin ({pin}) {{", f"      pg_type : {kind};", f'      voltage_name : "{pin}";', "    }"]
    return lines


def input_lines(pin, found, related, family, extra=(), timing=()):
    mean = (found["rise"] + found["fall"]) / 2
    return [f"    pin ({pin}) {{", "      direction : input;", *extra, *related,
            f"      capacitance : {number(mean * PICO)};", f"      rise_capacitance : {number(found['rise'] * PICO)};",
            f"      fall_capacitance : {number(found['fall'] * PICO)};", f"      max_transition : {number(family.max_transition)};",
            *timing, "    }"]


def output_lines(cell, output, result, related, family, extra=()):
    lines = [f"    pin ({output}) {{", "      direction : output;", f'      function : "{cell.functions[output]}";', *extra, *related]
    timed = [(arc, found) for arc, found in result.arcs if arc.output == output]
    if timed:
        lines += [f"      max_capacitance : {number(family.max_capacitance)};", f"      max_transition : {number(family.max_transition)};"]
    for arc, found in timed:
        lines += ["      timing () {", f'        related_pin : "{arc.pin}";']
        lines += [f"        timing_sense : {arc.sense};"] if arc.sense else []
        lines.append(f"        timing_type : {arc.kind};")
        for edge in ("rise", "fall"):
            lines += table(f"cell_{edge}", family.delay_template, found.delay[edge], NANO, 8, family)
            lines += table(f"{edge}_transition", family.delay_template, found.slew[edge], NANO, 8, family)
        lines += ["      }", "      internal_power () {", f'        related_pin : "{arc.pin}";']
        for edge in ("rise", "fall"):
            lines += table(f"{edge}_power", family.energy_template, found.energy[edge], PICO, 8, family)
        lines += ["      }"]
    lines.append("    }")
    return lines


def cell_text(result):
    cell = result.cell
    power, ground = supplies(cell)
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(cell.sites * grid.AREA_PER_SITE_UM2)};", *leakage_lines(result)]

    # supplies
    lines += supply_lines(power, ground)

    # inputs
    related = [f'      related_power_pin : "{power}";', f'      related_ground_pin : "{ground}";']
    for pin in cell.inputs:
        lines += input_lines(pin, result.capacitance[pin], related, ROW)

    # outputs, their arcs and energy
    for output in cell.outputs:
        lines += output_lines(cell, output, result, related, ROW)
    lines.append("  }")
    return lines


GENERATED = "/* generated by goguard.characterise; do not edit */"


def library_text(corner, results):
    lines = [GENERATED, *header(corner)]
    for result in results:
        if result.corner != corner:
            raise LibertyError(f"{result.cell.name} was characterised at {result.corner.name}, not {corner.name}")
        lines += cell_text(result)
    return "\n".join(lines + ["}", ""])


def write(folder, corner, results):
    return write_atomically(library_path(folder, corner), library_text(corner, results))


def block_area(folder, name):
    """Width times height of a block, in um2, from the SIZE of its MACRO in FOLDER/NAME.lef."""
    path = Path(folder, f"{name}.lef")
    if not path.is_file():
        raise LibertyError(f"{path}: no such LEF file")
    macro = re.search(rf"(?ms)^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", path.read_text())
    size = macro and re.search(r"(?m)^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro[1])
    if not size:
        raise LibertyError(f"{path}: no SIZE in MACRO {name}")
    try:
        width, height = float(size[1]), float(size[2])
    except ValueError:
        raise LibertyError(f"{path}: SIZE {size[1]} BY {size[2]} is no pair of numbers") from None
    if width <= 0 or height <= 0:
        raise LibertyError(f"{path}: SIZE {size[1]} BY {size[2]} is empty")
    return width * height


def latch_lines(cell):
    """The latch group of a cell whose complementary outputs each show one of its two states."""
    if not cell.latch:
        return []
    output, output_bar = next((pin, other) for pin, other in cell.complements.items() if pin in cell.outputs)
    return [f"    latch ({cell.functions[output]}, {cell.functions[output_bar]}) {{", f'      enable : "{cell.latch["enable"]}";',
            f'      data_in : "{cell.latch["data_in"]}";', "    }"]


LATCH_TABLES = (("setup_falling", "rise"), ("setup_falling", "fall"), ("hold_falling", "rise"), ("hold_falling", "fall"),
                ("min_pulse_width", "rise"))


def fits(rows, sizes):
    """Whether nested rows hold the given count at each level."""
    if not sizes:
        return not isinstance(rows, list)
    return isinstance(rows, list) and len(rows) == sizes[0] and all(fits(row, sizes[1:]) for row in rows)


def constraint_lines(result, family):
    """{pin: its timing groups} of a latch's setup and hold tables, on data_in, and its pulse table, on the enable, each
    over the load on the latch's outputs, which the characteriser puts on both."""
    cell = result.cell
    if not cell.latch:
        return {}
    found = getattr(result, "constraints", {})
    enable, data = cell.latch["enable"], cell.latch["data_in"]
    output = next(pin for pin, other in cell.complements.items() if pin in cell.outputs)
    lines = {enable: [], data: []}
    for kind in dict.fromkeys(kind for kind, _ in LATCH_TABLES):
        single = kind == "min_pulse_width"
        pin = enable if single else data
        lines[pin] += ["      timing () {", f'        related_pin : "{enable}";', f'        related_output_pin : "{output}";',
                       f"        timing_type : {kind};"]
        for edge in (edge for other, edge in LATCH_TABLES if other == kind):
            rows = found.get((kind, edge))
            if rows is None:
                raise LibertyError(f"{cell.name} has no {kind} {edge}_constraint table")
            indices = (family.constraint_slews,) * (1 if single else 2) + (family.constraint_loads,)
            if not fits(rows, [len(points) for points in indices]):
                raise LibertyError(f"the {kind} {edge}_constraint table of {cell.name} does not fit its index of "
                                   + " by ".join(str(len(points)) for points in indices))
            template = family.pulse_template if single else family.constraint_template
            lines[pin] += table(f"{edge}_constraint", template, rows, NANO, 8, family, indices)
        lines[pin].append("      }")
    return lines


def mcml_cell_text(result, area):
    cell = result.cell
    power, ground = supplies(cell)
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(area)};", *leakage_lines(result)]
    lines += supply_lines(power, ground)
    lines += latch_lines(cell)

    # pins in port order, differential pins naming their complement
    related = [f'      related_power_pin : "{power}";', f'      related_ground_pin : "{ground}";']
    constraints = constraint_lines(result, MCML)
    for pin in cell.pins:
        extra = [f'      complementary_pin : "{cell.complements[pin.name]}";'] if pin.name in cell.complements else []
        if pin.name in cell.inputs:
            extra = ["      clock : true;", *extra] if pin.name == cell.latch.get("enable") else extra
            lines += input_lines(pin.name, result.capacitance[pin.name], related, MCML, extra, constraints.get(pin.name, ()))
        elif pin.name in cell.outputs:
            lines += output_lines(cell, pin.name, result, related, MCML, extra)
        elif pin.name in cell.bias:
            lines += [f"    pin ({pin.name}) {{", f"      direction : {pin.direction.lower()};", "    }"]
    lines.append("  }")
    return lines


def bias_cell_text(cell, area):
    """A block with no logic: its supplies and its pins, each with a direction only."""
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(area)};", *supply_lines(*supplies(cell))]
    for pin in cell.pins:
        if pin.name in cell.bias:
            lines += [f"    pin ({pin.name}) {{", f"      direction : {pin.direction.lower()};", "    }"]
    lines.append("  }")
    return lines


def mcml_library_text(corner, results, areas, bias_cells=()):
    """The MCML library of a corner: the characterised cells, then the bias cells."""
    lines = [GENERATED, *header(corner, MCML)]
    for result in results:
        if result.corner != corner:
            raise LibertyError(f"{result.cell.name} was characterised at {result.corner.name}, not {corner.name}")
        lines += mcml_cell_text(result, areas[result.cell.name])
    for cell in bias_cells:
        if strangers := [pin.name for pin in cell.pins if pin.name not in cell.bias and pin.use not in ("POWER", "GROUND")]:
            raise LibertyError(f"{cell.name} has signal pins {', '.join(strangers)}, so it is no bias cell")
        lines += bias_cell_text(cell, areas[cell.name])
    return "\n".join(lines + ["}", ""])


class Group:
    def __init__(self, kind, names):
        self.kind, self.names = kind, names
        self.attributes, self.groups = {}, []

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def first(self, kind):
        found = self.all(kind)
        return found[0] if found else None


TOKEN = re.compile(r'/\*.*?\*/|//[^\n]*|("(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+)', re.S)


def read(path):
    """The library group of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    return parse(path.read_text(errors="replace"), path)


def parse(text, path):
    text = re.sub(r"\\[ \t\r]*\n", " ", text)
    tokens = [token for token in TOKEN.findall(text) if token]
    root, stack, at = Group("file", []), [], 0
    stack.append(root)
    try:
        while at < len(tokens):
            word = tokens[at]
            if word == ";":
                at += 1
                continue
            if word == "}":
                stack.pop()
                if not stack:
                    raise LibertyError("one } too many")
                at += 1
                continue
            if tokens[at + 1] == ":":
                end = at + 2
                while tokens[end] not in (";", "}"):
                    end += 1
                stack[-1].attributes[word] = " ".join(token.strip('"') for token in tokens[at + 2:end])
                at = end
            elif tokens[at + 1] == "(":
                end = tokens.index(")", at)
                names = [token.strip('"') for token in tokens[at + 2:end] if token != ","]
                if end + 1 < len(tokens) and tokens[end + 1] == "{":
                    group = Group(word, names)
                    stack[-1].groups.append(group)
                    stack.append(group)
                    at = end + 2
                else:
                    stack[-1].attributes[word] = names
                    at = end + 1
            else:
                raise LibertyError(f"unexpected {word[:40]!r}")
    except (IndexError, ValueError) as error:
        raise LibertyError(f"{path} is not Liberty: {error}") from None
    if len(stack) != 1 or len(root.all("library")) != 1:
        raise LibertyError(f"{path} is cut off or holds no single library group")
    return root.first("library")


TIME_UNITS = {"ns": 1e-9, "ps": 1e-12}
CAPACITANCE_UNITS = {"pf": 1e-12, "ff": 1e-15}


def unit_scale(word, units, where, error=LibertyError):
    """The value of a unit attribute such as "1ns" or (1, pf), with units {name: scale}."""
    text = " ".join(word) if isinstance(word, list) else (word or "")
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([a-z]+)\s*", text.replace('"', "").replace(",", " ").replace(" ", ""), re.I)
    if not match or match[2].lower() not in units:
        raise error(f"{where}: unit {text!r} is not one of {', '.join(units)}")
    return float(match[1]) * units[match[2].lower()]


def table_index(table, templates, key):
    """index_1 or index_2 of a table as floats: its own, or its template's."""
    words = table.attributes.get(key)
    if words is None and table.name in templates:
        words = templates[table.name].attributes.get(key)
    if not words:
        raise LibertyError(f"{table.kind} ({table.name}) has no {key} of its own or from a template")
    try:
        return [float(word) for word in " ".join(words).replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{table.kind} has an {key} that is no list of numbers") from None


def index_position(points, wanted, what, error=LibertyError, rel_tol=0.0, abs_tol=0.0, label=None):
    """The position of wanted among the points of an index, which must hold it exactly once."""
    found = [k for k, point in enumerate(points) if math.isclose(point, wanted, rel_tol=rel_tol, abs_tol=abs_tol)]
    if len(found) != 1:
        shown = ", ".join(f"{point:g}" for point in points) or "empty"
        raise error(f"{what} holds {label or f'{wanted:g}'} {len(found)} times, expected once ({shown})")
    return found[0]


def table_entry(table, slew, load, where, error=LibertyError, templates=None, rel_tol=1e-6):
    """The value of a table at a slew and a load that are points of its index."""
    try:
        indices = [table_index(table, templates or {}, key) for key in ("index_1", "index_2")]
        rows = values(table)
    except LibertyError as found:
        raise error(f"{where}: {found}") from None
    row, column = (index_position(points, wanted, f"{where} {key}", error, rel_tol=rel_tol)
                   for points, wanted, key in zip(indices, (slew, load), ("index_1", "index_2")))
    if len(rows) != len(indices[0]) or any(len(each) != len(indices[1]) for each in rows):
        raise error(f"{where}: the values are not {len(indices[0])} rows of {len(indices[1])}, as the index has it")
    return rows[row][column]


def values(group):
    """A table's values as rows of floats."""
    found = group.attributes.get("values")
    if not found:
        raise LibertyError(f"{group.kind} has no values")
    try:
        return [[float(word) for word in row.replace(",", " ").split()] for row in found]
    except ValueError as error:
        raise LibertyError(f"{group.kind} holds a value that is no number: {error}") from None
