from goguard import template as t
from goguard.cells.catalogue import ROW_CELLS
from goguard.layout.canvas import Canvas
from goguard.layout.devices import contacts, diffusion, gate, pmos_implant
from goguard.layout.ring import ring, solid_tap


def outline(canvas, width):
    canvas.box("prBoundary", 0, 0, width, t.ROW_HEIGHT)


def gr_tap(canvas, width):
    solid_tap(canvas, width)
    outline(canvas, width)


def gr_inv_x1(canvas, width):
    ring(canvas, width)
    pmos_implant(canvas, width)
    source_x, gate_x, drain_x = 0.43, 0.70, 0.94
    left, right = 0.36, 1.17
    nmos_w, pmos_w = 0.74, 1.06

    # nmos
    diffusion(canvas, "n", left, right, nmos_w)
    gate(canvas, "n", gate_x, nmos_w, 0.33, 0.83, contact_x=0.48)
    _, top = contacts(canvas, "n", source_x, nmos_w)
    canvas.box("Metal1", source_x, -t.RAIL_WIDTH / 2, source_x + t.CONT, top)
    n_low, _ = contacts(canvas, "n", drain_x, nmos_w)

    # pmos, source contacts kept clear of the input strip
    diffusion(canvas, "p", left, right, pmos_w)
    gate(canvas, "p", gate_x, pmos_w, 0.33, 0.83, contact_x=0.48)
    low, _ = contacts(canvas, "p", source_x, pmos_w, low=3.70)
    canvas.box("Metal1", source_x, low, source_x + t.CONT, t.VDD_Y + t.RAIL_WIDTH / 2)
    _, p_high = contacts(canvas, "p", drain_x, pmos_w)

    canvas.pin("A", 0.37, t.NMOS_PAD[0] + 0.02, 0.59, t.PMOS_PAD[1] - 0.02)
    canvas.pin("Y", 0.85, n_low, 1.12, p_high)
    outline(canvas, width)


def gr_tiehl(canvas, width):
    ring(canvas, width)
    pmos_implant(canvas, width)
    w = 0.50
    left, right = 0.36, 1.68
    outer_x, first_gate, middle_x, second_gate, inner_x = 0.43, 0.70, 0.94, 1.21, 1.45

    # nmos: diode on nlo, pull-down on L
    diffusion(canvas, "n", left, right, w)
    gate(canvas, "n", first_gate, w, 0.33, 0.83, contact_x=0.51)
    gate(canvas, "n", second_gate, w, 1.21, 1.71, contact_x=1.54)
    nlo_low, _ = contacts(canvas, "n", outer_x, w)
    _, vss_top = contacts(canvas, "n", middle_x, w)
    canvas.box("Metal1", middle_x, -t.RAIL_WIDTH / 2, middle_x + t.CONT, vss_top)
    l_low, _ = contacts(canvas, "n", inner_x, w)

    # pmos: pull-up on H, diode on nhi
    diffusion(canvas, "p", left, right, w)
    gate(canvas, "p", first_gate, w, 0.33, 0.83, contact_x=0.51)
    gate(canvas, "p", second_gate, w, 1.21, 1.71, contact_x=1.54)
    _, h_high = contacts(canvas, "p", outer_x, w)
    vdd_low, _ = contacts(canvas, "p", middle_x, w)
    canvas.box("Metal1", middle_x, vdd_low, middle_x + t.CONT, t.VDD_Y + t.RAIL_WIDTH / 2)
    _, nhi_high = contacts(canvas, "p", inner_x, w)

    # diode nets across the inner strips
    canvas.box("Metal1", 0.41, nlo_low, 0.61, t.PMOS_PAD[1] - 0.02)
    canvas.box("Metal1", 1.44, t.NMOS_PAD[0] + 0.02, 1.64, nhi_high)

    canvas.pin("L", 1.335, l_low, 1.64, 1.40)
    canvas.pin("H", 0.37, 3.60, 0.61, h_high)
    outline(canvas, width)


GENERATORS = {
    "GR_TAP": gr_tap,
    "GR_INV_X1": gr_inv_x1,
    "GR_TIEHL": gr_tiehl,
}


def draw(name, layout=None):
    cell = ROW_CELLS[name]
    canvas = Canvas(name, layout)
    GENERATORS[name](canvas, cell.sites * t.SITE_WIDTH)
    return canvas
