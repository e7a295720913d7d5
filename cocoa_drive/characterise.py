"""Unit device characterisation"""

import hashlib
import json
import math
import os
import queue
import re
import shutil
import subprocess
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import BENCHES, kit

BENCH = BENCHES / "unit_sweep.sp"

# a table point belongs to the mode whose nominal VDDIO lies within this share of it
MODE_SPAN = 0.15

UNIT_WIDTH_UM = 10.0
LENGTH_UM = kit.MIN_LENGTH_UM
STEP = 0.005
SWING = (0.2, 0.8)
NEWTON_ITERATIONS = 300
MAX_WORKERS = 2

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(\s+\S+)?", re.IGNORECASE)


class CharacteriseError(RuntimeError):
    pass


class BiasPoint(NamedTuple):
    """Process, temperature and pad supply at which the unit devices are swept."""
    process: str
    temp: float
    vddio: float

    def label(self):
        return f"{self.process} {self.temp:g}C {self.vddio:g}V"


class Extremes(NamedTuple):
    weakest: BiasPoint
    weakest_current: float
    strongest: BiasPoint
    strongest_current: float

    @property
    def ratio(self):
        return self.strongest_current / self.weakest_current


class Spread(NamedTuple):
    ratio: float
    process: str
    weakest: BiasPoint
    strongest: BiasPoint


def make_point(process, temp, vddio):
    return BiasPoint(str(process), float(temp), round(float(vddio), 4))


def model_files(library):
    """The model library and every file it includes, at any depth, in sorted order."""
    found = set()
    pending = [Path(library).resolve()]
    while pending:
        path = pending.pop()
        if path in found:
            continue
        if not path.is_file():
            raise CharacteriseError(f"model file {path} is missing")
        found.add(path)
        with open(path, errors="replace") as handle:
            for line in handle:
                match = INCLUDE.match(line)
                if not match:
                    continue
                # a .lib with one word opens a section, with two it loads a file
                if match.group(1).lower() == "lib" and match.group(3) is None:
                    continue
                pending.append((path.parent / match.group(2).strip("\"'")).resolve())
    return sorted(found)


def cache_key(library):
    digest = hashlib.sha256()
    root = Path(library).resolve().parent
    for path in model_files(library):
        digest.update(os.path.relpath(path, root).encode())
        digest.update(path.read_bytes())
    settings = {
        "devices": kit.DEVICES,
        "width_um": UNIT_WIDTH_UM,
        "length_um": LENGTH_UM,
        "step": STEP,
        "iterations": NEWTON_ITERATIONS,
        "spiceinit": SPICEINIT,
        "deck": read_bench(),
    }
    digest.update(json.dumps(settings, sort_keys=True).encode())
    return digest.hexdigest()


def swing_average(vds, current, vddio, swing=SWING):
    """0.6*VDDIO over the integral of dV/I(V) across the 20-80 % swing, for a piecewise-linear I."""
    vds = np.asarray(vds, dtype=float)
    current = np.asarray(current, dtype=float)
    low, high = swing[0] * vddio, swing[1] * vddio
    if vds[0] > low or vds[-1] < high:
        raise CharacteriseError(f"curve from {vds[0]:g} to {vds[-1]:g} V does not cover the swing "
                                f"{low:g} to {high:g} V")

    inside = vds[(vds > low) & (vds < high)]
    knots = np.concatenate(([low], inside, [high]))
    values = np.interp(knots, vds, current)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise CharacteriseError("current is not positive across the swing")

    # integrate 1/I exactly over each linear segment
    width = np.diff(knots)
    start, end = values[:-1], values[1:]
    level = np.abs(end / start - 1) < 1e-9
    slope = np.where(level, 1.0, end - start)
    segments = np.where(level, 2 * width / (start + end), width * np.log(end / start) / slope)
    return (high - low) / float(segments.sum())


class Table:
    """Drain current in A/um against |Vds| in V, per device and point."""

    def __init__(self, curves, runs=0):
        self._curves = {}
        for (device, point), (vds, current) in curves.items():
            if device not in kit.DEVICES:
                raise CharacteriseError(f"unknown device {device!r}")
            vds = np.asarray(vds, dtype=float)
            current = np.asarray(current, dtype=float)
            if vds.ndim != 1 or vds.shape != current.shape or len(vds) < 2:
                raise CharacteriseError(f"{device} curve at {point} has mismatched or short arrays")
            if not np.all(np.isfinite(vds)) or not np.all(np.isfinite(current)):
                raise CharacteriseError(f"{device} curve at {point} holds a value that is not finite")
            if np.any(np.diff(vds) <= 0):
                raise CharacteriseError(f"{device} curve at {point} is not sorted by |Vds|")
            self._curves[(device, make_point(*point))] = (vds, current)
        self.runs = runs

    @property
    def points(self):
        return sorted({point for _, point in self._curves})

    def curve(self, device, point):
        point = make_point(*point)
        try:
            return self._curves[(device, point)]
        except KeyError:
            raise KeyError(f"no {device} curve at {point.label()}") from None

    def current(self, device, point, vds):
        sweep, current = self.curve(device, point)
        if not sweep[0] - 1e-9 <= vds <= sweep[-1] + 1e-9:
            raise ValueError(f"|Vds| {vds:g} V lies outside the sweep {sweep[0]:g} to {sweep[-1]:g} V")
        return float(np.interp(vds, sweep, current))

    def mid_current(self, device, point):
        point = make_point(*point)
        return self.current(device, point, point.vddio / 2)

    def average_current(self, device, point):
        point = make_point(*point)
        sweep, current = self.curve(device, point)
        return swing_average(sweep, current, point.vddio)


def points_near(table, nominal):
    """Table points whose VDDIO lies within MODE_SPAN of a mode's nominal VDDIO."""
    if isinstance(nominal, bool) or not isinstance(nominal, (int, float)) or nominal <= 0:
        raise ValueError(f"nominal VDDIO {nominal!r} is not a positive number")
    points = [point for point in table.points if abs(point.vddio / nominal - 1) <= MODE_SPAN]
    if not points:
        raise CharacteriseError(f"the table holds no point near VDDIO {nominal:g} V")
    return points


def _measure(table, figure):
    if figure == "average":
        return table.average_current
    if figure == "mid":
        return table.mid_current
    raise ValueError(f"unknown figure {figure!r}, expected average or mid")


def drive_extremes(table, nominal, device, figure="average"):
    """Weakest and strongest unit device current near a nominal VDDIO."""
    measure = _measure(table, figure)
    values = [(measure(device, point), point) for point in points_near(table, nominal)]
    weakest = min(values, key=lambda item: item[0])
    strongest = max(values, key=lambda item: item[0])
    return Extremes(weakest[1], weakest[0], strongest[1], strongest[0])


def process_spread(table, points, device):
    """Largest strongest-to-weakest ratio of average current within one process."""
    groups = {}
    for point in points:
        point = make_point(*point)
        groups.setdefault(point.process, []).append((table.average_current(device, point), point))
    if not groups:
        raise CharacteriseError("no points to take a spread over")

    worst = None
    for process, values in sorted(groups.items()):
        weakest = min(values, key=lambda item: item[0])
        strongest = max(values, key=lambda item: item[0])
        spread = Spread(strongest[0] / weakest[0], process, weakest[1], strongest[1])
        if worst is None or spread.ratio > worst.ratio:
            worst = spread
    return worst


# ngspice runs

def read_sweep(path, vddio, steps):
    """Sweep values and currents of one wrdata file, refused unless complete."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise CharacteriseError(f"{path}: no ngspice output ({error.strerror})") from error
    if not lines or lines[0].split()[:1] != ["v-sweep"]:
        raise CharacteriseError(f"{path}: no v-sweep header")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise CharacteriseError(f"{path}:{number}: cannot read {line.strip()!r}") from None

    data = np.array(rows, dtype=float).reshape(-1, 2)
    if len(data) != steps + 1:
        raise CharacteriseError(f"{path}: {len(data)} rows, expected {steps + 1}")
    if not np.all(np.isfinite(data)):
        raise CharacteriseError(f"{path}: a value is not finite")
    sweep = data[:, 0]
    if abs(sweep[0]) > 1e-6 or abs(sweep[-1] - vddio) > 1e-6 or np.any(np.diff(sweep) <= 0):
        raise CharacteriseError(f"{path}: sweep runs from {sweep[0]:g} to {sweep[-1]:g} V, "
                                f"expected 0 to {vddio:g} V")
    return sweep, data[:, 1]


def read_bench():
    try:
        return BENCH.read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read the bench {BENCH} ({error.strerror})") from error


def _steps(vddio):
    return max(1, math.ceil(round(vddio / STEP, 6)))


def _run_group(ngspice, library, process, temp, vddios, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.iterdir():
        if stale.is_file():
            stale.unlink()

    # write the deck
    deck = read_bench().format(
        library=library, process=process, temp=f"{temp:g}", iterations=NEWTON_ITERATIONS,
        nfet=kit.DEVICES["nfet"], pfet=kit.DEVICES["pfet"], width=f"{UNIT_WIDTH_UM:g}",
        length=f"{LENGTH_UM:g}", step=f"{STEP:g}",
        supplies=" ".join(f"{vddio:.6g}" for vddio in vddios))
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "sweep.cir").write_text(deck)

    # run ngspice
    with open(folder / "sweep.log", "w") as log:
        result = subprocess.run([ngspice, "-b", "sweep.cir"], cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (folder / "sweep.log").read_text(errors="replace").splitlines()[-5:]
        raise CharacteriseError(f"ngspice failed on {process} {temp:g}C with exit code "
                                f"{result.returncode} in {folder}: " + " | ".join(tail))

    # read the currents per um
    curves = {}
    for index, vddio in enumerate(vddios):
        point = make_point(process, temp, vddio)
        steps = _steps(vddio)
        sweep, current = read_sweep(folder / f"nfet_{index}.txt", vddio, steps)
        curves[("nfet", point)] = (sweep, -current / UNIT_WIDTH_UM)
        sweep, current = read_sweep(folder / f"pfet_{index}.txt", vddio, steps)
        curves[("pfet", point)] = ((vddio - sweep)[::-1], current[::-1] / UNIT_WIDTH_UM)
    return curves


def _cache_file(folder, point):
    return folder / f"{point.process}_{point.temp:g}C_{point.vddio:g}V.json"


def _read_cache(folder, point):
    path = _cache_file(folder, point)
    if not path.is_file():
        return None
    try:
        entry = json.loads(path.read_text())
        curves = {(device, point): (entry[device]["vds"], entry[device]["current"])
                  for device in kit.DEVICES}
        Table(curves)
    except (ValueError, KeyError, TypeError, CharacteriseError):
        # a damaged entry is swept again
        return None
    return curves


def _write_cache(folder, curves):
    folder.mkdir(parents=True, exist_ok=True)
    for point in {point for _, point in curves}:
        entry = {"point": list(point)}
        for device in kit.DEVICES:
            vds, current = curves[(device, point)]
            entry[device] = {"vds": [float(value) for value in vds],
                             "current": [float(value) for value in current]}
        path = _cache_file(folder, point)
        temporary = path.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(json.dumps(entry))
        os.replace(temporary, path)


def sweep(points, cache_dir="build/char", workers=2, progress=print):
    if not 1 <= workers <= MAX_WORKERS:
        raise ValueError(f"workers must be 1 to {MAX_WORKERS}, got {workers}")
    points = sorted({make_point(*point) for point in points})
    if not points:
        raise CharacteriseError("no points to sweep")
    for point in points:
        if point.process not in kit.PROCESSES:
            raise CharacteriseError(f"unknown process {point.process!r}")
        if point.vddio <= 0:
            raise CharacteriseError(f"VDDIO must be positive at {point.label()}")

    # look up the cache
    library = kit.model_library()
    folder = Path(cache_dir) / cache_key(library)[:16]
    curves = {}
    groups = {}
    for point in points:
        cached = _read_cache(folder, point)
        if cached:
            curves.update(cached)
        else:
            groups.setdefault((point.process, point.temp), []).append(point.vddio)
    if not groups:
        return Table(curves, runs=0)

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CharacteriseError("ngspice is not on PATH")

    # one run per process and temperature, one folder per worker
    folders = queue.Queue()
    for worker in range(workers):
        folders.put(Path(cache_dir) / "runs" / f"{os.getpid()}-{worker}")

    def task(process, temp, vddios):
        run_folder = folders.get()
        try:
            result = _run_group(ngspice, library, process, temp, vddios, run_folder)
            _write_cache(folder, result)
            return result
        finally:
            folders.put(run_folder)

    total = len(groups)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(task, process, temp, vddios): (process, temp, vddios)
                   for (process, temp), vddios in sorted(groups.items())}
        pending = set(futures)
        done_count = 0
        while pending:
            done, pending = wait(pending, return_when=FIRST_EXCEPTION)
            for future in done:
                if future.exception() is not None:
                    for other in pending:
                        other.cancel()
                    raise future.exception()
                done_count += 1
                process, temp, vddios = futures[future]
                progress(f"[{done_count}/{total}] {process} {temp:g}C "
                         + " ".join(f"{vddio:g}" for vddio in vddios) + " V")
                curves.update(future.result())

    # drop the run folders of a clean sweep
    while not folders.empty():
        shutil.rmtree(folders.get(), ignore_errors=True)
    try:
        (Path(cache_dir) / "runs").rmdir()
    except OSError:
        pass
    return Table(curves, runs=total)


# report

def format_report(table, modes):
    """Drive extremes and process spread of each mode, modes given as name to nominal VDDIO."""
    lines = []
    header = f"{'mode':5} {'device':6} {'figure':8} {'weakest':18} {'uA/um':>7}   {'strongest':18} {'uA/um':>7} {'ratio':>6}"
    lines.append(header)
    for mode, nominal in modes.items():
        for device in kit.DEVICES:
            for figure in ("average", "mid"):
                found = drive_extremes(table, nominal, device, figure)
                lines.append(f"{mode:5} {device:6} {figure:8} {found.weakest.label():18} "
                             f"{found.weakest_current * 1e6:7.1f}   {found.strongest.label():18} "
                             f"{found.strongest_current * 1e6:7.1f} {found.ratio:6.2f}")
    lines.append("")
    lines.append(f"{'mode':5} {'device':6} {'spread within one process (average current)':44} {'ratio':>6}")
    for mode, nominal in modes.items():
        for device in kit.DEVICES:
            spread = process_spread(table, points_near(table, nominal), device)
            where = f"{spread.process}: {spread.weakest.label()} to {spread.strongest.label()}"
            lines.append(f"{mode:5} {device:6} {where:44} {spread.ratio:6.2f}")
    return "\n".join(lines)
