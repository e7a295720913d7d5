"""SKY130 thick-oxide technology for laygo2"""

import numpy as np
from laygo2.object.grid import (CircularMapping, CircularMappingArray, OneDimGrid,
                                PlacementGrid, RoutingGrid)
from laygo2.object.physical import Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from .. import kit

LIBRARY = "cocoa"
TECH = kit.FOLDERS[kit.NAME]

# laygo2 coordinates are in nanometres, and Magic's internal unit is 5 nm.
MAGIC_SCALE = 0.2
RESOLUTION = 5

# Magic layers per device kind
LAYERS = {
    "nfet": {"diff": "mvndiff", "gate": "mvnmos", "contact": "mvndiffc"},
    "pfet": {"diff": "mvpdiff", "gate": "mvpmos", "contact": "mvpdiffc"},
}
WELL_TAP = {"nfet": ("mvpsubdiff", "mvpsubdiffcont"), "pfet": ("mvnsubdiff", "mvnsubdiffcont")}

# source and drain strips
STRIP = 290
CONTACT_MARGIN = 60
ENDCAP = 130
TAP = 290
# Taps run 150 nm past their contact instead of the 120 nm of the rule, so that the mcon cuts
# at a ring corner stay 190 nm apart.
TAP_END = 150
# Diffusion keeps 420 nm from a tap instead of the 370 nm of the rule, so that the HVNTM implant
# that Magic grows around it clears the tap.
DIFF_TO_TAP = 420
WELL_ENCLOSURE = 330
WELL_TO_NDIFF = 340
WELL_SPACING = 2000
METAL1_SPACING = 140
MIN_WIDTH = round(kit.MIN_WIDTH_UM * 1000)
MIN_LENGTH = round(kit.MIN_LENGTH_UM * 1000)

# gate head, from the diffusion edge
POLY_BAR = (185, 455)
GATE_CUT = (235, 405)
GATE_PAD = (155, 485)
GATE_VIA = (190, 450)
DRAIN_BAR = (625, 885)
SOURCE_BAR = (-400, -140)
# device footprint, from the diffusion's left edge
PAD_OFFSET = -370
PAD_WIDTH = 260
FOOT_LEFT = -510
FOOT_RIGHT = 150
METAL_MARGIN = 70

# routing pitches and widths
COLUMN_PITCH = 460
COLUMN_WIDTH = 280
TRACK_PITCH = 660
TRACK_WIDTH = 330
TRUNK_PITCH = 660
TRUNK_WIDTH = 330
VIA1 = 260
VIA2 = 280
VIA3 = 320
# wire ends past the last via
COLUMN_END = 190
TRACK_END = 200
TRUNK_END = 200
TRACK_MIN_LENGTH = 800

# MIM capacitor: capm between a metal3 and a metal4 plate
MIM_MIN = 2000
MIM_MAX = 40000
MIM_PLATE_ENCLOSURE = 140
# Magic cuts via3 60 nm inside a mimcapcontact, so an 80 nm inset keeps the 140 nm of capm
# around every via3 (capm.4).
MIM_CONTACT_INSET = 80
MIM_TOP_OVERLAP = 40
# Metal3 of other nets keeps 1.34 um from capm, so the pins sit that far above it plus half
# their metal3 pad.
MIM_TO_METAL3 = 1340
MIM_PIN_PAD = 730
MIM_PIN_RISE = 1800
MIM_TOP_PIN = 600
MIM_TAB = 600

# poly resistors between xpc contacts: the 2 kohm/sq one (uhrpoly) at 0.35 um and the
# 300 ohm/sq one (xhrpoly) at 2.85 um, widths that Magic extracts as sized devices
RESISTOR_LAYERS = {("xres", 350): "uhrpoly", ("hres", 2850): "xhrpoly"}
XRES_WIDTH = 350
XRES_CONTACT = 2160
# Magic adds 160 nm to the drawn body, which is the length that the model takes, so a body is
# drawn that much shorter than its schematic length.
XRES_END_LENGTH = 160
# The drawn body must be no shorter than its width (P+ poly.1a).
XRES_MIN_LENGTH = XRES_WIDTH + XRES_END_LENGTH
XRES_GAP = 480
XRES_PITCH = XRES_WIDTH + XRES_GAP
XRES_CUT_INSET = (80, 90)
XRES_METAL_INSET = (50, 30)
XRES_VIA_MARGIN = 90
XRES_BAND = VIA1 + 2 * XRES_VIA_MARGIN


def snap(value):
    return int(RESOLUTION * round(value / RESOLUTION))


def box(layer, x0, y0, x1, y1):
    return (layer, (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def mirror_y(shapes):
    return [(layer, (x0, -y1, x1, -y0)) for layer, (x0, y0, x1, y1) in shapes]


def mirror_x(shapes):
    return [(layer, (-x1, y0, -x0, y1)) for layer, (x0, y0, x1, y1) in shapes]


def shift(shapes, dx, dy):
    return [(layer, (x0 + dx, y0 + dy, x1 + dx, y1 + dy)) for layer, (x0, y0, x1, y1) in shapes]


def finger_pitch(length):
    return length + STRIP


def diffusion_width(length, fingers):
    return fingers * finger_pitch(length) + STRIP


# transistor

def mos_shapes(kind, width, length, fingers, bar_left, bar_right, source="rail", rail_gap=0):
    """One device in its own diffusion, with the origin at the diffusion's bottom-left corner.

    Gates join in a poly bar above the diffusion, with the gate pad to the left. Drain strips
    rise to a metal1 bar above the pad, and source strips drop to the rail or to a source bar.
    A PMOS is drawn mirrored, with its origin at the top-left corner and its pins below.
    """
    check_device(kind, width, length, fingers)
    layers = LAYERS[kind]
    pitch = finger_pitch(length)
    right = diffusion_width(length, fingers)
    shapes = [box(layers["diff"], 0, 0, right, width)]

    # draw gates and poly head
    last_gate = 0
    for index in range(fingers):
        gate = index * pitch + STRIP
        last_gate = gate + length
        shapes.append(box(layers["gate"], gate, 0, last_gate, width))
        shapes.append(box("poly", gate, -ENDCAP, last_gate, 0))
        shapes.append(box("poly", gate, width, last_gate, width + POLY_BAR[0]))
    pad = PAD_OFFSET
    shapes.append(box("poly", pad - 35, width + POLY_BAR[0], last_gate, width + POLY_BAR[1]))
    shapes.append(box("polycont", pad + 45, width + GATE_CUT[0], pad + 215, width + GATE_CUT[1]))
    shapes.append(box("locali", pad - 40, width + GATE_CUT[0], pad + 300, width + GATE_CUT[1]))
    shapes.append(box("viali", pad + 45, width + GATE_CUT[0], pad + 215, width + GATE_CUT[1]))
    shapes.append(box("metal1", pad, width + GATE_PAD[0], pad + PAD_WIDTH, width + GATE_PAD[1]))
    shapes.append(box("via1", pad, width + GATE_VIA[0], pad + PAD_WIDTH, width + GATE_VIA[1]))

    # draw source and drain strips
    for index in range(fingers + 1):
        x = index * pitch
        cut = (x + CONTACT_MARGIN, CONTACT_MARGIN, x + STRIP - CONTACT_MARGIN, width - CONTACT_MARGIN)
        shapes.append(box(layers["contact"], *cut))
        shapes.append(box("locali", cut[0], -20, cut[2], width + 20))
        shapes.append(box("viali", *cut))
        shapes.append(box("metal1", x + 30, 0, x + STRIP - 30, width))
        if index % 2:
            shapes.append(box("metal1", x + 30, width, x + STRIP - 30, width + DRAIN_BAR[1]))
        elif source == "rail":
            shapes.append(box("metal1", x + 30, -rail_gap - 240, x + STRIP - 30, 0))
        else:
            shapes.append(box("metal1", x + 30, SOURCE_BAR[0], x + STRIP - 30, 0))

    # draw pin bars
    shapes.append(box("metal1", bar_left, width + DRAIN_BAR[0], bar_right, width + DRAIN_BAR[1]))
    if source != "rail":
        shapes.append(box("metal1", bar_left, SOURCE_BAR[0], bar_right, SOURCE_BAR[1]))
    if kind == "pfet":
        shapes = mirror_y(shapes)
    return shapes


def mos_pins(kind, width):
    """Height of each pin's via1 above the diffusion's bottom edge, or below a PMOS's top edge."""
    sign = 1 if kind == "nfet" else -1
    return {
        "G": sign * (width + sum(GATE_VIA) // 2),
        "D": sign * (width + sum(DRAIN_BAR) // 2),
        "S": sign * (sum(SOURCE_BAR) // 2),
    }


def check_device(kind, width, length, fingers):
    if kind not in LAYERS:
        raise ValueError(f"unknown device kind {kind!r}")
    if not width or width < MIN_WIDTH:
        raise ValueError(f"device width {width} nm is below {MIN_WIDTH} nm")
    if not length or length < MIN_LENGTH:
        raise ValueError(f"device length {length} nm is below {MIN_LENGTH} nm")
    if int(fingers) != fingers or fingers < 1:
        raise ValueError(f"finger count {fingers} is not a positive integer")
    if width % RESOLUTION or length % RESOLUTION:
        raise ValueError(f"device size {width}/{length} nm is off the {RESOLUTION} nm grid")


# taps and rings

def tap_strip(kind, x0, y0, x1, y1):
    """Tap of the well or substrate that holds devices of this kind, contacted to metal1."""
    tap, cut = WELL_TAP[kind]
    if x1 - x0 >= y1 - y0:
        inner = (x0 + TAP_END, y0 + CONTACT_MARGIN, x1 - TAP_END, y1 - CONTACT_MARGIN)
    else:
        inner = (x0 + CONTACT_MARGIN, y0 + TAP_END, x1 - CONTACT_MARGIN, y1 - TAP_END)
    return [box(tap, x0, y0, x1, y1), box("locali", x0, y0, x1, y1), box(cut, *inner),
            box("viali", *inner), box("metal1", x0, y0, x1, y1)]


def ring(kind, x0, y0, x1, y1, rungs=()):
    """Closed tap ring with horizontal rungs at the given heights (bottom edges)."""
    shapes = []
    levels = sorted({y0, *rungs, y1 - TAP})
    for level in levels:
        shapes += tap_strip(kind, x0, level, x1, level + TAP)
    for lower, upper in zip(levels, levels[1:]):
        shapes += tap_strip(kind, x0, lower + TAP, x0 + TAP, upper)
        shapes += tap_strip(kind, x1 - TAP, lower + TAP, x1, upper)
    return shapes


# vias

def via_stack(bottom, top, x, y):
    """Square vias from one metal to another centred on a point, with pads that meet the rules."""
    metals = ["metal1", "metal2", "metal3", "metal4"]
    stack = metals[metals.index(bottom):metals.index(top) + 1]
    size = {"via1": VIA1, "via2": VIA2, "via3": VIA3}
    pads = {"metal1": (VIA1, VIA1 + 60), "metal2": (VIA2, VIA2 + 90),
            "metal3": (TRACK_WIDTH, 730), "metal4": (TRUNK_WIDTH, 730)}
    shapes = []
    for lower, upper in zip(stack, stack[1:]):
        name = {"metal1": "via1", "metal2": "via2", "metal3": "via3"}[lower]
        half = size[name] // 2
        shapes.append(box(name, x - half, y - half, x + half, y + half))
    for metal in stack:
        width, height = pads[metal]
        shapes.append(box(metal, x - width // 2, y - height // 2, x + width // 2, y + height // 2))
    return shapes


# MIM capacitor

def check_mim(width, length):
    for size in (width, length):
        if not MIM_MIN <= size <= MIM_MAX:
            raise ValueError(f"capacitor side {size} nm is outside {MIM_MIN} to {MIM_MAX} nm")
        if size % RESOLUTION:
            raise ValueError(f"capacitor side {size} nm is off the {RESOLUTION} nm grid")


def mim_pins(width, length):
    """The metal2 pin of each plate, above the capacitor: top plate left, bottom plate right."""
    y = length + MIM_PIN_RISE
    return {"top": (MIM_TOP_PIN, y), "bottom": (width + MIM_PLATE_ENCLOSURE - MIM_TAB // 2, y)}


def mim_shapes(width, length):
    """MIM capacitor of width (x) by length (y), origin at the capm's lower-left corner.

    The metal4 top plate leads up to a via stack down to metal2, and the metal3 bottom plate
    has a tab at its upper-right corner with a via2.
    """
    check_mim(width, length)
    inset, enclosure = MIM_CONTACT_INSET, MIM_PLATE_ENCLOSURE
    top = inset - MIM_TOP_OVERLAP
    shapes = [box("mimcap", 0, 0, width, length),
              box("mimcapcontact", inset, inset, width - inset, length - inset),
              box("metal4", top, top, width - top, length - top),
              box("metal3", -enclosure, -enclosure, width + enclosure, length + enclosure)]
    pins = mim_pins(width, length)

    # lead the top plate to its pin
    x, y = pins["top"]
    shapes.append(box("metal4", x - TRUNK_WIDTH // 2, length - top, x + TRUNK_WIDTH // 2, y))
    shapes += via_stack("metal2", "metal4", x, y)

    # extend the bottom plate to its pin
    x, y = pins["bottom"]
    shapes.append(box("metal3", width + enclosure - MIM_TAB, length, width + enclosure,
                      y + MIM_PIN_PAD // 2))
    shapes += via_stack("metal2", "metal3", x, y)
    return shapes


# poly resistor

def check_xres(width, length, kind="xres"):
    if (kind, width) not in RESISTOR_LAYERS:
        drawn = ", ".join(f"{name} {size} nm" for name, size in RESISTOR_LAYERS)
        raise ValueError(f"resistor width {width} nm of kind {kind} is not drawn (only {drawn})")
    if length < max(XRES_MIN_LENGTH, width + XRES_END_LENGTH):
        raise ValueError(f"resistor length {length} nm is below "
                         f"{max(XRES_MIN_LENGTH, width + XRES_END_LENGTH)} nm")
    if length % RESOLUTION:
        raise ValueError(f"resistor length {length} nm is off the {RESOLUTION} nm grid")


def xres_layout(lengths, kind="xres", width=XRES_WIDTH):
    """Shapes and node pins of poly resistor strips in series, side by side.

    lengths are the schematic lengths in nm. Strip i runs from node i to node i + 1, and the
    strips join alternately at the top and at the bottom with metal1, so node k lies at the
    bottom for even k and at the top for odd k. A node's pin is the point between its strips
    (or beside an end strip) where a via1 can go.
    """
    for length in lengths:
        check_xres(width, length, kind)
    layer = RESISTOR_LAYERS[(kind, width)]
    contact, pitch = XRES_CONTACT, width + XRES_GAP
    bodies = [length - XRES_END_LENGTH for length in lengths]
    count = len(lengths)
    band = XRES_BAND
    shapes, pins = [], []

    # find each top node's band, at the top of its taller strip
    def strips(node):
        return [index for index in (node - 1, node) if 0 <= index < count]

    tops = {node: max(bodies[index] for index in strips(node)) + contact - XRES_METAL_INSET[1]
            for node in range(1, count + 1, 2)}

    # draw strips and contacts
    for index, body in enumerate(bodies):
        x = index * pitch
        shapes.append(box(layer, x, 0, x + width, body))
        top_node = index + 1 if index % 2 == 0 else index
        for y0, y1, metal_top in ((-contact, 0, -XRES_METAL_INSET[1]),
                                  (body, body + contact, tops[top_node])):
            shapes.append(box("xpc", x, y0, x + width, y1))
            cut_x, cut_y = XRES_CUT_INSET
            shapes.append(box("viali", x + cut_x, y0 + cut_y, x + width - cut_x, y1 - cut_y))
            metal_x, metal_y = XRES_METAL_INSET
            shapes.append(box("metal1", x + metal_x, y0 + metal_y, x + width - metal_x,
                              metal_top))

    # join the strips of each node and find its pin
    for node in range(count + 1):
        x = node * pitch - XRES_GAP // 2
        if node % 2:
            y1 = tops[node]
            y0 = y1 - band
        else:
            y0 = -contact + XRES_METAL_INSET[1]
            y1 = y0 + band
        joined = strips(node)
        reach = VIA1 // 2 + XRES_VIA_MARGIN
        left = min(joined[0] * pitch + XRES_METAL_INSET[0], x - reach)
        right = max(joined[-1] * pitch + width - XRES_METAL_INSET[0], x + reach)
        shapes.append(box("metal1", left, y0, right, y1))
        pins.append((x, (y0 + y1) // 2))
    return shapes, pins


def xres_shapes(lengths, kind="xres", width=XRES_WIDTH):
    return xres_layout(lengths, kind, width)[0]


# laygo2 templates

def _bbox(shapes):
    if not shapes:
        return np.array([[0, 0], [0, 0]])
    coords = np.array([xy for _, xy in shapes])
    return np.array([[coords[:, 0].min(), coords[:, 1].min()], [coords[:, 2].max(), coords[:, 3].max()]])


class ShapeTemplate(UserDefinedTemplate):
    """A laygo2 template whose instances paint the boxes that a drawing function returns."""

    def __init__(self, name, draw):
        self.draw = draw

        def bbox_func(params):
            return _bbox(draw(**params))

        def pins_func(params):
            return {}

        def generate_func(name=None, shape=None, pitch=None, transform="R0", params=None):
            shapes = draw(**params)
            elements = {f"{index}": Rect(xy=np.array([[x0, y0], [x1, y1]], dtype=int), layer=[layer, "drawing"])
                        for index, (layer, (x0, y0, x1, y1)) in enumerate(shapes)}
            size = _bbox(shapes)
            return VirtualInstance(name=name, libname=LIBRARY, cellname=self.name,
                                   xy=np.array([0, 0]), native_elements=elements, shape=shape,
                                   pitch=pitch, transform=transform,
                                   unit_size=size[1] - size[0], pins={}, params=params)

        super().__init__(bbox_func, pins_func, generate_func, name=name)


TEMPLATES = {
    "mos": ShapeTemplate("mos", mos_shapes),
    "tap": ShapeTemplate("tap", tap_strip),
    "ring": ShapeTemplate("ring", ring),
    "via": ShapeTemplate("via", via_stack),
    "shapes": ShapeTemplate("shapes", lambda shapes: shapes),
    "mim": ShapeTemplate("mim", mim_shapes),
    "xres": ShapeTemplate("xres", xres_shapes),
}


# grids

def placement_grid():
    return PlacementGrid(name="placement",
                         vgrid=OneDimGrid(name="x", scope=[0, RESOLUTION], elements=[0]),
                         hgrid=OneDimGrid(name="y", scope=[0, RESOLUTION], elements=[0]))


def _routing_grid(name, xpitch, ypitch, vlayer, hlayer, vwidth, hwidth, vend, hend, via):
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_x", scope=[0, xpitch], elements=[0]),
        hgrid=OneDimGrid(name=f"{name}_y", scope=[0, ypitch], elements=[0]),
        vwidth=CircularMapping([vwidth]), hwidth=CircularMapping([hwidth]),
        vextension=CircularMapping([vend]), hextension=CircularMapping([hend]),
        vlayer=CircularMapping([[vlayer, "drawing"]], dtype=object),
        hlayer=CircularMapping([[hlayer, "drawing"]], dtype=object),
        pin_vlayer=CircularMapping([[vlayer, "pin"]], dtype=object),
        pin_hlayer=CircularMapping([[hlayer, "pin"]], dtype=object),
        viamap=CircularMappingArray(elements=np.array([[via]], dtype=object), dtype=object),
        primary_grid="vertical",
        vextension0=CircularMapping([vend]), hextension0=CircularMapping([hend]))


def via_cut(lower, upper):
    """One via with the least metal of both layers that the rules ask for, centred on the origin."""
    if (lower, upper) == ("metal2", "metal3"):
        half = VIA2 // 2
        return [box("via2", -half, -half, half, half), box("metal2", -half, -half - 45, half, half + 45),
                box("metal3", -TRACK_WIDTH // 2, -TRACK_WIDTH // 2, TRACK_WIDTH // 2, TRACK_WIDTH // 2)]
    if (lower, upper) == ("metal3", "metal4"):
        half = VIA3 // 2
        return [box("via3", -half, -half, half, half),
                box("metal3", -half - 30, -TRACK_WIDTH // 2, half + 30, TRACK_WIDTH // 2),
                box("metal4", -TRUNK_WIDTH // 2, -TRUNK_WIDTH // 2, TRUNK_WIDTH // 2, TRUNK_WIDTH // 2)]
    raise ValueError(f"no via from {lower} to {upper}")


class ViaTemplate(ShapeTemplate):
    """Via of a routing grid, drawn at the grid point it is placed on."""

    def __init__(self, name, lower, upper):
        super().__init__(name, lambda: via_cut(lower, upper))

    def generate(self, name=None, shape=None, pitch=None, transform="R0", netmap=None, params=None):
        return super().generate(name=name, shape=shape, pitch=pitch, transform=transform, params={})


TEMPLATES["via23"] = ViaTemplate("via23", "metal2", "metal3")
TEMPLATES["via34"] = ViaTemplate("via34", "metal3", "metal4")

# Track ends fall on slots and on trunks, so the track grid steps by the greatest common divisor of
# both pitches.
TRACK_STEP = 20


def column_grid():
    """Metal2 columns on the column pitch, ending anywhere on the manufacturing grid."""
    return _routing_grid("columns", COLUMN_PITCH, RESOLUTION, "metal2", "metal3", COLUMN_WIDTH,
                         TRACK_WIDTH, COLUMN_END, TRACK_END, TEMPLATES["via23"])


def track_grid():
    """Metal3 tracks on the track pitch, with via2 down to the columns."""
    return _routing_grid("tracks", TRACK_STEP, TRACK_PITCH, "metal2", "metal3", COLUMN_WIDTH,
                         TRACK_WIDTH, COLUMN_END, TRACK_END, TEMPLATES["via23"])


def trunk_grid():
    """Metal4 trunks on the trunk pitch, with via3 down to the tracks."""
    return _routing_grid("trunks", TRUNK_PITCH, RESOLUTION, "metal4", "metal3", TRUNK_WIDTH,
                         TRACK_WIDTH, TRUNK_END, TRACK_END, TEMPLATES["via34"])


def boxes(objects):
    """Boxes of laygo2 rects and via instances, as the Magic export paints them."""
    if not isinstance(objects, (list, tuple)):
        objects = [objects]
    result = []
    for item in objects:
        if isinstance(item, VirtualInstance):
            dx, dy = item.xy
            for element in item.native_elements.values():
                (x0, y0), (x1, y1) = np.sort(element.xy, axis=0)
                result.append(box(element.layer[0], x0 + dx, y0 + dy, x1 + dx, y1 + dy))
        elif isinstance(item, Rect):
            (x0, y0), (x1, y1) = np.sort(item.xy, axis=0)
            result.append(box(item.layer[0], x0 - item.hextension, y0 - item.vextension,
                              x1 + item.hextension, y1 + item.vextension))
        else:
            raise TypeError(f"cannot draw {type(item).__name__}")
    return result
