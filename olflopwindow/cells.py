"""The six cells, their pins and side states."""

from dataclasses import dataclass, field


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    clock: str
    edge: str
    constrained: tuple
    held: dict = field(default_factory=dict)
    outputs: tuple = ("Q",)
    built: bool = False
    inverted: tuple = ()    # outputs that show the complement of the stored level

    @property
    def short(self):
        return self.name.split("__", 1)[1]


CELLS = {
    cell.name: cell for cell in (
        Cell("sky130_fd_sc_hd__dfxtp_1", "flip-flop", "CLK", "rising", ("D",), built=True),
        Cell("sky130_fd_sc_hd__dfrtp_4", "flip-flop", "CLK", "rising", ("D",), {"RESET_B": 1}, built=True),
        Cell("sky130_fd_sc_hd__dfsbp_2", "flip-flop", "CLK", "rising", ("D",), {"SET_B": 1}, ("Q", "Q_N"), built=True,
             inverted=("Q_N",)),
        Cell("sky130_fd_sc_hd__sdfxtp_2", "flip-flop", "CLK", "rising", ("D", "SCD", "SCE")),
        Cell("sky130_fd_sc_hd__edfxtp_1", "flip-flop", "CLK", "rising", ("D", "DE"), {"DE": 1}),
        Cell("sky130_fd_sc_hd__dlxtp_1", "latch", "GATE", "falling", ("D",)),
    )
}

SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


def get_cell(name):
    if name not in CELLS:
        raise CellError(f"unknown cell {name}; the known cells are {', '.join(CELLS)}")
    return CELLS[name]


def built_names():
    return ", ".join(c.name for c in CELLS.values() if c.built)


def select(names):
    """Cells named on the command line; a cell not built yet stops with a message."""
    cells = [get_cell(name) for name in names]
    for cell in cells:
        if not cell.built:
            raise CellError(f"{cell.name} is not built yet; the built cells are {built_names()}")
    return cells


SAMPLE = "sky130_fd_sc_hd__dfrtp_4"   # the cell of CI's sample and the commands' default


def chosen(text):
    """The cells of a --cells option: 'all' for every built cell, or names separated by commas; returns
    (cells, names of the cells that are not built yet and were left out by 'all')."""
    if text.strip() == "all":
        return select_all()
    names = [name.strip() for name in text.split(",") if name.strip()]
    if not names:
        raise CellError(f"--cells '{text}' names no cell; give cell names separated by commas, or all")
    return select(names), []


def select_all():
    """Every built cell, and the names of those not built yet."""
    return ([c for c in CELLS.values() if c.built], [c.name for c in CELLS.values() if not c.built])


def node(cell, output):
    """The deck's node for an output pin: q for the first, the pin's name in lower case for the others."""
    if output not in cell.outputs:
        raise CellError(f"{cell.name} has no output {output}")
    return "q" if output == cell.outputs[0] else output.lower()


def instance(cell, ports, side_levels=None):
    """The DUT line and the sources for held pins, given the subcircuit's port order."""
    levels = dict(cell.held)
    levels.update(side_levels or {})
    nodes, sources = [], []
    for port in ports:
        if port in SUPPLIES:
            nodes.append(SUPPLIES[port])
        elif port == cell.clock:
            nodes.append("clk")
        elif port == cell.constrained[0]:
            nodes.append("d")
        elif port == cell.outputs[0]:
            nodes.append("q")
        elif port in cell.outputs:
            nodes.append(port.lower())
        elif port in levels:
            node = port.lower()
            nodes.append(node)
            sources.append(f"v{node} {node} 0 {{{levels[port]}*vdd}}")
        else:
            raise CellError(f"{cell.name}: no level given for pin {port}")
    return " ".join(nodes + [cell.name]), "\n".join(sources)
