import os
from pathlib import Path

NAME = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def root():
    """$PDK_ROOT, the folder that holds the kit."""
    value = os.environ.get("PDK_ROOT", "").strip()
    if not value:
        raise KitError(f"PDK_ROOT is not set; set it to the folder that holds {NAME} (the Makefile sets its own default)")
    return Path(value)


def folder():
    return root() / NAME


def shown(path):
    """A kit file as reports name it, through $PDK_ROOT."""
    try:
        return "$PDK_ROOT/" + Path(path).relative_to(root()).as_posix()
    except ValueError:
        return Path(path).as_posix()
