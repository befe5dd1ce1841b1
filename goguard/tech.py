from c4m.pdk import ihpsg13g2

from pdkmaster.technology import primitive as prm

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
    "Via2": _gds["Via2"],
    "Metal3": _gds["Metal3"],
    "Metal3.pin": _gds["Metal3.pin"],
    "Metal3.text": _text["Metal3.pin"],
    "SalBlock": _gds["SalBlock"],
    "EXTBlock": _gds["EXTBlock"],
    # c4m-pdk-ihpsg13g2 draws rppd bodies on GatPoly; the kit's PCell and LVS deck use PolyRes 128/0
    "PolyRes": (128, 0),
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
    "Via1.space": float(_primitive("Via1").min_space),
    "Via2.width": float(_primitive("Via2").width),
    "Via2.space": float(_primitive("Via2").min_space),
    "Metal2.width": _min_width("Metal2"),
    "Metal2.space": _min_space("Metal2"),
    "Metal3.width": _min_width("Metal3"),
    "Metal3.space": _min_space("Metal3"),
    "GatPoly.extension": float(_primitive("lvmosgate").min_polyactive_extension),
    "SalBlock.width": _min_width("SalBlock"),
    "EXTBlock.width": _min_width("EXTBlock"),
}

for _via, _bottom in (("Cont", "Activ"), ("Cont", "GatPoly"), ("Via1", "Metal1"), ("Via2", "Metal2")):
    RULES[f"{_via}.{_bottom}.enclosure"] = _via_enclosure(_via, _bottom)
for _via, _top in (("Cont", "Metal1"), ("Via1", "Metal2"), ("Via2", "Metal3")):
    _index = list(_primitive(_via).top).index(_primitive(_top))
    RULES[f"{_via}.{_top}.enclosure"] = tuple(float(value) for value in _primitive(_via).min_top_enclosure[_index].spec)

_rppd = _primitive("Rppd")
RULES["Rppd.width"] = float(_rppd.min_width)
RULES["Rppd.length"] = float(_rppd.min_length)
RULES["Rppd.implant"] = _rppd.min_implant_enclosure[0].min()
RULES["Rppd.salblock"] = float(_rppd.min_indicator_extension[0])
RULES["Rppd.contact"] = float(_rppd.min_contact_space)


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
RULES["GatPoly.EXTBlock.space"] = _spacing("GatPoly", "EXTBlock")
RULES["EXTBlock.pSD.space"] = _spacing("EXTBlock", "pSD")
RULES["nmos.pSD.space"] = _spacing("gate:mosfet:sg13g2_lv_nmos", "pSD")
RULES["pmos.pSD.enclosure"] = _primitive("sg13g2_lv_pmos").min_gateimplant_enclosure[0].min()
RULES["Activ.NWell.enclosure"] = _primitive("Activ").min_well_enclosure[0].min()
RULES["Activ.pSD.enclosure"] = _primitive("Activ").min_implant_enclosure[0].min()
RULES["tap.pSD.enclosure"] = _primitive("Activ").min_implant_enclosure_same_type[0].min()

# rules of the kit's deck that the technology does not carry, under the deck's names
KIT_RULES = {
    "M1.e": 0.22,
    "M3.e": 0.24,
    "NW.e": 0.24,
    "Sal.e": 0.20,
}
