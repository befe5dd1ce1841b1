import re
from pathlib import Path


class NetlistError(ValueError):
    pass


def subckt_ports(path, name):
    """The ports of .subckt name in the file, in order."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    text = path.read_text(errors="replace")
    joined = re.sub(r"\n[ \t]*\+", " ", text)
    for line in joined.split("\n"):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
    raise NetlistError(f"{path}: no .subckt {name}")


def check(path, cell):
    """The netlist's path, once its subckt has the catalogue's ports in their order."""
    ports = subckt_ports(path, cell.name)
    if [port.upper() for port in ports] != [port.upper() for port in cell.ports]:
        raise NetlistError(f"{path}: .subckt {cell.name} has ports {' '.join(ports) or '(none)'}, expected {' '.join(cell.ports)}")
    text = Path(path).read_text(errors="replace")
    if not re.search(rf"(?im)^\s*\.ends\b", text):
        raise NetlistError(f"{path}: .subckt {cell.name} has no .ends")
    return Path(path)


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SUMMED = ("ad", "pd", "as", "ps")


def value(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: {text!r} is no number")
    return float(match[1]) * SCALE[match[2]]


def merge_fingers(text, where="netlist"):
    """The netlist with the MOS fingers that share their terminals, model and other parameters drawn as one instance of
    m fingers, in the place of the first, whose diffusion areas and perimeters are the fingers' mean; source and drain
    are put in one order first, since the kit's MOS model is symmetric. A device with no finger to share keeps its line,
    and other lines are left as they are."""
    lines = re.sub(r"\n[ \t]*\+", " ", text).split("\n")
    out, groups, inside = [], {}, False
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside, groups = True, {}
        if inside and head.startswith("x") and len(words) >= 6 and words[5].lower() in MOS_MODELS:
            drain, gate, source, bulk, model = words[1:6]
            params = {}
            for word in words[6:]:
                if "=" not in word:
                    raise NetlistError(f"{where}: device {words[0]} has {word!r} where a parameter belongs")
                key, _, text_value = word.partition("=")
                params[key.lower()] = text_value
            count = value(params.pop("m", "1"), where)
            given = {key for key in SUMMED if key in params}
            sums = {key: value(params.pop(key, "0"), where) * count for key in SUMMED}
            if source < drain:
                drain, source = source, drain
                sums["ad"], sums["as"], sums["pd"], sums["ps"] = sums["as"], sums["ad"], sums["ps"], sums["pd"]
            key = (drain, gate, source, bulk, model, tuple(sorted(params.items())))
            if key not in groups:
                groups[key] = {"m": 0.0, "given": set(), "lines": [], "at": len(out), **{name: 0.0 for name in SUMMED}}
                out.append(None)
            group = groups[key]
            group["m"] += count
            group["given"] |= given
            group["lines"].append(line)
            for name in SUMMED:
                group[name] += sums[name]
            continue
        if head == ".ends" and inside:
            for index, ((drain, gate, source, bulk, model, params), group) in enumerate(groups.items()):
                if len(group["lines"]) == 1:
                    out[group["at"]] = group["lines"][0]
                    continue
                count = group["m"]
                words = [f"Xmerged{index}", drain, gate, source, bulk, model, *(f"{name}={text_value}" for name, text_value in params)]
                words += [f"{name}={group[name] / count:.8g}" for name in SUMMED if group["given"]]
                out[group["at"]] = " ".join(words + [f"m={count:g}"])
            inside = False
        out.append(line)
    if inside:
        raise NetlistError(f"{where}: .subckt has no .ends")
    return "\n".join(out)


def merged_copy(path, folder):
    """A copy of the netlist in folder with its fingers merged, for ngspice runs that need no per-finger detail."""
    path = Path(path)
    target = Path(folder, path.name)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merge_fingers(path.read_text(errors="replace"), str(path)))
    return target
