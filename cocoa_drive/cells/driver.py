"""Driver cell"""

import math
from dataclasses import dataclass, field

from ..circuit import Cell, inverter, leg, nand, nor, shifter_core
from ..layout import engine, tech
from ..layout import legs as leg_arrays
from ..layout.rows import LayoutError, nanometres
from ..sizing import SizingError

NAME = "driver"

PORTS = ["DOUT", "OE", "MODE", "PCODE1", "PCODE0", "NCODE1", "NCODE0", "PAD",
         "VDD", "VSS", "VDDIO_Q", "VDDIO", "VSSIO"]

# leg order: base shared by both modes, base added in the 1.8 V mode, then the two code steps
LEG_ROLES = ["base", "base_1v8", "step1", "step1_1v8", "step2", "step2_1v8"]

SHIFTED = [("DOUT", "d_q"), ("OE", "oe_q"), ("MODE", "mode_q"),
           ("PCODE1", "pf_q"), ("PCODE0", "ps_q"), ("NCODE1", "nf_q"), ("NCODE0", "ns_q")]

# last predriver inverter against the leg gate it drives
FANOUT = 6.0


@dataclass
class DriverSizes:
    """Per-finger widths in um; leg widths are finger width times finger count."""
    leg_finger_n: float = 5.0
    leg_finger_p: float = 5.0
    legs_n: list = field(default_factory=lambda: [19, 20, 3, 3, 3, 3])
    legs_p: list = field(default_factory=lambda: [44, 86, 7, 13, 7, 13])
    logic_n: float = 2.0
    logic_p: float = 4.0
    shifter_n: float = 6.0
    shifter_p: float = 1.0
    shifter_lp: float = 0.5
    # keepers of each shifter core: the one on the output side is shorter, so it powers up low
    keeper_n: float = 0.42
    keeper_ln: float = 4.0
    keeper_ln_out: float = 1.0
    delay_length: float = 0.5
    # up and dn each drive the first gate of every predriver, through select_copies gates
    select_n: float = 1.0
    select_p: float = 6.0
    select_copies: int = 4
    # fingers of the DOUT output inverters; copies of each sense gate and fingers of each
    # inverter after the sensing
    dout_fingers: int = 2
    sense_strength: int = 2
    delay_stages: int = 0
    # predriver stage fingers per leg: (first inverter, last inverter), 5 um fingers
    stage_finger: float = 5.0
    pre_p: list = field(default_factory=lambda: [(1, 4), (1, 8), (1, 1), (1, 1), (1, 1), (1, 1)])
    pre_n: list = field(default_factory=lambda: [(1, 2), (1, 2), (1, 1), (1, 1), (1, 1), (1, 1)])


Sizes = DriverSizes


# circuit

def leg_enables(side):
    code_fast, code_slow = ("pf_q", "ps_q") if side == "p" else ("nf_q", "ns_q")
    return {
        "base": "oe_q", "base_1v8": "en_bx",
        "step1": f"en_{side}1c", "step1_1v8": f"en_{side}1x",
        "step2": f"en_{side}2c", "step2_1v8": f"en_{side}2x",
    }, code_slow, code_fast


def delay_chain(add, name, start, end, stages, sizes):
    """Inverters in series from start to end; returns the last net, start for no stages."""
    previous = start
    for stage in range(stages):
        net = end if stage == stages - 1 else f"{name}{stage}"
        add(inverter(f"{name}{stage}", previous, net, "VDDIO_Q", "VSS", "VDDIO_Q",
                     sizes.logic_n, sizes.logic_p, length=sizes.delay_length,
                     n_fingers=sizes.sense_strength, p_fingers=sizes.sense_strength,
                     group="nonoverlap"))
        previous = net
    return previous


def repeat(add, count, make, name, *args, **kwargs):
    """count copies of one gate in parallel, named name0, name1 and so on."""
    for copy in range(count):
        add(make(f"{name}{copy}", *args, **kwargs))


def build(sizes=None, name=NAME):
    sizes = sizes or DriverSizes()
    io_supply, ground = "VDDIO_Q", "VSS"
    cell = Cell(name, list(PORTS))
    add = cell.gates.append
    logic = dict(supply=io_supply, ground=ground, well=io_supply, wn=sizes.logic_n,
                 wp=sizes.logic_p)

    # level shifters from the VDD domain
    for pin, net in SHIFTED:
        base = f"ls_{net[:-2]}"
        add(inverter(f"{base}_in", pin, f"{base}_ab", "VDD", ground, "VDD",
                     sizes.logic_n, sizes.logic_p, group="shift"))
        add(shifter_core(f"{base}_core", pin, f"{base}_ab", f"{base}_y", f"{base}_yb",
                         io_supply, ground, io_supply, sizes.shifter_n, sizes.shifter_p,
                         sizes.shifter_lp, sizes.keeper_n, sizes.keeper_ln, sizes.keeper_ln_out,
                         group="shift"))
        fingers = sizes.dout_fingers if pin == "DOUT" else 1
        add(inverter(f"{base}_out", f"{base}_yb", net, n_fingers=fingers, p_fingers=fingers,
                     group="shift", **logic))

    # DOUT also leaves from the other core node, so each DOUT edge starts on a falling node
    dout = dict(logic, n_fingers=sizes.dout_fingers, p_fingers=sizes.dout_fingers)
    add(inverter("ls_d_outb", "ls_d_y", "d_b", group="shift", **dout))

    # copies of the other polarity, so that up and dn each read both core nodes
    add(inverter("d_q_inv", "d_q", "d_qb", group="shift", **dout))
    add(inverter("d_b_inv", "d_b", "d_bb", group="shift", **dout))

    # leg enables
    add(inverter("oe_inv", "oe_q", "oe_b", group="enable", **logic))
    add(nor("en_bx", ["oe_b", "mode_q"], "en_bx", group="enable", **logic))
    for side in "pn":
        enables, slow, fast = leg_enables(side)
        add(nor(enables["step1"], ["oe_b", slow], enables["step1"], group="enable", **logic))
        add(nor(enables["step1_1v8"], ["oe_b", "mode_q", slow], enables["step1_1v8"],
                group="enable", **logic))
        add(nor(enables["step2"], ["oe_b", fast], enables["step2"], group="enable", **logic))
        add(nor(enables["step2_1v8"], ["oe_b", "mode_q", fast], enables["step2_1v8"],
                group="enable", **logic))

    # nonoverlap: each side waits for every gate of the other side, then for delay_stages
    # pairs of inverters; the pull-up side has one inverter more for its polarity
    gn = [f"gn{index}" for index in range(len(LEG_ROLES))]
    gp = [f"gp{index}" for index in range(len(LEG_ROLES))]
    sense = sizes.sense_strength
    repeat(add, sense, nor, "pd_sense0_", gn[:3], "pd_off0", group="nonoverlap", **logic)
    repeat(add, sense, nor, "pd_sense1_", gn[3:], "pd_off1", group="nonoverlap", **logic)
    repeat(add, sense, nand, "pd_all", ["pd_off0", "pd_off1"], "pd_on", group="nonoverlap", **logic)
    pd_on_d = delay_chain(add, "pd_dly", "pd_on", "pd_on_d", 2 * sizes.delay_stages, sizes)
    # A core with both nodes at one level (VDD absent) selects neither side.
    select = dict(logic, wn=sizes.select_n, wp=sizes.select_p)
    repeat(add, sizes.select_copies, nor, "up_gate", ["d_b", "d_qb", pd_on_d], "up",
           group="nonoverlap", **select)

    repeat(add, sense, nand, "pu_sense0_", gp[:3], "pu_on0", group="nonoverlap", **logic)
    repeat(add, sense, nand, "pu_sense1_", gp[3:], "pu_on1", group="nonoverlap", **logic)
    repeat(add, sense, nor, "pu_all", ["pu_on0", "pu_on1"], "pu_off", group="nonoverlap", **logic)
    pu_on_d = delay_chain(add, "pu_dly", "pu_off", "pu_on_d", 2 * sizes.delay_stages + 1, sizes)
    repeat(add, sizes.select_copies, nor, "dn_gate", ["d_q", "d_bb", pu_on_d], "dn",
           group="nonoverlap", **select)

    # predrivers: pull-up gate = NAND(up, en), pull-down gate = AND(dn, en)
    up_enables = leg_enables("p")[0]
    dn_enables = leg_enables("n")[0]
    finger = sizes.stage_finger
    stage = dict(supply=io_supply, ground=ground, well=io_supply, wn=finger / 2, wp=finger)
    for index, role in enumerate(LEG_ROLES):
        first, last = sizes.pre_p[index]
        add(nand(f"pu{index}_nand", ["up", up_enables[role]], f"pu{index}_a",
                 group="predrive", **logic))
        add(inverter(f"pu{index}_buf", f"pu{index}_a", f"pu{index}_b", n_fingers=first,
                     p_fingers=first, group="predrive", **stage))
        add(inverter(f"pu{index}_drv", f"pu{index}_b", gp[index], n_fingers=last,
                     p_fingers=last, group="predrive", **stage))

        first, last = sizes.pre_n[index]
        add(nand(f"pd{index}_nand", ["dn", dn_enables[role]], f"pd{index}_a",
                 group="predrive", **logic))
        add(inverter(f"pd{index}_inv", f"pd{index}_a", f"pd{index}_b", **logic, group="predrive"))
        add(inverter(f"pd{index}_buf", f"pd{index}_b", f"pd{index}_c", n_fingers=first,
                     p_fingers=first, group="predrive", **stage))
        add(inverter(f"pd{index}_drv", f"pd{index}_c", gn[index], n_fingers=last,
                     p_fingers=last, group="predrive", **stage))

    # output legs
    for index, fingers in enumerate(sizes.legs_p):
        add(leg(f"pu_leg{index}", "pfet", "PAD", gp[index], "VDDIO", "VDDIO_Q",
                sizes.leg_finger_p, fingers, group="pullup"))
    for index, fingers in enumerate(sizes.legs_n):
        add(leg(f"pd_leg{index}", "nfet", "PAD", gn[index], "VSSIO", "VSS",
                sizes.leg_finger_n, fingers, group="pulldown"))

    cell.probes = gp + gn
    return cell


# sizing step

def split_legs(model, added_mode, shared_mode, finger):
    """Physical legs: the width of the mode with MODE high, plus what the other mode adds."""
    legs = {}
    for device in "np":
        common = model.width0[(shared_mode, device)]
        extra = model.width0[(added_mode, device)] - common
        if extra <= 0:
            raise SizingError(f"mode {added_mode} needs less {device}-leg width than mode {shared_mode}")
        widths = [common, extra, model.a * common, model.a * extra, model.a * common, model.a * extra]
        legs[device] = [max(1, round(width / finger[device])) for width in widths]
    return legs


def predriver(leg_width, stage_finger):
    """Final inverter at a fanout of about six on the leg gate, and one stage before it."""
    per_finger = stage_finger * 1.5
    last = max(1, round(leg_width / (FANOUT * per_finger)))
    first = max(1, round(last / FANOUT))
    return first, last


def size(model, mode_pins, base=None):
    """Leg fingers and predriver stages from the hand model of the sizing loop."""
    sizes = base or DriverSizes()
    added_mode = next(mode for mode, pin in mode_pins.items() if pin == 0)
    shared_mode = next(mode for mode, pin in mode_pins.items() if pin == 1)
    finger = {"n": sizes.leg_finger_n, "p": sizes.leg_finger_p}
    legs = split_legs(model, added_mode, shared_mode, finger)
    sizes.legs_n, sizes.legs_p = legs["n"], legs["p"]
    sizes.pre_n = [predriver(count * finger["n"], sizes.stage_finger) for count in legs["n"]]
    sizes.pre_p = [predriver(count * finger["p"], sizes.stage_finger) for count in legs["p"]]
    return sizes


def enabled_width(sizes, device, mode_pin, code):
    """Width switched on for a MODE level and a code, from the physical legs."""
    counts = sizes.legs_n if device == "n" else sizes.legs_p
    finger = sizes.leg_finger_n if device == "n" else sizes.leg_finger_p
    added = mode_pin == 0
    on = {"base": True, "base_1v8": added,
          "step1": code <= 1, "step1_1v8": added and code <= 1,
          "step2": code == 0, "step2_1v8": added and code == 0}
    return finger * sum(count for role, count in zip(LEG_ROLES, counts) if on[role])


# floorplan

IO_STRAP = 4000
STRAP_GAP = 300
LEGS_GAP = 1000
LEG_ROW_CHOICES = (2, 3, 4, 5, 6)


@dataclass
class DriverPlan(engine.Plan):
    """The driver's plan, with the gate head of each leg group and the count of leg rows."""
    leg_heads: list = field(default_factory=list)
    leg_rows: int = 0


@dataclass
class LegArrays:
    """Both leg arrays between their io straps, left to right: pull-up source strap, pull-up
    ring, PAD strap, pull-down ring, pull-down source strap."""
    up: leg_arrays.LegArray
    down: leg_arrays.LegArray
    source_strap_up: tuple
    pad_strap: tuple
    source_strap_down: tuple
    trunks: dict
    gate_nets: list
    gate_tracks: list

    @property
    def top(self):
        return max(self.up.ring[3], self.down.ring[3])


def floorplan(cell, leg_rows=None, route=True):
    """Plan the driver: both leg arrays side by side at the bottom, the logic rows above them.

    Without a leg row count, the count that gives the least area is taken.
    """
    engine.check_cell(cell)
    if leg_rows is None:
        trials = [floorplan(cell, count, route=False) for count in LEG_ROW_CHOICES]
        best = min(trials, key=lambda plan: (plan.area, plan.leg_rows))
        return floorplan(cell, best.leg_rows, route)
    pullups = [gate for gate in cell.gates if gate.kind == "pleg"]
    pulldowns = [gate for gate in cell.gates if gate.kind == "nleg"]
    logic = [gate for gate in cell.gates if gate.kind not in engine.LEG_KINDS]
    if not pullups or not pulldowns:
        raise LayoutError(f"cell {cell.name} needs pull-up and pull-down legs")
    plan = DriverPlan(leg_rows=leg_rows)
    arrays = place_legs(plan, pullups, pulldowns, leg_rows)
    join_io_straps(plan, arrays, pullups[0].devices[0], pulldowns[0].devices[0])

    # fill the logic rows above the legs, between the supply straps at the cell's edges
    right_edge = arrays.source_strap_down[1]
    well_strap = (0, engine.SUPPLY_STRAP)
    ground_strap = (right_edge - engine.SUPPLY_STRAP, right_edge)
    rows, left, right = engine.fill_logic(logic, well_strap, ground_strap)
    trunks = arrays.trunks
    ports = set(cell.ports)
    engine.give_trunks(rows, trunks, left, right, ports, below=arrays.gate_nets)
    ground_strap = engine.clear_strap(ground_strap, right, trunks)
    engine.stack_rows(rows, trunks, arrays.top + LEGS_GAP)
    engine.draw_rows(plan, rows, well_strap, ground_strap)
    trunk_ys = engine.route_rows(plan, rows, trunks, ports, arrays.gate_tracks, route)
    strap_to_rings(plan, rows, arrays, well_strap, ground_strap)
    engine.label_nets(plan, cell, rows, trunks, trunk_ys)
    return engine.finish(plan, rows, trunks)


def gate_nets(legs):
    """Gate nets of the legs, each once, in leg order."""
    nets = []
    for gate in legs:
        if gate.devices[0].gate not in nets:
            nets.append(gate.devices[0].gate)
    return nets


def leg_geometry(legs, rows):
    """Device size, finger rows and widths of one leg array with the given count of rows."""
    device = legs[0].devices[0]
    for gate in legs:
        other = gate.devices[0]
        if (other.width, other.length, other.drain, other.source, other.body) != (
                device.width, device.length, device.drain, device.source, device.body):
            raise LayoutError(f"leg {gate.name} differs from leg {legs[0].name} in size or nets")
    width = nanometres(device.width, "leg width")
    length = nanometres(device.length, "leg length")
    total = sum(leg_arrays.leg_fingers(gate) for gate in legs)
    per_row = max(1, math.ceil(total / rows))
    split = leg_arrays.split_rows(legs, per_row)
    outer = tech.DIFF_TO_TAP + tech.TAP
    widest = max(tech.diffusion_width(length, sum(count for _, count in groups))
                 for groups in split)
    return {"width": width, "length": length, "rows": split, "outer": outer, "diffusion": widest,
            "ring_width": widest + 2 * outer}


def place_legs(plan, pullups, pulldowns, leg_rows):
    """Both leg arrays in their rings between the io straps, the pull-down one mirrored, with a
    metal4 trunk over the arrays for each leg gate net."""
    up = leg_geometry(pullups, leg_rows)
    down = leg_geometry(pulldowns, leg_rows)

    # lay out straps and rings left to right
    source_strap_up = (0, IO_STRAP)
    ring_up_left = source_strap_up[1] + STRAP_GAP
    ring_up_right = ring_up_left + up["ring_width"]
    pad_strap = (ring_up_right + STRAP_GAP, ring_up_right + STRAP_GAP + IO_STRAP)
    ring_down_left = pad_strap[1] + STRAP_GAP
    ring_down_right = ring_down_left + down["ring_width"]
    source_strap_down = (ring_down_right + STRAP_GAP, ring_down_right + STRAP_GAP + IO_STRAP)

    # spread gate trunks over the arrays
    origin_up = ring_up_left + up["outer"]
    origin_down = ring_down_right - down["outer"]
    gate_nets_up = gate_nets(pullups)
    gate_nets_down = gate_nets(pulldowns)
    trunks = engine.spread_trunks(gate_nets_up, origin_up, origin_up + up["diffusion"])
    trunks.update(engine.spread_trunks(gate_nets_down, origin_down - down["diffusion"],
                                       origin_down))

    # draw both leg arrays, the pull-down one mirrored
    local = {net: trunks[net] - origin_up for net in gate_nets_up}
    array_up = leg_arrays.build_array("pfet", up["width"], up["length"], up["rows"],
                                      source_strap_up[0] - origin_up, pad_strap[1] - origin_up,
                                      local, tech.WELL_ENCLOSURE)
    local = {net: origin_down - trunks[net] for net in gate_nets_down}
    array_down = leg_arrays.build_array("nfet", down["width"], down["length"], down["rows"],
                                        origin_down - source_strap_down[1],
                                        origin_down - pad_strap[0], local, tech.WELL_ENCLOSURE)
    for array, origin, sign in ((array_up, origin_up, 1), (array_down, origin_down, -1)):
        shapes = array.shapes if sign > 0 else tech.mirror_x(array.shapes)
        plan.place("shapes", (origin, 0), shapes=shapes)
        ring_left, ring_bottom, ring_right, ring_top = array.ring
        ring_x = origin + min(sign * ring_left, sign * ring_right)
        plan.place("ring", (ring_x, ring_bottom), kind=array.kind, x0=0, y0=0,
                   x1=ring_right - ring_left, y1=ring_top - ring_bottom,
                   rungs=tuple(rung - ring_bottom for rung in array.rungs))
        for x, y in array.stacks:
            plan.place("via", (origin + sign * x, y), bottom="metal2", top="metal4", x=0, y=0)
        for net, (left, bottom, right, top) in array.heads:
            plan.leg_heads.append((net, (origin + min(sign * left, sign * right), bottom,
                                         origin + max(sign * left, sign * right), top)))
    return LegArrays(array_up, array_down, source_strap_up, pad_strap, source_strap_down, trunks,
                     gate_nets_up + gate_nets_down,
                     array_up.gate_tracks + array_down.gate_tracks)


def join_io_straps(plan, arrays, up_device, down_device):
    """Metal3 io straps joined to the source and drain bars, labelled over the top rung."""
    shapes = plan.shapes
    source_up, pad, source_down = arrays.source_strap_up, arrays.pad_strap, arrays.source_strap_down
    top_up, top_down = arrays.up.ring[3], arrays.down.ring[3]
    shapes.append(tech.box("metal3", source_up[0], 0, source_up[1], top_up))
    shapes.append(tech.box("metal3", pad[0], 0, pad[1], arrays.top))
    shapes.append(tech.box("metal3", source_down[0], 0, source_down[1], top_down))
    for strap, bars in ((source_up, arrays.up.source_bars), (pad, arrays.up.drain_bars),
                        (pad, arrays.down.drain_bars), (source_down, arrays.down.source_bars)):
        for y0, y1 in bars:
            shapes.append(tech.box("via2", strap[0] + 100, y0 + 45, strap[1] - 100, y1 - 45))

    # label the straps over the top rung, clear of vias
    plan.ports.append((up_device.source, "metal3",
                       (source_up[0], top_up - tech.TAP, source_up[1], top_up)))
    plan.ports.append((up_device.drain, "metal3",
                       (pad[0], arrays.top - tech.TAP, pad[1], arrays.top)))
    plan.ports.append((down_device.source, "metal3",
                       (source_down[0], top_down - tech.TAP, source_down[1], top_down)))


def strap_to_rings(plan, rows, arrays, well_strap, ground_strap):
    """Supply straps from the top row down to the rings, each joined to the top of its ring."""
    top_up, top_down = arrays.up.ring[3], arrays.down.ring[3]
    ring_up_left = arrays.source_strap_up[1] + STRAP_GAP
    ring_down_right = arrays.source_strap_down[0] - STRAP_GAP
    well_joint = [
        tech.box("metal2", well_strap[0], top_up - tech.TAP, ring_up_left + 2300, top_up),
        tech.box("via1", ring_up_left + 100, top_up - tech.TAP + 15, ring_up_left + 2200,
                 top_up - 15),
    ]
    ground_joint = [
        tech.box("metal2", ring_down_right - 2300, top_down - tech.TAP, ground_strap[1], top_down),
        tech.box("via1", ring_down_right - 2200, top_down - tech.TAP + 15, ring_down_right - 100,
                 top_down - 15),
    ]
    engine.strap_rails(plan, rows, (well_strap, top_up - tech.TAP, well_joint),
                       (ground_strap, top_down - tech.TAP, ground_joint))
