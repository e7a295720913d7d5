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
from ...kit import DEVICE_CHARGE, MISMATCH
from .. import BENCHES, Sizing
from ...corners import mode_pins
from ...netlist import NetlistError
from ...netlist import subcircuit_ports as netlist_ports
from . import codemap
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
        return netlist_ports(netlist, cell)
    except NetlistError as error:
        raise DetectorSizingError(str(error)) from None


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
    return parse(run_log(folder, text, netlist))


def place(voltages, vddio):
    """Taps halfway between the capacitor voltage at tt and at ss or ff, as shares of VDDIO_Q.

    voltages maps (side, mode, process) to the capacitor voltage at the sampling instant.
    """
    taps = {}
    for side in "pn":
        for mode in MODES:
            typical = voltages[(side, mode, "tt")]
            flanks = {level: voltages[(side, mode, FLANK[(side, level)])] for level in ("lo", "hi")}
            if not flanks["lo"] < typical < flanks["hi"]:
                raise DetectorSizingError(f"{side.upper()} detector, {mode} mode: ss and ff do not "
                                          f"lie on either side of tt ({flanks}, tt {typical})")
            levels = {level: (typical + flanks[level]) / 2 / vddio[mode] for level in ("lo", "hi")}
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
    mapped, map_text = code_map(context, Path(rounds[-1]["netlist"]), folder / "map", vddio)
    report["code_map"] = mapped
    return Sizing(sizes, report, text + map_text)


def code_map(context, netlist, folder, vddio):
    """The codes over the whole grid in both modes, one run per process and mode with the
    temperature and supply looped inside, and the codes at 25 C, nominal supply, with low and
    high MIM capacitance. Beside each grid point, the hand slews of the present driver."""
    values = context.values
    temps = sorted({point.temp for point in context.points})
    tolerance = values["tolerance"]
    supplies = (round(1 - tolerance, 4), 1.0, round(1 + tolerance, 4))
    ports = subcircuit_ports(netlist, NAME)
    pins = mode_pins(vddio)
    jobs = [(process, mode, "nom", temps, supplies) for mode in MODES for process in PROCESSES]
    jobs += [(process, mode, cap, (25.0,), (1.0,)) for cap in ("low", "high") for mode in MODES
             for process in PROCESSES]

    def one(job):
        process, mode, cap, job_temps, job_supplies = job
        text = codemap.deck_text(netlist, ports, context.library, process, vddio[mode], pins[mode],
                                 job_temps, job_supplies, clk_mhz=values["clock"] / 1e6, cap=cap)
        here = folder / f"{process}_{mode}_{cap}"
        log = run_log(here, text, netlist)
        return (process, mode, cap), codemap.read_points(log, job_temps, job_supplies)

    with ThreadPoolExecutor(max_workers=context.workers) as pool:
        results = dict(pool.map(one, jobs))

    # judge the hand slew of the present driver with each point's codes
    driver = load_driver(context)
    by_bias = {(point.mode, point.process, point.temp, point.vddio): point for point in context.points}
    rows, outside = [], []
    for (process, mode, cap), points in results.items():
        if cap != "nom":
            continue
        low, high = values["windows"][mode]
        for point in points:
            grid = by_bias[(mode, process, point["temp"], round(vddio[mode] * point["supply"], 4))]
            row = {"mode": mode, "point": grid.name, "p_code": point["p_code"],
                   "n_code": point["n_code"], "bits": point["bits"]}
            if None in (point["p_code"], point["n_code"]):
                row["rise_vns"] = row["fall_vns"] = None
                rows.append(row)
                continue
            rise, fall = codemap.hand_slews(context.table, driver, grid, point["p_code"],
                                            point["n_code"], pins[mode], values["cload"])
            row.update(rise_vns=rise / 1e9, fall_vns=fall / 1e9)
            rows.append(row)
            for edge, slew in (("rise", rise), ("fall", fall)):
                if not low <= slew <= high:
                    outside.append({**row, "edge": edge, "window": (low / 1e9, high / 1e9)})
    corners = {f"{process}_{mode}_{cap}": {"p_code": points[0]["p_code"], "n_code": points[0]["n_code"],
                                           "bits": points[0]["bits"]}
               for (process, mode, cap), points in results.items() if cap != "nom"}
    return {"points": rows, "outside": outside, "capacitor_corners": corners}, \
        describe_map(rows, outside, corners, temps, supplies)


def load_driver(context):
    """The driver's saved sizes, which the hand slews of the code map use."""
    from ..driver import DriverSizes
    path = context.out / "sizes" / "driver.json"
    if not path.is_file():
        raise DetectorSizingError(f"no driver sizes at {path}; size the driver first")
    return DriverSizes(**json.loads(path.read_text()))


def run_log(folder, text, netlist):
    """Run one deck of the sizing step and return its output, or the output of the last run of
    the same deck and netlist."""
    key = hashlib.sha256((text + Path(netlist).read_text()).encode()).hexdigest()
    cached = folder / "result.json"
    if cached.is_file():
        saved = json.loads(cached.read_text())
        if saved.get("key") == key and "log" in saved:
            return saved["log"]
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
    cached.write_text(json.dumps({"key": key, "log": result.stdout}) + "\n")
    return result.stdout


def code_text(code):
    return "none" if code is None else str(code)


def describe_map(rows, outside, corners, temps, supplies):
    lines = ["", "## Code map", "",
             "Codes (P/N) of the extracted layout of the last sizing round at every grid point, "
             "read after the third CLK rise, one ngspice run per process and mode. A code of none "
             "means that LOCKED was still low there, or that the pair was no thermometer code "
             "(the bits are given).", ""]
    for mode in MODES:
        here = [row for row in rows if row["mode"] == mode]
        counts = {}
        for row in here:
            for side in "pn":
                key = (side, row[f"{side}_code"])
                counts[key] = counts.get(key, 0) + 1
        lines.append(f"{mode} mode: " + ", ".join(
            f"{side.upper()} code {code_text(code)} at {counts.get((side, code), 0)} points"
            for side in "pn" for code in (0, 1, 2, None)) + ".")
        lines.append("")
    lines += ["| mode | point | P | N | bits PF PS NF NS LOCKED | hand rise (V/ns) | hand fall (V/ns) |",
              "|---|---|---|---|---|---|---|"]
    for row in rows:
        bits = " ".join(str(row["bits"][name]) for name in ("pf", "ps", "nf", "ns", "locked"))
        rise = "" if row["rise_vns"] is None else f"{row['rise_vns']:.3f}"
        fall = "" if row["fall_vns"] is None else f"{row['fall_vns']:.3f}"
        lines.append(f"| {row['mode']} | {row['point']} | {code_text(row['p_code'])} | "
                     f"{code_text(row['n_code'])} | {bits} | {rise} | {fall} |")
    judged = sum(2 for row in rows if row["rise_vns"] is not None)
    lines += ["", f"Hand slews outside their window: {len(outside)} of {judged} judged "
              f"({len(rows) - judged // 2} points have no code).", ""]
    if outside:
        lines += ["| mode | point | edge | hand slew (V/ns) | window (V/ns) |", "|---|---|---|---|---|"]
        for row in outside:
            slew = row["rise_vns"] if row["edge"] == "rise" else row["fall_vns"]
            lines.append(f"| {row['mode']} | {row['point']} | {row['edge']} | {slew:.3f} | "
                         f"{row['window'][0]:.3f} to {row['window'][1]:.3f} |")
    lines += ["", "## Capacitor corners", "",
              "Codes (P/N) at 25 C and nominal supply with low and high MIM capacitance.", "",
              "| process | mode | low C | high C |", "|---|---|---|---|"]
    for mode in MODES:
        for process in PROCESSES:
            low, high = corners[f"{process}_{mode}_low"], corners[f"{process}_{mode}_high"]
            lines.append(f"| {process} | {mode} | {code_text(low['p_code'])}/{code_text(low['n_code'])} | "
                         f"{code_text(high['p_code'])}/{code_text(high['n_code'])} |")
    return "\n".join(lines) + "\n"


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


def hand_sigma(sizes, side, mode, volts, vddio):
    """Hand sigma in volts of a capacitor voltage and of a comparator's input offset.

    The charging current moves by 2*sigma(Vth)/Vov in saturation and the capacitance by its own
    mismatch. The offset takes both input devices and both load devices, the loads referred to the
    input one for one, which bounds their share from above.
    """
    kind = "pfet" if side == "p" else "nfet"
    widths = sizes.charge_p if side == "p" else sizes.charge_n
    length = sizes.charge_length_p if side == "p" else sizes.charge_length_n
    width = widths[0] + (widths[1] if mode == "1v8" else 0.0)
    overdrive = vddio - DEVICE_CHARGE[kind]["vth"]
    if overdrive <= 0:
        raise DetectorSizingError(f"{side.upper()} detector, {mode} mode: no overdrive at {vddio} V")
    current = 2 * MISMATCH[kind] / math.sqrt(width * length) / overdrive
    cap_w, cap_l = sizes.cap_p if side == "p" else sizes.cap_n
    capacitance = MISMATCH["mim"] / math.sqrt(cap_w * cap_l)
    cap_sigma = volts * math.hypot(current, capacitance)
    pair = math.sqrt(2) * MISMATCH["nfet"] / math.sqrt(sizes.pair_w * sizes.pair_l)
    load = math.sqrt(2) * MISMATCH["pfet"] / math.sqrt(sizes.load_w * sizes.load_l)
    return cap_sigma, math.hypot(pair, load)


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
    lines += ["", "Hand sigma from the kit's mismatch parameters at tt, with the gap of each tap in "
              "sigma. The target is at least 6 sigma.", "",
              "| detector | mode | bit | capacitor sigma (mV) | comparator offset sigma (mV) | "
              "total (mV) | gap (sigma) |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        cap_sigma, offset = hand_sigma(sizes, row["side"], row["mode"],
                                       voltages[(row["side"], row["mode"], "tt")], vddio[row["mode"]])
        total = math.hypot(cap_sigma, offset)
        row.update(cap_sigma_mv=1e3 * cap_sigma, offset_sigma_mv=1e3 * offset,
                   gap_sigma=row["gap_mv"] / (1e3 * total))
        lines.append(f"| {row['side'].upper()} | {row['mode']} | {row['bit']} | {1e3 * cap_sigma:.2f} | "
                     f"{1e3 * offset:.2f} | {1e3 * total:.2f} | {row['gap_sigma']:.1f} |")
    report = {"references": rows, "sizes": asdict(sizes),
              "voltages": {f"{s}_{m}_{p}": v for (s, m, p), v in voltages.items()}}
    return report, "\n".join(lines) + "\n"
