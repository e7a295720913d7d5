"""Output leg arrays"""

from dataclasses import dataclass, field

from . import tech
from .tech import TAP, box

# A trunk via on the first gate track comes within 135 nm of the diffusion edge, so the source
# bar starts 100 nm above that edge to keep the metal2 spacing.
SOURCE_BAR_GAP = 100


def leg_fingers(gate):
    return gate.devices[0].fingers


@dataclass
class LegArray:
    """Legs of one type in rows of fingers, a tap rung under each row and a ring around them.

    The first source strip is at x = 0 and the ring bottom at y = 0. Source bars leave towards
    negative x and drain bars towards positive x.
    """
    kind: str
    shapes: list = field(default_factory=list)
    source_bars: list = field(default_factory=list)
    drain_bars: list = field(default_factory=list)
    gate_tracks: list = field(default_factory=list)
    heads: list = field(default_factory=list)
    stacks: list = field(default_factory=list)
    rungs: list = field(default_factory=list)
    ring: tuple = (0, 0, 0, 0)


def split_rows(legs, per_row):
    """Fingers of every leg in order, wrapped into rows of at most per_row fingers."""
    rows = [[]]
    used = 0
    for gate in legs:
        remaining = leg_fingers(gate)
        while remaining > 0:
            if used == per_row:
                rows.append([])
                used = 0
            take = min(remaining, per_row - used)
            rows[-1].append((gate.devices[0].gate, take))
            used += take
            remaining -= take
    return rows


def gate_zone(groups):
    """Height from the top of a rung to the diffusion above it."""
    return 950 + (len(groups) - 1) * tech.COLUMN_PITCH - TAP


def build_array(kind, width, length, rows, source_end, drain_end, trunks, base=0):
    """Fingers, gate heads, bars and gate tracks of one leg array, and where its ring goes.

    source_end and drain_end are the x where the source and drain bars stop outside the ring.
    trunks gives the x of each gate net's metal4 trunk over the array, and base the y of the
    ring's lower edge.
    """
    layers = tech.LAYERS[kind]
    pitch = tech.finger_pitch(length)
    array = LegArray(kind)
    shapes = array.shapes
    widest = max(tech.diffusion_width(length, sum(count for _, count in groups)) for groups in rows)
    level = base

    for groups in rows:
        fingers = sum(count for _, count in groups)
        right = tech.diffusion_width(length, fingers)
        bottom = level + TAP + gate_zone(groups)
        top = bottom + width
        middle = (bottom + top) // 2

        # draw diffusion and strips
        shapes.append(box(layers["diff"], 0, bottom, right, top))
        for index in range(fingers + 1):
            x = index * pitch
            cut = (x + tech.CONTACT_MARGIN, bottom + tech.CONTACT_MARGIN,
                   x + tech.STRIP - tech.CONTACT_MARGIN, top - tech.CONTACT_MARGIN)
            shapes.append(box(layers["contact"], *cut))
            shapes.append(box("locali", cut[0], bottom - 20, cut[2], top + 20))
            shapes.append(box("viali", *cut))
            shapes.append(box("metal1", x + 15, bottom, x + tech.STRIP - 15, top))
            if index % 2:
                shapes.append(box("via1", x + 15, middle + 180, x + tech.STRIP - 15, top - 30))
            else:
                shapes.append(box("via1", x + 15, bottom + SOURCE_BAR_GAP + 30, x + tech.STRIP - 15,
                                  middle - 180))

        # join sources and drains on metal2
        shapes.append(box("metal2", source_end, bottom + SOURCE_BAR_GAP, right + 15, middle - 150))
        shapes.append(box("metal2", -15, middle + 150, drain_end, top))
        array.source_bars.append((bottom + SOURCE_BAR_GAP, middle - 150))
        array.drain_bars.append((middle + 150, top))

        # draw one gate head and gate track per leg group
        first = 0
        for track, (net, count) in enumerate(groups):
            left = first * pitch + tech.STRIP
            last = (first + count - 1) * pitch + tech.STRIP + length
            for finger in range(first, first + count):
                gate = finger * pitch + tech.STRIP
                shapes.append(box(layers["gate"], gate, bottom, gate + length, top))
                shapes.append(box("poly", gate, top, gate + length, top + tech.ENDCAP))
                shapes.append(box("poly", gate, bottom - 185, gate + length, bottom))
            shapes.append(box("poly", left, bottom - 455, last, bottom - 185))
            shapes.append(box("polycont", left + 80, bottom - 405, last - 80, bottom - 235))
            shapes.append(box("viali", left + 80, bottom - 405, last - 80, bottom - 235))
            shapes.append(box("locali", left, bottom - 405, last, bottom - 235))
            shapes.append(box("metal1", left, bottom - 485, last, bottom - 155))
            via_x = tech.snap((left + last) // 2)
            centre = bottom - 320 - track * tech.COLUMN_PITCH
            if track:
                shapes.append(box("metal1", via_x - 130, centre - 160, via_x + 130, bottom - 485))
            shapes.append(box("via1", via_x - 130, centre - 130, via_x + 130, centre + 130))
            trunk = trunks[net]
            shapes.append(box("metal2", min(trunk - 185, via_x - 160), centre - 130,
                              max(trunk + 185, via_x + 160), centre + 130))
            array.stacks.append((trunk, centre))
            array.gate_tracks.append((net, centre))
            array.heads.append((net, (left, bottom, last, top)))
            first += count

        array.rungs.append(level)
        level = top + tech.DIFF_TO_TAP

    # place the ring and the PMOS well
    outer = tech.DIFF_TO_TAP + TAP
    array.ring = (-outer, base, widest + outer, level + TAP)
    if kind == "pfet":
        x0, y0, x1, y1 = array.ring
        margin = tech.WELL_ENCLOSURE
        shapes.append(box("nwell", x0 - margin, y0 - margin, x1 + margin, y1 + margin))
    return array
