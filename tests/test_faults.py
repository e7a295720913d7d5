"""Planted faults"""

import json
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
OUT = ROOT / "build" / "outbuf"


def entries():
    config = tomllib.loads((ROOT / "signoff" / "outbuf.toml").read_text())
    return config.get("fault", [])


def test_every_patch_has_an_entry_and_a_header():
    print("checking fault headers and entries")
    listed = {Path(entry["patch"]).name for entry in entries() if "patch" in entry}
    patches = sorted(FAULTS.glob("*.patch"))
    assert patches, "no fault patches found"
    for patch in patches:
        assert patch.name in listed, f"{patch.name} has no [[fault]] entry"
        head = patch.read_text().splitlines()[0].lower()
        assert "deliberate test bug" in head, f"{patch.name} does not start by saying it is a test bug"


@pytest.mark.parametrize("patch", sorted(FAULTS.glob("**/*.patch")), ids=lambda path: path.name)
def test_patch_applies_to_the_tree(patch):
    print(f"checking that {patch.name} applies")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def load_built(name):
    path = OUT / name
    if not path.exists():
        pytest.fail(f"{path} is missing: run make first")
    return json.loads(path.read_text())


def test_leg_halved_removes_more_than_the_margin():
    print("checking the leg that leg_halved halves against the weakest-corner margin")
    sizes = load_built("sizes/driver.json")
    report = load_built("report/driver.json")
    patch = (FAULTS / "leg_halved.patch").read_text()
    assert "sizes.legs_p[1] //= 2" in patch

    # legs 0 and 1 are the ones on in every code of the 1.8 V mode
    always_on = sizes["legs_p"][:2]
    assert sizes["legs_p"][1] == max(always_on)

    removed = (sizes["legs_p"][1] - sizes["legs_p"][1] // 2) * sizes["leg_finger_p"]
    margin = report["final"]["margins"]["1v8_rise"]["width_margin_um"]
    print(f"  removed {removed:.1f} um against a margin of {margin:.1f} um")
    assert removed > margin
