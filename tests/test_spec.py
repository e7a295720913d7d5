"""Specification reader tests"""

import random
from pathlib import Path

import pytest

from cocoa_drive import characterise, kit, spec
from cocoa_drive.characterise import Table, make_point
from cocoa_drive.cli import main

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

EDGE_POINTS = [(process, temp, vddio) for process in kit.PROCESSES for temp in (0, 100)
               for vddio in (1.62, 1.98, 2.97, 3.63)]


def variant(tmp_path, *changes):
    text = (CASES / "spec_good.toml").read_text()
    for old, new in zip(changes[::2], changes[1::2]):
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path / "variant.toml"
    path.write_text(text)
    return path


def flat_table(strength=None):
    """Constant-current curves at the temperature and supply edges, scaled per point."""
    strength = strength or {}
    curves = {}
    for point in EDGE_POINTS:
        point = make_point(*point)
        value = 1e-4 * strength.get(point, 1.0)
        for device in kit.DEVICES:
            curves[(device, point)] = ([0.0, point.vddio], [value, value])
    return Table(curves)


@pytest.fixture(scope="module")
def drive_table():
    print("sweeping the five processes at 0 C and 100 C")
    return characterise.sweep(EDGE_POINTS, cache_dir=REPO / "build" / "char")


# good case

def test_default_spec_loads_in_si_units():
    default = spec.load(REPO / "spec" / "outbuf.toml")
    good = spec.load(CASES / "spec_good.toml")
    assert good.kit == default.kit == "sky130"
    assert good.kit_root == kit.pdk_root() / "sky130A"
    assert good.load == pytest.approx(2e-11)
    assert good.vdd == pytest.approx(1.8)
    assert good.vdd_tolerance == pytest.approx(0.1)
    assert (good.temp_min, good.temp_max) == (0, 100)
    assert set(good.modes) == {"1v8", "3v3"}
    low, high = good.modes["1v8"], good.modes["3v3"]
    assert (low.vddio, high.vddio) == (pytest.approx(1.8), pytest.approx(3.3))
    assert low.slew_min == pytest.approx(5e8)
    assert low.slew_max == pytest.approx(1.5e9)
    assert high.slew_min == pytest.approx(8e8)
    assert high.slew_max == pytest.approx(2.4e9)
    assert high.vddio_low == pytest.approx(2.97)
    assert good.crowbar_max == pytest.approx(0.05)
    assert good.gap_min == pytest.approx(5e-11)
    assert good.clock == pytest.approx(2.5e7)


# refusals

@pytest.mark.parametrize("case, key", [
    ("spec_missing_key.toml", "load"),
    ("spec_wrong_type_number.toml", "load"),
    ("spec_wrong_type_table.toml", "mode.1v8.slew_min"),
    ("spec_wrong_unit.toml", "load"),
    ("spec_zero_load.toml", "load"),
    ("spec_negative_load.toml", "load"),
    ("spec_nokit.toml", "kit"),
    ("spec_inverted_window.toml", "mode.3v3.slew_min"),
    ("spec_unknown_key.toml", "vdd.ripple"),
])
def test_case_is_refused_naming_the_key(case, key):
    with pytest.raises(spec.SpecError) as caught:
        spec.load(CASES / case)
    print(f"{case}: {caught.value}")
    assert caught.value.key == key
    assert str(caught.value).startswith(f"{key}: ")


def test_garbled_and_missing_files_are_refused(tmp_path):
    with pytest.raises(spec.SpecError, match="not valid TOML"):
        spec.load(CASES / "spec_garbled.toml")
    with pytest.raises(spec.SpecError, match="cannot read"):
        spec.load(tmp_path / "absent.toml")


def binary_case():
    """The bytes of tests/cases/spec_binary.toml: 300 random bytes from a fixed seed."""
    return random.Random(8).randbytes(300)


def test_binary_case_is_its_generator_output():
    assert (CASES / "spec_binary.toml").read_bytes() == binary_case()


def test_binary_file_exits_2_naming_the_file(capsys):
    print("checking a specification that is not text")
    code = main(["check", str(CASES / "spec_binary.toml")])
    error = capsys.readouterr().err
    print(f"  exit {code}: {error.strip()}")
    assert code == 2
    assert "spec_binary.toml" in error and "UTF-8" in error
    assert "Traceback" not in error


def test_string_where_a_table_belongs_is_refused(tmp_path):
    path = variant(tmp_path, '[vdd]\nnominal = "1.8 V"\ntolerance = "10 %"\n', '',
                   'load = "20 pF"', 'load = "20 pF"\nvdd = "1.8 V"')
    with pytest.raises(spec.SpecError, match=r"^vdd: expected a table"):
        spec.load(path)


@pytest.mark.parametrize("text", ['"20"', '"twenty pF"', '"20 pf"'])
def test_unreadable_quantities_are_refused(tmp_path, text):
    path = variant(tmp_path, 'load = "20 pF"', f"load = {text}")
    with pytest.raises(spec.SpecError, match=r"^load: "):
        spec.load(path)


def test_other_units_scale():
    assert spec.parse_quantity("x", "1500 mV", "voltage") == pytest.approx(1.5)
    assert spec.parse_quantity("x", "0.02 nF", "capacitance") == pytest.approx(2e-11)
    assert spec.parse_quantity("x", "500 V/us", "slew") == pytest.approx(5e8)
    assert spec.parse_quantity("x", "0.05 ns", "time") == pytest.approx(5e-11)


# limits

# each served range, once just inside and once just past
EDGES = [
    ("load", 'load = "20 pF"', 'load = "10 pF"', 'load = "9.99 pF"'),
    ("load", 'load = "20 pF"', 'load = "30 pF"', 'load = "30.01 pF"'),
    ("temperature.min", 'min = "0 C"', 'min = "-40 C"', 'min = "-40.1 C"'),
    ("temperature.max", 'max = "100 C"', 'max = "100 C"', 'max = "100.1 C"'),
    ("detector.clock", 'clock = "25 MHz"', 'clock = "25 MHz"', 'clock = "25.001 MHz"'),
    ("detector.clock", 'clock = "25 MHz"', 'clock = "25000 kHz"', 'clock = "24.999 MHz"'),
    ("mode.3v3.vddio", 'vddio = "3.3 V"', 'vddio = "4.545 V"', 'vddio = "4.546 V"'),
    ("mode.1v8.vddio", 'vddio = "1.8 V"', 'vddio = "2.69 V"', 'vddio = "2.7 V"'),
    ("vdd.nominal", 'nominal = "1.8 V"', 'nominal = "4.545 V"', 'nominal = "4.546 V"'),
    ("crowbar.max", 'max = "5 %"', 'max = "100 %"', 'max = "100.1 %"'),
]


@pytest.mark.parametrize("key, old, inside, past", EDGES, ids=[f"{edge[0]} {edge[3]}" for edge in EDGES])
def test_served_range_just_inside_and_just_past(tmp_path, key, old, inside, past):
    print(f"{key}: {inside} accepted, {past} refused")
    spec.load(variant(tmp_path, old, inside))
    with pytest.raises(spec.SpecError) as caught:
        spec.load(variant(tmp_path, old, past))
    print(f"  {caught.value}")
    assert caught.value.key == key
    assert str(caught.value).startswith(f"{key}: ")


def test_rating_is_the_lowest_documented_device():
    rating, device, _ = spec.supply_rating()
    assert rating == pytest.approx(5.0)
    assert device in ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_high_po",
                      "sky130_fd_pr__res_xhigh_po") or device.startswith("sky130_fd_pr__diode")


# the cases of a new user, each refused from the command line without writing anything
USER_CASES = [
    ("load", 'load = "20 pF"', 'load = "2 F"', "10 to 30 pF"),
    ("mode.3v3.vddio", 'vddio = "3.3 V"', 'vddio = "5 V"', "5 V"),
    ("detector.clock", 'clock = "25 MHz"', 'clock = "25 GHz"', "25 MHz"),
    ("temperature.max", 'max = "100 C"', 'max = "300 C"', "-40 to 100 C"),
    ("crowbar.max", 'max = "5 %"', 'max = "200 %"', "100 %"),
]


@pytest.mark.parametrize("key, old, new, served", USER_CASES, ids=[case[0] for case in USER_CASES])
@pytest.mark.parametrize("command", ["check", "size"])
def test_refusal_exits_2_and_writes_nothing(tmp_path, capsys, key, old, new, served, command):
    out = tmp_path / "out"
    code = main([command, str(variant(tmp_path, old, new)), "--out", str(out)])
    captured = capsys.readouterr()
    print(f"{command} with {new}: exit {code}: {captured.err.strip()}")
    assert code == 2
    assert captured.err.startswith(f"cocoa-drive: {key}: ")
    assert served in captured.err
    assert "Traceback" not in captured.err
    assert not out.exists()


def test_check_prints_what_it_accepted(capsys):
    code = main(["check", str(CASES / "spec_good.toml")])
    printed = capsys.readouterr().out
    print(printed)
    assert code == 0
    for text in ("load            20 pF", "1v8 mode        VDDIO 1.62 to 1.98 V, slew 0.5 to 1.5 V/ns",
                 "3v3 mode        VDDIO 2.97 to 3.63 V, slew 0.8 to 2.4 V/ns",
                 "temperature     0 to 100 C", "detector clock  25 MHz",
                 "crowbar         at most 5 % of CL*VDDIO per edge", "gap at least 50 ps"):
        assert text in printed


def test_equal_window_is_refused_and_a_just_open_one_accepted(tmp_path):
    path = variant(tmp_path, 'slew_min = "0.5 V/ns"', 'slew_min = "1.5 V/ns"')
    with pytest.raises(spec.SpecError, match=r"^mode.1v8.slew_min: "):
        spec.load(path)
    path = variant(tmp_path, 'slew_min = "0.5 V/ns"', 'slew_min = "1.499 V/ns"')
    assert spec.load(path).modes["1v8"].slew_min == pytest.approx(1.499e9)


def test_inverted_temperature_range_is_refused(tmp_path):
    path = variant(tmp_path, 'min = "0 C"', 'min = "100 C"')
    with pytest.raises(spec.SpecError, match=r"^temperature.min: "):
        spec.load(path)


def test_kit_missing_from_pdk_root_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not installed"):
        kit.kit_root("sky130")
    with pytest.raises(spec.SpecError, match=r"^kit: "):
        spec.load(CASES / "spec_good.toml")


def test_unknown_kit_name_is_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_root("nokit")


# slew window against the drive spread

def test_window_just_wider_than_spread_passes():
    good = spec.load(CASES / "spec_good.toml")
    table = flat_table({make_point("ss", 100, 1.62): 1 / 2.99})
    results = spec.check_window(good, table)
    spreads = {(mode, device): found.ratio for mode, device, _, found in results}
    assert spreads[("mode.1v8", "nfet")] == pytest.approx(2.99)
    assert spreads[("mode.3v3", "pfet")] == pytest.approx(1.0)


@pytest.mark.parametrize("weak, strong", [
    (("ss", 100, 1.62), ("ss", 0, 1.98)),
    (("ss", 0, 1.98), ("ss", 100, 1.62)),
])
def test_window_just_narrower_than_spread_is_refused(weak, strong):
    good = spec.load(CASES / "spec_good.toml")
    table = flat_table({make_point(*weak): 1 / 1.5, make_point(*strong): 2.02})
    with pytest.raises(spec.SpecError) as caught:
        spec.check_window(good, table)
    message = str(caught.value)
    print(message)
    assert message.startswith("mode.1v8: ")
    assert "3.00" in message and "3.03" in message
    assert make_point(*weak).label() in message


def test_spread_is_taken_within_one_process():
    good = spec.load(CASES / "spec_good.toml")
    table = flat_table({make_point("ss", 100, 2.97): 0.5, make_point("ff", 0, 3.63): 2.0})
    spec.check_window(good, table)


def test_table_without_a_process_cannot_check():
    good = spec.load(CASES / "spec_good.toml")
    table = flat_table()
    curves = {(device, point): table.curve(device, point)
              for point in table.points if point.process != "sf" for device in kit.DEVICES}
    with pytest.raises(characterise.CharacteriseError, match="sf"):
        spec.check_window(good, Table(curves))


def test_default_window_fits_the_drive_spread(drive_table):
    results = spec.check_window(spec.load(CASES / "spec_good.toml"), drive_table)
    for mode, device, window, found in results:
        print(f"{mode} {device}: window {window:.2f}, spread {found.ratio:.2f} in {found.process}")
    assert len(results) == 4


def test_narrow_window_is_refused_against_the_drive_spread(drive_table):
    narrow = spec.load(CASES / "spec_narrow_window.toml")
    with pytest.raises(spec.SpecError) as caught:
        spec.check_window(narrow, drive_table)
    message = str(caught.value)
    print(message)
    assert caught.value.key == "mode.1v8"
    assert "ratio of 1.67" in message
    assert "drive spread of 2." in message
