"""Circuit description and SPICE writer"""

from dataclasses import dataclass, field

from .kit import DEVICES, MIN_LENGTH_UM, PASSIVES

# gate kinds that layout can place
INVERTER = "inv"
SHIFTER = "shifter"
# a group of transistors wired as the circuit needs (comparator, switch, charging device)
GROUP = "group"
MAX_INPUTS = 3
LOGIC_KINDS = ({INVERTER, SHIFTER, GROUP} | {f"nand{count}" for count in range(2, MAX_INPUTS + 1)}
               | {f"nor{count}" for count in range(2, MAX_INPUTS + 1)})
# a leg is one output transistor with its own gate, kind by device
PULL_UP, PULL_DOWN = "pleg", "nleg"
LEG_KINDS = {PULL_UP: "pfet", PULL_DOWN: "nfet"}
GATE_KINDS = LOGIC_KINDS | set(LEG_KINDS)


class CircuitError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float = MIN_LENGTH_UM
    fingers: int = 1

    @property
    def total_width(self):
        return self.width * self.fingers

    def spice(self):
        line = (f"XM{self.name} {self.drain} {self.gate} {self.source} {self.body} "
                f"{DEVICES[self.kind]} W={self.width:g} L={self.length:g}")
        if self.fingers > 1:
            line += f" m={self.fingers}"
        return line


@dataclass
class Passive:
    """A MIM capacitor or a poly resistor between nets a and b, sizes in um.

    A capacitor's a is its metal3 plate and b its metal4 plate. A resistor's body sits on the
    substrate, VSS. The netlist names a capacitor's metal4 plate first, as Magic extracts it,
    because LVS holds the plates in order.
    """
    name: str
    kind: str
    a: str
    b: str
    width: float
    length: float

    def spice(self):
        model = PASSIVES[self.kind]
        if self.kind == "mim":
            return f"XC{self.name} {self.b} {self.a} {model} W={self.width:g} L={self.length:g}"
        return f"XR{self.name} {self.a} {self.b} VSS {model} W={self.width:g} L={self.length:g}"


@dataclass
class Gate:
    """A logic gate, shifter core or leg: the unit that layout places."""
    name: str
    kind: str
    pins: dict
    supply: str
    ground: str
    well: str
    devices: list = field(default_factory=list)
    group: str = ""


@dataclass
class Cell:
    name: str
    ports: list
    gates: list = field(default_factory=list)
    probes: list = field(default_factory=list)
    passives: list = field(default_factory=list)

    @property
    def devices(self):
        return [device for gate in self.gates for device in gate.devices]

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source, device.body))
        for passive in self.passives:
            found.update((passive.a, passive.b))
        return sorted(found)

    def spice(self, title=None):
        lines = [f"* {title or self.name}", f".subckt {self.name} {' '.join(self.ports)}"]
        for gate in self.gates:
            lines.append(f"* {gate.kind} {gate.name}")
            lines.extend(device.spice() for device in gate.devices)
        for passive in self.passives:
            lines.append(f"* {passive.kind} {passive.name}")
            lines.append(passive.spice())
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


# gate builders

def _mos(kind, name, drain, gate, source, body, width, length, fingers):
    return Device(name, kind, drain, gate, source, body, width, length, fingers)


def inverter(name, a, y, supply, ground, well, wn, wp, length=MIN_LENGTH_UM, n_fingers=1,
             p_fingers=1, group=""):
    devices = [
        _mos("nfet", f"{name}_n", y, a, ground, "VSS", wn, length, n_fingers),
        _mos("pfet", f"{name}_p", y, a, supply, well, wp, length, p_fingers),
    ]
    return Gate(name, INVERTER, {"A": a, "Y": y}, supply, ground, well, devices, group)


def input_count(name, inputs):
    if not 2 <= len(inputs) <= MAX_INPUTS:
        raise CircuitError(f"gate {name}: {len(inputs)} inputs, layout places 2 to {MAX_INPUTS}")
    return len(inputs)


def nand(name, inputs, y, supply, ground, well, wn, wp, group=""):
    count = input_count(name, inputs)
    devices = []
    node = ground
    for index, a in enumerate(reversed(inputs)):
        top = y if index == len(inputs) - 1 else f"{name}_s{index}"
        devices.append(_mos("nfet", f"{name}_n{index}", top, a, node, "VSS", wn, MIN_LENGTH_UM, 1))
        node = top
    for index, a in enumerate(inputs):
        devices.append(_mos("pfet", f"{name}_p{index}", y, a, supply, well, wp, MIN_LENGTH_UM, 1))
    pins = {f"A{index}": a for index, a in enumerate(inputs)}
    pins["Y"] = y
    return Gate(name, f"nand{count}", pins, supply, ground, well, devices, group)


def nor(name, inputs, y, supply, ground, well, wn, wp, group=""):
    count = input_count(name, inputs)
    devices = []
    node = supply
    for index, a in enumerate(inputs):
        bottom = y if index == len(inputs) - 1 else f"{name}_s{index}"
        devices.append(_mos("pfet", f"{name}_p{index}", bottom, a, node, well, wp, MIN_LENGTH_UM, 1))
        node = bottom
    for index, a in enumerate(inputs):
        devices.append(_mos("nfet", f"{name}_n{index}", y, a, ground, "VSS", wn, MIN_LENGTH_UM, 1))
    pins = {f"A{index}": a for index, a in enumerate(inputs)}
    pins["Y"] = y
    return Gate(name, f"nor{count}", pins, supply, ground, well, devices, group)


def shifter_core(name, a, abar, out, outbar, supply, ground, well, wn, wp, lp, wk, lk, lk_out,
                 group=""):
    """Cross-coupled pair: A high pulls OUTB low and lets OUT rise to the supply.

    Two weak NMOS keepers make the pair a latch, so that a node is never left floating
    between the rails while both inputs are low (VDD absent). The keeper on OUT is the
    stronger one, so that the pair powers up with OUT low, as if A were low.
    """
    devices = [
        _mos("nfet", f"{name}_n0", outbar, a, ground, "VSS", wn, MIN_LENGTH_UM, 1),
        _mos("nfet", f"{name}_n1", out, abar, ground, "VSS", wn, MIN_LENGTH_UM, 1),
        _mos("pfet", f"{name}_p0", outbar, out, supply, well, wp, lp, 1),
        _mos("pfet", f"{name}_p1", out, outbar, supply, well, wp, lp, 1),
        _mos("nfet", f"{name}_k0", outbar, out, ground, "VSS", wk, lk, 1),
        _mos("nfet", f"{name}_k1", out, outbar, ground, "VSS", wk, lk_out, 1),
    ]
    pins = {"A": a, "AB": abar, "Y": out, "YB": outbar}
    return Gate(name, SHIFTER, pins, supply, ground, well, devices, group)


def group(name, devices, supply, ground, well, group=""):
    """Transistors wired freely, each given as (kind, name, drain, gate, source, width, length)
    with an optional finger count after the length.

    NMOS bodies go to VSS and PMOS bodies to the well.
    """
    made = []
    for kind, device, drain, gate, source, width, length, *fingers in devices:
        body = "VSS" if kind == "nfet" else well
        made.append(_mos(kind, f"{name}_{device}", drain, gate, source, body, width, length,
                         *(fingers or [1])))
    pins = {}
    for device in made:
        for terminal in (device.drain, device.gate, device.source):
            if terminal not in (supply, ground) and terminal not in pins.values():
                pins[f"N{len(pins)}"] = terminal
    return Gate(name, GROUP, pins, supply, ground, well, made, group)


def capacitor(name, a, b, width, length):
    return Passive(name, "mim", a, b, width, length)


def resistor(name, a, b, length, width=0.35, kind="xres"):
    return Passive(name, kind, a, b, width, length)


def leg_kind(device_kind):
    """Gate kind of a leg of pfet or nfet devices."""
    for kind, device in LEG_KINDS.items():
        if device == device_kind:
            return kind
    raise CircuitError(f"no leg of device kind {device_kind!r}")


def is_leg(gate, device_kind=None):
    if gate.kind not in LEG_KINDS:
        return False
    return device_kind is None or LEG_KINDS[gate.kind] == device_kind


def leg(name, kind, pad, gate, source, body, width, fingers, group=""):
    device = _mos(kind, name, pad, gate, source, body, width, MIN_LENGTH_UM, fingers)
    return Gate(name, leg_kind(kind), {"D": pad, "G": gate, "S": source, "B": body},
                source, source, body, [device], group)
