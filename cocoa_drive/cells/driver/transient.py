"""Slew transients of the sizing loop"""

import hashlib
import json
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ...netlist import NetlistError
from ...netlist import subcircuit_ports as netlist_ports
from .. import BENCHES
from .circuit import NAME

BENCH = BENCHES / NAME / "sizing_slew.sp"

# figures that the deck prints, as name = value
FIGURES = ("slew_rise_vns", "slew_fall_vns", "crowbar_rise_signed_pct", "crowbar_fall_signed_pct")
RESULT = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class SlewCheckError(RuntimeError):
    pass


def code_levels(code, vdd):
    """Levels of the fast and slow code bits: 2 sets both, 1 the fast bit only, 0 neither."""
    if code not in (0, 1, 2):
        raise SlewCheckError(f"code {code!r} is not 0, 1 or 2")
    return (vdd if code >= 1 else 0.0), (vdd if code >= 2 else 0.0)


def subcircuit_ports(netlist, cell):
    try:
        return netlist_ports(netlist, cell)
    except NetlistError as error:
        raise SlewCheckError(str(error)) from None


def write_deck(point, netlist, lib, cload, clock, folder, cell, bench=BENCH):
    vddio = point["vddio"]
    p_fast, p_slow = code_levels(point["p_code"], point["vdd"])
    n_fast, n_slow = code_levels(point["n_code"], point["vdd"])
    try:
        template = Path(bench).read_text()
    except OSError as error:
        raise SlewCheckError(f"cannot read the bench {bench} ({error.strerror})") from error
    text = template.format(
        library=lib, process=point["process"], netlist=netlist, temp=point["temp"],
        vddio=vddio, vdd=point["vdd"], cload=cload, clk_mhz=clock / 1e6, cell=cell,
        ports=" ".join(subcircuit_ports(netlist, cell)),
        mode_level=point["vdd"] if point["mode_pin"] else 0.0,
        p_fast=p_fast, p_slow=p_slow, n_fast=n_fast, n_slow=n_slow)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "slew.sp"
    deck.write_text(text)
    return deck


def parse(text):
    """Slews in V/s and signed crowbar charges as shares of CL*VDDIO, from the printed figures."""
    found = {}
    for name, value in RESULT.findall(text):
        if name in FIGURES:
            if name in found:
                raise SlewCheckError(f"ngspice printed {name} twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise SlewCheckError(f"ngspice printed {name} = {value}, not a number") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SlewCheckError(f"ngspice printed no {', '.join(missing)}")
    if not all(math.isfinite(value) for value in found.values()):
        raise SlewCheckError(f"a figure is not finite: {found}")
    if not (found["slew_rise_vns"] > 0 and found["slew_fall_vns"] > 0):
        raise SlewCheckError(f"a slew is not positive: {found}")
    return {
        "slew_rise": found["slew_rise_vns"] * 1e9,
        "slew_fall": found["slew_fall_vns"] * 1e9,
        "crowbar_rise_signed": found["crowbar_rise_signed_pct"] / 100,
        "crowbar_fall_signed": found["crowbar_fall_signed_pct"] / 100,
    }


def run_key(deck, netlist):
    """Hash of the deck and the netlist's text, so a copied build folder still hits."""
    text = deck.read_text().replace(str(netlist), "NETLIST")
    return hashlib.sha256((text + Path(netlist).read_text()).encode()).hexdigest()


def run_point(point, netlist, lib, cload, clock, folder, cell):
    deck = write_deck(point, netlist, lib, cload, clock, folder, cell)
    key = run_key(deck, netlist)
    cached = folder / "result.json"
    if cached.exists():
        stored = json.loads(cached.read_text())
        if stored.get("key") == key:
            return stored["result"]
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=600)
    except FileNotFoundError as error:
        raise SlewCheckError("ngspice is not on PATH") from error
    (folder / "ngspice.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SlewCheckError(f"ngspice failed on {point['name']}, see {folder}/ngspice.out")
    result = parse(done.stdout)
    cached.write_text(json.dumps({"key": key, "result": result}))
    return result


def run_points(points, netlist, lib, cload, clock, folder, cell, workers=2, progress=print):
    folder = Path(folder)
    netlist = os.path.abspath(netlist)
    results = {}

    def one(indexed):
        index, point = indexed
        result = run_point(point, netlist, lib, cload, clock, folder / f"{index:02d}_{point['name']}",
                           cell)
        progress(f"  transient {point['name']} {point['mode']}: rise {result['slew_rise'] / 1e9:.3f} "
                 f"fall {result['slew_fall'] / 1e9:.3f} V/ns")
        return point["key"], result

    with ThreadPoolExecutor(max_workers=workers) as pool:
        for key, result in pool.map(one, enumerate(points)):
            results[key] = result
    return results
