"""Leg sizing from the drive table, checked by schematic transients"""

import math
from dataclasses import asdict, dataclass

from .driver import LEG_ROLES, DriverSizes

EDGE_DEVICE = {"rise": "p", "fall": "n"}
TABLE_DEVICE = {"n": "nfet", "p": "pfet"}
STEP_GRID = [round(0.02 * index, 2) for index in range(26)]
ITERATIONS = 3
LAYOUT_ITERATIONS = 1
FANOUT = 6.0


class SizingError(ValueError):
    pass


def step_count(code):
    """s(code) of W = W0 * (1 + a * s): slow 2, typical 1, fast 0."""
    if code not in (0, 1, 2):
        raise SizingError(f"code {code!r} is not 0, 1 or 2")
    return 2 - code


@dataclass
class Point:
    name: str
    mode: str
    process: str
    temp: float
    vdd: float
    vddio: float
    p_code: int
    n_code: int

    @property
    def key(self):
        return (self.name, self.mode)

    def code(self, device):
        return self.p_code if device == "p" else self.n_code

    def as_dict(self):
        return dict(asdict(self), key=self.key)


def corner_points(corners, modes):
    """One point per corner and mode, with VDDIO = the mode's nominal VDDIO * supply."""
    points = []
    for corner in corners:
        params = corner["params"]
        for mode, nominal in modes.items():
            points.append(Point(corner["name"], mode, corner["process"], corner["temp"],
                                corner["vdd"], round(nominal * params["supply"], 4),
                                params["p_code"], params["n_code"]))
    return points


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
    return table.average_current(TABLE_DEVICE[device], (point.process, point.temp, point.vddio))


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


def extremes(model, table, points, cload):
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


def split_legs(model, finger):
    """Physical legs shared between modes: the 3.3 V width, plus what the 1.8 V mode adds."""
    legs = {}
    for device in "np":
        common = model.width0[("3v3", device)]
        extra = model.width0[("1v8", device)] - common
        if extra <= 0:
            raise SizingError(f"the 1.8 V mode needs less {device}-leg width than the 3.3 V mode")
        widths = [common, extra, model.a * common, model.a * extra, model.a * common, model.a * extra]
        legs[device] = [max(1, round(width / finger[device])) for width in widths]
    return legs


def predriver(leg_width, stage_finger):
    """Final inverter at a fanout of about six on the leg gate, and one stage before it."""
    per_finger = stage_finger * 1.5
    last = max(1, round(leg_width / (FANOUT * per_finger)))
    first = max(1, round(last / FANOUT))
    return first, last


def driver_sizes(model, base=None):
    sizes = base or DriverSizes()
    finger = {"n": sizes.leg_finger_n, "p": sizes.leg_finger_p}
    legs = split_legs(model, finger)
    sizes.legs_n, sizes.legs_p = legs["n"], legs["p"]
    sizes.pre_n = [predriver(count * finger["n"], sizes.stage_finger) for count in legs["n"]]
    sizes.pre_p = [predriver(count * finger["p"], sizes.stage_finger) for count in legs["p"]]
    return sizes


def enabled_width(sizes, device, mode, code):
    """Width switched on for a mode and code, from the physical legs."""
    counts = sizes.legs_n if device == "n" else sizes.legs_p
    finger = sizes.leg_finger_n if device == "n" else sizes.leg_finger_p
    on = {"base": True, "base_1v8": mode == "1v8",
          "step1": code <= 1, "step1_1v8": mode == "1v8" and code <= 1,
          "step2": code == 0, "step2_1v8": mode == "1v8" and code == 0}
    return finger * sum(count for role, count in zip(LEG_ROLES, counts) if on[role])
