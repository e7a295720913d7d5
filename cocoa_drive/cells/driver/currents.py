"""Driver leg and strap currents"""

import math
from dataclasses import dataclass

from ...kit import CURRENT_DENSITY_MA_UM
from ...layout.tech import RESOLUTION
from .circuit import LEG_ROLES, LOAD
from .legs import roles_on

# The bars, strips and straps carry continuous toggling at this bit rate into the load that
# the legs were sized for, at the highest pad supply of each MODE level (+10 %), within the
# estimates of kit.CURRENT_DENSITY_MA_UM. The sizing loop scales the leg fingers with the load,
# and the current of each finger is taken at that same load. A cell without a load of its own
# takes the default specification's. tests/test_currents.py holds these to spec/outbuf.toml.
TOGGLE_RATE = 100e6
VDDIO_HIGH = {1: 3.63, 0: 1.98}
CODES = (0, 1, 2)

# The side current is CL*VDDIO per edge and one edge of each kind every two bits. The allowance
# covers the crowbar charge (at most 5 % of CL*VDDIO by the specification), the PAD node's own
# junction and wiring capacitance, and the part of the predriver's leg gate charge that returns
# through the leg sources. At 100 Mb/s the toggle bench gave 5 % (3.3 V mode) and 6 % (1.8 V
# mode) over CL*VDDIO per edge at tt and at every corner with the high supplies.
ALLOWANCE = 0.2


class CurrentError(ValueError):
    pass


def side_current(vddio, rate=TOGGLE_RATE, load=LOAD):
    """Mean current in mA through the legs of one side while DOUT toggles at rate bit/s."""
    if not (vddio > 0 and rate > 0 and load > 0):
        raise CurrentError(f"no side current for VDDIO {vddio} V, {rate} bit/s, {load} F")
    return 1e3 * (1 + ALLOWANCE) * load * vddio * rate / 2


def width_for(current_ma, metal):
    """Least width in nm, on the layout grid, that carries current_ma within the metal's estimate."""
    if metal not in CURRENT_DENSITY_MA_UM:
        raise CurrentError(f"no current estimate for {metal!r}")
    if not current_ma >= 0:
        raise CurrentError(f"current {current_ma} mA on {metal} is not a current")
    # Round off the float error first, so that a current exactly at the estimate is not
    # taken one grid step wider.
    steps = round(1000 * current_ma / CURRENT_DENSITY_MA_UM[metal] / RESOLUTION, 6)
    return RESOLUTION * math.ceil(steps)


@dataclass(frozen=True)
class LegLoad:
    """Largest mean currents in mA of one leg array over both modes and every code."""
    finger: float
    rows: tuple
    side: float


def enabled_fingers(legs, rows, mode_pin, code):
    """Fingers that are on for a MODE level and a code: in the circuit, and drawn in each row.

    legs come in role order and rows hold (gate net, fingers) groups.
    """
    if len(legs) > len(LEG_ROLES):
        raise CurrentError(f"{len(legs)} legs, but only {len(LEG_ROLES)} leg roles")
    on = roles_on(mode_pin, code)
    nets = {leg.devices[0].gate for leg, role in zip(legs, LEG_ROLES) if on[role]}
    total = sum(leg.devices[0].fingers for leg in legs if leg.devices[0].gate in nets)
    if not total:
        raise CurrentError(f"no leg is on for MODE {mode_pin} and code {code}")
    return total, [sum(count for net, count in groups if net in nets) for groups in rows]


def leg_load(legs, rows, rate=TOGGLE_RATE, load=LOAD):
    """Largest currents of a leg array over both modes and every code, into load (F).

    The side current is shared by the enabled fingers of the circuit, so that a leg drawn
    with fewer fingers than the circuit has moves no current onto the other fingers.
    """
    finger, side, row_currents = 0.0, 0.0, [0.0] * len(rows)
    for mode_pin, vddio in VDDIO_HIGH.items():
        current = side_current(vddio, rate, load)
        side = max(side, current)
        for code in CODES:
            total, drawn = enabled_fingers(legs, rows, mode_pin, code)
            finger = max(finger, current / total)
            row_currents = [max(old, current * count / total)
                            for old, count in zip(row_currents, drawn)]
    return LegLoad(finger, tuple(row_currents), side)


def run_load(legs, rows, mode_pin, code, current):
    """Currents of a leg array whose side carried current (mA) in one mode and code."""
    total, drawn = enabled_fingers(legs, rows, mode_pin, code)
    return LegLoad(current / total, tuple(current * count / total for count in drawn), current)


def bar_current(load):
    """A metal2 source or drain bar carries the current of its row, the most at its strap."""
    return max(load.rows)


def strip_current(load, finger_width, via_bands):
    """Current of a metal1 strip over a source or drain shared by two fingers.

    Current enters the strip evenly along the finger and leaves it through the via1 into its
    bar, so the strip carries at most the share collected beyond the via. via_bands holds the
    (start, end) of the source and of the drain via along the finger, from the diffusion's
    edge, in nm.
    """
    outside = 0.0
    for start, end in via_bands:
        if not 0 <= start < end <= finger_width:
            raise CurrentError(f"via band {(start, end)} is not inside a {finger_width} nm finger")
        outside = max(outside, start, finger_width - end)
    return 2 * load.finger * outside / finger_width


def strap_current(*loads):
    """A metal3 io strap carries the whole side current of each array joined to it.

    The PAD strap carries each side's current in its own direction. Each direction is held to
    the estimate on its own, as if it flowed all the time.
    """
    return max(load.side for load in loads)


def bar_width(load):
    return width_for(bar_current(load), "metal2")


def strip_width(load, finger_width, via_bands):
    return width_for(strip_current(load, finger_width, via_bands), "metal1")


def strap_width(*loads):
    return width_for(strap_current(*loads), "metal3")
