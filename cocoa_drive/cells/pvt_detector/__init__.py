"""Corner detector cell"""

from ...layout import engine
from .. import CellKind
from .circuit import NAME, DetectorSizes, build
from .sizing import size


def floorplan(cell, route=True):
    return engine.plan_mixed(cell, route=route)


CELL = CellKind(name=NAME, sizes=DetectorSizes, build=build, floorplan=floorplan, size=size)

__all__ = ["CELL", "NAME", "DetectorSizes", "build", "floorplan", "size"]
