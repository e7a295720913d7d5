"""I/O specification reader"""

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit

UNITS = {
    "voltage": {"V": 1.0, "mV": 1e-3},
    "capacitance": {"F": 1.0, "nF": 1e-9, "pF": 1e-12, "fF": 1e-15},
    "slew": {"V/s": 1.0, "V/us": 1e6, "V/ns": 1e9, "mV/ns": 1e6},
    "frequency": {"Hz": 1.0, "kHz": 1e3, "MHz": 1e6, "GHz": 1e9},
    "time": {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12},
    "fraction": {"%": 1e-2},
    "temperature": {"C": 1.0},
}

MODE_FIELDS = {
    "vddio": "voltage",
    "tolerance": "fraction",
    "slew_min": "slew",
    "slew_max": "slew",
}

SCHEMA = {
    "kit": "kit",
    "load": "capacitance",
    "vdd": {"nominal": "voltage", "tolerance": "fraction"},
    "temperature": {"min": "temperature", "max": "temperature"},
    "mode": {"1v8": MODE_FIELDS, "3v3": MODE_FIELDS},
    "crowbar": {"max": "fraction"},
    "nonoverlap": {"gap_min": "time"},
    "detector": {"clock": "frequency"},
}

QUANTITY = re.compile(r"^\s*([+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?)\s*(\S*)\s*$")

# tolerance on a voltage match between a table point and a supply edge
VOLT_MATCH = 1e-6

# Pad loads in F that the driver is sized and laid out for, the ends of the range each shown by
# a sizing run (README, "The specification"). The ends are taken with a relative tolerance, so
# that a load written in other units (10000 fF) is not refused on its rounding.
LOAD_RANGE = (10e-12, 30e-12)
LOAD_MATCH = 1e-9

# The kit's own cell libraries are characterised at -40, 25 and 100 C, and nothing in the kit
# states a wider range for its models.
TEMPERATURE_RANGE = (-40.0, 100.0)

# The corner detectors place their references from runs at this clock only.
DETECTOR_CLOCK = 25e6
CLOCK_MATCH = 1e-6


class SpecError(ValueError):
    def __init__(self, key, reason):
        self.key = key
        super().__init__(f"{key}: {reason}" if key else reason)


@dataclass(frozen=True)
class Mode:
    name: str
    vddio: float
    tolerance: float
    slew_min: float
    slew_max: float

    @property
    def key(self):
        return f"mode.{self.name}"

    @property
    def vddio_low(self):
        return self.vddio * (1 - self.tolerance)

    @property
    def vddio_high(self):
        return self.vddio * (1 + self.tolerance)


@dataclass(frozen=True)
class Spec:
    """Values in SI units, temperatures in degrees Celsius and shares as fractions."""
    path: Path
    kit: str
    kit_root: Path
    load: float
    vdd: float
    vdd_tolerance: float
    temp_min: float
    temp_max: float
    modes: dict
    crowbar_max: float
    gap_min: float
    clock: float


def check_load(load):
    """Refuse a pad load outside LOAD_RANGE."""
    low, high = LOAD_RANGE
    if not low * (1 - LOAD_MATCH) <= load <= high * (1 + LOAD_MATCH):
        raise SpecError("load", f"{load * 1e12:g} pF is outside {low * 1e12:g} to "
                        f"{high * 1e12:g} pF, the loads that the driver is sized and laid out for")


def _type_name(value):
    if isinstance(value, dict):
        return "a table"
    if isinstance(value, bool):
        return f"boolean {value}"
    if isinstance(value, (int, float)):
        return f"number {value}"
    if isinstance(value, list):
        return "an array"
    return type(value).__name__


def parse_quantity(key, text, kind):
    units = UNITS[kind]
    examples = ", ".join(units)
    if not isinstance(text, str):
        raise SpecError(key, f"expected a string with a unit ({examples}), got {_type_name(text)}")
    match = QUANTITY.match(text)
    if not match:
        raise SpecError(key, f"cannot read {text!r} as a number with a unit ({examples})")
    number, unit = match.groups()
    if not unit:
        raise SpecError(key, f"{text!r} has no unit, expected one of {examples}")
    if unit not in units:
        raise SpecError(key, f"unit {unit!r} in {text!r} is not a {kind} unit, expected one of {examples}")
    return float(number) * units[unit]


def _walk(table, schema, prefix, values):
    for name in table:
        if name not in schema:
            raise SpecError(prefix + name, "unknown key")
    for name, kind in schema.items():
        key = prefix + name
        if name not in table:
            raise SpecError(key, "missing")
        value = table[name]
        if isinstance(kind, dict):
            if not isinstance(value, dict):
                raise SpecError(key, f"expected a table, got {_type_name(value)}")
            _walk(value, kind, key + ".", values)
        elif kind == "kit":
            if not isinstance(value, str):
                raise SpecError(key, f"expected a kit name as a string, got {_type_name(value)}")
            values[key] = value
        else:
            values[key] = parse_quantity(key, value, kind)


def _require(values, key, test, reason):
    if not test(values[key]):
        raise SpecError(key, reason)


def supply_rating():
    """The lowest documented terminal voltage of any rated device, and that device."""
    limits = []
    for name, rating in kit.RATINGS.items():
        highest = min(max(abs(low), abs(high)) for low, high in rating.documented.values())
        limits.append((highest, name, rating.source))
    return min(limits)


def _check_supply(key, nominal, tolerance):
    rating, device, source = supply_rating()
    high = nominal * (1 + tolerance)
    if high > rating + VOLT_MATCH:
        raise SpecError(key, f"{nominal:g} V +{tolerance * 100:g} % reaches {high:.4g} V, above the "
                             f"{rating:g} V that {device} is rated for ({source})")


def _check_range(key, value, bounds, unit, scale, what):
    low, high = bounds
    if not low <= value <= high:
        raise SpecError(key, f"{value / scale:g} {unit} lies outside {low / scale:g} to "
                             f"{high / scale:g} {unit}, {what}")


def load(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            document = tomllib.load(handle)
    except OSError as error:
        raise SpecError(None, f"{path}: cannot read the specification ({error.strerror})") from error
    except tomllib.TOMLDecodeError as error:
        raise SpecError(None, f"{path}: not valid TOML ({error})") from error
    except UnicodeDecodeError as error:
        raise SpecError(None, f"{path}: not UTF-8 text (byte {error.start} is {error.object[error.start]:#04x})") from error

    values = {}
    _walk(document, SCHEMA, "", values)

    # kit on this machine
    try:
        root = kit.kit_root(values["kit"])
    except kit.KitError as error:
        raise SpecError("kit", str(error)) from error

    # value ranges
    positive = lambda value: value > 0
    share = lambda value: 0 <= value < 1
    _require(values, "load", positive, "the load must be positive")
    _require(values, "vdd.nominal", positive, "the supply must be positive")
    _require(values, "vdd.tolerance", share, "the tolerance must lie in 0 to 100 %")
    _require(values, "crowbar.max", positive, "the crowbar limit must be positive")
    _require(values, "crowbar.max", lambda value: value <= 1,
             f"{values['crowbar.max'] * 100:g} % of CL*VDDIO is no limit, the share can be at most 100 %")
    _require(values, "nonoverlap.gap_min", positive, "the gap must be positive")
    _require(values, "detector.clock", positive, "the clock must be positive")
    if values["temperature.min"] >= values["temperature.max"]:
        raise SpecError("temperature.min", "must be below temperature.max")

    # ranges that the tool has been shown to serve
    check_load(values["load"])
    for key in ("temperature.min", "temperature.max"):
        _check_range(key, values[key], TEMPERATURE_RANGE, "C", 1.0,
                     "the temperatures at which the kit's cell libraries are characterised")
    if abs(values["detector.clock"] - DETECTOR_CLOCK) > CLOCK_MATCH * DETECTOR_CLOCK:
        raise SpecError("detector.clock", f"{values['detector.clock'] / 1e6:g} MHz is not served, the "
                        f"corner detectors are sized for {DETECTOR_CLOCK / 1e6:g} MHz only")
    _check_supply("vdd.nominal", values["vdd.nominal"], values["vdd.tolerance"])

    modes = {}
    for name in SCHEMA["mode"]:
        key = f"mode.{name}"
        _require(values, f"{key}.vddio", positive, "the supply must be positive")
        _require(values, f"{key}.tolerance", share, "the tolerance must lie in 0 to 100 %")
        _require(values, f"{key}.slew_min", positive, "the slew rate must be positive")
        if values[f"{key}.slew_min"] >= values[f"{key}.slew_max"]:
            raise SpecError(f"{key}.slew_min", f"must be below {key}.slew_max "
                            f"({document['mode'][name]['slew_min']} against "
                            f"{document['mode'][name]['slew_max']})")
        _check_supply(f"{key}.vddio", values[f"{key}.vddio"], values[f"{key}.tolerance"])
        modes[name] = Mode(name, values[f"{key}.vddio"], values[f"{key}.tolerance"],
                           values[f"{key}.slew_min"], values[f"{key}.slew_max"])

    # modes told apart by VDDIO level
    low, high = modes["1v8"], modes["3v3"]
    if low.vddio_high >= high.vddio_low:
        raise SpecError("mode.1v8.vddio", f"the 1.8 V mode reaches {low.vddio_high:.4g} V, not below "
                        f"the {high.vddio_low:.4g} V where the 3.3 V mode begins")

    return Spec(
        path=path,
        kit=values["kit"],
        kit_root=root,
        load=values["load"],
        vdd=values["vdd.nominal"],
        vdd_tolerance=values["vdd.tolerance"],
        temp_min=values["temperature.min"],
        temp_max=values["temperature.max"],
        modes=modes,
        crowbar_max=values["crowbar.max"],
        gap_min=values["nonoverlap.gap_min"],
        clock=values["detector.clock"],
    )


def summary(spec):
    """The accepted specification as a short table."""
    rows = [("load", f"{spec.load * 1e12:g} pF"),
            ("VDD", f"{spec.vdd:g} V +/-{spec.vdd_tolerance * 100:g} % "
                    f"({spec.vdd * (1 - spec.vdd_tolerance):.4g} to {spec.vdd * (1 + spec.vdd_tolerance):.4g} V)")]
    for mode in spec.modes.values():
        rows.append((f"{mode.name} mode", f"VDDIO {mode.vddio_low:.4g} to {mode.vddio_high:.4g} V, "
                                          f"slew {mode.slew_min / 1e9:g} to {mode.slew_max / 1e9:g} V/ns"))
    rows += [("temperature", f"{spec.temp_min:g} to {spec.temp_max:g} C"),
             ("detector clock", f"{spec.clock / 1e6:g} MHz"),
             ("crowbar", f"at most {spec.crowbar_max * 100:g} % of CL*VDDIO per edge"),
             ("nonoverlap", f"gap at least {spec.gap_min * 1e12:g} ps")]
    width = max(len(name) for name, _ in rows)
    return "\n".join(f"  {name:<{width}}  {value}" for name, value in rows)


def _window_points(spec, mode, table):
    return [point for point in table.points
            if mode.vddio_low - VOLT_MATCH <= point.vddio <= mode.vddio_high + VOLT_MATCH
            and spec.temp_min <= point.temp <= spec.temp_max]


def check_window(spec, table):
    from . import characterise

    results = []
    for mode in spec.modes.values():
        points = _window_points(spec, mode, table)

        # the table must hold every process at the edges of temperature and supply
        for process in kit.PROCESSES:
            for temp in (spec.temp_min, spec.temp_max):
                for vddio in (mode.vddio_low, mode.vddio_high):
                    if not any(point.process == process and point.temp == temp
                               and abs(point.vddio - vddio) <= VOLT_MATCH for point in points):
                        raise characterise.CharacteriseError(
                            f"{mode.key}: the drive table has no point at {process} {temp:g} C "
                            f"{vddio:.4g} V, so the slew window cannot be checked")

        # window against the spread left after the process correction
        window = mode.slew_max / mode.slew_min
        for device in kit.DEVICES:
            spread = characterise.process_spread(table, points, device)
            results.append((mode.key, device, window, spread))
            if window < spread.ratio:
                raise SpecError(
                    mode.key,
                    f"slew window {mode.slew_min / 1e9:g} to {mode.slew_max / 1e9:g} V/ns spans a "
                    f"ratio of {window:.2f}, less than the {device} drive spread of "
                    f"{spread.ratio:.2f} within process {spread.process} "
                    f"({spread.weakest.label()} to {spread.strongest.label()})")
    return results
