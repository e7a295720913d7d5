"""Rows of logic gates"""

import math
from dataclasses import dataclass, field

from . import tech
from .tech import COLUMN_PITCH, TRACK_PITCH, TRUNK_PITCH, box

TERMINALS = {"G": "gate", "D": "drain", "S": "source"}

RAIL = 480
DIFF_FROM_BASE = 1020
# The gap between wells on different supplies holds two tap ends, two well enclosures and the
# 2 um well spacing.
WELL_BREAK = 2 * (400 + 330) + 2100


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
    ties: dict = field(default_factory=dict)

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

    def rail_y(self, rail):
        """Middle of the ground rail at the row's foot, or of the supply rail at its head."""
        if rail == "ground":
            return self.base + RAIL // 2
        return self.base + self.height - RAIL // 2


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

    # A gate or source on a rail of the gate is tied to that rail by its column, and never
    # takes a track or trunk, which would be a second piece of the supply net.
    rails = {gate.ground: "ground", gate.supply: "supply"}
    for index, item in enumerate(placed):
        item.bar = (left + tech.METAL_MARGIN, right - tech.METAL_MARGIN)
        item.slots = {"G": item.pad}
        for terminal in ("D", "S"):
            if (index, terminal) in assigned:
                item.slots[terminal] = assigned[(index, terminal)]
        for terminal in item.slots:
            net = getattr(item.device, TERMINALS[terminal])
            if net in rails:
                item.ties[terminal] = rails[net]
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
            if terminal in item.ties:
                continue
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


# drawing and routing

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

    # tie rail pins down or up to their rail
    for item in row.devices:
        for terminal, rail in sorted(item.ties.items()):
            slot = item.slots[terminal]
            x, y = slot * COLUMN_PITCH, row.rail_y(rail)
            ends = sorted((row.pin_y(item, terminal), y))
            objects.append(columns.route(mn=[[slot, ends[0] // resolution],
                                             [slot, ends[1] // resolution]], direction="vertical"))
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
