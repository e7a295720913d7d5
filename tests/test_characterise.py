"""Unit device characterisation tests"""

import math
import os
import stat
from pathlib import Path

import numpy as np
import pytest

from cocoa_drive import characterise, kit
from cocoa_drive.characterise import CharacteriseError, Table, make_point, swing_average

CASES = Path(__file__).resolve().parent / "cases"


def flat_table(values):
    curves = {}
    for (device, point), value in values.items():
        point = make_point(*point)
        curves[(device, point)] = ([0.0, point.vddio], [value, value])
    return Table(curves)


def fake_ngspice(folder, body):
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return folder


@pytest.fixture(scope="module")
def typical_sweep(tmp_path_factory):
    cache = tmp_path_factory.mktemp("char")
    print("sweeping tt 0 C at 3.3 V")
    table = characterise.sweep([("tt", 0, 3.3)], cache_dir=cache)
    return cache, table


# simulated drive

def test_nmos_mid_current_matches_the_drive_table(typical_sweep):
    _, table = typical_sweep
    current = table.mid_current("nfet", ("tt", 0, 3.3))
    print(f"nfet tt 0C 3.3V mid current {current * 1e6:.1f} uA/um")
    assert current == pytest.approx(334e-6, rel=0.05)
    assert table.average_current("nfet", ("tt", 0, 3.3)) < current
    assert 0 < table.mid_current("pfet", ("tt", 0, 3.3)) < current


def test_second_sweep_hits_the_cache(typical_sweep, tmp_path, monkeypatch):
    cache, first = typical_sweep
    assert first.runs == 1
    monkeypatch.setenv("PATH", str(tmp_path))
    second = characterise.sweep([("tt", 0, 3.3)], cache_dir=cache)
    assert second.runs == 0
    for device in kit.DEVICES:
        assert second.mid_current(device, ("tt", 0, 3.3)) == first.mid_current(device, ("tt", 0, 3.3))


def test_missing_ngspice_fails_on_a_cache_miss(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharacteriseError, match="not on PATH"):
        characterise.sweep([("tt", 25, 1.8)], cache_dir=tmp_path / "char")


@pytest.mark.parametrize("body, pattern", [
    ('printf " v-sweep i(VND)\\n 0 abc\\n" > nfet_0.txt\n', "cannot read"),
    ("exit 0\n", "no ngspice output"),
    ("echo model not found\nexit 1\n", "exit code 1"),
])
def test_bad_ngspice_run_raises(tmp_path, monkeypatch, body, pattern):
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path / "bin", body)))
    with pytest.raises(CharacteriseError, match=pattern):
        characterise.sweep([("tt", 25, 1.8)], cache_dir=tmp_path / "char", progress=lambda line: None)
    assert not list((tmp_path / "char").glob("*/*.json"))


def test_worker_count_is_limited(tmp_path):
    with pytest.raises(ValueError):
        characterise.sweep([("tt", 25, 1.8)], cache_dir=tmp_path, workers=3)


# ngspice output

def test_garbled_output_raises():
    with pytest.raises(CharacteriseError, match=r"ngspice_garbled.txt:3"):
        characterise.read_sweep(CASES / "ngspice_garbled.txt", 0.01, 2)


def test_short_output_raises_and_a_complete_one_reads():
    with pytest.raises(CharacteriseError, match="3 rows, expected 5"):
        characterise.read_sweep(CASES / "ngspice_short.txt", 0.02, 4)
    sweep, current = characterise.read_sweep(CASES / "ngspice_short.txt", 0.01, 2)
    assert list(sweep) == [0.0, 0.005, 0.01]
    assert current[2] == pytest.approx(-5.1e-5)


def test_missing_output_raises(tmp_path):
    with pytest.raises(CharacteriseError, match="no ngspice output"):
        characterise.read_sweep(tmp_path / "nfet_0.txt", 1.8, 360)


# swing average

def test_constant_current_averages_to_itself():
    assert swing_average([0, 3.3], [2e-4, 2e-4], 3.3) == pytest.approx(2e-4)


@pytest.mark.parametrize("first, second", [(1e-4, 3e-4), (3e-4, 1e-4)])
def test_two_values_give_their_harmonic_mean(first, second):
    vds = [0.0, 0.9, 0.9 + 1e-12, 1.8]
    current = [first, first, second, second]
    assert swing_average(vds, current, 1.8) == pytest.approx(2 * first * second / (first + second))


def test_linear_current_matches_the_hand_value():
    # I = k*V gives 0.6*VDDIO*k / ln 4
    slope = 1e-4
    vds = np.linspace(0, 3.3, 7)
    expected = 0.6 * 3.3 * slope / math.log(4)
    assert swing_average(vds, slope * vds, 3.3) == pytest.approx(expected, rel=1e-9)


def test_curve_short_of_the_swing_or_without_current_raises():
    with pytest.raises(CharacteriseError, match="does not cover"):
        swing_average([1.0, 3.3], [1e-4, 1e-4], 3.3)
    with pytest.raises(CharacteriseError, match="not positive"):
        swing_average([0, 1.0, 3.3], [1e-4, 0.0, 1e-4], 3.3)


def test_table_refuses_bad_curves_and_lookups():
    with pytest.raises(CharacteriseError, match="not sorted"):
        Table({("nfet", ("tt", 25, 1.8)): ([0, 1.0, 0.5], [0, 1, 2])})
    with pytest.raises(CharacteriseError, match="not finite"):
        Table({("nfet", ("tt", 25, 1.8)): ([0, 1.8], [0, float("nan")])})
    with pytest.raises(CharacteriseError, match="unknown device"):
        Table({("nmos", ("tt", 25, 1.8)): ([0, 1.8], [1, 1])})
    table = flat_table({("nfet", ("tt", 25, 1.8)): 1e-4})
    with pytest.raises(KeyError):
        table.mid_current("pfet", ("tt", 25, 1.8))
    with pytest.raises(ValueError, match="outside"):
        table.current("nfet", ("tt", 25, 1.8), 2.0)


# extremes

@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_extremes_pick_the_right_points(order):
    first, second = order
    table = flat_table({
        ("pfet", ("ss", 100, 2.97)): first * 1e-4,
        ("pfet", ("ff", 0, 3.63)): second * 1e-4,
        ("pfet", ("tt", 25, 3.3)): 1.5e-4,
        ("pfet", ("fs", 0, 1.98)): 9e-4,
        ("pfet", ("sf", 0, 1.62)): 0.1e-4,
    })
    found = characterise.drive_extremes(table, 3.3, "pfet")
    weak, strong = (("ss", 100, 2.97), ("ff", 0, 3.63)) if first < second else (("ff", 0, 3.63), ("ss", 100, 2.97))
    assert found.weakest == make_point(*weak)
    assert found.strongest == make_point(*strong)
    assert found.weakest_current == pytest.approx(1e-4)
    assert found.strongest_current == pytest.approx(2e-4)
    assert found.ratio == pytest.approx(2.0)
    low = characterise.drive_extremes(table, 1.8, "pfet")
    assert (low.weakest.process, low.strongest.process) == ("sf", "fs")


@pytest.mark.parametrize("order", [(1.0, 2.5), (2.5, 1.0)])
def test_process_spread_takes_the_largest_process(order):
    first, second = order
    values = {
        ("nfet", ("ss", 0, 2.97)): 1e-4, ("nfet", ("ss", 100, 3.63)): first * 1e-4,
        ("nfet", ("ff", 0, 2.97)): 1e-4, ("nfet", ("ff", 100, 3.63)): second * 1e-4,
    }
    table = flat_table(values)
    found = characterise.process_spread(table, table.points, "nfet")
    assert found.ratio == pytest.approx(2.5)
    assert found.process == ("ff" if second > first else "ss")


def test_mode_without_points_raises():
    table = flat_table({("nfet", ("tt", 25, 1.8)): 1e-4})
    with pytest.raises(CharacteriseError, match="3.3 V"):
        characterise.drive_extremes(table, 3.3, "nfet")
    with pytest.raises(ValueError, match="positive"):
        characterise.drive_extremes(table, "3v3", "nfet")


# cache key

def test_cache_key_follows_nested_includes(tmp_path):
    (tmp_path / "corners").mkdir()
    library = tmp_path / "models.lib.spice"
    library.write_text('.lib tt\n.include "corners/tt.spice"\n.endl tt\n')
    (tmp_path / "corners" / "tt.spice").write_text('.include "../deep.spice"\n')
    deep = tmp_path / "deep.spice"
    deep.write_text("* first\n")
    files = characterise.model_files(library)
    assert [path.name for path in files] == ["tt.spice", "deep.spice", "models.lib.spice"]
    before = characterise.cache_key(library)
    assert characterise.cache_key(library) == before
    deep.write_text("* second\n")
    assert characterise.cache_key(library) != before
    deep.unlink()
    with pytest.raises(CharacteriseError, match="deep.spice is missing"):
        characterise.cache_key(library)


def test_a_missing_sweep_bench_fails(tmp_path, monkeypatch):
    print("checking the DC sweep without its bench")
    monkeypatch.setattr(characterise, "BENCH", tmp_path / "absent.sp")
    with pytest.raises(CharacteriseError, match="cannot read the bench"):
        characterise.read_bench()
