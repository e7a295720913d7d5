"""Corner grid of the specification"""

from dataclasses import asdict, dataclass

from .kit import PROCESSES

TEMPERATURE_STEPS = 5
SUPPLY_NAMES = {0.9: "lo", 1.0: "nom", 1.1: "hi"}


@dataclass
class ModePoint:
    """One corner in one mode: process, temperature and supplies."""
    name: str
    mode: str
    process: str
    temp: float
    vdd: float
    vddio: float

    @property
    def key(self):
        return (self.name, self.mode)

    @property
    def bias(self):
        """The point of the drive table that this corner reads."""
        return (self.process, self.temp, self.vddio)

    def as_dict(self):
        return dict(asdict(self), key=self.key)


def grid_corners(values):
    """Every process at five temperatures and three supplies, named as in the locked grid."""
    low, high = values["temperature"]
    tolerance = values["tolerance"]
    temps = [low + (high - low) * step / (TEMPERATURE_STEPS - 1) for step in range(TEMPERATURE_STEPS)]
    corners = []
    for process in PROCESSES:
        for temp in temps:
            for supply in (1 - tolerance, 1.0, 1 + tolerance):
                label = SUPPLY_NAMES.get(round(supply, 3), f"{supply:g}")
                corners.append({
                    "name": f"{process}_{temp:g}C_{label}", "process": process, "temp": temp,
                    "vdd": round(values["vdd"] * supply, 4), "supply": round(supply, 4),
                })
    return corners


def mode_points(corners, modes):
    """One point per corner and mode, with VDDIO = the mode's nominal VDDIO * supply."""
    points = []
    for corner in corners:
        for mode, nominal in modes.items():
            points.append(ModePoint(corner["name"], mode, corner["process"], corner["temp"],
                                    corner["vdd"], round(nominal * corner["supply"], 4)))
    return points


def mode_pins(modes):
    """MODE level of each mode: high for the one with the highest nominal VDDIO."""
    highest = max(modes, key=modes.get)
    return {mode: int(mode == highest) for mode in modes}
