"""Sizing equations and the slew transients"""

import math
import select
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from cocoa_drive import corners
from cocoa_drive.cells.driver import hand, legs, transient
from cocoa_drive.cells.driver.circuit import DriverSizes
from cocoa_drive.cells.driver.points import LegPoint, leg_points, mode_pins


class FlatTable:
    """Drive table with one current per process, the same for both devices."""

    def __init__(self, currents):
        self.currents = currents

    def average_current(self, device, point):
        return self.currents[point[0]]


def make_point(name, process, p_code=1, n_code=1, mode="1v8"):
    return LegPoint(name, mode, process, 25, 1.8, 1.8, p_code, n_code, int(mode == "3v3"))


WINDOWS = {"1v8": (0.5e9, 1.5e9), "3v3": (0.8e9, 2.4e9)}
PINS = {"1v8": 0, "3v3": 1}


def test_step_count_follows_the_code():
    print("checking s(code)")
    assert [hand.step_count(code) for code in (0, 1, 2)] == [2, 1, 0]
    with pytest.raises(hand.SizingError):
        hand.step_count(3)
    with pytest.raises(hand.SizingError):
        hand.step_count("1")


def test_hand_size_centres_the_window():
    print("checking geometric centring")
    table = FlatTable({"ss": 1e-5, "ff": 3e-5})
    points = [make_point("ss", "ss", 0, 0), make_point("ff", "ff", 2, 2)]
    model = hand.hand_size(table, points, {"1v8": WINDOWS["1v8"]}, 2e-11)
    weak = model.slew(table, points[0], "rise", 2e-11)
    strong = model.slew(table, points[1], "rise", 2e-11)
    assert math.isclose(weak * strong, 0.5e9 * 1.5e9, rel_tol=1e-9)
    assert weak < strong


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_both_orders(order):
    print(f"checking extremes, order {order}")
    table = FlatTable({"ss": 1e-5, "ff": 3e-5, "tt": 2e-5})
    points = [make_point("ss", "ss", 1, 1), make_point("ff", "ff", 1, 1), make_point("tt", "tt")][::order]
    model = hand.HandModel(0.1, {("1v8", "p"): 100.0, ("1v8", "n"): 100.0})
    weak, strong = hand.slew_extremes(model, table, points, 2e-11)[("1v8", "rise")]
    assert (weak.name, strong.name) == ("ss", "ff")


@pytest.mark.parametrize("order", [1, -1])
def test_step_choice_does_not_depend_on_order(order):
    print(f"checking the step search, order {order}")
    groups = {("1v8", "rise"): ([1e-5, 3.3e-5][::order], [2, 0][::order])}
    a, margin = hand.choose_step(groups, {"1v8": WINDOWS["1v8"]})
    assert a > 0.06
    assert margin > 1


def test_step_just_below_the_needed_value_leaves_no_margin():
    print("checking a spread just past the window")
    groups = {("1v8", "rise"): ([1e-5, 3.01e-5], [0, 0])}
    a, margin = hand.choose_step(groups, {"1v8": WINDOWS["1v8"]})
    assert margin < 1


def test_legs_add_up_to_the_mode_widths():
    print("checking the leg split")
    model = hand.HandModel(0.2, {("3v3", "p"): 200.0, ("1v8", "p"): 600.0,
                                   ("3v3", "n"): 100.0, ("1v8", "n"): 200.0})
    sizes = legs.size(model, PINS, DriverSizes())
    for mode, device in (("3v3", "p"), ("1v8", "p"), ("3v3", "n"), ("1v8", "n")):
        for code in (0, 1, 2):
            wanted = model.width(mode, device, code)
            got = legs.enabled_width(sizes, device, PINS[mode], code)
            assert abs(got - wanted) <= 3 * 5.0, (mode, device, code, got, wanted)


def test_a_1v8_mode_narrower_than_the_3v3_mode_is_refused():
    print("checking a refused split")
    model = hand.HandModel(0.2, {("3v3", "p"): 200.0, ("1v8", "p"): 150.0,
                                   ("3v3", "n"): 100.0, ("1v8", "n"): 200.0})
    with pytest.raises(hand.SizingError):
        legs.size(model, PINS, DriverSizes())


def test_code_levels():
    print("checking thermometer levels")
    assert transient.code_levels(2, 1.8) == (1.8, 1.8)
    assert transient.code_levels(1, 1.8) == (1.8, 0.0)
    assert transient.code_levels(0, 1.8) == (0.0, 0.0)
    with pytest.raises(transient.SlewCheckError):
        transient.code_levels(5, 1.8)


GOOD = ("slew_rise_vns = 1.500000e+00\nslew_fall_vns = 2.000000e+00\n"
        "crowbar_rise_signed_pct = -5.000000e-01\ncrowbar_fall_signed_pct = -7.000000e-01\n")


def test_parse_reads_the_printed_figures():
    print("checking the figures of the sizing deck")
    result = transient.parse("Circuit: x\n" + GOOD)
    assert math.isclose(result["slew_rise"], 1.5e9)
    assert math.isclose(result["slew_fall"], 2.0e9)
    assert math.isclose(result["crowbar_rise_signed"], -0.005)
    assert math.isclose(result["crowbar_fall_signed"], -0.007)


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("slew_fall_vns", "slew_fall"),
    GOOD.replace("2.000000e+00", "x"),
    GOOD.replace("2.000000e+00", "-2.000000e+00"),
    GOOD.replace("2.000000e+00", "nan"),
    GOOD + "slew_rise_vns = 1.6\n",
], ids=["empty", "missing", "garbled", "negative", "nan", "twice"])
def test_parse_refuses_garbled_output(text):
    print("checking garbled ngspice output")
    with pytest.raises(transient.SlewCheckError):
        transient.parse(text)


def test_ports_follow_the_subcircuit_line(tmp_path):
    print("checking the port order of a netlist")
    netlist = tmp_path / "driver.spice"
    netlist.write_text("* x\n.subckt driver DOUT MODE PAD\n+ VSS VSSIO\nX0 a b c d m\n.ends\n")
    assert transient.subcircuit_ports(netlist, "driver") == ["DOUT", "MODE", "PAD", "VSS", "VSSIO"]
    netlist.write_text("* no cell here\n")
    with pytest.raises(transient.SlewCheckError):
        transient.subcircuit_ports(netlist, "driver")


def test_extraction_without_a_layout_fails(tmp_path):
    print("checking extraction of a missing layout")
    from cocoa_drive import extract
    with pytest.raises(extract.ExtractError):
        extract.extract(tmp_path, "driver", tmp_path / "out")


def test_extraction_without_magic_fails(tmp_path, monkeypatch):
    print("checking extraction with no Magic on PATH")
    from cocoa_drive import extract
    (tmp_path / "driver.mag").write_text("magic\n")
    monkeypatch.setenv("PATH", "")
    with pytest.raises(extract.ExtractError):
        extract.extract(tmp_path, "driver", tmp_path / "out")


def test_points_take_the_modes_of_the_specification():
    print("checking VDDIO of each point")
    grid = [{"name": "tt", "process": "tt", "temp": 25, "vdd": 1.8, "supply": 0.9}]
    points = corners.mode_points(grid, {"2v5": 2.5, "1v8": 1.8})
    assert [(p.mode, p.vddio) for p in points] == [("2v5", 2.25), ("1v8", 1.62)]
    points = corners.mode_points(grid, {"1v8": 1.8, "2v5": 2.5})
    assert [(p.mode, p.vddio) for p in points] == [("1v8", 1.62), ("2v5", 2.25)]


@pytest.mark.parametrize("modes", [{"2v5": 2.5, "1v8": 1.8}, {"1v8": 1.8, "2v5": 2.5}])
def test_mode_is_high_for_the_highest_pad_supply(modes):
    print(f"checking the MODE levels of {list(modes)}")
    assert mode_pins(modes) == {"2v5": 1, "1v8": 0}
    grid = [{"name": "sf_0C_lo", "process": "sf", "temp": 0, "vdd": 1.62, "supply": 0.9}]
    points = leg_points(corners.mode_points(grid, modes), modes)
    assert {(p.mode, p.mode_pin, p.p_code, p.n_code) for p in points} == {
        ("2v5", 1, 0, 2), ("1v8", 0, 0, 2)}


def test_views_without_saved_sizes_fail(tmp_path):
    print("checking the views step without sizes")
    from cocoa_drive import flow
    from cocoa_drive.cells import CELLS
    from cocoa_drive.spec import SpecError
    run = flow.Flow("spec/outbuf.toml", tmp_path / "out", workers=1)
    with pytest.raises(SpecError, match="sizes"):
        run.load_sizes(CELLS["driver"])


# step control of the sizing bench against 5 ps fixed steps

CASES = Path(__file__).resolve().parent / "cases"
STEP_POINTS = [
    ("tt_25C_nom", "1v8", "tt", 25, 1.8, 1.8, 1, 1, 0),
    ("sf_0C_lo", "1v8", "sf", 0, 1.62, 1.62, 0, 2, 0),
    ("tt_25C_nom", "3v3", "tt", 25, 1.8, 3.3, 1, 1, 1),
    ("fs_100C_lo", "3v3", "fs", 100, 1.62, 2.97, 2, 0, 1),
]


def run_bench(bench, point, folder):
    from cocoa_drive import kit
    netlist = str(CASES / "slew_small.spice")
    deck = transient.write_deck(point, netlist, str(kit.model_library()), 2e-11, 25e6, folder, "driver",
                                bench)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return transient.parse(done.stdout)


@pytest.mark.parametrize("values", STEP_POINTS, ids=lambda values: f"{values[0]}-{values[1]}")
def test_sizing_bench_agrees_with_5ps_steps(values, tmp_path):
    point = LegPoint(*values).as_dict()
    print(f"running the small driver at {point['name']}, {point['mode']} mode, both step controls")
    with ThreadPoolExecutor(max_workers=2) as pool:
        adaptive, fixed = pool.map(lambda job: run_bench(job[0], job[1], tmp_path / job[2]), [
            (transient.BENCH, point, "adaptive"),
            (CASES / "sizing_slew_5ps.sp", point, "fixed")])
    for figure in ("slew_rise", "slew_fall", "crowbar_rise_signed", "crowbar_fall_signed"):
        change = adaptive[figure] / fixed[figure] - 1
        print(f"  {figure}: {fixed[figure]:.4g} with 5 ps steps, {adaptive[figure]:.4g} adaptive, "
              f"{100 * change:+.3f} %")
        assert abs(change) < 0.01, figure


def test_progress_lines_reach_a_pipe_before_the_run_ends():
    print("checking that a progress line leaves the process at once")
    script = "import time; from cocoa_drive import flow; flow.say('round 0'); time.sleep(60)"
    process = subprocess.Popen([sys.executable, "-c", script], stdout=subprocess.PIPE,
                               cwd=Path(__file__).resolve().parents[1])
    try:
        ready, _, _ = select.select([process.stdout], [], [], 20)
        assert ready, "no progress line within 20 s"
        assert process.stdout.readline() == b"round 0\n"
    finally:
        process.kill()
        process.wait()


def test_a_missing_sizing_bench_fails(tmp_path):
    print("checking the sizing transient without its bench")
    point = LegPoint(*STEP_POINTS[0]).as_dict()
    with pytest.raises(transient.SlewCheckError, match="cannot read the bench"):
        transient.write_deck(point, str(CASES / "slew_small.spice"), "models.lib", 2e-11, 25e6, tmp_path,
                             "driver", tmp_path / "absent.sp")
