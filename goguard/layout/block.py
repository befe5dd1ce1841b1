import math
from dataclasses import dataclass

from goguard import template as t
from goguard.tech import KIT_RULES, RULES

RING = 0.36
RING_METAL = 0.24
RING_CONT_PITCH = 0.68
TAP_IMPLANT = RULES["tap.pSD.enclosure"]
NWELL_OVER_TAP = KIT_RULES["NW.e"]

VIA_SIZE = {"Via1": RULES["Via1.width"], "Via2": RULES["Via2.width"]}
VIA_PITCH = {name: RULES[f"{name}.width"] + RULES[f"{name}.space"] for name in ("Via1", "Via2")}
WIRE = 0.26


@dataclass(frozen=True)
class Ring:
    kind: str
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def inner(self):
        return self.x0 + RING, self.y0 + RING, self.x1 - RING, self.y1 - RING

    def centre(self, side):
        return {
            "bottom": self.y0 + RING / 2,
            "top": self.y1 - RING / 2,
            "left": self.x0 + RING / 2,
            "right": self.x1 - RING / 2,
        }[side]

    def metal(self, side):
        """Low and high edge of the ring's Metal1 across the named side."""
        centre = self.centre(side)
        return centre - RING_METAL / 2, centre + RING_METAL / 2


GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def spread(first, last, pitch):
    """Evenly spaced points from first to last, no closer than pitch, on the kit's grid."""
    count = max(1, int((last - first) / pitch + 1e-9) + 1)
    if count == 1:
        return [snap((first + last) / 2)]
    step = (last - first) / (count - 1)
    if step < pitch - GRID:
        raise ValueError(f"points {step} um apart are under the pitch {pitch}")
    return [snap(first + index * step) for index in range(count)]


def tap_ring(canvas, kind, x0, y0, x1, y1):
    """Closed ring of tap Activ, RING um wide inside the box; ptap under pSD, ntap left bare for the NWell."""
    if kind not in ("p", "n"):
        raise ValueError(f"ring kind {kind!r} is neither p nor n")
    ring = Ring(kind, x0, y0, x1, y1)
    inner_x0, inner_y0, inner_x1, inner_y1 = ring.inner
    if inner_x1 <= inner_x0 or inner_y1 <= inner_y0:
        raise ValueError(f"ring {x0}, {y0}, {x1}, {y1} has no hole")

    for layer, grow, width in (("Activ", 0.0, RING), ("Metal1", -(RING - RING_METAL) / 2, RING_METAL)):
        a, b, c, d = x0 - grow, y0 - grow, x1 + grow, y1 + grow
        canvas.box(layer, a, b, c, b + width)
        canvas.box(layer, a, d - width, c, d)
        canvas.box(layer, a, b, a + width, d)
        canvas.box(layer, c - width, b, c, d)
    if kind == "p":
        a, b, c, d = x0 - TAP_IMPLANT, y0 - TAP_IMPLANT, x1 + TAP_IMPLANT, y1 + TAP_IMPLANT
        width = RING + 2 * TAP_IMPLANT
        canvas.box("pSD", a, b, c, b + width)
        canvas.box("pSD", a, d - width, c, d)
        canvas.box("pSD", a, b, a + width, d)
        canvas.box("pSD", c - width, b, c, d)

    half = t.CONT / 2
    # contacts stay off the corners, where Metal1 has no end cap to spare
    for y in (ring.centre("bottom"), ring.centre("top")):
        for x in spread(x0 + RING + 0.1, x1 - RING - 0.1, RING_CONT_PITCH):
            canvas.box("Cont", x - half, y - half, x + half, y + half)
    for x in (ring.centre("left"), ring.centre("right")):
        for y in spread(y0 + RING / 2 + RING_CONT_PITCH, y1 - RING / 2 - RING_CONT_PITCH, RING_CONT_PITCH):
            canvas.box("Cont", x - half, y - half, x + half, y + half)
    return ring


def nwell_over(canvas, ring):
    canvas.box("NWell", ring.x0 - NWELL_OVER_TAP, ring.y0 - NWELL_OVER_TAP, ring.x1 + NWELL_OVER_TAP, ring.y1 + NWELL_OVER_TAP)


def via(canvas, name, x, y):
    half = VIA_SIZE[name] / 2
    canvas.box(name, x - half, y - half, x + half, y + half)


def via_row(canvas, name, x0, x1, y):
    """Cuts centred on y from x0 to x1 at no less than the via pitch."""
    half = VIA_SIZE[name] / 2
    for x in spread(x0 + half, x1 - half, VIA_PITCH[name]):
        via(canvas, name, x, y)


PAD = 0.40


def stack(canvas, x, y, top="Metal3", pads=("Metal2",)):
    """Via1 and, up to Metal3, Via2 on one spot, with square landing pads on the named metals."""
    half = PAD / 2
    for layer in pads:
        canvas.box(layer, x - half, y - half, x + half, y + half)
    via(canvas, "Via1", x, y)
    if top == "Metal3":
        via(canvas, "Via2", x, y)


# a wire end holds a via with its end cap
WIRE_END = RULES["Via1.width"] / 2 + RULES["Via1.Metal2.enclosure"][1] + GRID


def wire(canvas, layer, x0, y0, x1, y1, width=WIRE):
    """Straight wire between two via centres, its ends reaching WIRE_END past them."""
    half = width / 2
    if abs(x0 - x1) > 1e-9 and abs(y0 - y1) > 1e-9:
        raise ValueError(f"wire from {x0}, {y0} to {x1}, {y1} is not straight")
    if abs(y0 - y1) <= 1e-9:
        canvas.box(layer, min(x0, x1) - WIRE_END, y0 - half, max(x0, x1) + WIRE_END, y0 + half)
    else:
        canvas.box(layer, x0 - half, min(y0, y1) - WIRE_END, x0 + half, max(y0, y1) + WIRE_END)


def jog(canvas, layer, x, y0, y1):
    """Short vertical link between two vias, wide enough for the metal's minimum area."""
    half = PAD / 2
    canvas.box(layer, x - half, min(y0, y1) - half, x + half, max(y0, y1) + half)


def outline(canvas, width, height):
    canvas.box("prBoundary", 0, 0, width, height)


def track_y(index):
    return t.TRACK_Y / 2 + index * t.TRACK_Y


def nearest_track(y):
    return track_y(round((y - t.TRACK_Y / 2) / t.TRACK_Y))


def track_below(y):
    """The highest track at or under y."""
    return track_y(math.floor((y - t.TRACK_Y / 2) / t.TRACK_Y + 1e-9))


def track_above(y):
    """The lowest track at or over y."""
    return track_y(math.ceil((y - t.TRACK_Y / 2) / t.TRACK_Y - 1e-9))


def whole(value, step):
    """Value rounded up to a whole number of steps."""
    count = int(value / step - 1e-6) + 1
    return round(count * step, 3)
