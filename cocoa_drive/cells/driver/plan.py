"""Driver floorplan"""

from dataclasses import dataclass, field

from ...circuit import is_leg
from ...layout import engine, tech
from ...layout import legs as leg_arrays
from ...layout.rows import LayoutError, nanometres
from . import currents
from .circuit import LOAD

# narrowest io strap that holds a via2 inside its edge inset
STRAP_INSET = 100
MIN_STRAP = tech.VIA2 + 2 * STRAP_INSET
STRAP_GAP = 300
LEGS_GAP = 1000
LEG_ROW_CHOICES = (2, 3, 4, 5, 6)


@dataclass
class DriverPlan(engine.Plan):
    """The driver's plan, with the gate head of each leg group, the count of leg rows, the
    geometry of each leg array ("up", "down"), the width of each io strap by net and the pad
    load in F that the leg metal carries."""
    leg_heads: list = field(default_factory=list)
    leg_rows: int = 0
    load: float = LOAD
    legs: dict = field(default_factory=dict)
    straps: dict = field(default_factory=dict)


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


def floorplan(cell, route=True, leg_rows=None):
    """Plan the driver: both leg arrays side by side at the bottom, the logic rows above them.

    Without a leg row count, the count that gives the least area is taken, among those whose
    rows hold the bars and strips that the leg currents need. The currents are those of the
    cell's own pad load, or of the default specification's for a cell that has none.
    """
    engine.check_cell(cell)
    load = getattr(cell, "load", LOAD)
    if leg_rows is None:
        trials, refused = [], []
        for count in LEG_ROW_CHOICES:
            try:
                trials.append(floorplan(cell, route=False, leg_rows=count))
            except leg_arrays.FitError as error:
                refused.append(f"{count} rows: {error}")
        if not trials:
            raise leg_arrays.FitError(f"cell {cell.name}: no count of leg rows fits, "
                                      + "; ".join(refused)
                                      + f", with the leg currents into {load * 1e12:g} pF")
        best = min(trials, key=lambda plan: (plan.area, plan.leg_rows))
        return floorplan(cell, route, best.leg_rows)
    pullups = [gate for gate in cell.gates if is_leg(gate, "pfet")]
    pulldowns = [gate for gate in cell.gates if is_leg(gate, "nfet")]
    logic = [gate for gate in cell.gates if not is_leg(gate)]
    if not pullups or not pulldowns:
        raise LayoutError(f"cell {cell.name} needs pull-up and pull-down legs")
    plan = DriverPlan(leg_rows=leg_rows, load=load)
    arrays = place_legs(plan, pullups, pulldowns, leg_rows)
    join_io_straps(plan, arrays, pullups[0].devices[0], pulldowns[0].devices[0])

    # fill the logic rows above the legs, between the supply straps at the cell's edges
    right_edge = arrays.source_strap_down[1]
    well_strap = (0, engine.SUPPLY_STRAP)
    ground_strap = (right_edge - engine.SUPPLY_STRAP, right_edge)
    trunks = arrays.trunks
    placed = engine.place_logic(plan, cell, logic, well_strap, ground_strap, trunks,
                                arrays.top + LEGS_GAP, below=arrays.gate_nets,
                                outside=arrays.gate_tracks, route=route)
    strap_to_rings(plan, placed.rows, arrays, well_strap, placed.ground_strap)
    return engine.close(plan, cell, placed, trunks)


def gate_nets(legs):
    """Gate nets of the legs, each once, in leg order."""
    nets = []
    for gate in legs:
        if gate.devices[0].gate not in nets:
            nets.append(gate.devices[0].gate)
    return nets


def leg_geometry(legs, rows, load=LOAD):
    """Device size, finger rows, widths and conductor widths of one leg array with the given
    count of rows, into a pad load in F."""
    device = legs[0].devices[0]
    for gate in legs:
        other = gate.devices[0]
        if (other.width, other.length, other.drain, other.source, other.body) != (
                device.width, device.length, device.drain, device.source, device.body):
            raise LayoutError(f"leg {gate.name} differs from leg {legs[0].name} in size or nets")
    width = nanometres(device.width, "leg width")
    length = nanometres(device.length, "leg length")
    split = leg_arrays.spread_rows(legs, rows)
    outer = tech.DIFF_TO_TAP + tech.TAP
    widest = max(tech.diffusion_width(length, sum(count for _, count in groups))
                 for groups in split)

    # size the bars and strips for the mean current of continuous toggling
    leg_load = currents.leg_load(legs, split, load=load)
    bar = max(leg_arrays.MIN_BAR, currents.bar_width(leg_load))
    bands = leg_arrays.via_bands(width, bar)
    strip = max(leg_arrays.MIN_STRIP, currents.strip_width(leg_load, width, bands))
    return {"legs": legs, "width": width, "length": length, "rows": split, "outer": outer,
            "diffusion": widest, "ring_width": widest + 2 * outer, "load": leg_load, "bar": bar,
            "strip": strip, "via_bands": bands}


def place_legs(plan, pullups, pulldowns, leg_rows):
    """Both leg arrays in their rings between the io straps, the pull-down one mirrored, with a
    metal4 trunk over the arrays for each leg gate net."""
    up = leg_geometry(pullups, leg_rows, plan.load)
    down = leg_geometry(pulldowns, leg_rows, plan.load)

    plan.legs = {"up": up, "down": down}

    # lay out straps and rings left to right, each strap sized for its side currents
    up_device, down_device = pullups[0].devices[0], pulldowns[0].devices[0]
    loads = {up_device.source: (up["load"],), up_device.drain: (up["load"], down["load"]),
             down_device.source: (down["load"],)}
    plan.straps = {net: max(MIN_STRAP, currents.strap_width(*load)) for net, load in loads.items()}
    source_strap_up = (0, plan.straps[up_device.source])
    ring_up_left = source_strap_up[1] + STRAP_GAP
    ring_up_right = ring_up_left + up["ring_width"]
    pad_strap = (ring_up_right + STRAP_GAP,
                 ring_up_right + STRAP_GAP + plan.straps[up_device.drain])
    ring_down_left = pad_strap[1] + STRAP_GAP
    ring_down_right = ring_down_left + down["ring_width"]
    source_strap_down = (ring_down_right + STRAP_GAP,
                         ring_down_right + STRAP_GAP + plan.straps[down_device.source])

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
                                      local, tech.WELL_ENCLOSURE, up["bar"], up["strip"])
    local = {net: origin_down - trunks[net] for net in gate_nets_down}
    array_down = leg_arrays.build_array("nfet", down["width"], down["length"], down["rows"],
                                        origin_down - source_strap_down[1],
                                        origin_down - pad_strap[0], local, tech.WELL_ENCLOSURE,
                                        down["bar"], down["strip"])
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
            shapes.append(tech.box("via2", strap[0] + STRAP_INSET, y0 + 45, strap[1] - STRAP_INSET,
                                   y1 - 45))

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
