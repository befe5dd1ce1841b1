from goguard import template as t


def rails(canvas, width):
    half = t.RAIL_WIDTH / 2
    canvas.pin("VSS", 0, t.VSS_Y - half, width, t.VSS_Y + half)
    canvas.pin("VDD", 0, t.VDD_Y - half, width, t.VDD_Y + half)

    # one contact per site on each rail strip, none across a cell edge
    sites = int(round(width / t.SITE_WIDTH))
    for site in range(sites):
        x = (site + 0.5) * t.SITE_WIDTH
        for y in (t.VSS_Y, t.VDD_Y):
            canvas.box("Cont", x - t.CONT / 2, y - t.CONT / 2, x + t.CONT / 2, y + t.CONT / 2)


def well(canvas, width):
    canvas.box("NWell", -t.NWELL_PAST_EDGE, t.NWELL_BOTTOM, width + t.NWELL_PAST_EDGE, t.NWELL_TOP)


def ring(canvas, width):
    """Ptap and ntap ring with side bars that straddle both cell edges."""
    well(canvas, width)
    rails(canvas, width)
    left, right = -t.BAR_HALF, width + t.BAR_HALF

    # ptap ring
    canvas.box("Activ", left, t.PTAP_RAIL[0], right, t.PTAP_RAIL[1])
    canvas.box("Activ", left, t.PTAP_INNER[0], right, t.PTAP_INNER[1])
    for x in (0, width):
        canvas.box("Activ", x - t.BAR_HALF, t.PTAP_RAIL[0], x + t.BAR_HALF, t.PTAP_INNER[1])
        canvas.box("pSD", x - t.PSD_PAST_EDGE, t.PTAP_PSD_RAIL[0], x + t.PSD_PAST_EDGE, t.PTAP_PSD_INNER[1])
    canvas.box("pSD", -t.PSD_PAST_EDGE, t.PTAP_PSD_RAIL[0], width + t.PSD_PAST_EDGE, t.PTAP_PSD_RAIL[1])
    canvas.box("pSD", -t.PSD_PAST_EDGE, t.PTAP_PSD_INNER[0], width + t.PSD_PAST_EDGE, t.PTAP_PSD_INNER[1])

    # ntap ring
    canvas.box("Activ", left, t.NTAP_RAIL[0], right, t.NTAP_RAIL[1])
    canvas.box("Activ", left, t.NTAP_INNER[0], right, t.NTAP_INNER[1])
    for x in (0, width):
        canvas.box("Activ", x - t.BAR_HALF, t.NTAP_INNER[0], x + t.BAR_HALF, t.NTAP_RAIL[1])


def solid_tap(canvas, width):
    """One-site ring: two half bars would leave a gap under Act.b, so the taps are solid."""
    well(canvas, width)
    rails(canvas, width)
    left, right = -t.BAR_HALF, width + t.BAR_HALF
    canvas.box("Activ", left, t.PTAP_RAIL[0], right, t.PTAP_INNER[1])
    canvas.box("pSD", -t.PSD_PAST_EDGE, t.PTAP_PSD_RAIL[0], width + t.PSD_PAST_EDGE, t.PTAP_PSD_INNER[1])
    canvas.box("Activ", left, t.NTAP_INNER[0], right, t.NTAP_RAIL[1])
