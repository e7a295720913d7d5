"""Shortest-pulse search on a stand-in driver"""

import math
from pathlib import Path

import pytest

from stand_in import run_bench

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "driver" / "pulse.sp"
CASES = ROOT / "tests" / "cases"
STAND_IN = CASES / "pulse_stand_in.spice"
LOAD = 20e-12

# PAD moves through a resistor into 20 pF, so 90 % takes R*C*ln(10)
LN10 = math.log(10)


def resistance_for_width(width):
    return width / (LOAD * LN10)


def resistance_for_reach(reach, width):
    return width / (LOAD * math.log(1 / (1 - reach)))


def run_search(folder, r_up, r_down, r_leak=1e12, r_tc=0.0, control=None, stand_in=STAND_IN):
    header = [
        "* pulse bench on a stand-in driver",
        ".temp 25",
        ".param vdd=1.8 supply=1 cload=2e-11 p_code=1 n_code=1 vddio_nom=1.8",
        f".param r_up={r_up} r_down={r_down} r_leak={r_leak} r_tc={r_tc}",
        f".include {stand_in}",
    ]
    if control:
        header += [".control", control, ".endc"]
    return run_bench(folder, BENCH, header, timeout=300)


@pytest.mark.parametrize("widths", [(11.5e-9, 6.9e-9), (6.9e-9, 11.5e-9)], ids=["low-longer", "high-longer"])
def test_search_finds_both_widths_and_keeps_the_larger(widths, tmp_path):
    low, high = widths
    print(f"searching a stand-in that needs {low * 1e9:.1f} ns low and {high * 1e9:.1f} ns high")
    code, output, figures = run_search(tmp_path, resistance_for_width(high), resistance_for_width(low))
    assert code == 0, output[-2000:]
    for name, width in (("shortest_low_ns", low), ("shortest_high_ns", high)):
        print(f"  {name} = {figures[name]:.4f}, expected {width * 1e9:.4f}")
        assert -0.01 < figures[name] - width * 1e9 < 0.05, name
    assert figures["shortest_pulse_ns"] == max(figures["shortest_low_ns"], figures["shortest_high_ns"])


@pytest.mark.parametrize("reach, fails", [(0.895, True), (0.905, False)], ids=["short", "enough"])
def test_upper_bound_must_reach_90_percent(reach, fails, tmp_path):
    print(f"checking a 40 ns low pulse that reaches {100 * reach:.1f} %")
    code, output, figures = run_search(tmp_path, 100, resistance_for_reach(reach, 40e-9))
    assert ("short of 90 %" in output) == fails
    if fails:
        assert code != 0 and "trial 1:" not in output
        assert "shortest_low_ns" not in figures
    else:
        assert "trial 1:" in output


@pytest.mark.parametrize("end, fails", [(0.105, True), (0.095, False)], ids=["not-back", "back"])
def test_pad_must_be_back_at_the_end_of_a_trial(end, fails, tmp_path):
    print(f"checking a trial that ends with PAD {100 * end:.1f} % from its start rail")
    r_up = 24.95e-9 / (LOAD * math.log(1 / end))
    code, output, figures = run_search(tmp_path, r_up, 100)
    assert ("PAD is still" in output) == fails
    assert (code != 0) == fails
    assert ("shortest_pulse_ns" in figures) != fails


@pytest.mark.parametrize("width, fails", [(0.45e-9, True), (0.6e-9, False)], ids=["below", "above"])
def test_a_search_that_never_falls_short_fails(width, fails, tmp_path):
    print(f"checking a stand-in that needs {width * 1e9:.2f} ns both ways")
    resistance = resistance_for_width(width)
    code, output, figures = run_search(tmp_path, resistance, resistance)
    assert ("down to the lower bound" in output) == fails
    assert (code != 0) == fails
    if not fails:
        assert -0.01 < figures["shortest_pulse_ns"] - width * 1e9 < 0.05


@pytest.mark.parametrize("level, fails", [(0.985, True), (0.995, False)], ids=["unsettled", "settled"])
def test_pad_must_start_at_its_rail(level, fails, tmp_path):
    print(f"checking a PAD that settles high at {100 * level:.1f} % of VDDIO")
    r_up = 150
    code, output, figures = run_search(tmp_path, r_up, 250, r_leak=r_up * level / (1 - level))
    assert ("PAD starts" in output) == fails
    assert (code != 0) == fails


@pytest.mark.parametrize("control, fails", [("option temp=100", True), (None, False)],
                         ids=["set-in-control", "set-in-netlist"])
def test_a_temperature_lost_at_reset_fails(control, fails, tmp_path):
    print(f"checking a temperature-dependent stand-in, {control or 'netlist temperature only'}")
    code, output, figures = run_search(tmp_path, 150, 250, r_tc=0.01, control=control)
    assert ("does not cross where" in output) == fails
    assert (code != 0) == fails


@pytest.mark.parametrize("stand_in", [CASES / "absent.spice", CASES / "pulse_stand_in_garbled.spice"],
                         ids=["missing", "garbled"])
def test_a_missing_or_garbled_driver_fails(stand_in, tmp_path):
    print(f"checking the search with {stand_in.name}")
    code, output, figures = run_search(tmp_path, 150, 250, stand_in=stand_in)
    assert code != 0
    assert "shortest_pulse_ns" not in figures
