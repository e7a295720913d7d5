"""Sizing flow"""

import json
import os
import sys
import threading
from dataclasses import asdict
from pathlib import Path

from . import characterise, corners, report
from . import spec as specification
from .cells import CELLS
from .kit import model_library
from .layout import build_layout
from .layout.legs import FitError

# each command's help and steps, in order
COMMANDS = {
    "check": ("read and check the specification", ("check",)),
    "characterise": ("sweep the unit devices and print the drive table", ("check", "characterise")),
    "size": ("size each cell, then write its views", ("check", "size", "views")),
    "views": ("write each cell's netlist and layout again from its saved sizes", ("check", "views")),
}
# commands that work on cells, all of them unless one is named
CELL_COMMANDS = ("size", "views")

_PRINTING = threading.Lock()


def say(line):
    """Print one progress line whole and at once, also from the transient threads."""
    with _PRINTING:
        sys.stdout.write(f"{line}\n")
        sys.stdout.flush()


def default_workers():
    return max(1, min(4, len(os.sched_getaffinity(0))))


def spec_values(spec):
    """The figures that sizing needs, in SI units."""
    tolerances = {mode.tolerance for mode in spec.modes.values()} | {spec.vdd_tolerance}
    if len(tolerances) != 1:
        raise specification.SpecError("mode", "sizing needs one supply tolerance for VDD and every mode")
    return {
        "kit": spec.kit,
        "vdd": spec.vdd,
        "tolerance": tolerances.pop(),
        "temperature": (spec.temp_min, spec.temp_max),
        "cload": spec.load,
        "clock": spec.clock,
        "windows": {name: (mode.slew_min, mode.slew_max) for name, mode in spec.modes.items()},
        "vddio": {name: mode.vddio for name, mode in spec.modes.items()},
    }


class Context:
    """The checked specification and the facts that every sizing step reads.

    The drive table of the unit devices is swept on first use, so that a cell that needs none
    costs no simulation.
    """

    def __init__(self, spec_path, out, workers, progress):
        self.spec_path = spec_path
        self.out = Path(out)
        self.workers = workers
        self.progress = progress
        self.spec = specification.load(spec_path)
        self.values = spec_values(self.spec)
        self.corners = corners.grid_corners(self.values)
        self.points = corners.mode_points(self.corners, self.values["vddio"])
        self.library = str(model_library(self.values["kit"]))
        self._table = None

    @property
    def table(self):
        if self._table is None:
            self.progress("[characterise]")
            wanted = sorted({point.bias for point in self.points})
            self._table = characterise.sweep(wanted, cache_dir="build/char",
                                             workers=min(2, self.workers), progress=self.progress)
            specification.check_window(self.spec, self._table)
        return self._table


def pick_cells(name=None):
    """The named cell, or every cell in the order that the block needs."""
    if name is None:
        return list(CELLS.values())
    if name not in CELLS:
        raise specification.SpecError("cell", f"no cell {name!r} (known: {', '.join(CELLS)})")
    return [CELLS[name]]


class Flow:
    def __init__(self, spec_path, out="build/outbuf", workers=None, progress=say, cell=None):
        self.kinds = pick_cells(cell)
        self.spec_path = spec_path
        self.out = Path(out)
        self.workers = workers or default_workers()
        self.progress = progress
        self.sizes = {}

    def run(self, command):
        steps = COMMANDS[command][1]
        self.progress("[check]")
        self.context = Context(self.spec_path, self.out, self.workers, self.progress)
        self.progress(specification.summary(self.context.spec))
        if "characterise" in steps:
            self.progress(characterise.format_report(self.context.table, self.context.values["vddio"]))
        for kind in self.kinds if command in CELL_COMMANDS else ():
            try:
                if "size" in steps:
                    self.size(kind)
                if "views" in steps:
                    self.views(kind)
            except FitError as error:
                # leg metal that no floorplan holds is a load that the cell cannot serve
                raise specification.SpecError("load", str(error)) from error
        return self.sizes

    def size(self, kind):
        """Run the cell's sizing step, or take its default sizes, and save them."""
        self.progress(f"[size {kind.name}]")
        if kind.size is None:
            sizes = kind.sizes()
        else:
            sized = kind.size(self.context)
            sizes = sized.sizes
            path = report.write(self.out / "report", kind.name, self.spec_path, sized.report, sized.text)
            self.progress(f"  wrote {path}")
        self.sizes[kind.name] = sizes
        path = self.sizes_path(kind)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(asdict(sizes), indent=1) + "\n")
        self.progress(f"  wrote {path}")

    def sizes_path(self, kind):
        return self.out / "sizes" / f"{kind.name}.json"

    def load_sizes(self, kind):
        path = self.sizes_path(kind)
        if not path.exists():
            raise specification.SpecError("sizes", f"no sizes at {path}, run cocoa-drive size first")
        return kind.sizes(**json.loads(path.read_text()))

    def views(self, kind):
        """Write the cell's netlist and layout from its sizes."""
        sizes = self.sizes.get(kind.name) or self.load_sizes(kind)
        cell = kind.build(sizes)
        self.progress(f"[netlist {kind.name}]")
        self.progress(f"  wrote {self.write_netlist(cell)}")
        self.progress(f"[layout {kind.name}]")
        self.progress(f"  wrote {build_layout(cell, self.out / 'layout', kind.floorplan)}")

    def write_netlist(self, cell):
        folder = self.out / "netlist"
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{cell.name}.spice"
        path.write_text(cell.spice(title=f"{cell.name}, written by cocoa-drive from {self.spec_path}"))
        return path
