"""Placement and routing of the driver cell"""

import math
from dataclasses import dataclass, field

from . import legs as leg_arrays
from . import tech
from .tech import COLUMN_PITCH, TRACK_PITCH, TRUNK_PITCH, box

GATE_KINDS = {"inv", "nand2", "nand3", "nor2", "nor3", "shifter", "pleg", "nleg"}
LEG_KINDS = {"pleg": "pfet", "nleg": "nfet"}
TERMINALS = {"G": "gate", "D": "drain", "S": "source"}

RAIL = 480
DIFF_FROM_BASE = 1020
ROW_GAP = 660
SUPPLY_STRAP = 2000
IO_STRAP = 4000
STRAP_GAP = 300
# The gap between wells on different supplies holds two tap ends, two well enclosures and the
# 2 um well spacing.
WELL_BREAK = 2 * (400 + 330) + 2100
LEGS_GAP = 1000
LEG_ROW_CHOICES = (2, 3, 4, 5, 6)


class LayoutError(ValueError):
    pass


def nanometres(value, what):
    scaled = round(value * 1000)
    if abs(scaled - value * 1000) > 1e-6 or scaled % tech.RESOLUTION:
        raise LayoutError(f"{what} of {value} um is off the {tech.RESOLUTION} nm grid")
    return scaled


@dataclass
class Placed:
    """One logic transistor, placed in a row."""
    device: object
    kind: str
    width: int
    length: int
    pad: int
    source: str
    bar: tuple = (0, 0)
    slots: dict = field(default_factory=dict)

    @property
    def x0(self):
        return self.pad * COLUMN_PITCH - (tech.PAD_OFFSET + tech.PAD_WIDTH // 2)

    @property
    def footprint(self):
        return (self.x0 + tech.FOOT_LEFT,
                self.x0 + tech.diffusion_width(self.length, self.device.fingers) + tech.FOOT_RIGHT)


@dataclass
class Row:
    supply: str
    ground: str
    well: str
    gates: list
    devices: list = field(default_factory=list)
    left: int = 0
    right: int = 0
    base: int = 0
    height: int = 0
    nmos_bottom: int = DIFF_FROM_BASE
    pmos_top: int = 0
    well_bottom: int = 0
    tracks: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)
    track_count: int = 0
    segments: list = field(default_factory=list)

    def track_y(self, index):
        return self.base + index * TRACK_PITCH

    def pin_y(self, placed, terminal):
        offset = tech.mos_pins(placed.kind, placed.width)[terminal]
        edge = self.nmos_bottom if placed.kind == "nfet" else self.pmos_top
        return self.base + edge + offset


@dataclass
class Plan:
    """Everything the layout draws, before export."""
    instances: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    leg_heads: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    trunks: dict = field(default_factory=dict)
    bbox: tuple = (0, 0, 0, 0)
    leg_rows: int = 0

    @property
    def area(self):
        x0, y0, x1, y1 = self.bbox
        return (x1 - x0) * (y1 - y0)

    def place(self, template, origin, **params):
        self.instances.append((template, params, origin))

    def flat_shapes(self):
        """Every box the layout paints, with the instances expanded."""
        shapes = []
        for template, params, (x, y) in self.instances:
            shapes += tech.shift(tech.TEMPLATES[template].draw(**params), x, y)
        return shapes + self.shapes


# input checks

def check_cell(cell):
    if not cell.gates:
        raise LayoutError(f"cell {cell.name} has no gates")
    for gate in cell.gates:
        if gate.kind not in GATE_KINDS:
            raise LayoutError(f"gate {gate.name}: unknown gate kind {gate.kind!r}")
        if not gate.devices:
            raise LayoutError(f"gate {gate.name} has no devices")
        for device in gate.devices:
            if device.kind not in tech.LAYERS:
                raise LayoutError(f"device {device.name}: unknown kind {device.kind!r}")
            if not device.width or device.width <= 0:
                raise LayoutError(f"device {device.name}: width {device.width} um is not positive")
            if not device.length or device.length <= 0:
                raise LayoutError(f"device {device.name}: length {device.length} um is not positive")
            width = nanometres(device.width, f"device {device.name} width")
            length = nanometres(device.length, f"device {device.name} length")
            try:
                tech.check_device(device.kind, width, length, device.fingers)
            except ValueError as error:
                raise LayoutError(f"device {device.name}: {error}") from None
        if gate.kind in LEG_KINDS:
            if len(gate.devices) != 1 or gate.devices[0].kind != LEG_KINDS[gate.kind]:
                raise LayoutError(f"leg {gate.name} must hold exactly one {LEG_KINDS[gate.kind]}")


# logic rows

def pair_devices(gate):
    """Pair each NMOS with a PMOS on the same gate net, so that both pads share a column."""
    nmos = [device for device in gate.devices if device.kind == "nfet"]
    free = [device for device in gate.devices if device.kind == "pfet"]
    pairs = []
    for device in nmos:
        match = next((other for other in free if other.gate == device.gate), None)
        if match is not None:
            free.remove(match)
        pairs.append([device, match])
    for pair in pairs:
        if pair[1] is None and free:
            pair[1] = free.pop(0)
    return pairs + [[None, device] for device in free]


def source_mode(device, gate):
    rail = gate.ground if device.kind == "nfet" else gate.supply
    body = "VSS" if device.kind == "nfet" else gate.well
    if device.body != body:
        raise LayoutError(f"device {device.name}: body {device.body} where its gate needs {body}")
    if device.drain in (gate.ground, gate.supply):
        raise LayoutError(f"device {device.name}: drain on the rail {device.drain}")
    return "rail" if device.source == rail else "bar"


def place_column(row, gate, pair, slot):
    """Place one NMOS/PMOS pair with its pads from the given slot and give every pin a slot."""
    nmos, pmos = pair
    placed = []
    if nmos is not None:
        placed.append(Placed(nmos, "nfet", nanometres(nmos.width, "width"),
                             nanometres(nmos.length, "length"), slot, source_mode(nmos, gate)))
    if pmos is not None:
        shifted = nmos is not None and nmos.gate != pmos.gate
        placed.append(Placed(pmos, "pfet", nanometres(pmos.width, "width"),
                             nanometres(pmos.length, "length"), slot + shifted,
                             source_mode(pmos, gate)))
    left = min(item.footprint[0] for item in placed)
    right = max(item.footprint[1] for item in placed)

    # widen until every bar net has a slot
    while True:
        owner = {item.pad: item.device.gate for item in placed}
        low = math.ceil((left + 230) / COLUMN_PITCH)
        high = math.floor((right - 230) / COLUMN_PITCH)
        assigned = {}
        for index, item in enumerate(placed):
            for terminal in ("D", "S"):
                if terminal == "S" and item.source == "rail":
                    continue
                net = getattr(item.device, TERMINALS[terminal])
                choice = next((s for s in range(low, high + 1) if owner.get(s) == net), None)
                if choice is None:
                    choice = next((s for s in range(low, high + 1) if s not in owner), None)
                if choice is None:
                    break
                owner[choice] = net
                assigned[(index, terminal)] = choice
            else:
                continue
            break
        else:
            break
        right += COLUMN_PITCH

    for index, item in enumerate(placed):
        item.bar = (left + tech.METAL_MARGIN, right - tech.METAL_MARGIN)
        item.slots = {"G": item.pad}
        for terminal in ("D", "S"):
            if (index, terminal) in assigned:
                item.slots[terminal] = assigned[(index, terminal)]
    row.devices += placed
    return right


def place_gate(row, gate):
    """Append the columns of one gate at the right end of the row, in a well of its supply."""
    if gate.ground != row.ground:
        raise LayoutError(f"gate {gate.name}: ground {gate.ground} differs from its row's {row.ground}")
    if not row.segments or row.segments[-1][:2] != [gate.supply, gate.well]:
        if row.segments:
            row.right += WELL_BREAK
        row.segments.append([gate.supply, gate.well, row.right, row.right])
    for pair in pair_devices(gate):
        slot = math.ceil((row.right - tech.FOOT_LEFT + tech.PAD_OFFSET + tech.PAD_WIDTH // 2)
                         / COLUMN_PITCH)
        row.right = place_column(row, gate, pair, slot)
    row.segments[-1][3] = row.right
    row.gates.append(gate)


def new_row(gate, left):
    return Row(gate.supply, gate.ground, gate.well, [], left=left, right=left)


def undo_gate(row, mark):
    devices, right, segments = mark
    del row.devices[devices:]
    row.gates.pop()
    row.right = right
    row.segments = segments


def fill_rows(gates, left, width, reserve=0):
    """Gates in netlist order, into rows no wider than width, the first row shorter by reserve."""
    rows = []
    for gate in gates:
        if not rows or (gate.supply, gate.ground, gate.well) != (rows[-1].supply, rows[-1].ground,
                                                                rows[-1].well):
            rows.append(new_row(gate, left))
        row = rows[-1]
        limit = width - (reserve if len(rows) == 1 else 0)
        mark = (len(row.devices), row.right, [list(segment) for segment in row.segments])
        place_gate(row, gate)
        if row.right - left > limit and len(row.gates) > 1:
            undo_gate(row, mark)
            rows.append(new_row(gate, left))
            place_gate(rows[-1], gate)
    return rows


def split_logic(gates, left, width):
    """Rows of even length, with the gates on the core supply at the end of the first row.

    The width grows to the widest gate; the core-supply gates take rows of their own when they
    would fill more than half of the first row.
    """
    core = [gate for gate in gates if gate.well == "VDD"]
    rest = [gate for gate in gates if gate.well != "VDD"]
    single = [row.right - left for gate in rest + core for row in fill_rows([gate], left, math.inf)]
    width = max(width, *single)
    core_width = sum(row.right - left for row in fill_rows(core, left, math.inf))
    shared = core and core_width + WELL_BREAK <= width / 2
    reserve = core_width + WELL_BREAK if shared else 0
    total = sum(row.right - left for row in fill_rows(rest, left, math.inf)) + reserve
    rows = None
    count = max(1, math.ceil(total / width))
    while rows is None:
        target = total / count
        while target <= width:
            trial = fill_rows(rest, left, max(target, *single), reserve)
            if len(trial) <= count:
                rows = trial
                break
            target += 2 * COLUMN_PITCH
        count += 1
    if shared:
        # reverse the first row, so that the gates fed from the core-supply gates sit next to them
        first = new_row(rows[0].gates[0], left)
        for gate in list(reversed(rows[0].gates)) + core:
            place_gate(first, gate)
        rows[0] = first
    elif core:
        rows = fill_rows(core, left, width) + rows
    return rows


def row_nets(row):
    """Pins of each routed net in a row, as (slot, y) pairs."""
    nets = {}
    for item in row.devices:
        for terminal, slot in item.slots.items():
            net = getattr(item.device, TERMINALS[terminal])
            nets.setdefault(net, []).append((slot, row.pin_y(item, terminal)))
    return nets


def pack_tracks(spans):
    """Track index of each net, by left-edge packing of the track spans."""
    ends = []
    tracks = {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1], item[0])):
        for index, end in enumerate(ends):
            if left >= end + 300:
                tracks[net] = index
                ends[index] = right
                break
        else:
            tracks[net] = len(ends)
            ends.append(right)
    return tracks


def track_ends(xs):
    """First and last grid point of a track, far enough apart for the metal3 area rule."""
    left, right = min(xs), max(xs)
    short = tech.TRACK_MIN_LENGTH - 2 * tech.TRACK_END
    if right - left < short:
        left -= (short - (right - left)) // 2 // tech.TRACK_STEP * tech.TRACK_STEP
        right = left + short
    return left, right


def track_span(xs):
    left, right = track_ends(xs)
    return left - tech.TRACK_END, right + tech.TRACK_END


def size_row(row, trunks):
    """Set the diffusion edges and the well of a row, and make it tall enough for its tracks."""
    nmos = [item.width for item in row.devices if item.kind == "nfet"] or [tech.MIN_WIDTH]
    pmos = [item.width for item in row.devices if item.kind == "pfet"] or [tech.MIN_WIDTH]
    spans = {}
    for net, pins in row_nets(row).items():
        xs = [slot * COLUMN_PITCH for slot, _ in pins]
        if net in trunks:
            xs.append(trunks[net])
        if len(set(xs)) > 1 or net in trunks:
            spans[net] = track_span(xs)
    row.tracks = pack_tracks(spans)
    row.track_count = max(row.tracks.values(), default=-1) + 1
    row.spans = spans

    pmos_top = DIFF_FROM_BASE + max(nmos) + max(pmos) + 2 * tech.DRAIN_BAR[1] + 140
    height = pmos_top + DIFF_FROM_BASE
    needed = max(0, row.track_count - 1) * TRACK_PITCH
    if height < needed:
        pmos_top += needed - height
        height = needed
    row.pmos_top = tech.snap(pmos_top)
    row.height = tech.snap(height)
    low = DIFF_FROM_BASE + max(nmos) + tech.WELL_TO_NDIFF
    high = row.pmos_top - max(pmos) - tech.WELL_ENCLOSURE
    row.well_bottom = tech.snap((low + high) // 2)


# whole cell

def plan_layout(cell, leg_rows=None, route=True):
    """Plan the whole cell. Without a leg row count, the count that gives the least area is taken."""
    check_cell(cell)
    if leg_rows is None:
        trials = [plan_layout(cell, rows, route=False) for rows in LEG_ROW_CHOICES]
        best = min(trials, key=lambda plan: (plan.area, plan.leg_rows))
        return plan_layout(cell, best.leg_rows, route)
    pullups = [gate for gate in cell.gates if gate.kind == "pleg"]
    pulldowns = [gate for gate in cell.gates if gate.kind == "nleg"]
    logic = [gate for gate in cell.gates if gate.kind not in LEG_KINDS]
    if not pullups or not pulldowns:
        raise LayoutError(f"cell {cell.name} needs pull-up and pull-down legs")
    plan = Plan(leg_rows=leg_rows)
    shapes = plan.shapes

    # lay out straps and rings left to right
    up = leg_geometry(pullups, leg_rows)
    down = leg_geometry(pulldowns, leg_rows)
    source_strap_up = (0, IO_STRAP)
    ring_up_left = source_strap_up[1] + STRAP_GAP
    ring_up_right = ring_up_left + up["ring_width"]
    pad_strap = (ring_up_right + STRAP_GAP, ring_up_right + STRAP_GAP + IO_STRAP)
    ring_down_left = pad_strap[1] + STRAP_GAP
    ring_down_right = ring_down_left + down["ring_width"]
    source_strap_down = (ring_down_right + STRAP_GAP, ring_down_right + STRAP_GAP + IO_STRAP)
    right_edge = source_strap_down[1]

    # spread gate trunks over the arrays
    origin_up = ring_up_left + up["outer"]
    origin_down = ring_down_right - down["outer"]
    gate_nets_up = unique(gate.devices[0].gate for gate in pullups)
    gate_nets_down = unique(gate.devices[0].gate for gate in pulldowns)
    trunks = spread_trunks(gate_nets_up, origin_up, origin_up + up["diffusion"])
    trunks.update(spread_trunks(gate_nets_down, origin_down - down["diffusion"], origin_down))

    # draw both leg arrays, the pull-down one mirrored
    local = {net: trunks[net] - origin_up for net in gate_nets_up}
    array_up = leg_arrays.build_array("pfet", up["width"], up["length"], up["rows"],
                                      source_strap_up[0] - origin_up, pad_strap[1] - origin_up, local,
                                      tech.WELL_ENCLOSURE)
    local = {net: origin_down - trunks[net] for net in gate_nets_down}
    array_down = leg_arrays.build_array("nfet", down["width"], down["length"], down["rows"],
                                        origin_down - source_strap_down[1],
                                        origin_down - pad_strap[0], local, tech.WELL_ENCLOSURE)
    for array, origin, sign in ((array_up, origin_up, 1), (array_down, origin_down, -1)):
        shapes_of = array.shapes if sign > 0 else tech.mirror_x(array.shapes)
        plan.place("shapes", (origin, 0), shapes=shapes_of)
        x0, y0, x1, y1 = array.ring
        left = origin + min(sign * x0, sign * x1)
        plan.place("ring", (left, y0), kind=array.kind, x0=0, y0=0, x1=x1 - x0, y1=y1 - y0,
                   rungs=tuple(rung - y0 for rung in array.rungs))
        for x, y in array.stacks:
            plan.place("via", (origin + sign * x, y), bottom="metal2", top="metal4", x=0, y=0)
        for net, (a, b, c, d) in array.heads:
            plan.leg_heads.append((net, (origin + min(sign * a, sign * c), b,
                                         origin + max(sign * a, sign * c), d)))

    # join the bars to the io straps
    legs_top = max(array_up.ring[3], array_down.ring[3])
    shapes.append(box("metal3", source_strap_up[0], 0, source_strap_up[1], array_up.ring[3]))
    shapes.append(box("metal3", pad_strap[0], 0, pad_strap[1], legs_top))
    shapes.append(box("metal3", source_strap_down[0], 0, source_strap_down[1], array_down.ring[3]))
    for strap, bars in ((source_strap_up, array_up.source_bars), (pad_strap, array_up.drain_bars),
                        (pad_strap, array_down.drain_bars),
                        (source_strap_down, array_down.source_bars)):
        for y0, y1 in bars:
            shapes.append(box("via2", strap[0] + 100, y0 + 45, strap[1] - 100, y1 - 45))

    # label the io straps over the top rung, clear of vias
    up_device = pullups[0].devices[0]
    down_device = pulldowns[0].devices[0]
    plan.ports.append((up_device.source, "metal3", (source_strap_up[0], array_up.ring[3] - tech.TAP,
                                                    source_strap_up[1], array_up.ring[3])))
    plan.ports.append((up_device.drain, "metal3", (pad_strap[0], legs_top - tech.TAP, pad_strap[1],
                                                   legs_top)))
    plan.ports.append((down_device.source, "metal3",
                       (source_strap_down[0], array_down.ring[3] - tech.TAP, source_strap_down[1],
                        array_down.ring[3])))

    # fill the logic rows
    well_strap = (0, SUPPLY_STRAP)
    ground_strap = (right_edge - SUPPLY_STRAP, right_edge)
    logic_left = well_strap[1] + 1000
    logic_right = ground_strap[0] - 1000
    rows = split_logic(logic, logic_left, logic_right - logic_left)
    logic_right = max(logic_right, *(row.right for row in rows))

    # give multi-row nets a trunk
    net_rows = {}
    for index, row in enumerate(rows):
        for net in row_nets(row):
            net_rows.setdefault(net, set()).add(index)
    for net in gate_nets_up + gate_nets_down:
        net_rows.setdefault(net, set()).add(len(rows))
    ports = set(cell.ports)
    place_trunks(net_rows, trunks, logic_left, logic_right, rows, ports)

    # widen past long rows or trunks
    extent = max(logic_right, *(x + tech.TRUNK_WIDTH for x in trunks.values())) + 1000
    if extent > ground_strap[0]:
        ground_strap = (extent, extent + SUPPLY_STRAP)

    # stack the rows from the legs upwards
    for row in rows:
        size_row(row, trunks)
    base = math.ceil((legs_top + LEGS_GAP) / TRACK_PITCH) * TRACK_PITCH
    below = None
    for row in reversed(rows):
        if below is not None:
            well_gap = base + row.well_bottom - (below.base + below.height + tech.WELL_ENCLOSURE)
            if well_gap < tech.WELL_SPACING + 100:
                base += math.ceil((tech.WELL_SPACING + 100 - well_gap) / TRACK_PITCH) * TRACK_PITCH
        row.base = base
        base += math.ceil((row.height + ROW_GAP) / TRACK_PITCH) * TRACK_PITCH
        below = row
    well_net = rows[-1].segments[0][0]
    for row in rows:
        draw_row(plan, row, well_strap, ground_strap, well_net)

    # route columns, tracks and trunks
    grids = (tech.column_grid(), tech.track_grid(), tech.trunk_grid())
    trunk_ys = {}
    for net, y in array_up.gate_tracks + array_down.gate_tracks:
        trunk_ys.setdefault(net, []).append(y)
    for row in rows:
        if route:
            shapes += route_row(row, trunks, trunk_ys, grids)
        else:
            for net in row.tracks:
                if net in trunks:
                    trunk_ys.setdefault(net, []).append(row.track_y(row.tracks[net]))
    for net in sorted(trunk_ys):
        if len(trunk_ys[net]) > 1 or net in ports:
            x0, y0, x1, y1 = trunk_box(trunks[net], trunk_ys[net])
            end = tech.TRUNK_END
            shapes += tech.boxes(grids[2].route(mn=[[trunks[net] // TRUNK_PITCH, (y0 + end) // tech.RESOLUTION],
                                                    [trunks[net] // TRUNK_PITCH, (y1 - end) // tech.RESOLUTION]],
                                                direction="vertical"))

    # strap the rails to the rings
    top = max(row.base + row.height for row in rows)
    ring_up_top, ring_down_top = array_up.ring[3], array_down.ring[3]
    shapes.append(box("metal2", well_strap[0], ring_up_top - tech.TAP, well_strap[1], top))
    shapes.append(box("metal2", well_strap[0], ring_up_top - tech.TAP, ring_up_left + 2300,
                      ring_up_top))
    shapes.append(box("via1", ring_up_left + 100, ring_up_top - tech.TAP + 15, ring_up_left + 2200,
                      ring_up_top - 15))
    shapes.append(box("metal2", ground_strap[0], ring_down_top - tech.TAP, ground_strap[1], top))
    shapes.append(box("metal2", ring_down_right - 2300, ring_down_top - tech.TAP, ground_strap[1],
                      ring_down_top))
    shapes.append(box("via1", ring_down_right - 2200, ring_down_top - tech.TAP + 15,
                      ring_down_right - 100, ring_down_top - 15))
    ground_net = rows[-1].ground
    plan.ports.append((well_net, "metal2", (well_strap[0], top - 1200, well_strap[1], top - 800)))
    plan.ports.append((ground_net, "metal2", (ground_strap[0], top - 1200, ground_strap[1], top - 800)))

    # label ports and probes
    labelled = {name for name, _, _ in plan.ports}
    for net in cell.ports:
        if net not in labelled:
            plan.ports.append((net, *net_label_box(net, trunks, trunk_ys, rows)))
    for net in cell.probes:
        plan.labels.append((net, *net_label_box(net, trunks, trunk_ys, rows)))

    flat = plan.flat_shapes()
    xs = [xy[0] for _, xy in flat] + [xy[2] for _, xy in flat]
    ys = [xy[1] for _, xy in flat] + [xy[3] for _, xy in flat]
    plan.bbox = (min(xs), min(ys), max(xs), max(ys))
    plan.rows = rows
    plan.trunks = trunks
    return plan


def spread_trunks(nets, left, right):
    """Trunk x for each net, spread evenly between left and right on the trunk pitch."""
    trunks = {}
    step = (right - left) / len(nets)
    previous = None
    for index, net in enumerate(nets):
        slot = round((left + (index + 0.5) * step) / TRUNK_PITCH)
        if previous is not None and slot <= previous:
            slot = previous + 1
        trunks[net] = slot * TRUNK_PITCH
        previous = slot
    return trunks


def unique(items):
    seen = []
    for item in items:
        if item not in seen:
            seen.append(item)
    return seen


def leg_geometry(legs, rows):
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
    widest = max(tech.diffusion_width(length, sum(count for _, count in groups)) for groups in split)
    return {"width": width, "length": length, "rows": split, "outer": outer, "diffusion": widest,
            "ring_width": widest + 2 * outer}


def place_trunks(net_rows, trunks, left, right, rows, ports):
    """Give every net that spans rows a metal4 trunk. Trunks share x where their rows do not meet."""
    used = {}
    for net, x in trunks.items():
        used.setdefault(x, []).append((min(net_rows.get(net, {0})), len(rows)))
    # Slots past the right edge are a last resort, because they widen the cell.
    slots = range(math.ceil(left / TRUNK_PITCH), math.floor(right / TRUNK_PITCH) + 1 + len(net_rows))
    centres = {}
    for row in rows:
        for net, pins in row_nets(row).items():
            centres.setdefault(net, []).extend(slot * COLUMN_PITCH for slot, _ in pins)
    for net in sorted(net_rows, key=lambda name: (min(net_rows[name]), name)):
        if net in trunks or (len(net_rows[net]) < 2 and net not in ports):
            continue
        span = (min(net_rows[net]), max(net_rows[net]))
        centre = sum(centres[net]) / len(centres[net])
        order = sorted(slots, key=lambda slot: (abs(slot * TRUNK_PITCH - centre), slot))
        for slot in order:
            x = slot * TRUNK_PITCH
            if all(span[1] < low or span[0] > high for low, high in used.get(x, [])):
                trunks[net] = x
                used.setdefault(x, []).append(span)
                break
        else:
            raise LayoutError(f"no trunk left for net {net}")


def draw_row(plan, row, well_strap, ground_strap, well_net):
    """Devices, rails, taps and the well of one row."""
    base = row.base
    for item in row.devices:
        edge = row.nmos_bottom if item.kind == "nfet" else row.pmos_top
        plan.place("mos", (item.x0, base + edge), kind=item.kind, width=item.width,
                   length=item.length, fingers=item.device.fingers,
                   bar_left=item.bar[0] - item.x0, bar_right=item.bar[1] - item.x0,
                   source=item.source, rail_gap=DIFF_FROM_BASE - RAIL)

    # draw ground rail and substrate taps
    top = base + row.height
    left, right = row.left - 400, row.right + 400
    plan.place("tap", (left, base + 95), kind="nfet", x0=0, y0=0, x1=right - left, y1=290)
    shapes = plan.shapes
    shapes.append(box("metal1", left, base, ground_strap[1], base + RAIL))
    shapes.append(box("via1", ground_strap[0] + 50, base + 60, ground_strap[1] - 50, base + RAIL - 60))

    # draw each segment's supply rail, taps and well
    for supply, well, seg_left, seg_right in row.segments:
        left, right = seg_left - 400, seg_right + 400
        plan.place("tap", (left, top - 385), kind="pfet", x0=0, y0=0, x1=right - left, y1=290)
        if supply == well_net and seg_left != row.left:
            raise LayoutError(f"a {supply} segment that does not start its row has no strap")
        if supply == well_net:
            shapes.append(box("metal1", well_strap[0], top - RAIL, right, top))
            shapes.append(box("via1", well_strap[0] + 50, top - RAIL + 60, well_strap[1] - 50, top - 60))
        else:
            shapes.append(box("metal1", left, top - RAIL, right, top))
            plan.ports.append((supply, "metal1", (left, top - 140, right, top)))
        shapes.append(box("nwell", left - tech.WELL_ENCLOSURE, base + row.well_bottom,
                          right + tech.WELL_ENCLOSURE, top + tech.WELL_ENCLOSURE))


def route_row(row, trunks, trunk_ys, grids):
    """Metal2 column from each pin to its net's track, metal3 tracks, vias to the trunks."""
    columns, tracks, trunk_grid = grids
    step, resolution = tech.TRACK_STEP, tech.RESOLUTION
    objects = []
    nets = row_nets(row)
    track_y = {net: row.track_y(index) for net, index in row.tracks.items()}

    # drop via1 onto drain and source bars
    shapes = []
    for item in row.devices:
        for terminal in ("D", "S"):
            if terminal in item.slots:
                x = item.slots[terminal] * COLUMN_PITCH
                y = row.pin_y(item, terminal)
                size = tech.VIA1 // 2
                shapes.append(box("via1", x - size, y - size, x + size, y + size))

    for net in sorted(nets):
        by_slot = {}
        for slot, y in nets[net]:
            by_slot.setdefault(slot, []).append(y)

        # route a column per slot down to the track
        for slot in sorted(by_slot):
            ys = by_slot[slot] + ([track_y[net]] if net in track_y else [])
            objects.append(columns.route(mn=[[slot, min(ys) // resolution],
                                             [slot, max(ys) // resolution]], direction="vertical"))
            if net in track_y:
                objects.append(tracks.via(mn=[slot * COLUMN_PITCH // step, track_y[net] // TRACK_PITCH]))

        # route the track and its via to the trunk
        if net in track_y:
            xs = [slot * COLUMN_PITCH for slot in by_slot] + ([trunks[net]] if net in trunks else [])
            left, right = track_ends(xs)
            level = track_y[net] // TRACK_PITCH
            objects.append(tracks.route(mn=[[left // step, level], [right // step, level]],
                                        direction="horizontal"))
            if net in trunks:
                objects.append(trunk_grid.via(mn=[trunks[net] // TRUNK_PITCH,
                                                  track_y[net] // resolution]))
                trunk_ys.setdefault(net, []).append(track_y[net])
    return shapes + tech.boxes(objects)


def trunk_box(x, ys):
    low, high = min(ys) - tech.TRUNK_END, max(ys) + tech.TRUNK_END
    if high - low < 800:
        middle = tech.snap((low + high) // 2)
        low, high = middle - 400, middle + 400
    half = tech.TRUNK_WIDTH // 2
    return x - half, low, x + half, high


def net_label_box(net, trunks, trunk_ys, rows):
    """A piece of the net's trunk or track clear of vias, so that the label stays on metal."""
    if net in trunks and net in trunk_ys:
        x = trunks[net]
        ys = sorted(trunk_ys[net])
        half = tech.TRUNK_WIDTH // 2
        if len(ys) == 1:
            return "metal4", (x - half, ys[0] + 200, x + half, ys[0] + 390)
        gap, low = max((upper - lower, lower) for lower, upper in zip(ys, ys[1:]))
        middle = low + gap // 2
        return "metal4", (x - half, middle - 100, x + half, middle + 100)
    for row in rows:
        if net in row.tracks:
            left, right = row.spans[net]
            y = row.track_y(row.tracks[net])
            return "metal3", (left, y - tech.TRACK_WIDTH // 2, right, y + tech.TRACK_WIDTH // 2)
    raise LayoutError(f"net {net} has no metal to label")
