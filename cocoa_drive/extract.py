"""Magic extraction for the sizing loop"""

import re
import shutil
import subprocess
from pathlib import Path

from . import kit

SCRIPT = """drc off
path search [concat "{layout}" [path search]]
load {cell}
select top cell
extract path {folder}
{options}extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -p {folder} -o {netlist}
quit -noprompt
"""


class ExtractError(RuntimeError):
    pass


def extract(layout_dir, cell, folder, timeout=600, coupling=False):
    """Extract cell.mag from layout_dir into folder/cell.spice and return its path.

    With coupling, Magic's defaults extract the capacitance between nets too, not only that to
    the substrate.
    """
    layout_dir, folder = Path(layout_dir).resolve(), Path(folder).resolve()
    if not (layout_dir / f"{cell}.mag").is_file():
        raise ExtractError(f"no layout {layout_dir / cell}.mag")
    if shutil.which("magic") is None:
        raise ExtractError("magic is not on PATH")
    try:
        rcfile = kit.magic_rc()
    except kit.KitError as error:
        raise ExtractError(str(error)) from error
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    script = folder / "extract.tcl"
    script.write_text(SCRIPT.format(layout=layout_dir, cell=cell, folder=folder, netlist=netlist,
                                    options="" if coupling else "extract no all\nextract do capacitance\n"))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                          cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout)
    (folder / "extract.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not netlist.is_file():
        raise ExtractError(f"Magic extraction failed, see {folder / 'extract.log'}")
    if not re.search(rf"^\.subckt {re.escape(cell)} ", netlist.read_text(), re.M):
        raise ExtractError(f"{netlist} holds no subcircuit {cell}")
    return netlist
