"""Sizing tool for a slew-controlled SKY130 output buffer"""

__version__ = "0.1.0"
