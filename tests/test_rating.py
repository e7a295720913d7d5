"""Rating bench tests"""

import os
import shutil
import struct
from pathlib import Path

import numpy
import pytest

from cocoa_drive import kit, netlist, rating

CASES = Path(__file__).resolve().parent / "cases"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
HIGH = "sky130_fd_pr__res_high_po"
XHIGH = "sky130_fd_pr__res_xhigh_po"


def one_device(tmp_path, kind, nodes):
    """A netlist of one device whose terminals sit on their own ports."""
    path = tmp_path / f"{kind}.spice"
    path.write_text(f".subckt one {' '.join(nodes)}\nX1 {' '.join(nodes)} {kind} w=1 l=1\n.ends one\n")
    found, _ = netlist.devices(path, "one")
    return found


def levels(**volts):
    time = numpy.array([0.0, 1e-9, 2e-9])
    return time, {net: numpy.array([0.0, value, 0.0]) for net, value in volts.items()}


# a case just inside and just past every documented figure
LIMITS = [
    (NFET, "d g s b", {"g": 5.49}, ("g", "s"), False),
    (NFET, "d g s b", {"g": 5.51}, ("g", "s"), True),
    (NFET, "d g s b", {"d": 10.99}, ("d", "s"), False),
    (NFET, "d g s b", {"d": 11.01}, ("d", "s"), True),
    (NFET, "d g s b", {"b": -5.49}, ("b", "s"), False),
    (NFET, "d g s b", {"b": -5.51}, ("b", "s"), True),
    (PFET, "d g s b", {"g": -5.49}, ("g", "s"), False),
    (PFET, "d g s b", {"g": -5.51}, ("g", "s"), True),
    (PFET, "d g s b", {"d": -10.99}, ("d", "s"), False),
    (PFET, "d g s b", {"d": -11.01}, ("d", "s"), True),
    (PFET, "d g s b", {"b": 5.49}, ("b", "s"), False),
    (PFET, "d g s b", {"b": 5.51}, ("b", "s"), True),
    (MIM, "c0 c1", {"c0": 4.99}, ("c0", "c1"), False),
    (MIM, "c0 c1", {"c0": 5.01}, ("c0", "c1"), True),
    (HIGH, "r0 r1 b", {"r0": 4.99}, ("r0", "r1"), False),
    (HIGH, "r0 r1 b", {"r0": 5.01}, ("r0", "r1"), True),
    (HIGH, "r0 r1 b", {"b": -4.99}, ("r0", "b"), False),
    (HIGH, "r0 r1 b", {"b": -5.01}, ("r0", "b"), True),
    (XHIGH, "r0 r1 b", {"r1": -4.99}, ("r0", "r1"), False),
    (XHIGH, "r0 r1 b", {"r1": -5.01}, ("r0", "r1"), True),
]


@pytest.mark.parametrize("kind, nodes, volts, pair, over", LIMITS,
                         ids=[f"{case[0][14:]}-{'-'.join(case[3])}-{list(case[2].values())[0]}" for case in LIMITS])
def test_a_limit_is_held_on_each_side(tmp_path, kind, nodes, volts, pair, over):
    print(f"checking {kind} {pair} at {volts}")
    found = one_device(tmp_path, kind, nodes.split())
    time, waves = levels(**{net: volts.get(net, 0.0) for net in nodes.split()})
    findings = rating.evaluate(found, time, waves)
    top = rating.worst(findings)
    assert set(top.pair) == set(pair)
    assert (top.share > 1) is over
    assert top.time == pytest.approx(1e-9)


@pytest.mark.parametrize("drain, source", [(3.0, 0.0), (0.0, 3.0)])
def test_the_gate_is_measured_from_the_lower_channel_terminal_of_an_nmos(tmp_path, drain, source):
    print(f"checking an NMOS with d at {drain} V and s at {source} V")
    found = one_device(tmp_path, NFET, ["d", "g", "s", "b"])
    time, waves = levels(d=drain, g=5.6, s=source, b=0.0)
    top = rating.worst(rating.evaluate(found, time, waves))
    assert top.pair == ("g", "s")
    assert top.volts == pytest.approx(5.6)
    assert top.share > 1


@pytest.mark.parametrize("drain, source", [(3.0, -2.6), (-2.6, 3.0)])
def test_the_body_is_measured_from_the_higher_channel_terminal_of_a_pmos(tmp_path, drain, source):
    print(f"checking a PMOS with d at {drain} V and s at {source} V")
    found = one_device(tmp_path, PFET, ["d", "g", "s", "b"])
    time, waves = levels(d=drain, g=0.0, s=source, b=-2.49)
    findings = {finding.pair: finding for finding in rating.evaluate(found, time, waves)}
    assert findings[("b", "s")].volts == pytest.approx(5.49)
    assert findings[("g", "s")].volts == pytest.approx(3.0)
    assert findings[("d", "s")].volts == pytest.approx(5.6)
    assert rating.worst(list(findings.values())).pair == ("b", "s")


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_the_worst_device_is_found_in_either_order(tmp_path, order):
    print(f"checking the worst pick with the {order}")
    nets = {"low": ("a", "b"), "high": ("c", "d")}
    names = ["low", "high"] if order == "low first" else ["high", "low"]
    lines = [f"X{name} {nets[name][0]} {nets[name][1]} {MIM} w=1 l=1" for name in names]
    path = tmp_path / "two.spice"
    path.write_text(".subckt two a b c d\n" + "\n".join(lines) + "\n.ends two\n")
    found, _ = netlist.devices(path, "two")
    time, waves = levels(a=3.0, b=0.0, c=4.0, d=0.0)
    top = rating.worst(rating.evaluate(found, time, waves))
    assert top.device.name == "xdut.xhigh"
    assert top.share == pytest.approx(0.8)


@pytest.mark.parametrize("order", ["nfet first", "mim first"])
def test_the_worst_kind_is_found_in_either_order(tmp_path, order):
    print(f"checking the worst pick across kinds with the {order}")
    lines = {"nfet": f"Xn a g 0 0 {NFET} w=1 l=0.5", "mim": f"Xc c 0 {MIM} w=1 l=1"}
    names = ["nfet", "mim"] if order == "nfet first" else ["mim", "nfet"]
    path = tmp_path / "mixed.spice"
    path.write_text(".subckt mixed a g c\n" + "\n".join(lines[name] for name in names) + "\n.ends\n")
    found, _ = netlist.devices(path, "mixed")
    for gate, mim, expected in ((3.3, 2.5, "xdut.xn"), (3.3, 3.9, "xdut.xc")):
        time, waves = levels(a=0.0, g=gate, c=mim)
        top = rating.worst(rating.evaluate(found, time, waves))
        print(f"  gate {gate} V ({gate / 5.5:.0%}), MIM {mim} V ({mim / 5.0:.0%}): {top.device.name}")
        assert top.device.name == expected


def test_the_worst_time_is_found_in_either_order():
    print("checking the worst time of one pair")
    device = netlist.Device("xdut.x1", MIM, {"c0": "a", "c1": "0"}, kit.RATINGS[MIM])
    time = numpy.array([0.0, 1.0, 2.0])
    for wave, expected in (([1.0, 4.0, 2.0], 1.0), ([1.0, 2.0, 4.0], 2.0), ([4.0, 2.0, 1.0], 0.0)):
        top = rating.worst(rating.evaluate([device], time, {"a": numpy.array(wave)}))
        assert top.time == expected and top.volts == 4.0


def test_every_kind_in_the_case_has_a_source():
    print("checking that each rating names its section")
    for kind, entry in kit.RATINGS.items():
        assert entry.source.startswith("Device Details"), kind
        assert all(set(pair) <= set(entry.terminals) for pair in entry.pairs), kind


def test_a_missing_waveform_fails(tmp_path):
    print("checking a net with no waveform")
    found = one_device(tmp_path, MIM, ["c0", "c1"])
    time, waves = levels(c0=1.0)
    with pytest.raises(rating.RatingError, match="no waveform for net c1"):
        rating.evaluate(found, time, waves)


def write_raw(path, names, rows, points=None, cut=0):
    head = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    head += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + body[:len(body) - cut])


def test_the_raw_reader_keys_nodes_by_name(tmp_path):
    print("checking the raw reader")
    path = tmp_path / "ok.raw"
    write_raw(path, ["time", "v(PAD)", "xdut.gn0"], [(0.0, 0.1, 0.2), (1e-9, 1.1, 1.2)])
    time, waves = rating.read_raw(path)
    assert list(time) == [0.0, 1e-9]
    assert list(waves["pad"]) == [0.1, 1.1] and list(waves["xdut.gn0"]) == [0.2, 1.2]


@pytest.mark.parametrize("case", ["cut short", "no count", "missing"])
def test_a_broken_raw_file_fails(tmp_path, case):
    print(f"checking a raw file that is {case}")
    path = tmp_path / "bad.raw"
    if case == "cut short":
        write_raw(path, ["time", "pad"], [(0.0, 0.1), (1e-9, 1.1)], cut=8)
    elif case == "no count":
        path.write_bytes(b"Title: test\nVariables:\n\t0\ttime\ttime\nBinary:\n" + bytes(16))
    with pytest.raises(rating.RatingError):
        rating.read_raw(path)


def test_the_command_fails_without_a_netlist(tmp_path, capsys):
    print("checking the command's exit code on a missing netlist")
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    code = rating.main(["--cell", "driver", "--netlist", str(tmp_path / "none.spice"),
                        "--header", str(header), "--dir", str(tmp_path / "run")])
    assert code != 0
    assert "no netlist" in capsys.readouterr().err


@pytest.mark.parametrize("case", ["rating_garbled.spice", "rating_thin.spice", "none.spice"])
def test_the_command_fails_on_a_bad_netlist(tmp_path, capsys, case):
    print(f"checking the command's exit code on {case}")
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    code = rating.main(["--cell", "stack", "--netlist", str(CASES / case),
                        "--header", str(header), "--dir", str(tmp_path / "run")])
    assert code != 0
    assert capsys.readouterr().err.startswith("rating: ")


def test_the_command_fails_without_its_environment(monkeypatch, capsys):
    print("checking the command without SIGNOFF_NETLIST")
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert rating.main(["--cell", "driver"]) != 0
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


def hand_header(folder, vdd, supply):
    library = kit.model_library()
    header = folder / "header.spice"
    header.write_text(f".lib {library} tt\n.temp 25\n"
                      f".param vdd={vdd} vddio_nom=3.3 supply={supply} cload=2e-11 p_code=1 n_code=1\n")
    return header


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_a_known_static_voltage_gives_the_hand_figure(tmp_path, capsys):
    print("checking the bench against a hand calculation")
    header = hand_header(tmp_path, vdd=1.98, supply=1.1)
    top = rating.run("driver", CASES / "rating_hand.spice", header, tmp_path / "run")

    # the MIM capacitor holds VDDIO_Q = 3.3 V * 1.1 against its 5.0 V rating
    hand = 100 * 3.3 * 1.1 / 5.0
    print(f"  bench {100 * top.share:.3f} %, hand {hand:.3f} %")
    assert top.device.kind == MIM
    assert 100 * top.share == pytest.approx(hand, rel=0.01)
    assert "worst_pct = " in capsys.readouterr().out


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_a_failing_simulation_fails(tmp_path):
    print("checking a deck that ngspice cannot run")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8 vddio_nom=3.3 supply=1 cload=2e-11 p_code=1 n_code=1\n")
    with pytest.raises(rating.RatingError, match="ngspice failed|did not finish|wrote no"):
        rating.run("driver", CASES / "rating_hand.spice", header, tmp_path / "run")
