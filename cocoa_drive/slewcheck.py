"""Schematic transient of the driver for the sizing loop"""

import hashlib
import json
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

DECK = """* driver slew check {name}
.lib {lib} {process}
.include {netlist}
.temp {temp}
.option method=gear reltol=1e-4
.param vio={vddio} vcore={vdd}
Vvdd VDD 0 {{vcore}}
Vvss VSS 0 0
Vq VDDIO_Q 0 {{vio}}
Vvddio VDDIO 0 {{vio}}
Vvssio VSSIO 0 0
Vdout DOUT 0 PWL(0 0 {t_rise}n 0 {t_rise_end}n {{vcore}} {t_fall}n {{vcore}} {t_fall_end}n 0)
Voe OE 0 {{vcore}}
Vmode MODE 0 {mode}
Vpf PCODE1 0 {pf}
Vps PCODE0 0 {ps}
Vnf NCODE1 0 {nf}
Vns NCODE0 0 {ns}
Xdut {ports} driver
Vpad PAD load 0
Cload load 0 {cload}
.control
set num_threads=1
tran 5p {t_stop}n
meas tran t20r when v(pad)={low} rise=1
meas tran t80r when v(pad)={high} rise=1
meas tran t80f when v(pad)={high} fall=1
meas tran t20f when v(pad)={low} fall=1
let rise_end = t80r + 5e-9
let fall_end = t20f + 5e-9
meas tran q_rise integ i(vvssio) from={t_rise}n to=$&rise_end
meas tran q_fall integ i(vvddio) from={t_fall}n to=$&fall_end
echo "slew_rise = $&t20r $&t80r"
echo "slew_fall = $&t80f $&t20f"
echo "charge = $&q_rise $&q_fall"
.endc
.end
"""

RESULT = re.compile(r"^(slew_rise|slew_fall|charge) = (\S+) (\S+)\s*$", re.M)


class SlewCheckError(RuntimeError):
    pass


def code_levels(code, vdd):
    """Thermometer code: value 2 is PF=PS=1, 1 is PF=1 PS=0, 0 is both low."""
    if code not in (0, 1, 2):
        raise SlewCheckError(f"code {code!r} is not 0, 1 or 2")
    return (vdd if code >= 1 else 0.0), (vdd if code >= 2 else 0.0)


def subcircuit_ports(netlist, cell="driver"):
    """Port order of the cell, so that a schematic and an extraction are both instantiated by name."""
    text = Path(netlist).read_text().replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise SlewCheckError(f"{netlist} holds no subcircuit {cell}")
    return match.group(1).split()


def write_deck(point, netlist, lib, cload, folder):
    vddio = point["vddio"]
    pf, ps = code_levels(point["p_code"], point["vdd"])
    nf, ns = code_levels(point["n_code"], point["vdd"])
    timing = dict(t_rise=2, t_rise_end=2.1, t_fall=37, t_fall_end=37.1, t_stop=72)
    text = DECK.format(
        name=point["name"], lib=lib, process=point["process"], netlist=netlist,
        ports=" ".join(subcircuit_ports(netlist)),
        temp=point["temp"], vddio=vddio, vdd=point["vdd"], cload=cload,
        mode=point["vdd"] if point["mode"] == "3v3" else 0.0,
        pf=pf, ps=ps, nf=nf, ns=ns, low=0.2 * vddio, high=0.8 * vddio, **timing)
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


def run_point(point, netlist, lib, cload, folder):
    deck = write_deck(point, netlist, lib, cload, folder)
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


def run_points(points, netlist, lib, cload, folder, workers=2, progress=print):
    folder = Path(folder)
    netlist = os.path.abspath(netlist)
    results = {}

    def one(indexed):
        index, point = indexed
        result = run_point(point, netlist, lib, cload, folder / f"{index:02d}_{point['name']}")
        progress(f"  transient {point['name']} {point['mode']}: rise {result['slew_rise'] / 1e9:.3f} "
                 f"fall {result['slew_fall'] / 1e9:.3f} V/ns")
        return point["key"], result

    with ThreadPoolExecutor(max_workers=workers) as pool:
        for key, result in pool.map(one, enumerate(points)):
            results[key] = result
    return results


def default_workers():
    return max(1, min(4, len(os.sched_getaffinity(0))))
