"""Slew loop of the driver"""

import math
from dataclasses import asdict

from ... import extract
from ...layout import build_layout
from .. import Sizing
from . import hand, legs, transient
from .circuit import NAME, DriverSizes, build
from .plan import floorplan
from .points import PREDRIVER_CORNERS, leg_points, mode_pins
from .report import sizing_text


def size(context):
    """Centre the slews on the schematic, then on the extracted layout."""
    values = context.values
    windows, cload = values["windows"], values["cload"]
    table = context.table
    points = leg_points(context.points, values["vddio"])
    pins = mode_pins(values["vddio"])
    model = hand.hand_size(table, points, windows, cload)
    context.progress(f"  step a = {model.a:.2f}, W0 = " + ", ".join(
        f"{mode} {device} {width:.0f} um" for (mode, device), width in sorted(model.width0.items())))

    rounds = [("schematic", index) for index in range(hand.SCHEMATIC_ROUNDS)]
    rounds += [("layout", index) for index in range(hand.LAYOUT_ROUNDS)]
    records = []
    for number, (view, index) in enumerate(rounds):
        sizes = legs.size(model, pins, DriverSizes(load=cload))
        folder = context.out / "sizing" / f"{view}{index}"
        netlist = view_netlist(view, sizes, folder)
        chosen = hand.slew_extremes(model, table, points, cload)
        checked = check_points(points, chosen, values["vddio"])
        context.progress(f"  {view} round {index}: {len(checked)} transients")
        measured = transient.run_points([point.as_dict() for point in checked], netlist,
                                        context.library, cload, values["clock"], folder / "runs",
                                        cell=NAME, workers=context.workers,
                                        progress=context.progress)
        record = round_record(number, sizes, model, table, chosen, checked, measured, values)
        record["view"] = view
        records.append(record)
        if number < len(rounds) - 1:
            hand.recentre(model, measured, chosen, windows)

    report = {
        "step_a": model.a,
        "iterations": records,
        "final": records[-1],
        "cload": cload,
        "modes": values["vddio"],
        "hand_crowbar": hand.hand_crowbar(
            lambda device, mode: legs.enabled_width(sizes, device, pins[mode], 1),
            values["vddio"], cload),
    }
    return Sizing(sizes, report, sizing_text(report))


def view_netlist(view, sizes, folder):
    """The netlist that a round simulates: the schematic, or the extracted layout."""
    folder.mkdir(parents=True, exist_ok=True)
    cell = build(sizes)
    schematic = folder / f"{NAME}.spice"
    schematic.write_text(cell.spice())
    if view == "schematic":
        return schematic
    build_layout(cell, folder / "layout", floorplan)
    return extract.extract(folder / "layout", cell.name, folder / "extracted")


def check_points(points, chosen, modes):
    """Typical corner of each mode, the predriver corners and the extremes, each once."""
    typical = [point for point in points if point.process == "tt" and point.temp == 25
               and math.isclose(point.vddio, modes[point.mode])]
    picked = {point.key: point for point in typical}
    picked.update({point.key: point for point in points
                   if point.name in PREDRIVER_CORNERS and point.mode_pin == 1})
    for weak, strong in chosen.values():
        picked.setdefault(weak.key, weak)
        picked.setdefault(strong.key, strong)
    return [picked[key] for key in sorted(picked)]


def round_record(iteration, sizes, model, table, chosen, checked, measured, values):
    """Hand values against transients, and the margins at the extremes, of one round."""
    cload, windows = values["cload"], values["windows"]

    def width(device, point):
        return legs.enabled_width(sizes, device, point.mode_pin, point.code(device))

    rows = []
    for point in checked:
        for edge, device in hand.EDGE_DEVICE.items():
            current = hand.drive(table, device, point)
            enabled = width(device, point)
            estimate = current * enabled / cload
            slew = measured[point.key]["slew_" + edge]
            rows.append({
                "corner": point.name, "mode": point.mode, "edge": edge,
                "width_um": round(enabled, 2), "hand_vns": estimate / 1e9,
                "transient_vns": slew / 1e9, "error_pct": 100 * (estimate / slew - 1),
                "crowbar_signed_pct": 100 * measured[point.key]["crowbar_" + edge + "_signed"],
            })
    margins = {}
    for (mode, edge), (weak, strong) in chosen.items():
        low, high = windows[mode]
        slew_weak = measured[weak.key]["slew_" + edge]
        slew_strong = measured[strong.key]["slew_" + edge]
        width_weak = width(hand.EDGE_DEVICE[edge], weak)
        margins[f"{mode}_{edge}"] = {
            "weakest": weak.name, "weakest_vns": slew_weak / 1e9,
            "margin_min_pct": 100 * (slew_weak / low - 1),
            "weakest_width_um": width_weak,
            "width_margin_um": width_weak * (1 - low / slew_weak),
            "strongest": strong.name, "strongest_vns": slew_strong / 1e9,
            "margin_max_pct": 100 * (1 - slew_strong / high),
        }
    return {"iteration": iteration, "sizes": asdict(sizes),
            "width0_um": {f"{mode}_{device}": value for (mode, device), value in model.width0.items()},
            "rows": rows, "margins": margins}
