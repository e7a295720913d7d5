"""Layout of the driver cell through laygo2 and Magic"""

from pathlib import Path

from . import magic
from .generator import LayoutError, plan_layout

__all__ = ["LayoutError", "build_layout", "plan_layout", "write_script"]


def write_script(cell, out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    plan = plan_layout(cell)
    path = out_dir / f"{cell.name}.tcl"
    path.write_text(magic.script(plan, cell.name, out_dir))
    return path, plan


def build_layout(cell, out_dir):
    """Place and route the cell, paint it in Magic and return the path of its GDS."""
    path, _ = write_script(cell, out_dir)
    return magic.run(path, out_dir, cell.name)
