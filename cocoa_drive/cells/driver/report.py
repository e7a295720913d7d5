"""Sizing report of the driver"""


def sizing_text(report):
    final = report["final"]
    sizes = final["sizes"]
    lines = [
        f"The transients below are runs of this sizing step (round {final['iteration']} of the "
        f"fixed loop) on the {final['view']} view, extracted by Magic with parasitic capacitance "
        "where the view is the layout, and are not signoff runs.",
        "",
        f"Step a = {report['step_a']:.2f}. Leg fingers, pull-down {sizes['legs_n']}, "
        f"pull-up {sizes['legs_p']}.",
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

    # margins
    lines += ["", "## Margins at the weakest and strongest corner", "",
              "| mode | edge | weakest | slew (V/ns) | margin to min (%) | width margin (um) | strongest | slew (V/ns) | margin to max (%) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for key, margin in sorted(final["margins"].items()):
        mode, edge = key.split("_")
        lines.append(f"| {mode} | {edge} | {margin['weakest']} | {margin['weakest_vns']:.3f} | "
                     f"{margin['margin_min_pct']:.1f} | {margin['width_margin_um']:.1f} | {margin['strongest']} | "
                     f"{margin['strongest_vns']:.3f} | {margin['margin_max_pct']:.1f} |")

    # hand crowbar
    lines += ["", "## Signed crowbar charge, hand value at tt", "",
              "| edge | hand (%) |", "|---|---|"]
    for key, value in sorted(report["hand_crowbar"].items()):
        lines.append(f"| {key} | {value:+.2f} |")
    return "\n".join(lines) + "\n"
