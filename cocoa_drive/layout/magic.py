"""Magic export and batch run"""

import re
import shutil
import subprocess
from pathlib import Path

import laygo2.interface.magic
from laygo2.object.database import Design, Library
from laygo2.object.physical import Pin

from .. import kit
from . import tech

MAGIC_TIMEOUT = 900


def design(plan, cell_name):
    """laygo2 library with the plan's template instances on the placement grid, its wiring and pins."""
    grid = tech.placement_grid()
    block = Design(name=cell_name, libname=tech.LIBRARY)
    for index, (template, params, (x, y)) in enumerate(plan.instances):
        instance = tech.TEMPLATES[template].generate(name=f"{template}{index}", params=params)
        block.place(instance, grid, mn=[x // tech.RESOLUTION, y // tech.RESOLUTION])
    wiring = tech.TEMPLATES["shapes"].generate(name="wiring", params={"shapes": plan.shapes})
    block.place(wiring, grid, mn=[0, 0])
    for name, layer, (x0, y0, x1, y1) in plan.ports:
        block.append(Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=name, name=name))
    library = Library(name=tech.LIBRARY)
    library.append(block)
    return library


def script(plan, cell_name, out_dir):
    """Magic Tcl that paints the plan and writes the .mag and the GDS of cell_name."""
    out_dir = Path(out_dir).resolve()
    library = design(plan, cell_name)
    body = laygo2.interface.magic.export(library, cellname=cell_name, libpath=str(out_dir / "laygo2"),
                                         scale=tech.MAGIC_SCALE, tech_library=tech.TECH)
    scale = tech.MAGIC_SCALE
    lines = ["drc off", "units internal", "snap internal", body]

    # laygo2 makes every label a port, so probe labels, the cell name and the GDS are plain Magic Tcl.
    lines.append("select top cell")
    for name, layer, (x0, y0, x1, y1) in plan.labels:
        lines.append(f"box values {x0 * scale:g} {y0 * scale:g} {x1 * scale:g} {y1 * scale:g}")
        lines.append(f"label {name} c {layer}")
    lines += [
        f"cellname rename {tech.LIBRARY}_{cell_name} {cell_name}",
        f"cellname filepath {cell_name} {out_dir}",
        f"save {cell_name}",
        "gds nodatestamp yes",
        f"gds write {out_dir / cell_name}.gds",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def run(script_path, out_dir, cell_name):
    """Run Magic on the script and return the path of the GDS. Any failure raises."""
    out_dir = Path(out_dir).resolve()
    if shutil.which("magic") is None:
        raise RuntimeError("magic is not on PATH")
    try:
        rcfile = kit.magic_rc()
    except kit.KitError as error:
        raise RuntimeError(str(error)) from error
    for suffix in (".mag", ".gds"):
        (out_dir / f"{cell_name}{suffix}").unlink(missing_ok=True)
    (out_dir / "laygo2" / tech.LIBRARY).mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(Path(script_path).resolve())],
                            cwd=out_dir, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=MAGIC_TIMEOUT)
    log = result.stdout + result.stderr
    (out_dir / "magic.log").write_text(log)
    # Magic reports an out-of-date timestamp when it saves a cell a second time, which is harmless.
    errors = [line for line in log.splitlines()
              if re.search(r"^Error|[Ee]rror:|invalid command|can't read|couldn't|not found", line)
              and "out-of-date timestamp" not in line]
    gds = out_dir / f"{cell_name}.gds"
    if result.returncode != 0 or errors or not gds.is_file():
        detail = "\n".join(errors[:5]) or f"exit code {result.returncode}"
        raise RuntimeError(f"Magic failed, see {out_dir / 'magic.log'}:\n{detail}")

    # Magic stamps both files with the time, and fixed stamps keep the output repeatable.
    mag = out_dir / f"{cell_name}.mag"
    mag.write_text(re.sub(r"^timestamp \d+$", "timestamp 0", mag.read_text(), flags=re.M))
    clear_gds_dates(gds)
    return gds


def clear_gds_dates(path):
    """Copy the zero creation date of every library and structure header over its modify date."""
    data = bytearray(path.read_bytes())
    position = 0
    while position + 4 <= len(data):
        length = int.from_bytes(data[position:position + 2], "big")
        if length < 4:
            raise RuntimeError(f"{path}: bad GDS record at byte {position}")
        if data[position + 2:position + 4] in (b"\x01\x02", b"\x05\x02") and length == 28:
            data[position + 16:position + 28] = data[position + 4:position + 16]
        if data[position + 2:position + 4] == b"\x04\x00":
            break
        position += length
    path.write_bytes(bytes(data))
