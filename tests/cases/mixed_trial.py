"""Trial cell of logic, transistor groups and passives

Run from the project's root to write its netlist and layout:

    python3 tests/cases/mixed_trial.py [OUT]

which writes OUT/netlist/mixed_trial.spice and OUT/layout/mixed_trial.gds (OUT defaults to
build/outbuf).
"""

import sys
from pathlib import Path

from cocoa_drive.circuit import Cell, capacitor, group, inverter, nand, resistor
from cocoa_drive.layout import build_layout, engine

NAME = "mixed_trial"
PORTS = ["EN", "BIAS", "Y", "REF4", "VDDIO_Q", "VSS"]
RAILS = dict(supply="VDDIO_Q", ground="VSS", well="VDDIO_Q")
# string taps from the top, VDDIO_Q to VSS
STRING = ["VDDIO_Q", "ref5", "REF4", "ref3", "ref2", "ref1", "VSS"]


def build():
    cell = Cell(NAME, list(PORTS))
    cell.gates = [
        group("cmp", [("nfet", "in0", "mirror", "SAMPLE", "tail", 6.0, 1.0),
                      ("nfet", "in1", "outc", "ref3", "tail", 6.0, 1.0),
                      ("pfet", "load0", "mirror", "mirror", "VDDIO_Q", 4.0, 2.0),
                      ("pfet", "load1", "outc", "mirror", "VDDIO_Q", 4.0, 2.0),
                      ("nfet", "tail", "tail", "BIAS", "VSS", 10.0, 2.0)], **RAILS),
        group("pass", [("nfet", "n", "SAMPLE", "EN", "ref1", 2.0, 0.5),
                       ("pfet", "p", "SAMPLE", "ENB", "ref1", 4.0, 0.5)], **RAILS),
        inverter("en_inv", "EN", "ENB", wn=1.0, wp=2.0, **RAILS),
        inverter("out_inv", "outc", "outb", wn=1.0, wp=2.0, **RAILS),
        nand("out_nand", ["outb", "EN"], "Y", wn=1.0, wp=2.0, **RAILS),
    ]
    cell.passives = [
        capacitor("sample", "VSS", "SAMPLE", 20.0, 20.0),
        capacitor("bias", "BIAS", "VDDIO_Q", 10.0, 30.0),
    ]
    for index, (upper, lower) in enumerate(zip(STRING, STRING[1:])):
        cell.passives.append(resistor(f"string{index}", upper, lower, 20.0))
    return cell


def write(out):
    cell = build()
    netlist = Path(out) / "netlist" / f"{NAME}.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(cell.spice(title=f"{NAME}, written by cocoa-drive from {__file__}"))
    print(f"wrote {netlist}")
    print(f"wrote {build_layout(cell, Path(out) / 'layout', engine.plan_mixed)}")


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else "build/outbuf")
