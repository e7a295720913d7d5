"""Crowbar comparison tests"""

import json

import pytest

from cocoa_drive.cells.driver import compare

HAND = {"1v8_rise": -0.6, "1v8_fall": -1.7, "3v3_rise": -0.33, "3v3_fall": -0.65}
BENCH = {"1.8": (-0.74, -1.85), "3.3": (-0.27, -0.18)}


def make_run(tmp_path, bench=BENCH, hand=HAND, netlist="C1 PAD VDDIO 140f\nC2 VSSIO PAD 0.04p\nC3 PAD VSS 1p\n"):
    out = tmp_path / "out"
    (out / "report").mkdir(parents=True)
    (out / "report" / "driver.json").write_text(json.dumps({"hand_crowbar": hand, "cload": 2e-11, "cell": "driver",
                                                        "modes": {"1v8": 1.8, "3v3": 3.3}}))
    signoff = tmp_path / "signoff"
    for nominal, (rise, fall) in bench.items():
        folder = signoff / "spec" / "edges" / f"tt_vddio_nom_{nominal}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"crowbar_rise_signed_pct = {rise}\ncrowbar_fall_signed_pct = {fall}\n")
    (signoff / "netlists").mkdir(parents=True)
    (signoff / "netlists" / "driver.spice").write_text(netlist)
    report = signoff / "report.json"
    report.write_text("{}")
    return out, report


def test_agreeing_figures_pass(tmp_path):
    print("checking a run that agrees")
    out, report = make_run(tmp_path)
    assert compare.compare_crowbar(out, report) == 0


def test_wiring_coupling_is_summed_both_ways(tmp_path):
    print("checking the coupling sum")
    path = tmp_path / "n.spice"
    path.write_text("C1 PAD VDDIO 140f\nC2 VDDIO PAD 0.01p\nC3 PAD VSSIO 1p\n")
    assert compare.coupling(path, "PAD", "VDDIO") == pytest.approx(150e-15)


@pytest.mark.parametrize("hand, device, good", [
    (-1.0, -1.99, True), (-1.0, -2.01, False), (-1.0, -0.51, True), (-1.0, -0.49, False),
    (-2.01, -1.0, False), (-1.0, 0.1, False), (0.1, -1.0, False),
])
def test_judge_at_the_factor_of_two(hand, device, good):
    print(f"checking hand {hand} against {device}")
    assert compare.judge(hand, device) is good


def test_a_figure_off_by_more_than_two_times_fails(tmp_path):
    print("checking a run that disagrees")
    bench = dict(BENCH, **{"3.3": (-0.27, -3.0)})
    out, report = make_run(tmp_path, bench=bench)
    assert compare.compare_crowbar(out, report) == 1


def test_a_missing_log_fails(tmp_path):
    print("checking a missing bench log")
    out, report = make_run(tmp_path, bench={"3.3": BENCH["3.3"]})
    with pytest.raises(compare.CompareError):
        compare.compare_crowbar(out, report)


@pytest.mark.parametrize("netlist", ["C1 PAD VDDIO lots\n"])
def test_a_garbled_netlist_fails(tmp_path, netlist):
    print("checking a garbled netlist")
    out, report = make_run(tmp_path, netlist=netlist)
    with pytest.raises(compare.CompareError):
        compare.compare_crowbar(out, report)


def test_a_garbled_log_fails(tmp_path):
    print("checking a garbled bench log")
    log = tmp_path / "run.log"
    log.write_text("crowbar_rise_signed_pct = nan-ish\n")
    with pytest.raises(compare.CompareError):
        compare.bench_figure(log, "crowbar_rise_signed_pct")
    log.write_text("crowbar_rise_signed_pct = -1\ncrowbar_rise_signed_pct = -2\n")
    with pytest.raises(compare.CompareError):
        compare.bench_figure(log, "crowbar_rise_signed_pct")


def test_a_sizing_report_without_the_load_fails(tmp_path):
    print("checking a sizing report with no load")
    out, report = make_run(tmp_path)
    (out / "report" / "driver.json").write_text(json.dumps({"hand_crowbar": HAND, "cell": "driver",
                                                        "modes": {"1v8": 1.8, "3v3": 3.3}}))
    with pytest.raises(compare.CompareError):
        compare.compare_crowbar(out, report)
