"""Signed crowbar charge of the signoff run against the hand value"""

import argparse
import json
import re
import sys
from pathlib import Path

from .circuit import NAME

SUPPLY_OF_EDGE = {"rise": "VSSIO", "fall": "VDDIO"}
LIMIT = 2.0


class CompareError(RuntimeError):
    pass


def bench_figure(log, name):
    """A figure the edges bench printed as 'name = value'."""
    path = Path(log)
    if not path.is_file():
        raise CompareError(f"no bench log {path}")
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", path.read_text(), re.M)
    if len(found) != 1:
        raise CompareError(f"{path}: {len(found)} lines of {name}, expected one")
    try:
        return float(found[0])
    except ValueError as error:
        raise CompareError(f"{path}: {name} = {found[0]} is not a number") from error


def coupling(netlist, net, other):
    """Total capacitance between two nets of an extracted netlist, in farads."""
    path = Path(netlist)
    if not path.is_file():
        raise CompareError(f"no extracted netlist {path}")
    total = 0.0
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][:1] in "Cc" and {fields[1], fields[2]} == {net, other}:
            total += spice_number(fields[3], path)
    return total


def spice_number(text, path):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise CompareError(f"{path}: cannot read the value {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def judge(hand, device_part):
    """The two agree when both are negative and within a factor LIMIT of each other."""
    if hand >= 0 or device_part >= 0:
        return False
    ratio = device_part / hand
    return 1 / LIMIT <= ratio <= LIMIT


def compare_crowbar(out, report, progress=print):
    out, report = Path(out), Path(report)
    sizing = out / "report" / f"{NAME}.json"
    if not sizing.is_file():
        raise CompareError(f"no sizing report {sizing}")
    sized = json.loads(sizing.read_text())
    missing = [key for key in ("hand_crowbar", "cload", "modes", "cell") if key not in sized]
    if missing:
        raise CompareError(f"{sizing} holds no {', '.join(missing)}")
    hand, cload, modes = sized["hand_crowbar"], sized["cload"], sized["modes"]
    if not report.is_file():
        raise CompareError(f"no signoff report {report}")
    runs = report.parent / "spec" / "edges"
    netlist = report.parent / "netlists" / f"{sized['cell']}.spice"
    failed = 0
    progress("signed crowbar charge at tt, % of CL*VDDIO")
    progress("  mode edge   bench  wiring  device  hand   ratio")
    for mode, nominal in modes.items():
        log = runs / f"tt_vddio_nom_{nominal:g}" / "run.log"
        for edge, supply in SUPPLY_OF_EDGE.items():
            bench = bench_figure(log, f"crowbar_{edge}_signed_pct")
            wiring = 100 * coupling(netlist, "PAD", supply) / cload
            device_part = bench - wiring
            value = hand[f"{mode}_{edge}"]
            good = judge(value, device_part)
            failed += not good
            ratio = device_part / value if value else float("nan")
            progress(f"  {mode} {edge:5s} {bench:+6.2f} {wiring:+6.2f} {device_part:+7.2f} {value:+6.2f} "
                     f"{ratio:5.2f} {'ok' if good else 'FAIL'}")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="cocoa-drive compare",
        description="hold the signed crowbar charge of a signoff run against the hand value")
    parser.add_argument("out", help="the output folder of cocoa-drive size")
    parser.add_argument("report", help="report.json of the signoff run")
    args = parser.parse_args(argv)
    try:
        return compare_crowbar(args.out, args.report)
    except CompareError as error:
        print(f"cocoa-drive: {error}", file=sys.stderr)
        return 2
