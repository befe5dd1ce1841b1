import klayout.db as db

from goguard import template as t

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "NWell": (31, 0), "Recog.dio": (99, 31)}
SD_OVER = 0.03
MCML_RING = 0.36
NWELL_OVER = 0.31
DEVICE_INSET = 0.36
DIODE = 0.78

# device inside the rectangular rings, as (x0, y0, x1, y1) from the ring's corner
DEVICE = (1.0, 0.9, 3.0, 1.7)
RING_SIZE = (4.0, 2.6)


def nm(value):
    return int(round(value * 1000))


def box(x0, y0, x1, y1):
    return db.Box(nm(x0), nm(y0), nm(x1), nm(y1))


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("GUARD_PROBE")

    def add(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box(x0, y0, x1, y1))

    def write(self, path):
        self.layout.write(str(path))
        return path


def gate(drawing, x, bottom, top):
    drawing.add("GatPoly", x - t.GATE_LENGTH / 2, bottom - t.GATE_EXTENSION, x + t.GATE_LENGTH / 2, top + t.GATE_EXTENSION)


def row_ring(drawing, x, sites, bars=None, psd_gap=None):
    """Ring of the row template over a cell at x, with side bars at the given offsets from x."""
    width = sites * t.SITE_WIDTH
    bars = (0.0, width) if bars is None else bars
    left, right = x - t.BAR_HALF, x + width + t.BAR_HALF
    edge = t.PSD_PAST_EDGE
    drawing.add("NWell", x - t.NWELL_PAST_EDGE, t.NWELL_BOTTOM, x + width + t.NWELL_PAST_EDGE, t.NWELL_TOP)

    # strips
    for bottom, top in (t.PTAP_RAIL, t.PTAP_INNER, t.NTAP_INNER, t.NTAP_RAIL):
        drawing.add("Activ", left, bottom, right, top)
    drawing.add("pSD", x - edge, t.PTAP_PSD_RAIL[0], x + width + edge, t.PTAP_PSD_RAIL[1])
    inner_bottom, inner_top = t.PTAP_PSD_INNER
    if psd_gap:
        drawing.add("pSD", x - edge, inner_bottom, x + psd_gap[0], inner_top)
        drawing.add("pSD", x + psd_gap[1], inner_bottom, x + width + edge, inner_top)
    else:
        drawing.add("pSD", x - edge, inner_bottom, x + width + edge, inner_top)

    # bars
    for offset in bars:
        bar = x + offset
        drawing.add("Activ", bar - t.BAR_HALF, t.PTAP_RAIL[0], bar + t.BAR_HALF, t.PTAP_INNER[1])
        drawing.add("pSD", bar - edge, t.PTAP_PSD_RAIL[0], bar + edge, t.PTAP_PSD_INNER[1])
        drawing.add("Activ", bar - t.BAR_HALF, t.NTAP_INNER[0], bar + t.BAR_HALF, t.NTAP_RAIL[1])
    return width


def row_devices(drawing, x0, x1, nmos_width=0.74, pmos_width=1.06):
    """One NMOS and one PMOS with split gates in the column from x0 to x1."""
    centre = (x0 + x1) / 2
    nmos = (t.NMOS_REGION[0], t.NMOS_REGION[0] + nmos_width)
    pmos = (t.PMOS_REGION[1] - pmos_width, t.PMOS_REGION[1])
    drawing.add("Activ", x0 + DEVICE_INSET, nmos[0], x1 - DEVICE_INSET, nmos[1])
    gate(drawing, centre, *nmos)
    drawing.add("Activ", x0 + DEVICE_INSET, pmos[0], x1 - DEVICE_INSET, pmos[1])
    drawing.add("pSD", x0 + t.PSD_PAST_EDGE, t.PMOS_PSD[0], x1 - t.PSD_PAST_EDGE, t.PMOS_PSD[1])
    gate(drawing, centre, *pmos)


def solid_tap(drawing, x):
    """One-site tap cell at x, as GR_TAP draws it."""
    width = t.SITE_WIDTH
    edge = t.PSD_PAST_EDGE
    drawing.add("NWell", x - t.NWELL_PAST_EDGE, t.NWELL_BOTTOM, x + width + t.NWELL_PAST_EDGE, t.NWELL_TOP)
    drawing.add("Activ", x - t.BAR_HALF, t.PTAP_RAIL[0], x + width + t.BAR_HALF, t.PTAP_INNER[1])
    drawing.add("pSD", x - edge, t.PTAP_PSD_RAIL[0], x + width + edge, t.PTAP_PSD_INNER[1])
    drawing.add("Activ", x - t.BAR_HALF, t.NTAP_INNER[0], x + width + t.BAR_HALF, t.NTAP_RAIL[1])


def columns(path, sites=8, split=4):
    """Row cell with an inner bar after split sites, so that each device column has its own holes."""
    drawing = Drawing()
    middle = split * t.SITE_WIDTH
    width = row_ring(drawing, 0.0, sites, bars=(0.0, middle, sites * t.SITE_WIDTH))
    row_devices(drawing, 0.0, middle)
    row_devices(drawing, middle, width)
    return drawing.write(path)


def borrowed_bars(path, neighbour):
    """Four-site row cell without its left bars, alone or to the right of a one-site tap cell."""
    drawing = Drawing()
    width = row_ring(drawing, 0.0, 4, bars=(4 * t.SITE_WIDTH,))
    row_devices(drawing, 0.0, width)
    if neighbour:
        solid_tap(drawing, -t.SITE_WIDTH)
    return drawing.write(path)


def implant_gap(path, start=0.72, length=t.SITE_WIDTH):
    """Four-site row cell whose inner ptap strip keeps its Activ but loses pSD over one site."""
    drawing = Drawing()
    width = row_ring(drawing, 0.0, 4, psd_gap=(start, start + length))
    row_devices(drawing, 0.0, width)
    return drawing.write(path)


def decap(path, sites=4):
    """Row decap whose NMOS and PMOS diffusions run into the side bars, so that source and drain are tied through the ring."""
    drawing = Drawing()
    width = row_ring(drawing, 0.0, sites)
    nmos, pmos = t.NMOS_REGION, t.PMOS_REGION
    drawing.add("Activ", t.BAR_HALF, nmos[0], width - t.BAR_HALF, nmos[1])
    drawing.add("Activ", t.BAR_HALF, pmos[0], width - t.BAR_HALF, pmos[1])
    drawing.add("pSD", t.PSD_PAST_EDGE, t.PMOS_PSD[0], width - t.PSD_PAST_EDGE, t.PMOS_PSD[1])
    gate_x0, gate_x1 = 0.45, width - 0.45
    drawing.add("GatPoly", gate_x0, nmos[0] - t.GATE_EXTENSION, gate_x1, nmos[1] + t.GATE_EXTENSION)
    drawing.add("GatPoly", gate_x0, pmos[0] - t.GATE_EXTENSION, gate_x1, pmos[1] + t.GATE_EXTENSION)
    return drawing.write(path)


def antenna(path, inside):
    """Antenna cell: an n+ diode (dantenna) in the ptap ring's hole, or beside the cell in open substrate."""
    drawing = Drawing()
    width = row_ring(drawing, 0.0, 4)
    x0 = (width - DIODE) / 2 if inside else -1.0 - DIODE
    y0 = t.NMOS_REGION[0]
    drawing.add("Activ", x0, y0, x0 + DIODE, y0 + DIODE)
    drawing.add("Recog.dio", x0 - 0.1, y0 - 0.1, x0 + DIODE + 0.1, y0 + DIODE + 0.1)
    return drawing.write(path)


def boxes_ring(drawing, x0, y0, x1, y1, width, kind="p"):
    """Closed ring as four boxes that touch along their edges and do not overlap."""
    drawing.add("Activ", x0, y0, x1, y0 + width)
    drawing.add("Activ", x0, y1 - width, x1, y1)
    drawing.add("Activ", x0, y0 + width, x0 + width, y1 - width)
    drawing.add("Activ", x1 - width, y0 + width, x1, y1 - width)
    if kind == "p":
        drawing.add("pSD", x0 - SD_OVER, y0 - SD_OVER, x1 + SD_OVER, y0 + width + SD_OVER)
        drawing.add("pSD", x0 - SD_OVER, y1 - width - SD_OVER, x1 + SD_OVER, y1 + SD_OVER)
        drawing.add("pSD", x0 - SD_OVER, y0 - SD_OVER, x0 + width + SD_OVER, y1 + SD_OVER)
        drawing.add("pSD", x1 - width - SD_OVER, y0 - SD_OVER, x1 + SD_OVER, y1 + SD_OVER)


def nmos_in_ring(drawing, x, y):
    dx0, dy0, dx1, dy1 = DEVICE
    drawing.add("Activ", x + dx0, y + dy0, x + dx1, y + dy1)
    gate(drawing, x + (dx0 + dx1) / 2, y + dy0, y + dy1)


def rectangle_ring(path, width=MCML_RING, origin=(0.0, 0.0)):
    """NMOS in a ptap ring drawn as four touching boxes, as an MCML block draws its ring."""
    drawing = Drawing()
    x, y = origin
    boxes_ring(drawing, x, y, x + RING_SIZE[0], y + RING_SIZE[1], width)
    nmos_in_ring(drawing, x, y)
    return drawing.write(path)


def pinched_ring(path, overlap, width=MCML_RING):
    """Ptap ring whose top strip meets the right bar only at a corner, overlapping it by overlap in x and y."""
    drawing = Drawing()
    x1, y1 = RING_SIZE
    corner_x, corner_y = x1 - width, y1 - width
    for strip in ((0.0, 0.0, x1, width), (0.0, 0.0, width, y1), (0.0, corner_y, corner_x + overlap, y1), (corner_x, 0.0, x1, corner_y + overlap)):
        drawing.add("Activ", *strip)
        left, bottom, right, top = strip
        drawing.add("pSD", left - SD_OVER, bottom - SD_OVER, right + SD_OVER, top + SD_OVER)
    nmos_in_ring(drawing, 0.0, 0.0)
    return drawing.write(path)


def butted_tap(path, tap=0.22):
    """NMOS with a butted ptap at its source, inside a whole 0.36 um ptap ring."""
    drawing = Drawing()
    boxes_ring(drawing, 0.0, 0.0, *RING_SIZE, MCML_RING)
    dx0, dy0, dx1, dy1 = DEVICE
    drawing.add("Activ", dx0 - tap, dy0, dx1, dy1)
    drawing.add("pSD", dx0 - tap - SD_OVER, dy0 - SD_OVER, dx0, dy1 + SD_OVER)
    gate(drawing, (dx0 + dx1) / 2, dy0, dy1)
    return drawing.write(path)


def well(path, device, nwell):
    """Device in an ntap ring, where the ring's NWell is solid, a ring around an empty hole, or a ring around a well island of its own."""
    drawing = Drawing()
    x1, y1 = RING_SIZE
    boxes_ring(drawing, 0.0, 0.0, x1, y1, MCML_RING, kind="n")
    dx0, dy0, dx1, dy1 = DEVICE

    # well
    if nwell == "solid":
        drawing.add("NWell", -NWELL_OVER, -NWELL_OVER, x1 + NWELL_OVER, y1 + NWELL_OVER)
    else:
        reach = MCML_RING + 0.2
        drawing.add("NWell", -NWELL_OVER, -NWELL_OVER, x1 + NWELL_OVER, reach)
        drawing.add("NWell", -NWELL_OVER, y1 - reach, x1 + NWELL_OVER, y1 + NWELL_OVER)
        drawing.add("NWell", -NWELL_OVER, reach, reach, y1 - reach)
        drawing.add("NWell", x1 - reach, reach, x1 + NWELL_OVER, y1 - reach)
    if nwell == "island":
        drawing.add("NWell", dx0 - 0.2, dy0 - 0.15, dx1 + 0.2, dy1 + 0.15)

    # device
    drawing.add("Activ", dx0, dy0, dx1, dy1)
    if device == "p":
        drawing.add("pSD", dx0 - 0.1, dy0 - 0.1, dx1 + 0.1, dy1 + 0.1)
    gate(drawing, (dx0 + dx1) / 2, dy0, dy1)
    return drawing.write(path)
