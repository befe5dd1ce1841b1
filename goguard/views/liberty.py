import re
from pathlib import Path

from goguard.characterise import grid, logic

from . import write_atomically

DELAY_TEMPLATE = "delay_7x7"
ENERGY_TEMPLATE = "energy_7x7"
NANO, PICO = 1e9, 1e12
MAX_CAPACITANCE_PF = grid.LOADS_PF[-1]
MAX_TRANSITION_NS = grid.SLEWS_NS[-1]


class LibertyError(ValueError):
    pass


def library_name(corner):
    return f"goguard_{corner.name}"


def library_path(folder, corner):
    return Path(folder, f"{library_name(corner)}.lib")


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def index(values):
    return '"' + ", ".join(map(number, values)) + '"'


def table(kind, template, rows, scale, indent):
    pad = " " * indent
    body = f", \\\n{pad}    ".join('"' + ", ".join(number(value * scale) for value in row) + '"' for row in rows)
    return [f"{pad}{kind} ({template}) {{", f"{pad}  index_1 ({index(grid.SLEWS_NS)});", f"{pad}  index_2 ({index(grid.LOADS_PF)});",
            f"{pad}  values ( \\", f"{pad}    {body} \\", f"{pad}  );", f"{pad}}}"]


def header(corner):
    name = library_name(corner)
    thresholds = [("input_threshold_pct", grid.INPUT_THRESHOLD), ("output_threshold_pct", grid.OUTPUT_THRESHOLD),
                  ("slew_lower_threshold_pct", grid.SLEW_LOWER), ("slew_upper_threshold_pct", grid.SLEW_UPPER)]
    lines = [f"library ({name}) {{",
             f'  comment : "goguard row cells at {corner.name}, process {corner.process}, from goguard.characterise";',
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
    lines += [f"  slew_derate_from_library : {number(grid.SLEW_DERATE)};",
              "  default_cell_leakage_power : 0;",
              "  default_fanout_load : 1;",
              "  default_inout_pin_cap : 0;",
              "  default_input_pin_cap : 0;",
              "  default_output_pin_cap : 0;",
              f"  default_max_transition : {number(MAX_TRANSITION_NS)};",
              f"  operating_conditions ({corner.name}) {{",
              "    process : 1;",
              f"    temperature : {number(corner.temp)};",
              f"    voltage : {number(corner.vdd)};",
              "  }",
              f"  default_operating_conditions : {corner.name};"]
    for kind, template, variable in (("lu_table_template", DELAY_TEMPLATE, "input_net_transition"),
                                     ("power_lut_template", ENERGY_TEMPLATE, "input_transition_time")):
        lines += [f"  {kind} ({template}) {{", f"    variable_1 : {variable};", "    variable_2 : total_output_net_capacitance;",
                  f"    index_1 ({index(grid.SLEWS_NS)});", f"    index_2 ({index(grid.LOADS_PF)});", "  }"]
    return lines


def supplies(cell):
    power = [pin.name for pin in cell.pins if pin.use == "POWER"]
    ground = [pin.name for pin in cell.pins if pin.use == "GROUND"]
    if len(power) != 1 or len(ground) != 1:
        raise LibertyError(f"{cell.name}: expected one power and one ground pin, found {power} and {ground}")
    return power[0], ground[0]


def cell_text(result):
    cell = result.cell
    power, ground = supplies(cell)
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(cell.sites * grid.AREA_PER_SITE_UM2)};",
             f"    cell_leakage_power : {number(result.mean_leakage * PICO)};"]
    if cell.inputs:
        for state, watts in result.leakage.items():
            lines += ["    leakage_power () {", f'      when : "{logic.when(state)}";', f"      value : {number(watts * PICO)};", "    }"]

    # supplies
    for pin, kind in ((power, "primary_power"), (ground, "primary_ground")):
        lines += [f"    pg_pin ({pin}) {{", f"      pg_type : {kind};", f'      voltage_name : "{pin}";', "    }"]

    # inputs
    related = [f'      related_power_pin : "{power}";', f'      related_ground_pin : "{ground}";']
    for pin in cell.inputs:
        found = result.capacitance[pin]
        mean = (found["rise"] + found["fall"]) / 2
        lines += [f"    pin ({pin}) {{", "      direction : input;", *related,
                  f"      capacitance : {number(mean * PICO)};", f"      rise_capacitance : {number(found['rise'] * PICO)};",
                  f"      fall_capacitance : {number(found['fall'] * PICO)};", f"      max_transition : {number(MAX_TRANSITION_NS)};", "    }"]

    # outputs, their arcs and energy
    for output in cell.outputs:
        lines += [f"    pin ({output}) {{", "      direction : output;", f'      function : "{cell.functions[output]}";', *related]
        timed = [(arc, found) for arc, found in result.arcs if arc.output == output]
        if timed:
            lines += [f"      max_capacitance : {number(MAX_CAPACITANCE_PF)};", f"      max_transition : {number(MAX_TRANSITION_NS)};"]
        for arc, found in timed:
            lines += ["      timing () {", f'        related_pin : "{arc.pin}";', f"        timing_sense : {arc.sense};",
                      "        timing_type : combinational;"]
            for edge in ("rise", "fall"):
                lines += table(f"cell_{edge}", DELAY_TEMPLATE, found.delay[edge], NANO, 8)
                lines += table(f"{edge}_transition", DELAY_TEMPLATE, found.slew[edge], NANO, 8)
            lines += ["      }", "      internal_power () {", f'        related_pin : "{arc.pin}";']
            for edge in ("rise", "fall"):
                lines += table(f"{edge}_power", ENERGY_TEMPLATE, found.energy[edge], PICO, 8)
            lines += ["      }"]
        lines.append("    }")
    lines.append("  }")
    return lines


def library_text(corner, results):
    lines = header(corner)
    for result in results:
        if result.corner != corner:
            raise LibertyError(f"{result.cell.name} was characterised at {result.corner.name}, not {corner.name}")
        lines += cell_text(result)
    return "\n".join(lines + ["}", ""])


def write(folder, corner, results):
    return write_atomically(library_path(folder, corner), library_text(corner, results))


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


def values(group):
    """A table's values as rows of floats."""
    found = group.attributes.get("values")
    if not found:
        raise LibertyError(f"{group.kind} has no values")
    try:
        return [[float(word) for word in row.replace(",", " ").split()] for row in found]
    except ValueError as error:
        raise LibertyError(f"{group.kind} holds a value that is no number: {error}") from None
