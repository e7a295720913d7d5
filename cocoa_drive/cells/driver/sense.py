"""Nonoverlap sense coverage"""

import argparse
import itertools
import sys
from collections import deque
from dataclasses import dataclass

from ...netlist import NetlistError, flatten, read_subcircuits
from .circuit import NAME

# supply ports and their levels in normal operation
SUPPLIES = {"vdd": 1, "vddio_q": 1, "vddio": 1, "vss": 0, "vssio": 0, "0": 0}

# an unknown level
X = None

# gate level that turns each channel type on
ON = {"n": 1, "p": 0}
SIDES = {"p": "pull-up", "n": "pull-down"}


class SenseError(RuntimeError):
    pass


@dataclass
class Coverage:
    gates: dict
    missing: dict
    overlaps: dict
    cases: int
    rounds: int


def on_pad(device, pad):
    return pad in (device.nets["d"], device.nets["s"])


def leg_gates(legs):
    """Gate nets of the legs, by channel type."""
    gates = {"n": set(), "p": set()}
    for device in legs:
        gates[device.rating.channel].add(device.nets["g"])
    return gates


def fan_in(start, drivers, stops):
    """Leg gate nets reached by the logic cone that drives start, and the cone's own nets.

    The cone stops at ports and leg gates. A net's drivers are the transistors with a channel
    terminal on it. Their gate nets are the inputs of the stage, and their other channel
    terminal (a stack node) belongs to it.
    """
    reached, nets = set(), {start}
    seen = {start}
    queue = deque([start])
    while queue:
        net = queue.popleft()
        for device in drivers.get(net, ()):
            other = device.nets["s"] if device.nets["d"] == net else device.nets["d"]
            for candidate in (device.nets["g"], other):
                if candidate in seen:
                    continue
                seen.add(candidate)
                if candidate in stops["legs"]:
                    reached.add(candidate)
                elif candidate not in stops["ports"]:
                    nets.add(candidate)
                    queue.append(candidate)
    return reached, nets


def conducts(device, levels):
    """True or False, or X for a channel whose gate is unknown."""
    gate = levels[device.nets["g"]]
    return X if gate is X else gate == ON[device.rating.channel]


def stages(nets, drivers):
    """Channel-connected groups of nets, each with the transistors whose channel touches it."""
    found, placed = [], set()
    for start in sorted(nets):
        if start in placed:
            continue
        members, devices = {start}, {}
        queue = deque([start])
        while queue:
            net = queue.popleft()
            for device in drivers.get(net, ()):
                devices[device.name] = device
                for terminal in ("d", "s"):
                    other = device.nets[terminal]
                    if other in nets and other not in members:
                        members.add(other)
                        queue.append(other)
        placed |= members
        found.append((sorted(members), list(devices.values())))
    return found


def reach(start, links, members, definite):
    """Nets outside the stage that a path from start reaches, on definite links only or on any."""
    sources, seen = set(), {start}
    queue = deque([start])
    while queue:
        net = queue.popleft()
        for other, sure in links.get(net, ()):
            if other in seen or (definite and not sure):
                continue
            seen.add(other)
            if other in members:
                queue.append(other)
            else:
                sources.add(other)
    return sources


def evaluate(members, devices, levels):
    """Level of each net of one stage, from the sources its channels connect it to.

    A net takes level v only if a path of transistors that are certainly on leads to a source
    at v and no path of transistors that may be on leads to a source at another or unknown
    level. Strength is not modelled, so a ratioed fight reads as unknown.
    """
    links = {}
    for device in devices:
        state = conducts(device, levels)
        if state is False:
            continue
        drain, source = device.nets["d"], device.nets["s"]
        links.setdefault(drain, []).append((source, state is True))
        links.setdefault(source, []).append((drain, state is True))

    inside = set(members)
    result = {}
    for net in members:
        possible = {levels[source] for source in reach(net, links, inside, False)}
        definite = {levels[source] for source in reach(net, links, inside, True)}
        level = next(iter(possible)) if len(possible) == 1 else X
        result[net] = level if level in definite else X
    return result


def settle(parts, readers, levels, rounds):
    """Evaluate the stages until no level changes; returns the rounds taken."""
    pending = range(len(parts))
    for count in range(1, rounds + 1):
        changed = set()
        for index in pending:
            members, devices = parts[index]
            for net, level in evaluate(members, devices, levels).items():
                if levels[net] != level:
                    levels[net] = level
                    changed.add(net)
        pending = sorted({reader for net in changed for reader in readers.get(net, ())})
        if not pending:
            return count
    raise SenseError(f"the leg gate logic does not settle in {rounds} rounds")


def side_cases(gates, channel):
    """Levels of the other side's leg gates with at least one of them on, fewest on first."""
    other = "n" if channel == "p" else "p"
    names = sorted(gates[other])
    for count in range(1, len(names) + 1):
        for on in itertools.combinations(names, count):
            yield on, {net: ON[other] if net in on else 1 - ON[other] for net in names}


def overlaps(gates, drivers, stops, ports, rounds=None):
    """The first case of the other side that can turn each leg gate on, and the case count and
    the most rounds that a case took."""
    found, cases, most = {}, 0, 0
    for channel in ("p", "n"):
        own = gates[channel]

        # share one evaluation among gates whose cones read the same own-side gates
        groups = {}
        for gate in sorted(own):
            reached, nets = fan_in(gate, drivers, stops)
            inputs = frozenset(reached & own)
            groups.setdefault(inputs, ([], set()))
            groups[inputs][0].append(gate)
            groups[inputs][1].update(nets)

        for inputs, (tested, nets) in groups.items():
            parts = stages(nets, drivers)
            readers = {}
            for index, (_, devices) in enumerate(parts):
                for device in devices:
                    readers.setdefault(device.nets["g"], set()).add(index)
            limit = len(nets) + 1 if rounds is None else rounds
            fixed = {net: SUPPLIES.get(net, X) for net in ports}
            fixed.update({net: X for net in inputs})
            for on, other in side_cases(gates, channel):
                levels = dict(fixed, **other)
                levels.update({net: X for net in nets})
                most = max(most, settle(parts, readers, levels, limit))
                cases += 1
                for gate in tested:
                    if gate not in found and levels[gate] in (X, ON[channel]):
                        found[gate] = list(on)
    return found, cases, most


def check(path, cell=NAME, pad="PAD", rounds=None):
    """Missing opposite-side leg gates and overlaps of every leg gate, or SenseError if it
    cannot tell. rounds limits the evaluation of each case, by default to the nets it holds
    plus one."""
    try:
        subcircuits, global_nets = read_subcircuits(path)
        found, wiring = flatten(subcircuits, global_nets, cell, path)
    except NetlistError as error:
        raise SenseError(str(error)) from None
    ports = {port.lower() for port in subcircuits[cell.lower()].ports} | {"0"}
    pad = pad.lower()
    if pad not in ports:
        raise SenseError(f"{path}: {cell} has no port {pad.upper()}")
    for supply in SUPPLIES:
        if supply not in ports:
            raise SenseError(f"{path}: {cell} has no supply port {supply.upper()}")

    # Refuse resistors. flatten drops R lines, and the evaluation follows transistor channels
    # only. The schematic netlist of the driver has none.
    resistors = wiring["resistors"] + sum("r0" in device.rating.terminals for device in found)
    if resistors:
        raise SenseError(f"{path}: {resistors} resistors under {cell}, which the sense check "
                         f"does not evaluate")

    transistors = [device for device in found if device.rating.channel in ("n", "p")]
    gates = leg_gates([device for device in transistors if on_pad(device, pad)])
    for channel, kind in SIDES.items():
        if not gates[channel]:
            raise SenseError(f"{path}: no {kind} leg on {pad.upper()}")

    # legs are the end of every cone, so their channels are left out
    drivers = {}
    for device in transistors:
        if on_pad(device, pad):
            continue
        for terminal in ("d", "s"):
            drivers.setdefault(device.nets[terminal], []).append(device)
    stops = {"ports": ports, "legs": gates["n"] | gates["p"]}

    missing = {}
    for channel, other in (("p", "n"), ("n", "p")):
        for gate in sorted(gates[channel]):
            if gate in ports:
                raise SenseError(f"{path}: leg gate {gate} is a port of {cell}")
            absent = gates[other] - fan_in(gate, drivers, stops)[0]
            if absent:
                missing[gate] = sorted(absent)

    overlap, cases, most = overlaps(gates, drivers, stops, ports, rounds)
    return Coverage(gates, missing, overlap, cases, most)


def short(net):
    return net.split(".", 1)[-1]


def listing(nets):
    names = [short(net) for net in nets]
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="cocoa-drive sense",
        description="fail unless every leg gate waits for every leg gate of the other side")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default=NAME)
    args = parser.parse_args(argv)

    print(f"sense: reading {args.netlist}", flush=True)
    try:
        coverage = check(args.netlist, args.cell)
    except SenseError as error:
        print(f"sense: cannot check: {error}", file=sys.stderr)
        return 2

    gates = coverage.gates
    for gate, absent in sorted(coverage.missing.items()):
        print(f"sense: leg gate {short(gate)} does not read {', '.join(short(net) for net in absent)}")
    for gate, on in sorted(coverage.overlaps.items()):
        verb = "is" if len(on) == 1 else "are"
        print(f"sense: leg gate {short(gate)} can turn on while {listing(on)} {verb} on")

    total = len(gates["p"]) + len(gates["n"])
    counts = f"{total} leg gates ({len(gates['p'])} pull-up, {len(gates['n'])} pull-down)"
    faults = []
    if coverage.missing:
        faults.append(f"{len(coverage.missing)} miss a gate of the other side")
    if coverage.overlaps:
        faults.append(f"{len(coverage.overlaps)} can turn on while a gate of the other side is on")
    if faults:
        print(f"sense: FAIL, of the {counts}, {' and '.join(faults)}")
        return 1
    print(f"sense: pass, each of the {counts} reads every gate of the other side and stays off "
          f"while one of them is on ({coverage.cases} cases, at most {coverage.rounds} rounds)")
    return 0
