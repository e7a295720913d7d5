"""Cells of the output buffer"""

from dataclasses import dataclass, field
from typing import Callable, Optional

from .. import BENCHES

# views that the flow can write for a cell
VIEWS = ("sizes", "report", "netlist", "layout")


@dataclass(frozen=True)
class Sizing:
    """What a sizing step hands back: the sizes, and the report as data and as text."""
    sizes: object
    report: dict
    text: str


@dataclass(frozen=True)
class CellKind:
    """What a cell gives the flow.

    sizes is a dataclass whose defaults make a complete cell. build(sizes) returns the circuit
    (a circuit.Cell), and floorplan(cell, route=True) its layout plan. A cell with a sizing step
    gives size(context), which returns a Sizing. A cell without one is built from its default
    sizes. commands are the cell's own checks on the command line, each name mapped to
    (help, main), where main takes the arguments after the name and returns the exit code.
    """
    name: str
    sizes: type
    build: Callable
    floorplan: Callable
    size: Optional[Callable] = None
    commands: dict = field(default_factory=dict)

    @property
    def views(self):
        """The views the flow writes: the report only where a sizing step makes one."""
        return tuple(view for view in VIEWS if view != "report" or self.size is not None)

    @property
    def benches(self):
        """The folder of the cell's own benches."""
        return BENCHES / self.name


from . import driver, pvt_detector  # noqa: E402  (the cells read CellKind from this module)

# every cell, in the order that the block needs them
CELLS = {kind.name: kind for kind in (driver.CELL, pvt_detector.CELL)}
