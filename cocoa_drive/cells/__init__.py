"""Cells of the output buffer"""

from . import driver

CELLS = {driver.NAME: driver}
