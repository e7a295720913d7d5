"""Hand model of the leg widths"""

import math
from dataclasses import dataclass

from ...kit import DEVICE_CHARGE

EDGE_DEVICE = {"rise": "p", "fall": "n"}
TABLE_DEVICE = {"n": "nfet", "p": "pfet"}
STEP_GRID = [round(0.02 * index, 2) for index in range(26)]

# rounds of the loop: on the schematic, then on the extracted layout
SCHEMATIC_ROUNDS = 3
LAYOUT_ROUNDS = 2


class SizingError(ValueError):
    pass


def step_count(code):
    """s(code) of W = W0 * (1 + a * s): slow 2, typical 1, fast 0."""
    if code not in (0, 1, 2):
        raise SizingError(f"code {code!r} is not 0, 1 or 2")
    return 2 - code


def spread(currents, steps, a):
    drives = [current * (1 + a * s) for current, s in zip(currents, steps)]
    return max(drives), min(drives)


def choose_step(groups, windows):
    """Pick the one step a that leaves the widest worst-case margin over every mode and edge."""
    best = None
    for a in STEP_GRID:
        margins = []
        for (mode, edge), (currents, steps) in groups.items():
            strongest, weakest = spread(currents, steps, a)
            low, high = windows[mode]
            margins.append(math.sqrt((high / low) / (strongest / weakest)))
        worst = min(margins)
        if best is None or worst > best[1] + 1e-9:
            best = (a, worst)
    return best


def drive(table, device, point):
    """Swing-averaged current per um of width."""
    return table.average_current(TABLE_DEVICE[device], point.bias)


@dataclass
class HandModel:
    """SR = Iavg * W / CL, with W = W0 * (1 + a * s)."""
    a: float
    width0: dict

    def width(self, mode, device, code):
        return self.width0[(mode, device)] * (1 + self.a * step_count(code))

    def slew(self, table, point, edge, cload):
        device = EDGE_DEVICE[edge]
        current = drive(table, device, point)
        return current * self.width(point.mode, device, point.code(device)) / cload


def hand_size(table, points, windows, cload):
    """Centre every mode and edge geometrically in its window."""
    groups = {}
    for point in points:
        for edge, device in EDGE_DEVICE.items():
            current = drive(table, device, point)
            currents, steps = groups.setdefault((point.mode, edge), ([], []))
            currents.append(current)
            steps.append(step_count(point.code(device)))
    a, _ = choose_step(groups, windows)
    width0 = {}
    for (mode, edge), (currents, steps) in groups.items():
        strongest, weakest = spread(currents, steps, a)
        low, high = windows[mode]
        width0[(mode, EDGE_DEVICE[edge])] = cload * math.sqrt(low * high / (strongest * weakest))
    return HandModel(a, width0)


def slew_extremes(model, table, points, cload):
    """Weakest and strongest point of each mode and edge by hand slew."""
    chosen = {}
    for mode in sorted({point.mode for point in points}):
        for edge in EDGE_DEVICE:
            ranked = sorted((model.slew(table, p, edge, cload), p.name, p)
                            for p in points if p.mode == mode)
            chosen[(mode, edge)] = (ranked[0][2], ranked[-1][2])
    return chosen


def recentre(model, measured, chosen, windows):
    """Scale W0 so that the measured weakest and strongest slews sit about the window's centre."""
    for (mode, edge), (weak, strong) in chosen.items():
        low, high = windows[mode]
        sr_weak = measured[weak.key]["slew_" + edge]
        sr_strong = measured[strong.key]["slew_" + edge]
        scale = math.sqrt(low * high / (sr_weak * sr_strong))
        model.width0[(mode, EDGE_DEVICE[edge])] *= scale


def hand_crowbar(enabled_width, modes, cload):
    """Signed charge of the leg that turns off, as a share of CL*VDDIO, at the typical code.

    enabled_width(device, mode) gives the width in um that a mode switches on at code 1.
    """
    result = {}
    for mode, nominal in modes.items():
        for edge, device in (("rise", "n"), ("fall", "p")):
            width = enabled_width(device, mode) * 1e-6
            facts = DEVICE_CHARGE[TABLE_DEVICE[device]]
            channel = facts["cox"] * width * facts["leff"] * max(0.0, nominal - facts["vth"])
            overlap = facts["cov"] * width * nominal
            result[f"{mode}_{edge}"] = -100 * (channel / 2 + overlap) / (cload * nominal)
    return result
