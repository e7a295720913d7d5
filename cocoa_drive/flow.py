"""The sizing flow from an I/O specification to netlist, layout and report"""

import json
import math
import time
from pathlib import Path

from . import characterise, driver, extract, sizing, slewcheck
from . import spec as specification
from .kit import model_library

STEPS = ["check", "characterise", "size", "views"]
PROCESS_CODES = {"tt": (1, 1), "ss": (0, 0), "ff": (2, 2), "sf": (0, 2), "fs": (2, 0)}
TEMPERATURE_STEPS = 5
SUPPLY_NAMES = {0.9: "lo", 1.0: "nom", 1.1: "hi"}
# pull-down leg with its own predriver at the corners of design review item 7
REVIEW_POINTS = [("fs_100C_lo", "3v3"), ("sf_0C_hi", "3v3")]


def grid_corners(values):
    """Every process at five temperatures and three supplies, named as in the locked grid."""
    low, high = values["temperature"]
    tolerance = values["tolerance"]
    temps = [low + (high - low) * step / (TEMPERATURE_STEPS - 1) for step in range(TEMPERATURE_STEPS)]
    corners = []
    for process, (p_code, n_code) in PROCESS_CODES.items():
        for temp in temps:
            for supply in (1 - tolerance, 1.0, 1 + tolerance):
                label = SUPPLY_NAMES.get(round(supply, 3), f"{supply:g}")
                corners.append({
                    "name": f"{process}_{temp:g}C_{label}", "process": process, "temp": temp,
                    "vdd": round(values["vdd"] * supply, 4),
                    "params": {"supply": round(supply, 4), "p_code": p_code, "n_code": n_code},
                })
    return corners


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
    def __init__(self, spec_path, out="build/outbuf", workers=None, progress=print):
        self.spec_path = spec_path
        self.out = Path(out)
        self.workers = workers or slewcheck.default_workers()
        self.progress = progress
        self.report = {"spec": str(spec_path), "steps": {}}

    def step(self, name):
        self.progress(f"[{name}]")
        self.report["steps"][name] = time.strftime("%Y-%m-%d %H:%M:%S")

    def check(self):
        self.step("check")
        self.spec = specification.load(self.spec_path)
        self.values = spec_values(self.spec)
        self.corners = grid_corners(self.values)
        self.points = sizing.corner_points(self.corners, self.values["vddio"])

    def characterise(self):
        self.step("characterise")
        wanted = sorted({(p.process, p.temp, p.vddio) for p in self.points})
        self.table = characterise.sweep(wanted, cache_dir="build/char", workers=min(2, self.workers),
                                        progress=self.progress)
        specification.check_window(self.spec, self.table)

    def size(self):
        """Centre the slews on the schematic, then twice more on the extracted layout."""
        self.step("size")
        values = self.values
        windows, cload = values["windows"], values["cload"]
        self.model = sizing.hand_size(self.table, self.points, windows, cload)
        self.progress(f"  step a = {self.model.a:.2f}, W0 = " + ", ".join(
            f"{mode} {device} {width:.0f} um" for (mode, device), width in sorted(self.model.width0.items())))
        self.library = str(model_library(values["kit"]))
        rounds = [("schematic", index) for index in range(sizing.ITERATIONS)]
        rounds += [("layout", index) for index in range(sizing.LAYOUT_ITERATIONS + 1)]
        iterations = []
        for number, (view, index) in enumerate(rounds):
            sizes = sizing.driver_sizes(self.model, driver.DriverSizes())
            folder = self.out / "sizing" / f"{view}{index}"
            netlist = self._view_netlist(view, sizes, folder)
            chosen = sizing.extremes(self.model, self.table, self.points, cload)
            checked = self._check_points(chosen)
            self.progress(f"  {view} round {index}: {len(checked)} transients")
            measured = slewcheck.run_points([p.as_dict() for p in checked], netlist, self.library, cload,
                                            folder / "runs", workers=self.workers, progress=self.progress)
            record = self._record(number, sizes, chosen, checked, measured)
            record["view"] = view
            iterations.append(record)
            if number < len(rounds) - 1:
                sizing.recentre(self.model, measured, chosen, windows)
        self.sizes = sizes
        self.report["step_a"] = self.model.a
        self.report["iterations"] = iterations
        self.report["final"] = iterations[-1]

    def _view_netlist(self, view, sizes, folder):
        folder.mkdir(parents=True, exist_ok=True)
        cell = driver.build(sizes)
        schematic = folder / "driver.spice"
        schematic.write_text(cell.spice())
        if view == "schematic":
            return schematic
        from .layout import build_layout
        build_layout(cell, folder / "layout")
        return extract.extract(folder / "layout", cell.name, folder / "extracted")

    def _check_points(self, chosen):
        typical = [p for p in self.points if p.process == "tt" and p.temp == 25
                   and math.isclose(p.vddio, self.values["vddio"][p.mode])]
        picked = {p.key: p for p in typical}
        picked.update({p.key: p for p in self.points if p.key in REVIEW_POINTS})
        for weak, strong in chosen.values():
            picked.setdefault(weak.key, weak)
            picked.setdefault(strong.key, strong)
        return [picked[key] for key in sorted(picked)]

    def _record(self, iteration, sizes, chosen, checked, measured):
        values = self.values
        cload, windows = values["cload"], values["windows"]
        rows = []
        for point in checked:
            for edge, device in sizing.EDGE_DEVICE.items():
                current = sizing.drive(self.table, device, point)
                width = sizing.enabled_width(sizes, device, point.mode, point.code(device))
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
            sr_weak = measured[weak.key]["slew_" + edge]
            sr_strong = measured[strong.key]["slew_" + edge]
            device = sizing.EDGE_DEVICE[edge]
            width_weak = sizing.enabled_width(sizes, device, mode, weak.code(device))
            margins[f"{mode}_{edge}"] = {
                "weakest": weak.name, "weakest_vns": sr_weak / 1e9,
                "margin_min_pct": 100 * (sr_weak / low - 1),
                "weakest_width_um": width_weak,
                "width_margin_um": width_weak * (1 - low / sr_weak),
                "strongest": strong.name, "strongest_vns": sr_strong / 1e9,
                "margin_max_pct": 100 * (1 - sr_strong / high),
            }
        return {"iteration": iteration, "legs_n": sizes.legs_n, "legs_p": sizes.legs_p,
                "pre_n": sizes.pre_n, "pre_p": sizes.pre_p,
                "width0_um": {f"{m}_{d}": w for (m, d), w in self.model.width0.items()},
                "rows": rows, "margins": margins}

    def save_sizes(self):
        self.out.mkdir(parents=True, exist_ok=True)
        (self.out / "sizes.json").write_text(json.dumps(self.sizes.__dict__, indent=1) + "\n")

    def load_sizes(self):
        path = self.out / "sizes.json"
        if not path.exists():
            raise specification.SpecError("sizes", f"no sizes at {path}, run cocoa-drive size first")
        self.sizes = driver.DriverSizes(**json.loads(path.read_text()))

    def netlist(self):
        self.step("netlist")
        folder = self.out / "netlist"
        folder.mkdir(parents=True, exist_ok=True)
        self.cell = driver.build(self.sizes)
        path = folder / "driver.spice"
        path.write_text(self.cell.spice(title="driver, written by cocoa-drive from " + str(self.spec_path)))
        self.progress(f"  wrote {path}")

    def layout(self):
        self.step("layout")
        from .layout import build_layout
        path = build_layout(self.cell, self.out / "layout")
        self.progress(f"  wrote {path}")

    def write_report(self):
        self.report["cload"] = self.values["cload"]
        self.report["hand_crowbar"] = self.hand_crowbar()
        (self.out / "sizing_report.json").write_text(json.dumps(self.report, indent=1) + "\n")
        (self.out / "sizing_report.md").write_text(report_text(self.report))
        self.progress(f"  wrote {self.out / 'sizing_report.md'}")

    def hand_crowbar(self):
        """Signed charge of the leg that turns off, as a share of CL*VDDIO, at tt."""
        values = self.values
        result = {}
        for mode, nominal in values["vddio"].items():
            for edge, device in (("rise", "n"), ("fall", "p")):
                width = sizing.enabled_width(self.sizes, device, mode, 1) * 1e-6
                facts = DEVICE_CHARGE[device]
                channel = facts["cox"] * width * facts["leff"] * max(0.0, nominal - facts["vth"])
                overlap = facts["cov"] * width * nominal
                result[f"{mode}_{edge}"] = -100 * (channel / 2 + overlap) / (values["cload"] * nominal)
        return result

    def run(self, steps=STEPS):
        self.check()
        if "size" in steps:
            self.characterise()
            self.size()
            self.save_sizes()
            self.write_report()
        elif "characterise" in steps:
            self.characterise()
        if "views" in steps:
            if "size" not in steps:
                self.load_sizes()
            self.netlist()
            self.layout()
        return self.report


# thick-oxide gate charge at tt, 25 C: Cox from toxe, overlap from cgdo, Leff = L - 2 lint
DEVICE_CHARGE = {
    "n": {"cox": 3.453e-11 / 1.16e-8, "cov": 2.755e-10, "leff": 0.5e-6 - 2 * 7.65e-8, "vth": 0.84},
    "p": {"cox": 3.453e-11 / 1.175e-8, "cov": 1.942e-10, "leff": 0.5e-6 - 2 * 4.54e-8, "vth": 0.95},
}


def report_text(report):
    final = report["final"]
    lines = [
        "# Sizing report",
        "",
        f"Written by `cocoa-drive size {report['spec']}`. The transients below are runs of this sizing step "
        f"(round {final['iteration']} of the fixed loop) on the {final['view']} view, extracted by Magic with "
        "parasitic capacitance where the view is the layout, and are not signoff runs.",
        "",
        f"Step a = {report['step_a']:.2f}. Leg fingers, pull-down {final['legs_n']}, pull-up {final['legs_p']}.",
        "",
        "## Hand values against transients",
        "",
        "| corner | mode | edge | enabled width (um) | hand (V/ns) | transient (V/ns) | error (%) | signed crowbar (%) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in final["rows"]:
        lines.append(f"| {row['corner']} | {row['mode']} | {row['edge']} | {row['width_um']:.1f} | "
                     f"{row['hand_vns']:.3f} | {row['transient_vns']:.3f} | {row['error_pct']:+.1f} | "
                     f"{row['crowbar_signed_pct']:+.2f} |")
    lines += ["", "## Margins at the weakest and strongest corner", "",
              "| mode | edge | weakest | slew (V/ns) | margin to min (%) | width margin (um) | strongest | slew (V/ns) | margin to max (%) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for key, margin in sorted(final["margins"].items()):
        mode, edge = key.split("_")
        lines.append(f"| {mode} | {edge} | {margin['weakest']} | {margin['weakest_vns']:.3f} | "
                     f"{margin['margin_min_pct']:.1f} | {margin['width_margin_um']:.1f} | {margin['strongest']} | "
                     f"{margin['strongest_vns']:.3f} | {margin['margin_max_pct']:.1f} |")
    lines += ["", "## Signed crowbar charge, hand value at tt", "",
              "| edge | hand (%) |", "|---|---|"]
    for key, value in sorted(report["hand_crowbar"].items()):
        lines.append(f"| {key} | {value:+.2f} |")
    return "\n".join(lines) + "\n"
