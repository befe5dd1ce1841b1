from dataclasses import dataclass

from goguard.tech import KIT_RULES, RULES

CONT = RULES["Cont.width"]
CONT_PITCH = RULES["Cont.width"] + RULES["Cont.space"]
CONT_IN_ACTIV = RULES["Cont.Activ.enclosure"][0]
CONT_IN_POLY = RULES["Cont.GatPoly.enclosure"][0]
CONT_GATE = RULES["Cont.GatPoly.space"]
CONT_TO_ACTIV = RULES["Cont.Activ.space"]
M1_END = RULES["Cont.Metal1.enclosure"][1]
ENDCAP = RULES["GatPoly.extension"]
POLY_SPACE = RULES["GatPoly.space"]
POLY_ACTIV = RULES["Activ.GatPoly.space"]
PAD = CONT + 2 * CONT_IN_POLY

# source, drain and bar metal wide enough for a Via1 inside it, bar ends long enough for its end cap
COLUMN_METAL = 0.26
BAR_METAL = 0.26
BAR_END = RULES["Via1.width"] / 2 + RULES["Via1.Metal1.enclosure"][1]
# Metal1 of a one-gate bar, rounded up to the grid from the kit's minimum area (M1.d)
BAR_AREA = 0.0936


@dataclass(frozen=True)
class MosString:
    """Fingers on one diffusion: column i, gate i, column i + 1, from left to right.

    Fingers may be narrower than width, given per gate in gate_widths. Beside a narrower finger the
    diffusion steps down short of its gate, which keeps Gat.d's space to the gate's poly end.
    """

    kind: str
    x: float
    y: float
    width: float
    length: float
    columns: tuple
    gates: tuple
    gate_widths: tuple = ()

    def __post_init__(self):
        if self.kind not in ("n", "p"):
            raise ValueError(f"device kind {self.kind!r} is neither n nor p")
        if len(self.columns) != len(self.gates) + 1:
            raise ValueError(f"{len(self.gates)} gates need {len(self.gates) + 1} columns, not {len(self.columns)}")
        if self.gate_widths and len(self.gate_widths) != len(self.gates):
            raise ValueError(f"{len(self.gates)} gates need {len(self.gates)} finger widths, not {len(self.gate_widths)}")
        if any(finger > self.width + 1e-9 for finger in self.gate_widths):
            raise ValueError(f"finger widths {self.gate_widths} exceed the string's {self.width} um")
        narrowest = min(self.gate_widths or (self.width,))
        if narrowest < 2 * CONT_IN_ACTIV + CONT - 1e-9:
            raise ValueError(f"finger of {narrowest} um holds no contact")

    @property
    def pitch(self):
        return self.length + 2 * CONT_GATE + CONT

    @property
    def top(self):
        return self.y + self.width

    @property
    def right(self):
        return self.column_x(len(self.gates)) + CONT / 2 + CONT_IN_ACTIV

    def column_x(self, index):
        return self.x + CONT_IN_ACTIV + CONT / 2 + index * self.pitch

    def gate_x(self, index):
        return self.column_x(index) + CONT / 2 + CONT_GATE + self.length / 2

    def gate_width(self, index):
        return self.gate_widths[index] if self.gate_widths else self.width

    def beside(self, index):
        """Widths of the fingers left and right of column index, None past an end."""
        return tuple(self.gate_width(gate) if 0 <= gate < len(self.gates) else None for gate in (index - 1, index))

    def columns_of(self, net):
        return [index for index, name in enumerate(self.columns) if name == net]

    def gates_of(self, net):
        return [index for index, name in enumerate(self.gates) if name == net]

    def contact_rows(self, low=None, high=None, top=None):
        top = self.top if top is None else top
        first = self.y + CONT_IN_ACTIV if low is None else max(low, self.y + CONT_IN_ACTIV)
        last = top - CONT_IN_ACTIV if high is None else min(high, top - CONT_IN_ACTIV)
        count = int((last - first - CONT) / CONT_PITCH + 1e-9) + 1
        if count < 1:
            raise ValueError(f"no contact fits between {first:.3f} and {last:.3f} um")
        start = first + (last - first - CONT - (count - 1) * CONT_PITCH) / 2
        return [start + index * CONT_PITCH for index in range(count)]

    def draw(self, canvas, low=None, high=None):
        """Diffusion, gates with their end caps and a contacted Metal1 column on every column.

        Returns the lowest and highest end of the columns' metal.
        """
        half = self.length / 2
        for index in range(len(self.gates)):
            x = self.gate_x(index)
            canvas.box("Activ", x - half, self.y, x + half, self.y + self.gate_width(index))
            canvas.box("GatPoly", x - half, self.y - ENDCAP, x + half, self.top + ENDCAP)
        ends = []
        for index in range(len(self.columns)):
            before, after = self.beside(index)
            widths = [width for width in (before, after) if width is not None]
            left = self.x if before is None else self.gate_x(index - 1) + half
            right = self.right if after is None else self.gate_x(index) - half
            canvas.box("Activ", left, self.y, right, self.y + min(widths))
            if len(widths) == 2 and before > after + 1e-9:
                right -= POLY_ACTIV
            elif len(widths) == 2 and after > before + 1e-9:
                left += POLY_ACTIV
            canvas.box("Activ", left, self.y, right, self.y + max(widths))

            x = self.column_x(index)
            rows = self.contact_rows(low, high, self.y + min(widths))
            for y in rows:
                canvas.box("Cont", x - CONT / 2, y, x + CONT / 2, y + CONT)
            ends.append((rows[0] - M1_END, rows[-1] + CONT + M1_END))
            canvas.box("Metal1", x - COLUMN_METAL / 2, ends[-1][0], x + COLUMN_METAL / 2, ends[-1][1])
        return min(bottom for bottom, _ in ends), max(top for _, top in ends)

    def column_metal(self, canvas, index, y0, y1):
        x = self.column_x(index)
        canvas.box("Metal1", x - COLUMN_METAL / 2, y0, x + COLUMN_METAL / 2, y1)

    def gate_bar(self, canvas, net, side, gap):
        """Poly bar joining the gates of net, gap um above (side "top") or below the diffusion, with a contact over each gate."""
        indices = self.gates_of(net)
        if not indices:
            raise ValueError(f"no gate on net {net}")
        if side == "top":
            y0 = self.top + gap
        elif side == "bottom":
            y0 = self.y - gap - PAD
        else:
            raise ValueError(f"bar side {side!r} is neither top nor bottom")
        y1 = y0 + PAD
        if min(abs(y0 - self.top), abs(self.y - y1)) < CONT_TO_ACTIV - CONT_IN_POLY - 1e-9:
            raise ValueError(f"gate bar {gap} um from the diffusion puts its contacts too near it")
        half = self.length / 2
        over = max(half, CONT / 2 + CONT_IN_POLY)
        left, right = self.gate_x(indices[0]) - over, self.gate_x(indices[-1]) + over
        canvas.box("GatPoly", left, y0, right, y1)
        for index in indices:
            x = self.gate_x(index)
            if side == "top":
                canvas.box("GatPoly", x - half, self.top, x + half, y1)
            else:
                canvas.box("GatPoly", x - half, y0, x + half, self.y)
            canvas.box("Cont", x - CONT / 2, y0 + CONT_IN_POLY, x + CONT / 2, y1 - CONT_IN_POLY)
        centre = (y0 + y1) / 2
        first, last = self.gate_x(indices[0]), self.gate_x(indices[-1])
        end = max(BAR_END, (BAR_AREA / BAR_METAL - (last - first)) / 2)
        canvas.box("Metal1", first - end, centre - BAR_METAL / 2, last + end, centre + BAR_METAL / 2)
        return Bar(net, first, last, centre, y0, y1)

    def gate_pad(self, canvas, index, side, gap):
        """Contacted poly pad on one gate, for a tied dummy or a lone gate."""
        x = self.gate_x(index)
        if side == "top":
            y0 = self.top + gap
            canvas.box("GatPoly", x - self.length / 2, self.top, x + self.length / 2, y0)
        else:
            y0 = self.y - gap - PAD
            canvas.box("GatPoly", x - self.length / 2, y0 + PAD, x + self.length / 2, self.y)
        canvas.box("GatPoly", x - PAD / 2, y0, x + PAD / 2, y0 + PAD)
        canvas.box("Cont", x - CONT / 2, y0 + CONT_IN_POLY, x + CONT / 2, y0 + PAD - CONT_IN_POLY)
        return x, y0 + PAD / 2


    def tied_dummy(self, canvas, index, side, gap, reach, both=False):
        """Pad on dummy gate index joined on Metal1 to its outer column, whose metal ends at reach.

        With both, the pad's metal spans the two columns beside the gate, which then need no other strap.
        Gate, source and drain share one net, so the dummy is off.
        """
        x, y = self.gate_pad(canvas, index, side, gap)
        outer = index if index == 0 else index + 1
        column_x = self.column_x(outer)
        half = COLUMN_METAL / 2
        if both:
            left, right = self.column_x(index) - half, self.column_x(index + 1) + half
            canvas.box("Metal1", left, min(y - BAR_METAL / 2, reach), right, max(y + BAR_METAL / 2, reach))
            return
        canvas.box("Metal1", min(x, column_x) - half, y - BAR_METAL / 2, max(x, column_x) + half, y + BAR_METAL / 2)
        canvas.box("Metal1", column_x - half, min(y, reach), column_x + half, max(y, reach))


@dataclass(frozen=True)
class Bar:
    net: str
    first: float
    last: float
    y: float
    bottom: float
    top: float

    @property
    def metal_bottom(self):
        return self.y - BAR_METAL / 2

    @property
    def metal_top(self):
        return self.y + BAR_METAL / 2


def pmos_implant(canvas, string, below, above):
    """pSD over a PMOS string, reaching below and above um past its diffusion."""
    enclosure = RULES["Activ.pSD.enclosure"]
    canvas.box("pSD", string.x - enclosure, string.y - below, string.right + enclosure, string.top + above)


@dataclass(frozen=True)
class Rppd:
    """Straight rppd as the kit's PCell draws it with b = 0: contact heads on GatPoly, the body on PolyRes under SalBlock.

    The body starts at (x, y) and runs length um to the right when horizontal, else upwards.
    """

    x: float
    y: float
    width: float
    length: float
    horizontal: bool = False

    def __post_init__(self):
        if self.width < RULES["Rppd.width"] - 1e-9:
            raise ValueError(f"rppd width {self.width} um is under the kit's {RULES['Rppd.width']} um")
        if self.length < RULES["Rppd.length"] - 1e-9:
            raise ValueError(f"rppd length {self.length} um is under the kit's {RULES['Rppd.length']} um")

    @property
    def head(self):
        return KIT_RULES["Sal.e"] + CONT + CONT_IN_POLY

    def _box(self, canvas, layer, along0, across0, along1, across1):
        if self.horizontal:
            canvas.box(layer, self.x + along0, self.y + across0, self.x + along1, self.y + across1)
        else:
            canvas.box(layer, self.x + across0, self.y + along0, self.x + across1, self.y + along1)

    def terminal(self, end):
        """Centre of the contact row of the head at the start (0) or the end (1) of the body."""
        along = -KIT_RULES["Sal.e"] - CONT / 2 if end == 0 else self.length + KIT_RULES["Sal.e"] + CONT / 2
        across = self.width / 2
        if self.horizontal:
            return self.x + along, self.y + across
        return self.x + across, self.y + along

    def extent(self):
        """Lowest and highest coordinate across the body that the resistor's layers reach."""
        over = max(RULES["Rppd.implant"], RULES["Rppd.salblock"])
        start = self.y if self.horizontal else self.x
        return start - over, start + self.width + over

    def draw(self, canvas):
        implant_over = RULES["Rppd.implant"]
        salblock_over = RULES["Rppd.salblock"]
        width, length, head = self.width, self.length, self.head

        self._box(canvas, "PolyRes", 0, 0, length, width)
        self._box(canvas, "SalBlock", 0, -salblock_over, length, width + salblock_over)
        self._box(canvas, "EXTBlock", 0, -salblock_over, length, width + salblock_over)
        self._box(canvas, "GatPoly", -head, 0, 0, width)
        self._box(canvas, "GatPoly", length, 0, length + head, width)
        self._box(canvas, "EXTBlock", -head - implant_over, -implant_over, 0, width + implant_over)
        self._box(canvas, "EXTBlock", length, -implant_over, length + head + implant_over, width + implant_over)
        self._box(canvas, "pSD", -head - implant_over, -implant_over, length + head + implant_over, width + implant_over)

        # square contacts, not the PCell's bar, so Metal1 needs no CntB.h1 enclosure
        usable = width - 2 * CONT_IN_POLY
        count = max(1, int((usable - CONT) / CONT_PITCH + 1e-9) + 1)
        start = CONT_IN_POLY + (usable - CONT - (count - 1) * CONT_PITCH) / 2
        for along in (-KIT_RULES["Sal.e"] - CONT, length + KIT_RULES["Sal.e"]):
            for index in range(count):
                across = start + index * CONT_PITCH
                self._box(canvas, "Cont", along, across, along + CONT, across + CONT)
            self._box(canvas, "Metal1", along - CONT_IN_POLY, CONT_IN_POLY - M1_END, along + CONT + CONT_IN_POLY, width - CONT_IN_POLY + M1_END)


def rppd_row(canvas, resistors):
    """Resistors stacked across their bodies, sharing pSD and EXTBlock, since a gap under pSD.b would remain between them."""
    for resistor in resistors:
        resistor.draw(canvas)
    over = RULES["Rppd.implant"]
    for lower, upper in zip(resistors, resistors[1:]):
        along = (lower.x, upper.x) if lower.horizontal else (lower.y, upper.y)
        across = (lower.y, upper.y) if lower.horizontal else (lower.x, upper.x)
        if lower.horizontal != upper.horizontal or across[1] <= across[0] + lower.width:
            raise ValueError("resistors of a row must lie alike and apart")
        start = min(along) - along[0] - lower.head - over
        end = max(along[0] + lower.length, along[1] + upper.length) - along[0] + lower.head + over
        for layer in ("pSD", "EXTBlock"):
            lower._box(canvas, layer, start, lower.width, end, across[1] - across[0])
