import klayout.db as db

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0)}
RING_BOX = (0.0, 0.0, 4.0, 2.6)
NMOS = (1.0, 0.9, 3.0, 1.7)
NWELL_Y = 3.0
SD_OVER = 0.03


def nm(value):
    return int(round(value * 1000))


def box(x0, y0, x1, y1):
    return db.Box(nm(x0), nm(y0), nm(x1), nm(y1))


def ring(x0, y0, x1, y1, width):
    return db.Region(box(x0, y0, x1, y1)) - db.Region(box(x0 + width, y0 + width, x1 - width, y1 - width))


def draw(path, width=0.30, gap=0.0, gap_on="p", poly_over_ring=False, solid=False, taps=True, second_top=False):
    """A ptap ring around an NMOS and, above it, an ntap ring in NWell around a PMOS."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("GUARD_CASE")
    shapes = {name: cell.shapes(layout.layer(*number)) for name, number in LAYERS.items()}
    x0, y0, x1, y1 = RING_BOX
    offset = NWELL_Y + 0.4

    if not taps:
        shapes["Metal1"].insert(box(x0, y0, x1, y1))
        layout.write(str(path))
        return path

    if solid:
        ptap = db.Region(box(x0, y0, x1, y1))
        ntap = db.Region(box(x0, y0 + offset, x1, y1 + offset))
    else:
        ptap = ring(x0, y0, x1, y1, width)
        ntap = ring(x0, y0 + offset, x1, y1 + offset, width)
    psd = ptap.sized(nm(SD_OVER))

    # gap across the top strip
    if gap:
        cut = db.Region(box(1.6, y1 - width - 0.1, 1.6 + gap, y1 + 0.1))
        if gap_on == "p":
            ptap -= cut
            psd -= cut
        else:
            ntap -= cut.moved(0, nm(offset))

    shapes["Activ"].insert(ptap)
    shapes["Activ"].insert(ntap)
    shapes["NWell"].insert(box(x0 - 0.5, NWELL_Y, x1 + 0.5, y1 + offset + 0.5))

    if not solid:
        nx0, ny0, nx1, ny1 = NMOS
        shapes["Activ"].insert(box(nx0, ny0, nx1, ny1))
        shapes["GatPoly"].insert(box(1.9, ny0 - 0.3, 2.03, ny1 + 0.3))
        shapes["Activ"].insert(box(nx0, ny0 + offset, nx1, ny1 + offset))
        shapes["GatPoly"].insert(box(1.9, ny0 + offset - 0.3, 2.03, ny1 + offset + 0.3))
        psd += db.Region(box(nx0 - 0.1, ny0 + offset - 0.1, nx1 + 0.1, ny1 + offset + 0.1))
    shapes["pSD"].insert(psd.merged())

    # gate run across the bottom ptap strip
    if poly_over_ring:
        shapes["GatPoly"].insert(box(0.6, y0 - 0.2, 0.73, y0 + width + 0.2))

    if second_top:
        layout.create_cell("GUARD_OTHER").shapes(layout.layer(*LAYERS["Metal1"])).insert(box(x0, y0, x1, y1))

    layout.write(str(path))
    return path
