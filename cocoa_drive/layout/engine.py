"""Layout engine"""

import math
from dataclasses import dataclass, field

from ..circuit import GATE_KINDS, LEG_KINDS, is_leg
from . import passives, tech
from .rows import LayoutError, draw_row, nanometres, route_row, row_nets, size_row, split_logic
from .tech import COLUMN_PITCH, TRACK_PITCH, TRUNK_PITCH, box

ROW_GAP = 660
SUPPLY_STRAP = 2000
# clear space between the logic rows or their trunks and a supply strap
STRAP_CLEARANCE = 1000
# clear space between the top track of the passives' channel and the lowest row
CHANNEL_GAP = 1000
# width in nm that plan_logic fills its rows to
LOGIC_WIDTH = 20000


@dataclass
class LogicRows:
    """Logic rows placed and routed between the supply straps."""
    rows: list
    ground_strap: tuple
    trunk_ys: dict


@dataclass
class Plan:
    """Everything the layout draws, before export."""
    instances: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    trunks: dict = field(default_factory=dict)
    bbox: tuple = (0, 0, 0, 0)
    passives: object = None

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
    """Refuse a cell without gates, of unknown kinds, or with devices off the kit's limits."""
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
    check_rails(cell)


def check_rails(cell):
    """Refuse a logic device with a gate or source on a rail that its own gate does not have.

    Rows tie a pin only to the rails of its own gate, and any other rail would be routed as a
    signal, apart from the rail it names.
    """
    logic = [gate for gate in cell.gates if not is_leg(gate)]
    rails = {net for gate in logic for net in (gate.supply, gate.ground)}
    for gate in logic:
        for device in gate.devices:
            for terminal in ("gate", "source"):
                net = getattr(device, terminal)
                if net in rails and net not in (gate.supply, gate.ground):
                    raise LayoutError(f"device {device.name}: {terminal} on {net}, a rail of other "
                                      f"gates but not of gate {gate.name}")


# steps of a cell's plan

def fill_logic(gates, well_strap, ground_strap):
    """Rows of the gates between the two supply straps, and the left and right edge of the logic.

    The right edge passes the space before the ground strap where a gate is wider than that space.
    """
    left = well_strap[1] + STRAP_CLEARANCE
    right = ground_strap[0] - STRAP_CLEARANCE
    rows = split_logic(gates, left, right - left)
    return rows, left, max(right, *(row.right for row in rows))


def give_trunks(rows, trunks, left, right, ports, below=()):
    """A metal4 trunk for every net on more than one row and for every port net of the rows.

    trunks holds the trunks placed already and takes the new ones. The nets in below also reach
    something under the lowest row, such as the gate tracks of a leg array.
    """
    net_rows = {}
    for index, row in enumerate(rows):
        for net in row_nets(row):
            net_rows.setdefault(net, set()).add(index)
    for net in below:
        net_rows.setdefault(net, set()).add(len(rows))
    place_trunks(net_rows, trunks, left, right, rows, ports)


def clear_strap(ground_strap, right, trunks):
    """The ground strap, moved right where the logic or a trunk would come too close to it."""
    extent = max([right, *(x + tech.TRUNK_WIDTH for x in trunks.values())]) + STRAP_CLEARANCE
    if extent > ground_strap[0]:
        return (extent, extent + ground_strap[1] - ground_strap[0])
    return ground_strap


def stack_rows(rows, trunks, bottom):
    """Size the rows and stack them upwards from the first track at or above bottom, the last
    row lowest, with room between the wells of neighbouring rows."""
    for row in rows:
        size_row(row, trunks)
    base = math.ceil(bottom / TRACK_PITCH) * TRACK_PITCH
    below = None
    for row in reversed(rows):
        if below is not None:
            well_gap = base + row.well_bottom - (below.base + below.height + tech.WELL_ENCLOSURE)
            if well_gap < tech.WELL_SPACING + 100:
                base += math.ceil((tech.WELL_SPACING + 100 - well_gap) / TRACK_PITCH) * TRACK_PITCH
        row.base = base
        base += math.ceil((row.height + ROW_GAP) / TRACK_PITCH) * TRACK_PITCH
        below = row


def strapped_supply(rows):
    """The supply net on the well strap: the first one of the lowest row."""
    return rows[-1].segments[0][0]


def draw_rows(plan, rows, well_strap, ground_strap):
    well_net = strapped_supply(rows)
    for row in rows:
        draw_row(plan, row, well_strap, ground_strap, well_net)


def route_rows(plan, rows, trunks, ports, outside=(), route=True):
    """Route the columns and tracks of every row and draw the trunks; returns the y of the vias
    on each trunk.

    outside holds (net, y) for the trunk vias outside the rows. Without route the rows stay
    unrouted, but the trunks still reach their tracks, which is all that an area needs.
    """
    grids = (tech.column_grid(), tech.track_grid(), tech.trunk_grid())
    trunk_ys = {}
    for net, y in outside:
        trunk_ys.setdefault(net, []).append(y)
    for row in rows:
        if route:
            plan.shapes += route_row(row, trunks, trunk_ys, grids)
        else:
            for net in row.tracks:
                if net in trunks:
                    trunk_ys.setdefault(net, []).append(row.track_y(row.tracks[net]))
    end, resolution = tech.TRUNK_END, tech.RESOLUTION
    for net in sorted(trunk_ys):
        if len(trunk_ys[net]) > 1 or net in ports:
            _, low, _, high = trunk_box(trunks[net], trunk_ys[net])
            column = trunks[net] // TRUNK_PITCH
            plan.shapes += tech.boxes(grids[2].route(mn=[[column, (low + end) // resolution],
                                                         [column, (high - end) // resolution]],
                                                     direction="vertical"))
    return trunk_ys


def strap_rails(plan, rows, well, ground):
    """Metal2 supply straps from the top of the rows down, and the rail ports on them.

    well and ground are each (strap, bottom, joint): the x extent of the strap, the y where it
    ends and the shapes that join it to what lies there, drawn right after the strap.
    """
    top = max(row.base + row.height for row in rows)
    for (left, right), bottom, joint in (well, ground):
        plan.shapes.append(box("metal2", left, bottom, right, top))
        plan.shapes += joint
    for net, (left, right) in ((strapped_supply(rows), well[0]), (rows[-1].ground, ground[0])):
        plan.ports.append((net, "metal2", (left, top - 1200, right, top - 800)))


def label_nets(plan, cell, rows, trunks, trunk_ys):
    """Label the ports that have no label yet, and the probes, on their trunk or track."""
    labelled = {name for name, _, _ in plan.ports}
    for net in cell.ports:
        if net not in labelled:
            plan.ports.append((net, *net_label_box(net, trunks, trunk_ys, rows)))
    done = {name for name, _, _ in plan.labels}
    for net in cell.probes:
        if net not in done:
            plan.labels.append((net, *net_label_box(net, trunks, trunk_ys, rows)))


def finish(plan, rows, trunks):
    """Keep the rows and trunks in the plan and frame it with the bounding box of all it paints."""
    flat = plan.flat_shapes()
    xs = [xy[0] for _, xy in flat] + [xy[2] for _, xy in flat]
    ys = [xy[1] for _, xy in flat] + [xy[3] for _, xy in flat]
    plan.bbox = (min(xs), min(ys), max(xs), max(ys))
    plan.rows = rows
    plan.trunks = trunks
    return plan


def place_logic(plan, cell, gates, well_strap, ground_strap, trunks, bottom, below=(), outside=(),
                route=True):
    """Fill the gates into rows between the supply straps, give trunks, stack the rows from
    bottom up, draw them and route them.

    trunks holds the trunks placed already, such as those of a leg array, and takes the new ones.
    below and outside are passed on to give_trunks and route_rows. The ground strap moves right
    where the logic or a trunk comes too close to it.
    """
    rows, left, right = fill_logic(gates, well_strap, ground_strap)
    ports = set(cell.ports)
    give_trunks(rows, trunks, left, right, ports, below=below)
    ground_strap = clear_strap(ground_strap, right, trunks)
    stack_rows(rows, trunks, bottom)
    draw_rows(plan, rows, well_strap, ground_strap)
    trunk_ys = route_rows(plan, rows, trunks, ports, outside, route)
    return LogicRows(rows, ground_strap, trunk_ys)


def close(plan, cell, placed, trunks):
    """Label the ports and probes, and frame the plan."""
    label_nets(plan, cell, placed.rows, trunks, placed.trunk_ys)
    return finish(plan, placed.rows, trunks)


def refuse_legs(cell):
    legs = [gate.name for gate in cell.gates if is_leg(gate)]
    if legs:
        raise LayoutError(f"cell {cell.name}: legs {', '.join(legs)} need a floorplan of their own")


def plan_logic(cell, width=LOGIC_WIDTH, route=True):
    """Plan a cell of logic gates only, in rows about width nm wide between two supply straps."""
    check_cell(cell)
    refuse_legs(cell)
    if cell.passives:
        raise LayoutError(f"cell {cell.name}: passives need plan_mixed")
    plan = Plan()
    well_strap = (0, SUPPLY_STRAP)
    ground_left = well_strap[1] + STRAP_CLEARANCE + width + STRAP_CLEARANCE
    trunks = {}
    placed = place_logic(plan, cell, cell.gates, well_strap,
                         (ground_left, ground_left + SUPPLY_STRAP), trunks, 0, route=route)
    bottom = placed.rows[-1].base
    strap_rails(plan, placed.rows, (well_strap, bottom, ()), (placed.ground_strap, bottom, ()))
    return close(plan, cell, placed, trunks)


def plan_mixed(cell, width=LOGIC_WIDTH, route=True):
    """Plan a cell of logic gates and transistor groups in rows, above a block of MIM
    capacitors and poly resistors.

    A channel of metal3 tracks between the block and the rows joins each passive pin to its
    net's metal4 trunk, which reaches down into the channel and never over the block, or to a
    supply strap. The rows are at least as wide as the block.
    """
    check_cell(cell)
    refuse_legs(cell)
    passives.check_passives(cell)
    plan = Plan()
    well_strap = (0, SUPPLY_STRAP)
    left = well_strap[1] + STRAP_CLEARANCE
    block = passives.place_block(plan, cell, left, 0)
    width = max(width, block.right - left)
    ground_left = left + width + STRAP_CLEARANCE

    # place the rows above the channel, with trunks down to the tracks of their nets
    signals = passives.row_signals(cell)
    below = [net for net in block.tracks if net in signals]
    outside = [(net, block.tracks[net]) for net in below]
    trunks = {}
    placed = place_logic(plan, cell, cell.gates, well_strap,
                         (ground_left, ground_left + SUPPLY_STRAP), trunks,
                         block.channel_top + CHANNEL_GAP, below=below, outside=outside,
                         route=route)

    # join the channel and reach down with the straps where it needs them
    rows = placed.rows
    well_net, ground_net = strapped_supply(rows), rows[-1].ground
    rails = {net for row in rows for net in [row.ground] + [segment[0] for segment in row.segments]}
    reach = passives.route_channel(plan, cell, block, trunks,
                                   {well_net: well_strap, ground_net: placed.ground_strap}, rails)
    bottom = rows[-1].base
    strap_rails(plan, rows, (well_strap, reach.get(well_net, bottom), ()),
                (placed.ground_strap, reach.get(ground_net, bottom), ()))
    plan.passives = block
    return close(plan, cell, placed, trunks)


# trunks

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
