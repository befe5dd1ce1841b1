import re
import tomllib
from pathlib import Path


class FixtureError(ValueError):
    pass


def lines(config, cell_name):
    """The fixture of the cell's [[cell]] entry in the signoff configuration, as SPICE lines."""
    path = Path(config)
    if not path.is_file():
        raise FixtureError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise FixtureError(f"{path} is not TOML: {error}") from None
    entries = [entry for entry in data.get("cell", []) if isinstance(entry, dict) and entry.get("name") == cell_name]
    if len(entries) != 1:
        raise FixtureError(f"{path} has {len(entries)} [[cell]] entries named {cell_name}, expected one")
    text = entries[0].get("fixture")
    if not isinstance(text, str) or not text.strip():
        raise FixtureError(f"{path}: the [[cell]] entry of {cell_name} has no fixture")
    joined = re.sub(r"[ \t]*\n[ \t]*\+[ \t]*", " ", text)
    return [line.strip() for line in joined.split("\n") if line.strip() and not line.strip().startswith("*")]


def subcircuits(found, known):
    """The names among known that instances of the fixture call, in order of first use; kit devices are left to the models."""
    names = {name.upper(): name for name in known}
    called = []
    for line in found:
        words = [word for word in line.split() if "=" not in word]
        if len(words) >= 2 and words[0][0] in "xX" and words[-1].upper() in names:
            called.append(names[words[-1].upper()])
    return list(dict.fromkeys(called))
