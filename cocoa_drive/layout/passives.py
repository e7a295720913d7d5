"""Block of MIM capacitors and poly resistors"""

import math
from collections import Counter
from dataclasses import dataclass, field

from ..circuit import is_leg
from ..kit import PASSIVES
from . import tech
from .rows import LayoutError, nanometres, track_ends
from .tech import TRACK_PITCH, box

# clear space between two passives, more than the 1.34 um from a capm to other metal3
PASSIVE_GAP = 2000
# metal2 riser past the via1 at its foot
RISER_END = 185


@dataclass
class Item:
    """A capacitor, or resistors in series, as one template instance in the block.

    nets and pins list each pin's net and its (x, y) in the block. A pin without a riser joins
    nothing outside the item, and vias says which pins need a via1 under their riser.
    """
    template: str
    params: dict
    names: list
    nets: list
    pins: list
    risers: list
    vias: bool


@dataclass
class Block:
    """The passives placed side by side, and the channel of metal3 tracks above them."""
    items: list = field(default_factory=list)
    right: int = 0
    top: int = 0
    tracks: dict = field(default_factory=dict)

    @property
    def channel_top(self):
        return max(self.tracks.values(), default=self.top)


# input checks

def check_passives(cell):
    """Refuse a passive of an unknown kind, with both ends on one net, or with a size that the
    templates cannot draw, and a passive net that reaches nothing else."""
    uses = net_uses(cell)
    for passive in cell.passives:
        if passive.kind not in PASSIVES:
            raise LayoutError(f"passive {passive.name}: unknown kind {passive.kind!r}")
        if passive.a == passive.b:
            raise LayoutError(f"passive {passive.name}: both ends on {passive.a}")
        for what in ("width", "length"):
            value = getattr(passive, what)
            if not value or value <= 0:
                raise LayoutError(f"passive {passive.name}: {what} {value} um is not positive")
        width, length = sizes(passive)
        try:
            if passive.kind == "mim":
                tech.check_mim(width, length)
            else:
                tech.check_xres(width, length, passive.kind)
        except ValueError as error:
            raise LayoutError(f"passive {passive.name}: {error}") from None
        for net in (passive.a, passive.b):
            if uses[net] < 2:
                raise LayoutError(f"passive {passive.name}: net {net} reaches nothing else")


def sizes(passive):
    return (nanometres(passive.width, f"passive {passive.name} width"),
            nanometres(passive.length, f"passive {passive.name} length"))


def net_uses(cell):
    """How often each net is a port, a transistor's gate, drain or source, or a passive's end."""
    uses = Counter(cell.ports)
    for gate in cell.gates:
        for device in gate.devices:
            uses.update((device.gate, device.drain, device.source))
    for passive in cell.passives:
        uses.update((passive.a, passive.b))
    return uses


def row_signals(cell):
    """Nets of the logic rows other than their rails, which reach the rows' trunks."""
    logic = [gate for gate in cell.gates if not is_leg(gate)]
    rails = {net for gate in logic for net in (gate.supply, gate.ground)}
    return {net for gate in logic for device in gate.devices
            for net in (device.gate, device.drain, device.source)} - rails


# items

def chains(resistors):
    """Resistors in series, as lists of (resistor, nets from its start to its end).

    A chain runs on through every net that joins exactly two resistor ends, in the order of
    the first resistor found.
    """
    ends = Counter(net for resistor in resistors for net in (resistor.a, resistor.b))
    left = list(resistors)
    found = []
    while left:
        first = left.pop(0)
        chain = [(first, (first.a, first.b))]
        for forward in (True, False):
            while True:
                net = chain[-1][1][1] if forward else chain[0][1][0]
                following = next((resistor for resistor in left if net in (resistor.a, resistor.b)),
                                 None)
                if ends[net] != 2 or following is None:
                    break
                left.remove(following)
                other = following.b if following.a == net else following.a
                if forward:
                    chain.append((following, (net, other)))
                else:
                    chain.insert(0, (following, (other, net)))
        found.append(chain)
    return found


def make_items(cell):
    """Each capacitor, and each chain of resistors, in the order of the cell's passives."""
    uses = net_uses(cell)
    capacitors = [passive for passive in cell.passives if passive.kind == "mim"]
    resistors = [passive for passive in cell.passives if passive.kind != "mim"]
    items = []
    for passive in capacitors:
        width, length = sizes(passive)
        pins = tech.mim_pins(width, length)
        items.append(Item("mim", {"width": width, "length": length}, [passive.name],
                          [passive.b, passive.a], [pins["top"], pins["bottom"]], [True, True],
                          False))
    kinds = sorted({(resistor.kind, sizes(resistor)[0]) for resistor in resistors})
    found = [chain for kind in kinds
             for chain in chains([r for r in resistors if (r.kind, sizes(r)[0]) == kind])]
    for chain in found:
        kind, width = chain[0][0].kind, sizes(chain[0][0])[0]
        lengths = tuple(sizes(resistor)[1] for resistor, _ in chain)
        nets = [chain[0][1][0]] + [nets[1] for _, nets in chain]
        # A net between two strips of the chain is joined by their metal1 and needs a riser
        # only where it reaches something else.
        risers = [uses[net] > (1 if index in (0, len(chain)) else 2)
                  for index, net in enumerate(nets)]
        items.append(Item("xres", {"lengths": lengths, "kind": kind, "width": width},
                          [resistor.name for resistor, _ in chain], nets,
                          tech.xres_layout(lengths, kind, width)[1], risers, True))
    order = [passive.name for passive in cell.passives]
    return sorted(items, key=lambda item: min(order.index(name) for name in item.names))


# block and channel

def place_block(plan, cell, left, bottom):
    """Place the passives side by side from left, their lowest shapes on bottom, and give
    every net that leaves an item a metal3 track in the channel above them."""
    block = Block(right=left, top=bottom)
    x = left
    for item in make_items(cell):
        x0, y0, x1, y1 = extent(item)
        origin = (x - x0, bottom - y0)
        plan.place(item.template, origin, **item.params)
        item.pins = [(px + origin[0], py + origin[1]) for px, py in item.pins]
        block.items.append(item)
        block.right = x + x1 - x0
        block.top = max(block.top, bottom + y1 - y0)
        x = block.right + PASSIVE_GAP

    # stack one track per net above the block
    base = math.ceil((block.top + TRACK_PITCH) / TRACK_PITCH) * TRACK_PITCH
    for item in block.items:
        for net, riser in zip(item.nets, item.risers):
            if riser and net not in block.tracks:
                block.tracks[net] = base + len(block.tracks) * TRACK_PITCH
    return block


def extent(item):
    x0, y0, x1, y1 = zip(*(xy for _, xy in tech.TEMPLATES[item.template].draw(**item.params)))
    return min(x0), min(y0), max(x1), max(y1)


def route_channel(plan, cell, block, trunks, straps, rails):
    """Risers from the passive pins to their tracks, and each track to its net's trunk, to the
    supply strap of its rail, or to nothing more for a net of the passives alone.

    straps maps each strapped rail to the x extent of its strap, and rails names every rail of
    the rows. Returns the y where each strap must reach down to.
    """
    xs = {net: [] for net in block.tracks}
    for item in block.items:
        for net, (x, y), riser in zip(item.nets, item.pins, item.risers):
            if not riser:
                continue
            top = block.tracks[net]
            if item.vias:
                half = tech.VIA1 // 2
                plan.shapes.append(box("via1", x - half, y - half, x + half, y + half))
            half = tech.COLUMN_WIDTH // 2
            plan.shapes.append(box("metal2", x - half, y - RISER_END, x + half, top))
            plan.shapes += tech.shift(tech.via_cut("metal2", "metal3"), x, top)
            xs[net].append(x)

    # join each track to its net
    reach = {}
    labelled = {name for name, _, _ in plan.ports}
    for net, y in block.tracks.items():
        ends = xs[net]
        if net in trunks:
            ends = ends + [trunks[net]]
            plan.shapes += tech.shift(tech.via_cut("metal3", "metal4"), trunks[net], y)
        elif net in straps:
            strap = straps[net]
            ends = ends + list(strap)
            plan.shapes.append(box("via2", strap[0] + 50, y - tech.VIA2 // 2, strap[1] - 50,
                                   y + tech.VIA2 // 2))
            reach[net] = y - tech.VIA2 // 2 - 45
        elif net in rails:
            raise LayoutError(f"cell {cell.name}: passives reach the rail {net}, which has no "
                              f"strap")
        low, high = track_ends(ends)
        half = tech.TRACK_WIDTH // 2
        track = (low - tech.TRACK_END, y - half, high + tech.TRACK_END, y + half)
        plan.shapes.append(box("metal3", *track))
        if net in trunks or net in straps:
            continue
        if net in cell.ports and net not in labelled:
            plan.ports.append((net, "metal3", track))
        elif net in cell.probes:
            plan.labels.append((net, "metal3", track))
    return reach
