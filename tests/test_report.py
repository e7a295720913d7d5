"""Hand values of the sizing report against its own transients"""

import json
from pathlib import Path

import pytest

REPORT = Path(__file__).resolve().parent.parent / "build" / "outbuf" / "report" / "driver.json"


@pytest.fixture(scope="module")
def report():
    if not REPORT.exists():
        pytest.fail(f"{REPORT} is missing: run make first")
    return json.loads(REPORT.read_text())


def typical_rows(report):
    rows = [row for row in report["final"]["rows"] if row["corner"] == "tt_25C_nom"]
    assert len(rows) == 4, "the report must hold both edges of both modes at tt"
    return rows


def test_hand_slew_agrees_with_the_transient_at_tt(report):
    print("checking hand slews at tt")
    for row in typical_rows(report):
        print(f"  {row['mode']} {row['edge']}: hand {row['hand_vns']:.3f}, transient {row['transient_vns']:.3f}")
        assert abs(row["error_pct"]) < 25, row


def test_hand_crowbar_agrees_within_two_times_at_tt(report):
    print("checking the signed crowbar charge at tt against the hand value")
    for row in typical_rows(report):
        hand = report["hand_crowbar"][f"{row['mode']}_{row['edge']}"]
        simulated = row["crowbar_signed_pct"]
        print(f"  {row['mode']} {row['edge']}: hand {hand:+.2f} %, transient {simulated:+.2f} %")
        assert hand < 0 and simulated < 0
        assert 0.5 < simulated / hand < 2.0


def test_every_weakest_corner_is_inside_the_window(report):
    print("checking slew margins of the final sizes")
    for key, margin in report["final"]["margins"].items():
        print(f"  {key}: {margin['margin_min_pct']:.1f} % above min, {margin['margin_max_pct']:.1f} % below max")
        assert margin["margin_min_pct"] > 0 and margin["margin_max_pct"] > 0, key
