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

    @property
    def short(self):
        return self.name.split("__", 1)[1]


CELLS = {
    cell.name: cell for cell in (
        Cell("sky130_fd_sc_hd__dfxtp_1", "flip-flop", "CLK", "rising", ("D",)),
        Cell("sky130_fd_sc_hd__dfrtp_4", "flip-flop", "CLK", "rising", ("D",), {"RESET_B": 1}, built=True),
        Cell("sky130_fd_sc_hd__dfsbp_2", "flip-flop", "CLK", "rising", ("D",), {"SET_B": 1}, ("Q", "Q_N")),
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


def select(names):
    """Cells named on the command line; 'all' and cells not built yet stop with a message."""
    if names == "all" or names == ["all"]:
        raise CellError("--cells all is not built yet: only sky130_fd_sc_hd__dfrtp_4 is characterised")
    cells = [get_cell(name) for name in names]
    for cell in cells:
        if not cell.built:
            raise CellError(f"{cell.name} is not built yet: only sky130_fd_sc_hd__dfrtp_4 is characterised")
    return cells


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
