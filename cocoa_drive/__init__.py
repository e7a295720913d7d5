"""Sizing tool for a slew-controlled SKY130 output buffer"""

from pathlib import Path

__version__ = "0.1.0"

# ngspice decks, a folder for each cell
BENCHES = Path(__file__).resolve().parent.parent / "benches"
