import argparse
import os
import sys
from pathlib import Path

from goguard.characterise import runner
from goguard.characterise.decks import Deck
from goguard.characterise.measures import MeasureError, read as read_measures
from goguard.views import liberty

from . import measures

CELL = "MCML_DLAT"
DATA = "D"
ENABLE = "CLK"
OUTPUTS = ("q", "q_n")
MARGIN = 1.05
SLEW_NS = 0.2
EDGES = {"rise": 1, "fall": 0}


class BenchError(ValueError):
    pass


def setups(path, slew_ns=SLEW_NS):
    """{edge of D: setup in seconds} at one slew of both pins, from the setup_falling group of D against CLK."""
    library = liberty.read(path)
    where = f"{path}: {CELL}"
    scale = liberty.unit_scale(library.attributes.get("time_unit"), liberty.TIME_UNITS, path, BenchError)
    cells = [group for group in library.all("cell") if group.name == CELL]
    if len(cells) != 1:
        raise BenchError(f"{path} holds {len(cells)} cells named {CELL}, expected one")
    pins = [group for group in cells[0].all("pin") if group.name == DATA]
    if len(pins) != 1:
        raise BenchError(f"{where} holds {len(pins)} pins named {DATA}, expected one")
    groups = [group for group in pins[0].all("timing")
              if group.attributes.get("timing_type") == "setup_falling" and group.attributes.get("related_pin") == ENABLE]
    if len(groups) != 1:
        raise BenchError(f"{where} pin {DATA} holds {len(groups)} setup_falling groups against {ENABLE}, expected one")
    templates = {group.name: group for group in library.all("lu_table_template")}
    found = {}
    for edge in EDGES:
        table = groups[0].first(f"{edge}_constraint")
        if table is None:
            raise BenchError(f"{where} pin {DATA} has no setup_falling {edge}_constraint")
        found[edge] = liberty.table_entry(table, slew_ns, slew_ns, f"{where} setup {edge}", BenchError, templates) * scale
    return found


def deck_text(template, header, netlist, gaps, margin=MARGIN):
    """The bench deck with the models, the cells and the gaps after its title line."""
    lines = template.split("\n")
    if not lines[0].strip() or lines[0].startswith((".", "*")):
        raise BenchError("the bench deck has no title line")
    added = [f'.include "{header}"', f'.include "{netlist}"',
             f".param gap_rise={gaps['rise'] * margin:.6g} gap_fall={gaps['fall'] * margin:.6g}"]
    return "\n".join(lines[:1] + added + lines[1:])


def names():
    return [f"{quantity}_{out}_{rising}_{closes}" for quantity in ("level", "delay") for out in OUTPUTS
            for rising in EDGES.values() for closes in (0, 1)]


def switching(rising):
    """{output: whether it rises} as D rises or falls."""
    return {"q": bool(rising), "q_n": not rising}


def ratios(values, vdd, source):
    """{edge: {output: its delay with the latch closing after the gap over its delay through the open latch}}, once
    every run ends at the right levels."""
    highest_low, lowest_high = measures.output_levels(vdd)
    found = {}
    for edge, rising in EDGES.items():
        for closes in (0, 1):
            for out, high in switching(rising).items():
                volts = values[f"level_{out}_{rising}_{closes}"]
                if (volts < lowest_high) if high else (volts > highest_low):
                    run = "closing" if closes else "open"
                    raise BenchError(f"{source}: with D {edge}, {out} ends the {run} run at {volts:.4f} V, "
                                     f"not at its {'1' if high else '0'} level")
        found[edge] = {}
        for out in OUTPUTS:
            open_delay = values[f"delay_{out}_{rising}_0"]
            if open_delay <= 0:
                raise BenchError(f"{source}: with D {edge}, {out}'s delay through the open latch is {open_delay * 1e12:.1f} ps")
            found[edge][out] = values[f"delay_{out}_{rising}_1"] / open_delay
    return found


def printed(gaps, found, margin=MARGIN):
    """The gap and each output's ratio of each edge, then the larger ratio, which the spec rows bound."""
    lines = []
    for edge in EDGES:
        lines.append(f"gap_{edge}_ns = {gaps[edge] * margin * 1e9:.6g}")
        lines += [f"delay_ratio_{out}_{edge} = {ratio:.6g}" for out, ratio in found[edge].items()]
        lines.append(f"delay_ratio_{edge} = {max(found[edge].values()):.6g}")
    return lines


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m goguard.characterise.mcml.setup_bench",
                                     description="Bench mcml_dlat_setup for signoff: runs the deck with CLK falling at the "
                                                 "Liberty's setup of D and a margin after D, and prints each edge's delay ratio.")
    parser.add_argument("--deck", required=True, help="the bench deck")
    parser.add_argument("--liberty", required=True, help="the MCML Liberty; {corner} stands for SIGNOFF_CORNER")
    return parser.parse_args(argv)


def environment():
    keys = ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    if missing := [key for key in keys if not os.environ.get(key)]:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
    found = {key: os.environ[key] for key in keys}
    try:
        found["SIGNOFF_VDD"] = float(found["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {found['SIGNOFF_VDD']!r}, no number") from None
    return found


def main(argv=None):
    args = arguments(argv)
    try:
        env = environment()
        gaps = setups(args.liberty.replace("{corner}", env["SIGNOFF_CORNER"]))
        template = Path(args.deck)
        if not template.is_file():
            raise BenchError(f"{template}: no such deck")
        text = deck_text(template.read_text(), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], gaps)
        deck = Deck(env["SIGNOFF_CORNER"], CELL, "setup", text, tuple(names()), Path(env["SIGNOFF_NETLIST"]), {})
        log = runner.run(deck, env["SIGNOFF_DIR"], runner.spiceinit())
        source = str(deck.log(env["SIGNOFF_DIR"]))
        found = ratios(read_measures(log, names(), source), env["SIGNOFF_VDD"], source)
    except (BenchError, MeasureError, runner.RunError, liberty.LibertyError) as error:
        print(f"mcml_dlat_setup: {error}", file=sys.stderr)
        return 1
    print("\n".join(printed(gaps, found)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
