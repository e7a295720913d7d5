"""Nonoverlap sense coverage"""

import argparse
import sys
from collections import deque

from ...netlist import NetlistError, flatten, read_subcircuits
from .circuit import NAME


class SenseError(RuntimeError):
    pass


def on_pad(device, pad):
    return pad in (device.nets["d"], device.nets["s"])


def leg_gates(legs):
    """Gate nets of the legs, by channel type."""
    gates = {"n": set(), "p": set()}
    for device in legs:
        gates[device.rating.channel].add(device.nets["g"])
    return gates


def fan_in(start, drivers, stops):
    """Leg gate nets in the logic cone that drives start, stopping at ports and leg gates.

    A net's drivers are the transistors with a channel terminal on it. Their gate nets are the
    inputs of the stage, and their other channel terminal (a stack node) belongs to it.
    """
    reached, seen = set(), {start}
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
                    queue.append(candidate)
    return reached


def check(path, cell=NAME, pad="PAD"):
    """Missing opposite-side leg gates for every leg gate, or SenseError if it cannot tell."""
    try:
        subcircuits, global_nets = read_subcircuits(path)
        found, _ = flatten(subcircuits, global_nets, cell, path)
    except NetlistError as error:
        raise SenseError(str(error)) from None
    ports = {port.lower() for port in subcircuits[cell.lower()].ports}
    pad = pad.lower()
    if pad not in ports:
        raise SenseError(f"{path}: {cell} has no port {pad.upper()}")
    transistors = [device for device in found if device.rating.channel in ("n", "p")]
    gates = leg_gates([device for device in transistors if on_pad(device, pad)])
    for channel, kind in (("p", "pull-up"), ("n", "pull-down")):
        if not gates[channel]:
            raise SenseError(f"{path}: no {kind} leg on {pad.upper()}")

    # legs are the end of every cone, so their channels are left out
    drivers = {}
    for device in transistors:
        if on_pad(device, pad):
            continue
        for terminal in ("d", "s"):
            drivers.setdefault(device.nets[terminal], []).append(device)
    stops = {"ports": ports | {"0"}, "legs": gates["n"] | gates["p"]}

    missing = {}
    for channel, other in (("p", "n"), ("n", "p")):
        for gate in sorted(gates[channel]):
            if gate in ports:
                raise SenseError(f"{path}: leg gate {gate} is a port of {cell}")
            absent = gates[other] - fan_in(gate, drivers, stops)
            if absent:
                missing[gate] = sorted(absent)
    return gates, missing


def short(net):
    return net.split(".", 1)[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="cocoa-drive sense",
        description="fail unless every leg gate waits for every leg gate of the other side")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default=NAME)
    args = parser.parse_args(argv)

    print(f"sense: reading {args.netlist}", flush=True)
    try:
        gates, missing = check(args.netlist, args.cell)
    except SenseError as error:
        print(f"sense: cannot check: {error}", file=sys.stderr)
        return 2
    for gate, absent in sorted(missing.items()):
        print(f"sense: leg gate {short(gate)} does not read {', '.join(short(net) for net in absent)}")
    total = len(gates["p"]) + len(gates["n"])
    counts = f"{total} leg gates ({len(gates['p'])} pull-up, {len(gates['n'])} pull-down)"
    if missing:
        print(f"sense: FAIL, {len(missing)} of the {counts} miss a gate of the other side")
        return 1
    print(f"sense: pass, each of the {counts} reads every gate of the other side")
    return 0
