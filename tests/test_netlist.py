"""Netlist reader tests"""

from pathlib import Path

import pytest

from cocoa_drive import netlist

CASES = Path(__file__).resolve().parent / "cases"


def test_every_device_of_the_case_is_found_with_its_nets():
    print("checking the device list of a netlist with every rated kind")
    found, wiring = netlist.devices(CASES / "rating_devices.spice", "stack")
    by_name = {device.name: device for device in found}
    assert sorted(by_name) == ["xdut.xc1", "xdut.xd1.xr1", "xdut.xmn", "xdut.xmp", "xdut.xr2"]
    assert by_name["xdut.xd1.xr1"].nets == {"r0": "a", "r1": "xdut.inner", "b": "d"}
    assert by_name["xdut.xmp"].nets == {"d": "c", "g": "b", "s": "a", "b": "d"}
    assert by_name["xdut.xr2"].kind == "sky130_fd_pr__res_xhigh_po_0p35"
    assert wiring == {"capacitors": 1, "resistors": 1}


def test_a_missing_netlist_fails(tmp_path):
    print("checking a missing netlist")
    with pytest.raises(netlist.NetlistError, match="no netlist"):
        netlist.devices(tmp_path / "none.spice", "driver")


def test_a_garbled_line_fails():
    print("checking a garbled netlist line")
    with pytest.raises(netlist.NetlistError, match="rating_garbled.spice:4"):
        netlist.devices(CASES / "rating_garbled.spice", "stack")


@pytest.mark.parametrize("text, message", [
    (".subckt one a b\nX1 a sky130_fd_pr__cap_mim_m3_1\n", "no .ends"),
    (".subckt one a b\nX1 a sky130_fd_pr__cap_mim_m3_1 w=1\n.ends\n", "1 nodes"),
    (".subckt one a b\nC1 a\n.ends\n", "cannot read"),
    (".subckt one a b\n.include other.spice\nX1 a b sky130_fd_pr__cap_mim_m3_1\n.ends\n", "does not read"),
    (".subckt one a b\nV1 a b 1\n.ends\n", "not a device"),
    ("X1 a b sky130_fd_pr__cap_mim_m3_1\n", "outside any subcircuit"),
    (".subckt one a b\nR1 a b 1k\n.ends\n", "no device"),
    (".subckt other a b\nX1 a b sky130_fd_pr__cap_mim_m3_1\n.ends\n", "no subcircuit one"),
])
def test_a_broken_netlist_fails(tmp_path, text, message):
    print(f"checking a broken netlist: {message}")
    path = tmp_path / "broken.spice"
    path.write_text(text)
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.devices(path, "one")


def test_a_binary_netlist_fails(tmp_path):
    print("checking a netlist that is not text")
    path = tmp_path / "binary.spice"
    path.write_bytes(bytes(range(128, 256)) * 3)
    with pytest.raises(netlist.NetlistError, match="not a text netlist"):
        netlist.devices(path, "one")


def test_a_thin_oxide_device_fails_by_name():
    print("checking a 1.8 V device")
    with pytest.raises(netlist.NetlistError, match="sky130_fd_pr__nfet_01v8 .1, first xdut.xmthin"):
        netlist.devices(CASES / "rating_thin.spice", "stack")


def test_ports_follow_the_subcircuit_line_and_a_missing_cell_fails(tmp_path):
    print("reading the port order of a cell, and of a cell that is not there")
    path = tmp_path / "cell.spice"
    path.write_text("* x\n.subckt pvt_detector CLK_Q MODE_Q\n+ VDDIO_Q VSS\nX0 a b c d m\n.ends\n")
    assert netlist.subcircuit_ports(path, "pvt_detector") == ["CLK_Q", "MODE_Q", "VDDIO_Q", "VSS"]
    with pytest.raises(netlist.NetlistError, match="no subcircuit driver"):
        netlist.subcircuit_ports(path, "driver")
    with pytest.raises(netlist.NetlistError):
        netlist.subcircuit_ports(tmp_path / "absent.spice", "driver")
