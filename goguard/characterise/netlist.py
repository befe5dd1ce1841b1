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
