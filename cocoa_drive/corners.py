"""Corners of the sizing loop"""

from dataclasses import asdict, dataclass

PROCESS_CODES = {"tt": (1, 1), "ss": (0, 0), "ff": (2, 2), "sf": (0, 2), "fs": (2, 0)}
TEMPERATURE_STEPS = 5
SUPPLY_NAMES = {0.9: "lo", 1.0: "nom", 1.1: "hi"}


@dataclass
class ModePoint:
    """One corner in one mode: supplies, temperature, and the codes that the detectors give."""
    name: str
    mode: str
    process: str
    temp: float
    vdd: float
    vddio: float
    p_code: int
    n_code: int
    mode_pin: int

    @property
    def key(self):
        return (self.name, self.mode)

    @property
    def bias(self):
        """The point of the drive table that this corner reads."""
        return (self.process, self.temp, self.vddio)

    def code(self, device):
        return self.p_code if device == "p" else self.n_code

    def as_dict(self):
        return dict(asdict(self), key=self.key)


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


def mode_pins(modes):
    """MODE level of each mode: high for the one with the highest nominal VDDIO."""
    highest = max(modes, key=modes.get)
    return {mode: int(mode == highest) for mode in modes}


def mode_points(corners, modes):
    """One point per corner and mode, with VDDIO = the mode's nominal VDDIO * supply."""
    pins = mode_pins(modes)
    points = []
    for corner in corners:
        params = corner["params"]
        for mode, nominal in modes.items():
            points.append(ModePoint(corner["name"], mode, corner["process"], corner["temp"],
                                    corner["vdd"], round(nominal * params["supply"], 4),
                                    params["p_code"], params["n_code"], pins[mode]))
    return points
