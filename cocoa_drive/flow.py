"""Sizing flow"""

import json
import math
import sys
import threading
import time
from dataclasses import asdict
from pathlib import Path

from . import characterise, corners, extract, report, sizing, slewcheck
from . import spec as specification
from .cells import CELLS
from .kit import model_library
from .layout import build_layout

STEPS = ["check", "characterise", "size", "views"]

# Every round also runs the MODE-high mode at these corners, where a pull-down leg behind its
# own predriver is compared with the hand value.
PREDRIVER_CORNERS = ("fs_100C_lo", "sf_0C_hi")


_PRINTING = threading.Lock()


def say(line):
    """Print one progress line whole and at once, also from the transient threads."""
    with _PRINTING:
        sys.stdout.write(f"{line}\n")
        sys.stdout.flush()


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
        "windows": {name: (mode.slew_min, mode.slew_max) for name, mode in spec.modes.items()},
        "vddio": {name: mode.vddio for name, mode in spec.modes.items()},
    }


class Flow:
    def __init__(self, spec_path, out="build/outbuf", workers=None, progress=say, cell="driver"):
        if cell not in CELLS:
            raise specification.SpecError("cell", f"no cell {cell!r} (known: {', '.join(sorted(CELLS))})")
        self.spec_path = spec_path
        self.out = Path(out)
        self.workers = workers or slewcheck.default_workers()
        self.progress = progress
        self.cell_module = CELLS[cell]
        self.report = {"spec": str(spec_path), "cell": cell, "steps": {}}

    def step(self, name):
        self.progress(f"[{name}]")
        self.report["steps"][name] = time.strftime("%Y-%m-%d %H:%M:%S")

    def check(self):
        self.step("check")
        self.spec = specification.load(self.spec_path)
        self.values = spec_values(self.spec)
        self.corners = corners.grid_corners(self.values)
        self.points = corners.mode_points(self.corners, self.values["vddio"])
        self.mode_pins = corners.mode_pins(self.values["vddio"])

    def characterise(self):
        self.step("characterise")
        wanted = sorted({point.bias for point in self.points})
        self.table = characterise.sweep(wanted, cache_dir="build/char", workers=min(2, self.workers),
                                        progress=self.progress)
        specification.check_window(self.spec, self.table)

    def size(self):
        """Centre the slews on the schematic, then on the extracted layout."""
        self.step("size")
        values = self.values
        windows, cload = values["windows"], values["cload"]
        self.model = sizing.hand_size(self.table, self.points, windows, cload)
        self.progress(f"  step a = {self.model.a:.2f}, W0 = " + ", ".join(
            f"{mode} {device} {width:.0f} um" for (mode, device), width in sorted(self.model.width0.items())))
        self.library = str(model_library(values["kit"]))
        rounds = [("schematic", index) for index in range(sizing.SCHEMATIC_ROUNDS)]
        rounds += [("layout", index) for index in range(sizing.LAYOUT_ROUNDS)]
        records = []
        for number, (view, index) in enumerate(rounds):
            sizes = self.cell_module.size(self.model, self.mode_pins, self.cell_module.Sizes())
            folder = self.out / "sizing" / f"{view}{index}"
            netlist = self._view_netlist(view, sizes, folder)
            chosen = sizing.slew_extremes(self.model, self.table, self.points, cload)
            checked = self._check_points(chosen)
            self.progress(f"  {view} round {index}: {len(checked)} transients")
            measured = slewcheck.run_points([point.as_dict() for point in checked], netlist,
                                            self.library, cload, folder / "runs",
                                            cell=self.cell_module.NAME, workers=self.workers,
                                            progress=self.progress)
            record = self._record(number, sizes, chosen, checked, measured)
            record["view"] = view
            records.append(record)
            if number < len(rounds) - 1:
                sizing.recentre(self.model, measured, chosen, windows)
        self.sizes = sizes
        self.report["step_a"] = self.model.a
        self.report["iterations"] = records
        self.report["final"] = records[-1]

    def _view_netlist(self, view, sizes, folder):
        folder.mkdir(parents=True, exist_ok=True)
        name = self.cell_module.NAME
        cell = self.cell_module.build(sizes)
        schematic = folder / f"{name}.spice"
        schematic.write_text(cell.spice())
        if view == "schematic":
            return schematic
        build_layout(cell, folder / "layout", self.cell_module.floorplan)
        return extract.extract(folder / "layout", cell.name, folder / "extracted")

    def _check_points(self, chosen):
        typical = [point for point in self.points if point.process == "tt" and point.temp == 25
                   and math.isclose(point.vddio, self.values["vddio"][point.mode])]
        picked = {point.key: point for point in typical}
        picked.update({point.key: point for point in self.points
                       if point.name in PREDRIVER_CORNERS and point.mode_pin == 1})
        for weak, strong in chosen.values():
            picked.setdefault(weak.key, weak)
            picked.setdefault(strong.key, strong)
        return [picked[key] for key in sorted(picked)]

    def _width(self, sizes, device, point):
        return self.cell_module.enabled_width(sizes, device, point.mode_pin, point.code(device))

    def _record(self, iteration, sizes, chosen, checked, measured):
        values = self.values
        cload, windows = values["cload"], values["windows"]
        rows = []
        for point in checked:
            for edge, device in sizing.EDGE_DEVICE.items():
                current = sizing.drive(self.table, device, point)
                width = self._width(sizes, device, point)
                hand = current * width / cload
                transient = measured[point.key]["slew_" + edge]
                rows.append({
                    "corner": point.name, "mode": point.mode, "edge": edge,
                    "width_um": round(width, 2), "hand_vns": hand / 1e9,
                    "transient_vns": transient / 1e9, "error_pct": 100 * (hand / transient - 1),
                    "crowbar_signed_pct": 100 * measured[point.key]["crowbar_" + edge + "_signed"],
                })
        margins = {}
        for (mode, edge), (weak, strong) in chosen.items():
            low, high = windows[mode]
            slew_weak = measured[weak.key]["slew_" + edge]
            slew_strong = measured[strong.key]["slew_" + edge]
            width_weak = self._width(sizes, sizing.EDGE_DEVICE[edge], weak)
            margins[f"{mode}_{edge}"] = {
                "weakest": weak.name, "weakest_vns": slew_weak / 1e9,
                "margin_min_pct": 100 * (slew_weak / low - 1),
                "weakest_width_um": width_weak,
                "width_margin_um": width_weak * (1 - low / slew_weak),
                "strongest": strong.name, "strongest_vns": slew_strong / 1e9,
                "margin_max_pct": 100 * (1 - slew_strong / high),
            }
        return {"iteration": iteration, "sizes": asdict(sizes),
                "width0_um": {f"{mode}_{device}": width for (mode, device), width in self.model.width0.items()},
                "rows": rows, "margins": margins}

    def save_sizes(self):
        self.out.mkdir(parents=True, exist_ok=True)
        (self.out / "sizes.json").write_text(json.dumps(asdict(self.sizes), indent=1) + "\n")

    def load_sizes(self):
        path = self.out / "sizes.json"
        if not path.exists():
            raise specification.SpecError("sizes", f"no sizes at {path}, run cocoa-drive size first")
        self.sizes = self.cell_module.Sizes(**json.loads(path.read_text()))

    def netlist(self):
        self.step("netlist")
        folder = self.out / "netlist"
        folder.mkdir(parents=True, exist_ok=True)
        self.cell = self.cell_module.build(self.sizes)
        path = folder / f"{self.cell.name}.spice"
        path.write_text(self.cell.spice(
            title=f"{self.cell.name}, written by cocoa-drive from {self.spec_path}"))
        self.progress(f"  wrote {path}")

    def layout(self):
        self.step("layout")
        path = build_layout(self.cell, self.out / "layout", self.cell_module.floorplan)
        self.progress(f"  wrote {path}")

    def write_report(self):
        values = self.values
        pins = self.mode_pins
        self.report["cload"] = values["cload"]
        self.report["modes"] = values["vddio"]
        self.report["hand_crowbar"] = sizing.hand_crowbar(
            lambda device, mode: self.cell_module.enabled_width(self.sizes, device, pins[mode], 1),
            values["vddio"], values["cload"])
        (self.out / "sizing_report.json").write_text(json.dumps(self.report, indent=1) + "\n")
        (self.out / "sizing_report.md").write_text(report.sizing_text(self.report))
        self.progress(f"  wrote {self.out / 'sizing_report.md'}")

    def run(self, steps=STEPS):
        self.check()
        if "size" in steps:
            self.characterise()
            self.size()
            self.save_sizes()
            self.write_report()
        elif "characterise" in steps:
            self.characterise()
            self.progress(characterise.format_report(self.table, self.values["vddio"]))
        if "views" in steps:
            if "size" not in steps:
                self.load_sizes()
            self.netlist()
            self.layout()
        return self.report
