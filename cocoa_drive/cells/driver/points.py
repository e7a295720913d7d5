"""Driver corners and codes"""

from dataclasses import dataclass

from ...corners import ModePoint, mode_pins

# the codes that the corner detectors give at each process, (P, N)
PROCESS_CODES = {"tt": (1, 1), "ss": (0, 0), "ff": (2, 2), "sf": (0, 2), "fs": (2, 0)}

# Every round also runs the MODE-high mode at these corners, where a pull-down leg behind its
# own predriver is compared with the hand value.
PREDRIVER_CORNERS = ("fs_100C_lo", "sf_0C_hi")


@dataclass
class LegPoint(ModePoint):
    """A corner in one mode with the codes that the detectors give there and the MODE level."""
    p_code: int = 1
    n_code: int = 1
    mode_pin: int = 0

    def code(self, device):
        return self.p_code if device == "p" else self.n_code


def leg_points(points, modes):
    """The mode points with their process codes and MODE levels."""
    pins = mode_pins(modes)
    return [LegPoint(**vars(point), p_code=PROCESS_CODES[point.process][0],
                     n_code=PROCESS_CODES[point.process][1], mode_pin=pins[point.mode])
            for point in points]
