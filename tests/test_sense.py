"""Nonoverlap sense coverage check"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cocoa_drive.cells.driver import sense
from cocoa_drive.cells import driver
from cocoa_drive.cli import main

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
    _, missing = sense.check(good)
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


@pytest.mark.parametrize("patch", [VARIANTS / "sense_partial.patch",
                                   VARIANTS / "nonoverlap_sense_tied.patch",
                                   ROOT / "tests" / "faults" / "nonoverlap_removed.patch"],
                         ids=lambda path: path.name)
def test_planted_nonoverlap_faults_fail(tmp_path, patch):
    print(f"checking the netlist of a copy with {patch.name}")
    shutil.copytree(ROOT / "cocoa_drive", tmp_path / "cocoa_drive",
                    ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = tmp_path / "driver.spice"
    script = f"from cocoa_drive.cells import driver; open({str(netlist)!r}, 'w').write(driver.build().spice())"
    subprocess.run([sys.executable, "-c", script], cwd=tmp_path, check=True)
    done = subprocess.run([sys.executable, "-m", "cocoa_drive", "sense", str(netlist)], cwd=tmp_path,
                          capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "does not read" in done.stdout
