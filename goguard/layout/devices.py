from goguard import template as t


def diffusion_span(kind, width):
    if width > t.MAX_FINGER + 1e-9:
        raise ValueError(f"finger of {width} um does not fit the {t.MAX_FINGER} um region")
    if kind == "n":
        return t.NMOS_REGION[0], t.NMOS_REGION[0] + width
    return t.PMOS_REGION[1] - width, t.PMOS_REGION[1]


def diffusion(canvas, kind, x0, x1, width):
    bottom, top = diffusion_span(kind, width)
    canvas.box("Activ", x0, bottom, x1, top)


def pmos_implant(canvas, cell_width):
    edge = t.PSD_PAST_EDGE
    canvas.box("pSD", edge, t.PMOS_PSD[0], cell_width - edge, t.PMOS_PSD[1])


def gate(canvas, kind, x, width, pad_x0, pad_x1, contact_x=None):
    """Gate poly at x with its contacted pad between the diffusion and the inner strip."""
    bottom, top = diffusion_span(kind, width)
    pad = t.NMOS_PAD if kind == "n" else t.PMOS_PAD
    if kind == "n":
        canvas.box("GatPoly", x, bottom - t.GATE_EXTENSION, x + t.GATE_LENGTH, pad[1])
    else:
        canvas.box("GatPoly", x, pad[0], x + t.GATE_LENGTH, top + t.GATE_EXTENSION)
    canvas.box("GatPoly", pad_x0, pad[0], pad_x1, pad[1])
    centre_x = (pad_x0 + pad_x1) / 2 if contact_x is None else contact_x
    if centre_x - t.CONT / 2 - pad_x0 < t.CONT_IN_POLY - 1e-9 or pad_x1 - centre_x - t.CONT / 2 < t.CONT_IN_POLY - 1e-9:
        raise ValueError(f"gate contact at {centre_x} um is not enclosed by its pad")
    centre_y = (pad[0] + pad[1]) / 2
    half = t.CONT / 2
    canvas.box("Cont", centre_x - half, centre_y - half, centre_x + half, centre_y + half)
    return centre_x, centre_y


def contacts(canvas, kind, x0, width, low=None, high=None):
    """Column of contacts with its left edge at x0, inside the diffusion and [low, high]."""
    bottom, top = diffusion_span(kind, width)
    first = max(bottom + t.CONT_IN_ACTIV, low if low is not None else -1e9)
    last = min(top - t.CONT_IN_ACTIV, high if high is not None else 1e9)
    pitch = t.CONT + t.CONT_SPACE
    count = int((last - first - t.CONT) / pitch + 1e-9) + 1
    if count < 1:
        raise ValueError(f"no contact fits in {first:.3f} to {last:.3f} um")
    used = t.CONT + (count - 1) * pitch
    start = first + (last - first - used) / 2
    ys = [start + index * pitch for index in range(count)]
    for y in ys:
        canvas.box("Cont", x0, y, x0 + t.CONT, y + t.CONT)
    return ys[0] - t.CONT_M1_END, ys[-1] + t.CONT + t.CONT_M1_END
