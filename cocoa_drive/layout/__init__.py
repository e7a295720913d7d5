"""Layout of a cell through laygo2 and Magic

A cell's floorplan function plans the cell with the steps in engine, and magic paints the plan.
"""

from pathlib import Path

from . import magic
from .rows import LayoutError

__all__ = ["LayoutError", "build_layout", "write_script"]


def write_script(cell, out_dir, floorplan):
    """Plan the cell with floorplan(cell) and write the Magic script that paints it."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    plan = floorplan(cell)
    path = out_dir / f"{cell.name}.tcl"
    path.write_text(magic.script(plan, cell.name, out_dir))
    return path, plan


def build_layout(cell, out_dir, floorplan):
    """Plan the cell with floorplan(cell), paint it in Magic and return the path of its GDS."""
    path, _ = write_script(cell, out_dir, floorplan)
    return magic.run(path, out_dir, cell.name)
