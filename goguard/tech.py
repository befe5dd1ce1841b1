from c4m.pdk import ihpsg13g2

from pdkmaster.technology import primitive as prm

KIT = "ihp-sg13g2"

_gds = ihpsg13g2.gds_layers
_text = ihpsg13g2.textgds_layers

LAYERS = {
    "Activ": _gds["Activ"],
    "GatPoly": _gds["GatPoly"],
    "Cont": _gds["Cont"],
    "Metal1": _gds["Metal1"],
    "Metal1.pin": _gds["Metal1.pin"],
    "Metal1.text": _text["Metal1.pin"],
    "Via1": _gds["Via1"],
    "Metal2": _gds["Metal2"],
    "Metal2.pin": _gds["Metal2.pin"],
    "Metal2.text": _text["Metal2.pin"],
    "pSD": _gds["pSD"],
    "NWell": _gds["NWell"],
    # the kit's cells carry their outline on the boundary datatype, not 189/0
    "prBoundary": (_gds["prBoundary"][0], 4),
}


def _primitive(name):
    return ihpsg13g2.tech.primitives[name]


def _min_width(name):
    return float(_primitive(name).min_width)


def _min_space(name):
    return float(_primitive(name).min_space)


def _via_enclosure(via, bottom):
    primitive = _primitive(via)
    index = list(primitive.bottom).index(_primitive(bottom))
    return tuple(float(value) for value in primitive.min_bottom_enclosure[index].spec)


cont = _primitive("Cont")

RULES = {
    "Activ.width": _min_width("Activ"),
    "Activ.space": _min_space("Activ"),
    "GatPoly.width": _min_width("GatPoly"),
    "GatPoly.space": _min_space("GatPoly"),
    "Metal1.width": _min_width("Metal1"),
    "Metal1.space": _min_space("Metal1"),
    "pSD.width": _min_width("pSD"),
    "pSD.space": _min_space("pSD"),
    "NWell.width": _min_width("NWell"),
    "Cont.width": float(cont.width),
    "Cont.space": float(cont.min_space),
    "Via1.width": float(_primitive("Via1").width),
}


def _spacing(first, second):
    for rule in ihpsg13g2.tech.primitives.__iter_type__(prm.Spacing):
        names = {p.name for p in rule.primitives1} | {p.name for p in rule.primitives2}
        if names == {first, second}:
            return float(rule.min_space)
    raise KeyError(f"no spacing rule between {first} and {second} in the technology")


RULES["Cont.GatPoly.space"] = _spacing("Cont", "GatPoly")
RULES["Cont.Activ.space"] = _spacing("Cont", "Activ")
RULES["Activ.GatPoly.space"] = _spacing("Activ", "GatPoly")
RULES["NWell.Activ.space"] = _spacing("NWell", "Activ")
RULES["Activ.pSD.space"] = _spacing("Activ", "pSD")
