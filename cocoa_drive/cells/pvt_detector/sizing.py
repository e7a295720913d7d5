"""Corner detector sizing"""

import hashlib
import json
import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, replace
from pathlib import Path

from ... import extract
from .. import BENCHES, Sizing
from ...netlist import NetlistError, read_subcircuits
from .circuit import BITS, MODES, NAME, DetectorSizes, build

CODES = BENCHES / NAME / "codes.sp"
PROBES = BENCHES / NAME / "sizing_probes.sp"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
# the process that each tap separates from tt: a P capacitor reads higher where the PMOS is
# fast, an N capacitor lower where the NMOS is
FLANK = {("p", "lo"): "ss", ("p", "hi"): "ff", ("n", "lo"): "ff", ("n", "hi"): "ss"}
# one round on the schematic, then rounds on the extracted layout
ROUNDS = 4
RESULT = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
FIGURES = ("sample_ns", "reset_ns", "s_cap_p", "s_cap_n") + tuple(
    f"s_tap_{side}{mode}_{level}" for side in "pn" for mode in MODES for level in ("lo", "hi"))
TIMEOUT = 600


class DetectorSizingError(RuntimeError):
    pass


def deck_text(netlist, library, process, vddio_nom, temp=25, supply=1.0, clk_mhz=25):
    """The codes bench with the sizing probes, for one process and mode on the schematic."""
    try:
        body = CODES.read_text().splitlines()
        probes = PROBES.read_text()
    except OSError as error:
        raise DetectorSizingError(f"cannot read a bench ({error})") from error
    text = "\n".join(body[1:])
    if "\nprint errors" not in text:
        raise DetectorSizingError(f"{CODES} has no print of its errors")
    text = text.replace("\nprint errors", "\n" + probes + "\nprint errors", 1)
    # instantiate the cell in the port order of the netlist, an extraction's included
    ports = subcircuit_ports(netlist, NAME)
    text, count = re.subn(rf"^Xdut .* {NAME}$", f"Xdut {' '.join(ports)} {NAME}", text, flags=re.M)
    if count != 1:
        raise DetectorSizingError(f"{CODES} instantiates {NAME} {count} times, not once")
    head = [f"* corner detector sizing run, {process}, {vddio_nom} V mode",
            f".lib {library} {process}", f".temp {temp}",
            f".param vddio_nom={vddio_nom} supply={supply} clk_mhz={clk_mhz} p_code=1 n_code=1",
            f".include {netlist}"]
    return "\n".join(head) + "\n" + text + "\n"


def subcircuit_ports(netlist, cell):
    try:
        subcircuits, _ = read_subcircuits(netlist)
    except NetlistError as error:
        raise DetectorSizingError(str(error)) from None
    if cell.lower() not in subcircuits:
        raise DetectorSizingError(f"{netlist} holds no subcircuit {cell}")
    return subcircuits[cell.lower()].ports


def parse(text):
    found = {}
    for name, value in RESULT.findall(text):
        if name in FIGURES:
            try:
                found[name] = float(value)
            except ValueError:
                raise DetectorSizingError(f"ngspice printed {name} = {value}, not a number") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise DetectorSizingError(f"ngspice printed no {', '.join(missing)}")
    if not all(math.isfinite(value) for value in found.values()):
        raise DetectorSizingError(f"a figure is not finite: {found}")
    return found


def run(folder, text, netlist):
    """Run one sizing deck, or take its figures from the last run of the same deck and netlist."""
    key = hashlib.sha256((text + Path(netlist).read_text()).encode()).hexdigest()
    cached = folder / "result.json"
    if cached.is_file():
        saved = json.loads(cached.read_text())
        if saved.get("key") == key:
            return saved["figures"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "deck.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise DetectorSizingError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise DetectorSizingError(f"ngspice ran past {TIMEOUT} s in {folder}") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DetectorSizingError(f"ngspice failed in {folder}, see run.log")
    figures = parse(result.stdout)
    cached.write_text(json.dumps({"key": key, "figures": figures}) + "\n")
    return figures


def place(voltages, vddio):
    """Taps halfway between the capacitor voltage at tt and at ss or ff, as shares of VDDIO_Q.

    voltages maps (side, mode, process) to the capacitor voltage at the sampling instant.
    """
    taps = {}
    for side in "pn":
        for mode in MODES:
            typical = voltages[(side, mode, "tt")]
            levels = {level: (typical + voltages[(side, mode, FLANK[(side, level)])]) / 2 / vddio[mode]
                      for level in ("lo", "hi")}
            if not levels["lo"] < levels["hi"]:
                raise DetectorSizingError(f"{side.upper()} detector, {mode} mode: ss and ff do not "
                                          f"lie on either side of tt ({levels})")
            taps.setdefault(side, {})[mode] = levels
    return taps


def nearest(voltages, side, mode, tap_volts):
    """The process whose capacitor voltage lies nearest the tap, and the gap in volts."""
    gaps = {process: abs(voltages[(side, mode, process)] - tap_volts) for process in PROCESSES}
    process = min(gaps, key=lambda name: (gaps[name], name))
    return process, gaps[process]


def size(context):
    """Place the reference taps halfway between the corners' capacitor voltages, first on the
    schematic and then on the extracted layout, correcting each tap by its error at the
    sampling instant, a fixed number of rounds."""
    vddio = {mode: context.values["vddio"][mode] for mode in MODES}
    sizes = DetectorSizes()
    folder = context.out / "sizing" / NAME
    rounds = []
    for round_index in range(ROUNDS):
        here = folder / f"round{round_index}"
        netlist = round_netlist(sizes, here, extracted=round_index > 0)
        results = simulate(context, netlist, here, vddio)
        voltages = {(side, mode, process): results[(process, mode)][f"s_cap_{side}"]
                    for (process, mode) in results for side in "pn"}
        targets = place(voltages, vddio)
        errors = {(side, mode, level):
                  results[("tt", mode)][f"s_tap_{side}{mode}_{level}"] / vddio[mode]
                  - targets[side][mode][level]
                  for side in "pn" for mode in MODES for level in ("lo", "hi")}
        rounds.append({"netlist": str(netlist), "voltages": voltages, "results": results,
                       "targets": targets, "errors": errors, "taps": sizes.taps})
        worst = max(abs(error) * vddio[mode] for (_, mode, _), error in errors.items())
        context.progress(f"  round {round_index} ({'extracted' if round_index else 'schematic'}): "
                         f"largest tap error {1e3 * worst:.2f} mV")
        if round_index < ROUNDS - 1:
            taps = {side: {mode: {level: round(sizes.taps[side][mode][level]
                                               - errors[(side, mode, level)], 5)
                                  for level in ("lo", "hi")} for mode in MODES} for side in "pn"}
            sizes = replace(sizes, taps=taps)
    report, text = describe(rounds, vddio, sizes)
    return Sizing(sizes, report, text)


def round_netlist(sizes, folder, extracted):
    """The schematic of the sizes, or the layout of the sizes extracted with capacitance."""
    cell = build(sizes)
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / f"{NAME}.spice"
    schematic.write_text(cell.spice(title=f"{NAME}, sizing round"))
    if not extracted:
        return schematic.resolve()
    from ...layout import build_layout
    from . import floorplan
    build_layout(cell, folder / "layout", floorplan)
    return extract.extract(folder / "layout", NAME, folder / "extracted", coupling=True)


def simulate(context, netlist, folder, vddio):
    """The sizing run at each process corner in both modes, 25 C and nominal supply."""
    jobs = [(process, mode) for mode in MODES for process in PROCESSES]

    def one(job):
        process, mode = job
        text = deck_text(netlist, context.library, process, vddio[mode])
        return job, run(folder / f"{process}_{mode}", text, netlist)

    with ThreadPoolExecutor(max_workers=context.workers) as pool:
        return dict(pool.map(one, jobs))


def describe(rounds, vddio, sizes):
    last = rounds[-1]
    voltages, targets = last["voltages"], last["targets"]
    rows = []
    lines = ["## References", "",
             "Capacitor voltages at the sampling instant of the third measurement, 25 C, nominal "
             "supply, on the extracted layout of the last sizing round. Each tap lies halfway "
             "between tt and ss (lower tap of P, upper tap of N) or ff.", "",
             "| detector | mode | bit | tap (V) | measured at sampling (V) | nearest corner | gap (mV) |",
             "|---|---|---|---|---|---|---|"]
    for bit, side, level in BITS:
        for mode in MODES:
            tap_volts = targets[side][mode][level] * vddio[mode]
            measured = last["results"][("tt", mode)][f"s_tap_{side}{mode}_{level}"]
            process, gap = nearest(voltages, side, mode, measured)
            rows.append({"bit": bit, "side": side, "mode": mode, "level": level,
                         "share": sizes.taps[side][mode][level], "target_v": tap_volts,
                         "measured_v": measured, "nearest": process, "gap_mv": 1e3 * gap})
            lines.append(f"| {side.upper()} | {mode} | {bit} | {tap_volts:.4f} | {measured:.4f} | "
                         f"{process} | {1e3 * gap:.1f} |")
    lines += ["", "| detector | mode | " + " | ".join(PROCESSES) + " |",
              "|---|---|" + "---|" * len(PROCESSES)]
    for side in "pn":
        for mode in MODES:
            lines.append(f"| {side.upper()} | {mode} | " + " | ".join(
                f"{voltages[(side, mode, process)]:.4f}" for process in PROCESSES) + " |")
    report = {"references": rows, "sizes": asdict(sizes),
              "voltages": {f"{s}_{m}_{p}": v for (s, m, p), v in voltages.items()}}
    return report, "\n".join(lines) + "\n"
