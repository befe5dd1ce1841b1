from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {
    corner.name: corner
    for corner in (
        Corner("typ_1p20V_25C", "tt", 1.20, 25.0),
        Corner("slow_1p08V_125C", "ss", 1.08, 125.0),
    )
}


class UnknownCorner(KeyError):
    pass


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        known = ", ".join(CORNERS)
        raise UnknownCorner(f"unknown corner '{name}' (known: {known})") from None
