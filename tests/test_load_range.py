"""Leg arrays over the load range"""

import json
from dataclasses import asdict
from pathlib import Path

import pytest

from cocoa_drive import flow, spec
from cocoa_drive.cells.driver import DriverSizes, build, currents, floorplan
from cocoa_drive.cells.driver import plan as driver_plan
from cocoa_drive.cli import main
from cocoa_drive.kit import CURRENT_DENSITY_MA_UM
from cocoa_drive.layout import legs

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SPEC = ROOT / "spec" / "outbuf.toml"

# sizes written by the sizing runs at each end of the range
LIGHT = CASES / "driver_sizes_10pf.json"
HEAVY = CASES / "driver_sizes_30pf.json"


def read_sizes(path, **changes):
    values = json.loads(path.read_text())
    values.update(changes)
    return DriverSizes(**values)


def scaled(sizes, factor, load):
    """The legs of sizes scaled by factor, into load."""
    return DriverSizes(**dict(asdict(sizes), load=load,
                              legs_n=[max(1, round(count * factor)) for count in sizes.legs_n],
                              legs_p=[max(1, round(count * factor)) for count in sizes.legs_p]))


def spec_with_load(tmp_path, text):
    source = SPEC.read_text()
    assert source.count('load = "20 pF"') == 1
    path = tmp_path / "outbuf.toml"
    path.write_text(source.replace('load = "20 pF"', f'load = "{text}"'))
    return path


def densities(plan):
    """Share of its estimate, in %, of the worst bar, strip and strap of the plan."""
    found = {}
    for side, geometry in plan.legs.items():
        load = geometry["load"]
        bar = currents.bar_current(load) / (geometry["bar"] / 1000)
        strip = currents.strip_current(load, geometry["width"], geometry["via_bands"]) / (
            geometry["strip"] / 1000)
        found[f"{side}_bar"] = 100 * bar / CURRENT_DENSITY_MA_UM["metal2"]
        found[f"{side}_strip"] = 100 * strip / CURRENT_DENSITY_MA_UM["metal1"]
    side = max(geometry["load"].side for geometry in plan.legs.values())
    for net, width in plan.straps.items():
        found[f"{net}_strap"] = 100 * side / (width / 1000) / CURRENT_DENSITY_MA_UM["metal3"]
    return found


# each end of the range

@pytest.mark.parametrize("path, load", [(LIGHT, 10e-12), (HEAVY, 30e-12)], ids=["10pF", "30pF"])
def test_each_end_of_the_range_fits_within_the_estimates(path, load):
    sizes = read_sizes(path)
    assert sizes.load == pytest.approx(load)
    plan = floorplan(build(sizes), route=False)
    print(f"{path.name}: {plan.leg_rows} leg rows, bars "
          f"{plan.legs['up']['bar']} and {plan.legs['down']['bar']} nm, strips "
          f"{plan.legs['up']['strip']} and {plan.legs['down']['strip']} nm")
    assert plan.load == pytest.approx(load)
    assert plan.leg_rows in driver_plan.LEG_ROW_CHOICES
    for name, share in densities(plan).items():
        print(f"  {name}: {share:.1f} % of the estimate")
        assert share <= 100, name


def test_light_fingers_do_not_hold_the_default_load():
    print("10 pF fingers carrying the current of 20 pF")
    sizes = read_sizes(LIGHT, load=20e-12)
    with pytest.raises(legs.FitError, match="fits, 2 rows: .* with the leg currents into 20 pF$"):
        floorplan(build(sizes), route=False)


def test_finger_current_follows_the_load():
    sizes = read_sizes(LIGHT)
    cell = build(sizes)
    pulldowns = [gate for gate in cell.gates if gate.kind == "nleg"]
    split = legs.spread_rows(pulldowns, 2)
    light = currents.leg_load(pulldowns, split, load=10e-12)
    heavy = currents.leg_load(pulldowns, split, load=20e-12)
    assert heavy.finger == pytest.approx(2 * light.finger)
    assert heavy.side == pytest.approx(2 * light.side)


def test_the_load_reaches_the_plan_through_saved_sizes():
    sizes = DriverSizes(**json.loads(json.dumps(asdict(DriverSizes(load=10e-12)))))
    assert build(sizes).load == pytest.approx(10e-12)
    print("sizes without a load take the default specification's")
    old = json.loads(LIGHT.read_text())
    del old["load"]
    assert build(DriverSizes(**old)).load == pytest.approx(spec.load(SPEC).load)


def test_default_sizes_keep_their_geometry():
    print("the sizes of commit ac050c7, which name no load, laid out as before")
    plan = floorplan(build(read_sizes(CASES / "driver_sizes.json")), route=False)
    widths = {side: (geometry["bar"], geometry["strip"]) for side, geometry in plan.legs.items()}
    assert plan.leg_rows == 5
    assert widths == {"up": (1475, 260), "down": (1680, 530)}
    assert set(plan.straps.values()) == {2905}


# past the range

@pytest.mark.parametrize("text", ["10 pF", "30 pF", "10000 fF", "0.03 nF"])
def test_the_ends_of_the_range_are_accepted(text, tmp_path):
    spec.check_load(spec.load(spec_with_load(tmp_path, text)).load)


@pytest.mark.parametrize("text", ["9.99 pF", "30.01 pF"])
def test_a_load_just_past_the_range_is_refused_before_sizing(text, tmp_path, capsys):
    print(f"sizing the driver into {text}")
    code = main(["size", str(spec_with_load(tmp_path, text)), "--out", str(tmp_path / "out"),
                 "--cell", "driver", "--workers", "1"])
    error = capsys.readouterr().err
    print(f"  exit {code}: {error.strip()}")
    assert code == 2
    assert error.startswith(f"cocoa-drive: load: {text} is outside 10 to 30 pF")
    assert "Traceback" not in error
    assert not (tmp_path / "out" / "sizing").exists()


def test_legs_that_no_floorplan_holds_are_refused_naming_the_load(tmp_path, capsys):
    print("the 30 pF legs scaled to 36 pF, whose bars need more than half a finger in six rows")
    sizes = scaled(read_sizes(HEAVY), 1.2, 36e-12)
    folder = tmp_path / "out" / "sizes"
    folder.mkdir(parents=True)
    (folder / "driver.json").write_text(json.dumps(asdict(sizes)))
    with pytest.raises(spec.SpecError) as caught:
        flow.Flow(SPEC, tmp_path / "out", cell="driver", progress=print).run("views")
    assert caught.value.key == "load"
    assert "6 rows: two" in str(caught.value)
    code = main(["views", str(SPEC), "--out", str(tmp_path / "out"), "--cell", "driver"])
    error = capsys.readouterr().err
    print(f"  exit {code}: {error.strip()[:120]}")
    assert code == 2
    assert error.startswith("cocoa-drive: load: cell driver: no count of leg rows fits")
    assert "Traceback" not in error
