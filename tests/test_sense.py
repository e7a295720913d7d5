"""Nonoverlap sense coverage check"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cocoa_drive import kit
from cocoa_drive.cells.driver import sense
from cocoa_drive.cells import driver
from cocoa_drive.cli import main
from cocoa_drive.netlist import Device

ROOT = Path(__file__).resolve().parent.parent
VARIANTS = ROOT / "tests" / "faults" / "variants"


@pytest.fixture
def good(tmp_path):
    path = tmp_path / "driver.spice"
    path.write_text(driver.build().spice())
    return path


def rewire(path, gate, old, new):
    """Move every device of one gate from input net old to net new."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith(f"XM{gate}_"):
            line = re.sub(rf" {old} ", f" {new} ", line)
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")


def run(path, capsys):
    code = main(["sense", str(path)])
    return code, capsys.readouterr()


def test_generated_netlist_passes(good, capsys):
    print("checking the default driver netlist")
    code, out = run(good, capsys)
    assert code == 0, out.out + out.err
    assert "12 leg gates (6 pull-up, 6 pull-down)" in out.out
    assert "stays off while one of them is on (126 cases" in out.out


def test_every_case_of_the_other_side_is_evaluated(good):
    print("checking the case count: 63 for each side of six leg gates")
    coverage = sense.check(good)
    assert coverage.cases == 2 * (2 ** 6 - 1)
    assert not coverage.missing and not coverage.overlaps


@pytest.mark.parametrize("gate, old, new, leg", [("pd_sense1", "gn5", "gn4", "gp0"),
                                                  ("pu_sense0", "gp0", "gp1", "gn0")],
                         ids=["pull-down sense", "pull-up sense"])
def test_sense_missing_one_leg_fails(good, capsys, gate, old, new, leg):
    print(f"checking {gate} reading {new} in place of {old}")
    rewire(good, gate, old, new)
    code, out = run(good, capsys)
    assert code == 1
    assert f"leg gate {leg} does not read {old}" in out.out
    assert f"read {new}" not in out.out


@pytest.mark.parametrize("gate, old, new, side", [("pd_sense0", "gn0", "gn1", "gp"),
                                                   ("pu_sense1", "gp5", "gp3", "gn")])
def test_only_the_missing_side_is_named(good, gate, old, new, side):
    print(f"checking that {gate} reading {new} for {old} names {old} for the {side} legs only")
    rewire(good, gate, old, new)
    missing = sense.check(good).missing
    assert sorted(missing) == [f"xdut.{side}{index}" for index in range(6)]
    assert all(absent == [f"xdut.{old}"] for absent in missing.values())


def test_missing_netlist_fails(tmp_path, capsys):
    print("checking a netlist that does not exist")
    code, out = run(tmp_path / "none.spice", capsys)
    assert code == 2
    assert "no netlist" in out.err


@pytest.mark.parametrize("text", [
    "* cut short\n.subckt driver DOUT PAD VDDIO_Q VSS\nXM1 PAD\n.ends driver\n",
    "* no ends\n.subckt driver DOUT PAD VDDIO_Q VSS\n",
    "* wrong cell\n.subckt other A\n.ends other\n",
], ids=["short device line", "no ends", "no driver"])
def test_garbled_netlist_fails(tmp_path, capsys, text):
    print("checking a garbled netlist")
    path = tmp_path / "driver.spice"
    path.write_text(text)
    code, out = run(path, capsys)
    assert code == 2
    assert "cannot check" in out.err


def test_binary_netlist_fails(tmp_path, capsys):
    print("checking a binary file")
    path = tmp_path / "driver.spice"
    path.write_bytes(bytes(range(256)) * 2)
    code, out = run(path, capsys)
    assert code == 2


def test_netlist_without_pull_down_legs_fails(good, capsys):
    print("checking a netlist with its pull-down legs removed")
    lines = [line for line in good.read_text().splitlines() if not line.startswith("XMpd_leg")]
    good.write_text("\n".join(lines) + "\n")
    code, out = run(good, capsys)
    assert code == 2
    assert "no pull-down leg" in out.err


def patched_netlist(tmp_path, patch):
    """The default driver netlist of a copy of the package with patch applied."""
    shutil.copytree(ROOT / "cocoa_drive", tmp_path / "cocoa_drive",
                    ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = tmp_path / "driver.spice"
    script = f"from cocoa_drive.cells import driver; open({str(netlist)!r}, 'w').write(driver.build().spice())"
    subprocess.run([sys.executable, "-c", script], cwd=tmp_path, check=True)
    return netlist


PLANTED = [(VARIANTS / "sense_partial.patch", "does not read"),
           (VARIANTS / "nonoverlap_sense_tied.patch", "does not read"),
           (ROOT / "tests" / "faults" / "nonoverlap_removed.patch", "does not read"),
           (VARIANTS / "pu_all_nand.patch", "can turn on")]


@pytest.mark.parametrize("patch, says", PLANTED, ids=[patch.name for patch, _ in PLANTED])
def test_planted_nonoverlap_faults_fail(tmp_path, patch, says):
    print(f"checking the netlist of a copy with {patch.name}")
    netlist = patched_netlist(tmp_path, patch)
    done = subprocess.run([sys.executable, "-m", "cocoa_drive", "sense", str(netlist)], cwd=tmp_path,
                          capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 1, done.stdout + done.stderr
    assert says in done.stdout


def test_pu_all_nand_fails_on_function_only(tmp_path):
    print("checking the netlist of a copy with pu_all built as a NAND")
    netlist = patched_netlist(tmp_path, VARIANTS / "pu_all_nand.patch")
    coverage = sense.check(netlist)
    assert coverage.missing == {}
    assert coverage.overlaps == {f"xdut.gn{index}": ["xdut.gp0"] for index in range(6)}
    done = subprocess.run([sys.executable, "-m", "cocoa_drive", "sense", str(netlist)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "sense: leg gate gn3 can turn on while gp0 is on" in done.stdout
    assert "sense: FAIL" in done.stdout


def test_settling_limit(good):
    print("checking the evaluation at its round limit and one round short of it")
    needed = sense.check(good).rounds
    assert sense.check(good, rounds=needed).overlaps == {}
    with pytest.raises(sense.SenseError, match=f"does not settle in {needed - 1} rounds"):
        sense.check(good, rounds=needed - 1)


def test_missing_supply_port_fails(good, capsys):
    print("checking a netlist whose driver has no VDD port")
    lines = good.read_text().splitlines()
    lines = [line.replace(" VDD ", " ") if line.startswith(".subckt") else line for line in lines]
    good.write_text("\n".join(lines) + "\n")
    code, out = run(good, capsys)
    assert code == 2
    assert "no supply port VDD" in out.err


def test_resistor_fails(good, capsys):
    print("checking a netlist with a resistor in the driver")
    good.write_text(good.read_text().replace(".ends", "Rshort d_q d_b 1k\n.ends", 1))
    code, out = run(good, capsys)
    assert code == 2
    assert "resistors" in out.err


def transistor(name, channel, drain, gate, source):
    kind = f"sky130_fd_pr__{channel}fet_g5v0d10v5"
    nets = {"d": drain, "g": gate, "s": source, "b": source}
    return Device(name, kind, nets, kit.rating(kind))


def nand2(y, a, b):
    return [transistor("n0", "n", y, a, "s0"), transistor("n1", "n", "s0", b, "vss"),
            transistor("p0", "p", y, a, "vdd"), transistor("p1", "p", y, b, "vdd")]


@pytest.mark.parametrize("a, b, level", [(0, sense.X, 1), (sense.X, 0, 1), (1, 1, 0),
                                         (1, sense.X, sense.X), (sense.X, 1, sense.X)])
def test_nand_levels(a, b, level):
    print(f"checking a NAND with inputs {a} and {b}")
    levels = {"a": a, "b": b, "vdd": 1, "vss": 0, "y": sense.X, "s0": sense.X}
    assert sense.evaluate(["s0", "y"], nand2("y", "a", "b"), levels)["y"] == level


def test_fight_is_unknown():
    print("checking an output pulled up and down at once")
    devices = [transistor("n0", "n", "y", "a", "vss"), transistor("p0", "p", "y", "b", "vdd")]
    levels = {"a": 1, "b": 0, "vdd": 1, "vss": 0, "y": sense.X}
    assert sense.evaluate(["y"], devices, levels)["y"] is sense.X


def test_unknown_source_is_unknown():
    print("checking an output passed from an unknown port")
    devices = [transistor("n0", "n", "y", "a", "port")]
    levels = {"a": 1, "port": sense.X, "y": sense.X}
    assert sense.evaluate(["y"], devices, levels)["y"] is sense.X
