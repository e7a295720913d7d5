"""Slew transients of the sizing loop"""

import hashlib
import json
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BENCH = Path(__file__).resolve().parents[1] / "benches" / "sizing_slew.sp"

RESULT = re.compile(r"^(slew_rise|slew_fall|charge) = (\S+) (\S+)\s*$", re.M)


class SlewCheckError(RuntimeError):
    pass


def code_levels(code, vdd):
    """Levels of the fast and slow code bits: 2 sets both, 1 the fast bit only, 0 neither."""
    if code not in (0, 1, 2):
        raise SlewCheckError(f"code {code!r} is not 0, 1 or 2")
    return (vdd if code >= 1 else 0.0), (vdd if code >= 2 else 0.0)


def subcircuit_ports(netlist, cell):
    """Port order of the cell, so that a schematic and an extraction are both instantiated by name."""
    text = Path(netlist).read_text().replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise SlewCheckError(f"{netlist} holds no subcircuit {cell}")
    return match.group(1).split()


def write_deck(point, netlist, lib, cload, folder, cell, bench=BENCH):
    vddio = point["vddio"]
    p_fast, p_slow = code_levels(point["p_code"], point["vdd"])
    n_fast, n_slow = code_levels(point["n_code"], point["vdd"])
    try:
        template = Path(bench).read_text()
    except OSError as error:
        raise SlewCheckError(f"cannot read the bench {bench} ({error.strerror})") from error
    text = template.format(
        library=lib, process=point["process"], netlist=netlist, temp=point["temp"],
        vddio=vddio, vdd=point["vdd"], cload=cload, cell=cell,
        ports=" ".join(subcircuit_ports(netlist, cell)),
        mode_level=point["vdd"] if point["mode_pin"] else 0.0,
        p_fast=p_fast, p_slow=p_slow, n_fast=n_fast, n_slow=n_slow,
        low=0.2 * vddio, high=0.8 * vddio)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "slew.sp"
    deck.write_text(text)
    return deck


def parse(text, vddio, cload):
    found = {key: (float(a), float(b)) for key, a, b in RESULT.findall(text)}
    missing = {"slew_rise", "slew_fall", "charge"} - set(found)
    if missing:
        raise SlewCheckError(f"ngspice printed no {', '.join(sorted(missing))}")
    t20r, t80r = found["slew_rise"]
    t80f, t20f = found["slew_fall"]
    if not (t80r > t20r > 0 and t20f > t80f > 0):
        raise SlewCheckError(f"crossing times out of order: {found}")
    q_rise, q_fall = found["charge"]
    swing = 0.6 * vddio
    return {
        "slew_rise": swing / (t80r - t20r),
        "slew_fall": swing / (t20f - t80f),
        "crowbar_rise_signed": q_rise / (cload * vddio),
        "crowbar_fall_signed": -q_fall / (cload * vddio),
    }


def run_key(deck, netlist):
    """Hash of the deck and the netlist's text, so a copied build folder still hits."""
    text = deck.read_text().replace(str(netlist), "NETLIST")
    return hashlib.sha256((text + Path(netlist).read_text()).encode()).hexdigest()


def run_point(point, netlist, lib, cload, folder, cell):
    deck = write_deck(point, netlist, lib, cload, folder, cell)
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
    result = parse(done.stdout, point["vddio"], cload)
    cached.write_text(json.dumps({"key": key, "result": result}))
    return result


def run_points(points, netlist, lib, cload, folder, cell, workers=2, progress=print):
    folder = Path(folder)
    netlist = os.path.abspath(netlist)
    results = {}

    def one(indexed):
        index, point = indexed
        result = run_point(point, netlist, lib, cload, folder / f"{index:02d}_{point['name']}", cell)
        progress(f"  transient {point['name']} {point['mode']}: rise {result['slew_rise'] / 1e9:.3f} "
                 f"fall {result['slew_fall'] / 1e9:.3f} V/ns")
        return point["key"], result

    with ThreadPoolExecutor(max_workers=workers) as pool:
        for key, result in pool.map(one, enumerate(points)):
            results[key] = result
    return results


def default_workers():
    return max(1, min(4, len(os.sched_getaffinity(0))))
