"""Corner detector code map"""

import re
from pathlib import Path

from ..driver.legs import enabled_width
from .. import BENCHES
from .circuit import NAME

MAP = BENCHES / NAME / "code_map.sp"
POINT = re.compile(r"^point (.*)$", re.M)
FIELDS = ("temp", "supply", "level", "pf", "ps", "nf", "ns", "locked", "cap_p", "cap_n")


class CodeMapError(RuntimeError):
    pass


def model_lines(library, process, cap="nom"):
    """The lines of the library's section for a process, with a MIM capacitor corner."""
    library = Path(library)
    try:
        text = library.read_text()
    except OSError as error:
        raise CodeMapError(f"cannot read the model library {library} ({error.strerror})") from None
    found = re.search(rf"^\.lib {process}\s*$(.*?)^\.endl {process}\s*$", text, re.M | re.S)
    if found is None:
        raise CodeMapError(f"{library} has no section {process}")
    lines = []
    for line in found.group(1).splitlines():
        include = re.match(r"^\.include\s+(\S+)", line)
        if include:
            path = include.group(1)
            if "parameters_cap_" in path:
                path = re.sub(r"parameters_cap_\w+", f"parameters_cap_{cap}", path)
            line = f".include {library.parent / path}"
        lines.append(line)
    if not any(f"parameters_cap_{cap}" in line for line in lines):
        raise CodeMapError(f"section {process} of {library} sets no capacitor corner")
    return "\n".join(lines)


def deck_text(netlist, ports, library, process, vddio_nom, mode_high, temps, supplies,
              clk_mhz=25, cap="nom"):
    try:
        template = MAP.read_text()
    except OSError as error:
        raise CodeMapError(f"cannot read {MAP} ({error.strerror})") from None
    return template.format(models=model_lines(library, process, cap), netlist=netlist,
                           ports=" ".join(ports), clk_mhz=clk_mhz, vddio=vddio_nom,
                           vddio_nom=vddio_nom, mode_level=vddio_nom if mode_high else 0,
                           temps=" ".join(f"{temp:g}" for temp in temps),
                           supplies=" ".join(f"{supply:g}" for supply in supplies))


def decode(fast, slow):
    """Code value of a thermometer pair (fast bit, slow bit): 11 fast, 10 typical, 00 slow."""
    if (fast, slow) == (1, 1):
        return 2
    if (fast, slow) == (1, 0):
        return 1
    if (fast, slow) == (0, 0):
        return 0
    raise CodeMapError(f"pattern {fast}{slow} is no thermometer code")


def read_points(text, temps, supplies):
    """Every point of a code map run, in loop order; a missing, doubled or garbled one fails."""
    points = []
    for line in POINT.findall(text):
        values = dict(item.split("=", 1) for item in line.split() if "=" in item)
        if sorted(values) != sorted(FIELDS):
            raise CodeMapError(f"point line with fields {sorted(values)}: {line!r}")
        try:
            point = {name: float(values[name]) for name in FIELDS}
        except ValueError:
            raise CodeMapError(f"point line with a value that is no number: {line!r}") from None
        points.append(point)
    wanted = [(temp, supply) for temp in temps for supply in supplies]
    got = [(point["temp"], point["supply"]) for point in points]
    if len(got) != len(wanted) or any(abs(a - c) > 1e-9 or abs(b - d) > 1e-9
                                      for (a, b), (c, d) in zip(got, wanted)):
        raise CodeMapError(f"the run printed points {got}, not {wanted}")
    for point in points:
        half = point["level"] / 2
        bits = {name: int(point[name] > half) for name in ("pf", "ps", "nf", "ns", "locked")}
        point["bits"] = bits
        # A point where no code has reached the outputs, or where a pair is no thermometer
        # code, gets no code value and is listed in the report.
        point["p_code"] = point["n_code"] = None
        if bits["locked"]:
            for side, fast, slow in (("p", "pf", "ps"), ("n", "nf", "ns")):
                try:
                    point[f"{side}_code"] = decode(bits[fast], bits[slow])
                except CodeMapError:
                    pass
    return points


def hand_slews(table, driver_sizes, point, p_code, n_code, mode_pin, cload):
    """Hand slews (rise, fall) in V/s of the present driver with the detectors' codes at a point:
    the swing-averaged current per um times the enabled width, over the load."""
    rise = table.average_current("pfet", point.bias) * enabled_width(driver_sizes, "p", mode_pin, p_code)
    fall = table.average_current("nfet", point.bias) * enabled_width(driver_sizes, "n", mode_pin, n_code)
    return rise / cload, fall / cload
