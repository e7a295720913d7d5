"""OE-to-DOUT skew search on a stand-in driver"""

from pathlib import Path

import pytest

from stand_in import run_bench

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "driver" / "enable_skew.sp"
CASES = ROOT / "tests" / "cases"
STAND_IN = CASES / "skew_stand_in.spice"

# The stand-in delays OE by T_OE, so a tolerance sets the delay of one DOUT edge.
T_OE = 6.5e-9

# The search reports the largest lag that held, and the bracket above it is 6 ns/2^8
# wide. The stand-in's own threshold blurs the limit by well under a picosecond.
STEP_PS = 6000 / 2**8
BLUR_PS = 2


def run_search(folder, fall, rise, leg=5, stand_in=STAND_IN):
    header = [
        "* skew bench on a stand-in driver",
        ".temp 25",
        ".param vdd=1.8 supply=1 cload=2e-11 p_code=1 n_code=1 vddio_nom=1.8",
        f".param t_oe={T_OE} t_dout_fall={T_OE - fall} t_dout_rise={T_OE - rise} leg={leg}",
        f".include {stand_in}",
    ]
    return run_bench(folder, BENCH, header, timeout=120)


def check_figure(figures, name, tolerance):
    expected_ps = tolerance * 1e12
    print(f"  {name} = {figures[name]:.3f}, tolerance {expected_ps:.3f}")
    assert -STEP_PS < figures[name] - expected_ps <= BLUR_PS, name


@pytest.mark.parametrize("tolerances", [(480e-12, 250e-12), (250e-12, 480e-12)],
                         ids=["fall-larger", "rise-larger"])
def test_search_finds_both_skews_and_keeps_the_smaller(tolerances, tmp_path):
    fall, rise = tolerances
    print(f"searching a stand-in that tolerates {fall * 1e12:.0f} ps falling and {rise * 1e12:.0f} ps rising")
    code, output, figures = run_search(tmp_path, fall, rise)
    assert code == 0, output[-2000:]
    check_figure(figures, "skew_fall_ps", fall)
    check_figure(figures, "skew_rise_ps", rise)
    assert figures["skew_ps"] == min(figures["skew_fall_ps"], figures["skew_rise_ps"])


@pytest.mark.parametrize("leg", range(6))
def test_every_leg_counts(leg, tmp_path):
    print(f"searching a stand-in whose leg {leg} alone turns on early")
    code, output, figures = run_search(tmp_path, 480e-12, 250e-12, leg=leg)
    assert code == 0, output[-2000:]
    check_figure(figures, "skew_fall_ps", 480e-12)
    check_figure(figures, "skew_rise_ps", 250e-12)


@pytest.mark.parametrize("fall, fails", [(6.05e-9, True), (5.95e-9, False)], ids=["holds", "leaks"])
def test_upper_bound_must_leak(fall, fails, tmp_path):
    print(f"checking a 6 ns upper bound on a stand-in that tolerates {fall * 1e9:.2f} ns falling")
    code, output, figures = run_search(tmp_path, fall, 250e-12)
    assert ("still keeps the old leg gates off" in output) == fails
    assert (code != 0) == fails, output[-2000:]
    if fails:
        assert "trial 1:" not in output
        assert not figures
    else:
        check_figure(figures, "skew_fall_ps", fall)


@pytest.mark.parametrize("rise, fails", [(-100e-12, True), (15e-12, True), (35e-12, False)],
                         ids=["negative", "below", "above"])
def test_a_search_in_which_every_lag_leaks_fails(rise, fails, tmp_path):
    print(f"checking a stand-in that tolerates {rise * 1e12:.0f} ps rising, smallest lag tried {STEP_PS:.2f} ps")
    code, output, figures = run_search(tmp_path, 480e-12, rise)
    assert ("at every lag tried" in output) == fails
    assert (code != 0) == fails, output[-2000:]
    if fails:
        assert "skew_rise_ps" not in figures
    else:
        check_figure(figures, "skew_rise_ps", rise)


@pytest.mark.parametrize("damage", ["missing", "cut short", "gate renamed"])
def test_a_missing_or_garbled_driver_fails(damage, tmp_path):
    print(f"checking the search with a stand-in that is {damage}")
    text = STAND_IN.read_text()
    stand_in = tmp_path / "damaged.spice"
    if damage == "missing":
        stand_in = CASES / "absent.spice"
    elif damage == "cut short":
        stand_in.write_text(text[:text.index("Bdown") + 30])
    else:
        stand_in.write_text(text.replace("Egp5 gp5 ", "Egp5 gp_5 "))
    code, output, figures = run_search(tmp_path, 480e-12, 250e-12, stand_in=stand_in)
    assert code != 0
    assert not figures
    if damage == "gate renamed":
        assert "could not be read" in output
