from dataclasses import dataclass, field


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    use: str = "SIGNAL"


class Pinned:
    """Port lists of a cell with pins and, for MCML cells, bias pins that carry no logic."""

    bias = ()

    @property
    def ports(self):
        return [pin.name for pin in self.pins]

    @property
    def inputs(self):
        return [pin.name for pin in self.pins if pin.direction == "INPUT" and pin.name not in self.bias]

    @property
    def outputs(self):
        return [pin.name for pin in self.pins if pin.direction == "OUTPUT" and pin.name not in self.bias]


@dataclass(frozen=True)
class RowCell(Pinned):
    name: str
    sites: int
    pins: tuple
    functions: dict = field(default_factory=dict)
    role: str = "logic"


SUPPLIES = (Pin("VDD", "INOUT", "POWER"), Pin("VSS", "INOUT", "GROUND"))

ROW_CELLS = {
    cell.name: cell
    for cell in (
        RowCell("GR_TAP", 1, SUPPLIES, role="tap"),
        RowCell(
            "GR_INV_X1", 4,
            (Pin("A", "INPUT"), Pin("Y", "OUTPUT")) + SUPPLIES,
            {"Y": "!A"},
        ),
        RowCell(
            "GR_TIEHL", 5,
            (Pin("H", "OUTPUT"), Pin("L", "OUTPUT")) + SUPPLIES,
            {"H": "1", "L": "0"},
            role="tie",
        ),
    )
}


@dataclass(frozen=True)
class BlockCell(Pinned):
    """An MCML cell, placed as a macro: differential signal pins and bias pins on Metal3."""

    name: str
    pins: tuple
    functions: dict = field(default_factory=dict)
    complements: dict = field(default_factory=dict)
    bias: tuple = ()
    role: str = "logic"
    latch: dict = field(default_factory=dict)


MCML_CELLS = {
    cell.name: cell
    for cell in (
        BlockCell(
            "MCML_INV",
            (Pin("A", "INPUT"), Pin("A_N", "INPUT"), Pin("Y", "OUTPUT"), Pin("Y_N", "OUTPUT"),
             Pin("VBN", "INPUT", "ANALOG"), Pin("VBP", "INPUT", "ANALOG")) + SUPPLIES,
            {"Y": "!A", "Y_N": "A"},
            {"A": "A_N", "Y": "Y_N"},
            bias=("VBN", "VBP"),
        ),
        BlockCell(
            "MCML_AND2",
            (Pin("A", "INPUT"), Pin("A_N", "INPUT"), Pin("B", "INPUT"), Pin("B_N", "INPUT"),
             Pin("Y", "OUTPUT"), Pin("Y_N", "OUTPUT"),
             Pin("VBN", "INPUT", "ANALOG"), Pin("VBP2", "INPUT", "ANALOG")) + SUPPLIES,
            {"Y": "A&B", "Y_N": "!(A&B)"},
            {"A": "A_N", "B": "B_N", "Y": "Y_N"},
            bias=("VBN", "VBP2"),
        ),
        BlockCell(
            "MCML_DLAT",
            (Pin("D", "INPUT"), Pin("D_N", "INPUT"), Pin("CLK", "INPUT"), Pin("CLK_N", "INPUT"),
             Pin("Q", "OUTPUT"), Pin("Q_N", "OUTPUT"),
             Pin("VBN", "INPUT", "ANALOG"), Pin("VBP2", "INPUT", "ANALOG")) + SUPPLIES,
            {"Q": "IQ", "Q_N": "IQN"},
            {"D": "D_N", "CLK": "CLK_N", "Q": "Q_N"},
            bias=("VBN", "VBP2"),
            role="latch",
            latch={"enable": "CLK", "data_in": "D"},
        ),
        BlockCell(
            "MCML_BIAS",
            (Pin("IREF", "INPUT", "ANALOG"), Pin("ISW", "INPUT", "ANALOG"),
             Pin("VBN", "OUTPUT", "ANALOG"), Pin("VBP", "OUTPUT", "ANALOG"), Pin("VBP2", "OUTPUT", "ANALOG")) + SUPPLIES,
            bias=("IREF", "ISW", "VBN", "VBP", "VBP2"),
            role="bias",
        ),
    )
}
