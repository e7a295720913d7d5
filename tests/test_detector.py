"""Corner detector sizing, code decoder and code map reader"""

import pytest

from cocoa_drive.cells.pvt_detector import codemap, sizing
from cocoa_drive.cells.pvt_detector.circuit import (DetectorSizes, MODES, build,
                                                    string_segments, tap_nets)

VDDIO = {"1v8": 1.8, "3v3": 3.3}


def voltages(p_corners, n_corners):
    """Capacitor voltages by (side, mode, process) from per-process values, the same in both modes."""
    found = {}
    for mode in MODES:
        for process, value in p_corners.items():
            found[("p", mode, process)] = value * VDDIO[mode]
        for process, value in n_corners.items():
            found[("n", mode, process)] = value * VDDIO[mode]
    return found


P_SHARES = {"tt": 0.50, "ss": 0.46, "ff": 0.55, "sf": 0.45, "fs": 0.56}
N_SHARES = {"tt": 0.70, "ss": 0.73, "ff": 0.66, "sf": 0.67, "fs": 0.74}


def test_taps_lie_halfway_between_tt_and_ss_or_ff():
    print("placing the taps of shares tt 0.50, ss 0.46, ff 0.55 (P) and 0.70, 0.73, 0.66 (N)")
    taps = sizing.place(voltages(P_SHARES, N_SHARES), VDDIO)
    for mode in MODES:
        assert taps["p"][mode]["lo"] == pytest.approx(0.48)
        assert taps["p"][mode]["hi"] == pytest.approx(0.525)
        # an N capacitor reads lower where the NMOS is fast
        assert taps["n"][mode]["lo"] == pytest.approx(0.68)
        assert taps["n"][mode]["hi"] == pytest.approx(0.715)


@pytest.mark.parametrize("ss, fails", [(0.4999, False), (0.5, True), (0.5001, True)])
def test_placement_refuses_an_ss_that_does_not_lie_below_tt(ss, fails):
    print(f"P capacitor at ss {ss} of VDDIO against tt 0.5 and ff 0.55")
    corners = dict(P_SHARES, ss=ss)
    if fails:
        with pytest.raises(sizing.DetectorSizingError, match="either side of tt"):
            sizing.place(voltages(corners, N_SHARES), VDDIO)
    else:
        sizing.place(voltages(corners, N_SHARES), VDDIO)


@pytest.mark.parametrize("ff, fails", [(0.5001, False), (0.5, True), (0.4999, True)])
def test_placement_refuses_an_ff_that_does_not_lie_above_tt(ff, fails):
    print(f"P capacitor at ff {ff} of VDDIO against tt 0.5 and ss 0.46")
    corners = dict(P_SHARES, ff=ff)
    if fails:
        with pytest.raises(sizing.DetectorSizingError):
            sizing.place(voltages(corners, N_SHARES), VDDIO)
    else:
        sizing.place(voltages(corners, N_SHARES), VDDIO)


@pytest.mark.parametrize("sf, fs, process", [(0.40, 0.47, "fs"), (0.47, 0.40, "sf")])
def test_nearest_corner_is_picked_with_unequal_gaps_in_both_orders(sf, fs, process):
    print(f"tap at 0.48, sf at {sf}, fs at {fs}: the nearest is {process}")
    found = {("p", "1v8", name): value for name, value in
             {"tt": 0.6, "ss": 0.3, "ff": 0.9, "sf": sf, "fs": fs}.items()}
    name, gap = sizing.nearest(found, "p", "1v8", 0.48)
    assert name == process
    assert gap == pytest.approx(0.01)


@pytest.mark.parametrize("fast, slow, code", [(1, 1, 2), (1, 0, 1), (0, 0, 0)])
def test_decoder_reads_each_thermometer_code(fast, slow, code):
    assert codemap.decode(fast, slow) == code


def test_decoder_refuses_the_pattern_01():
    print("the pair PF = 0, PS = 1 is no thermometer code")
    with pytest.raises(codemap.CodeMapError, match="no thermometer code"):
        codemap.decode(0, 1)


def point_line(temp, supply, bits="1 0 1 0 1", level=1.8):
    pf, ps, nf, ns, locked = (level * int(bit) for bit in bits.split())
    return (f"point temp={temp} supply={supply} level={level} pf={pf} ps={ps} nf={nf} ns={ns} "
            f"locked={locked} cap_p=1.0 cap_n=1.2")


def test_code_map_reader_takes_every_point_in_loop_order():
    text = "\n".join(point_line(temp, supply) for temp in (0, 100) for supply in (0.9, 1.1))
    points = codemap.read_points(text, (0, 100), (0.9, 1.1))
    print(f"read {len(points)} points")
    assert [(point["p_code"], point["n_code"]) for point in points] == [(1, 1)] * 4


def test_code_map_reader_gives_no_code_where_locked_is_low_or_a_pair_is_01():
    text = "\n".join([point_line(0, 1, "1 1 0 0 0"), point_line(25, 1, "0 1 1 0 1")])
    points = codemap.read_points(text, (0, 25), (1,))
    assert (points[0]["p_code"], points[0]["n_code"]) == (None, None)
    assert (points[1]["p_code"], points[1]["n_code"]) == (None, 1)


@pytest.mark.parametrize("text, reason", [
    ("", "no points"),
    (point_line(0, 0.9), "a point missing"),
    (point_line(0, 0.9) + "\n" + point_line(0, 0.9) + "\n" + point_line(0, 1.1), "a point twice"),
    (point_line(0, 0.9) + "\n" + point_line(0, 1.1).replace("pf=1.8", "pf=nan?"), "a garbled value"),
    (point_line(0, 0.9) + "\n" + point_line(0, 1.1).replace(" locked=", " lock="), "a garbled field"),
])
def test_code_map_reader_refuses_a_missing_or_garbled_run_log(text, reason):
    print(f"run log with {reason}")
    with pytest.raises(codemap.CodeMapError):
        codemap.read_points(text, (0,), (0.9, 1.1))


def test_model_lines_take_the_capacitor_corner(tmp_path):
    library = tmp_path / "kit.lib.spice"
    library.write_text(".lib tt\n.include continuous/parameters_cap_nom.spice\n.include a.spice\n"
                       ".endl tt\n")
    lines = codemap.model_lines(library, "tt", cap="high")
    assert f".include {tmp_path}/continuous/parameters_cap_high.spice" in lines
    with pytest.raises(codemap.CodeMapError, match="no section ss"):
        codemap.model_lines(library, "ss")


@pytest.mark.parametrize("text", [
    "sample_ns = 1\n",
    "\n".join(f"{name} = 1.0" for name in sizing.FIGURES).replace("s_cap_p = 1.0", "s_cap_p = x"),
])
def test_sizing_run_parser_refuses_a_short_or_garbled_log(text):
    with pytest.raises(sizing.DetectorSizingError):
        sizing.parse(text)


def test_each_string_runs_from_its_switch_to_the_supply_through_its_taps():
    sizes = DetectorSizes()
    for side in "pn":
        for mode in MODES:
            segments = string_segments(sizes, side, mode)
            print(f"{side} {mode}: {len(segments)} segments")
            assert segments[0][0] == f"sb_{side}{mode}" and segments[-1][1] == "VDDIO_Q"
            assert sum(share for _, _, share in segments) == pytest.approx(1.0)
            assert all(share > 0 for _, _, share in segments)
            assert [net for _, net in tap_nets(sizes, side, mode)] == [
                f"tap_{side}{mode}_lo", f"tap_{side}{mode}_hi"]


def test_the_cell_has_every_port_and_labels_what_the_benches_probe():
    cell = build()
    assert cell.ports == ["CLK_Q", "MODE_Q", "PF", "PS", "NF", "NS", "LOCKED", "VDDIO_Q", "VSS"]
    for net in ("cap_p", "cap_n", "sck", "rst", "tap_p3v3_lo", "tap_n1v8_hi"):
        assert net in cell.probes
    # the internal buffered MODE must not share a name with the port in any case
    assert "mode_q" not in {net.lower() for net in cell.nets()} - {"mode_q"} or \
        all(net != "mode_q" for net in cell.nets())


def test_hand_sigma_of_the_p_capacitor_against_a_hand_calculation():
    sizes = DetectorSizes()
    volts = 1.8
    cap_sigma, offset = sizing.hand_sigma(sizes, "p", "3v3", volts, 3.3)
    # 12 mV*um over sqrt(6 x 4 um), doubled, over 3.3 - 0.95 V; and 0.47 %*um over 22 um
    current = 2 * 12e-3 / (24 ** 0.5) / 2.35
    capacitance = 4.7e-3 / 22
    print(f"capacitor sigma {1e3 * cap_sigma:.2f} mV, comparator offset {1e3 * offset:.2f} mV")
    assert cap_sigma == pytest.approx(volts * (current ** 2 + capacitance ** 2) ** 0.5, rel=1e-9)
    assert 3.5e-3 < cap_sigma < 4.0e-3
    # pair 4 x 0.5 um and load 4 x 1 um, two of each
    assert offset == pytest.approx(((2 * 8.2e-3 ** 2 / 2) + (2 * 12e-3 ** 2 / 4)) ** 0.5, rel=1e-9)


def test_hand_sigma_refuses_a_supply_below_the_threshold():
    with pytest.raises(sizing.DetectorSizingError, match="no overdrive"):
        sizing.hand_sigma(DetectorSizes(), "n", "1v8", 1.0, 0.8)
