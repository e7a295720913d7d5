"""Layout engine and the floorplan of the driver cell"""

import copy
import re

import pytest

from cocoa_drive.cells import driver
from cocoa_drive.cells.driver import plan as driver_plan
from cocoa_drive.circuit import Cell, group, inverter, leg
from cocoa_drive.layout import LayoutError, build_layout, engine, legs, magic, rows


@pytest.fixture(scope="module")
def cell():
    return driver.build()


@pytest.fixture(scope="module")
def plan(cell):
    print("planning the driver layout")
    return driver.floorplan(cell)


@pytest.fixture(scope="module")
def script(plan, tmp_path_factory):
    return magic.script(plan, "driver", tmp_path_factory.mktemp("layout"))


def small_cell(wn=1.0, wp=2.0, length=0.5):
    cell = Cell("small", ["A", "PAD", "VDDIO_Q", "VSS", "VDDIO", "VSSIO"])
    cell.gates = [
        inverter("drv_p", "A", "gp0", "VDDIO_Q", "VSS", "VDDIO_Q", wn, wp, length),
        inverter("drv_n", "A", "gn0", "VDDIO_Q", "VSS", "VDDIO_Q", wn, wp, length),
        leg("pu_leg0", "pfet", "PAD", "gp0", "VDDIO", "VDDIO_Q", 5.0, 40, group="pullup"),
        leg("pd_leg0", "nfet", "PAD", "gn0", "VSSIO", "VSS", 5.0, 20, group="pulldown"),
    ]
    cell.probes = ["gp0", "gn0"]
    return cell


def gate_widths(plan):
    """Total gate width in nm under each leg's gate head, counted from the drawn transistors."""
    flat = plan.flat_shapes()
    widths = {}
    for net, (x0, y0, x1, y1) in plan.leg_heads:
        for layer, (left, bottom, right, top) in flat:
            if (layer in ("mvnmos", "mvpmos") and x0 <= left and right <= x1 and y0 <= bottom
                    and top <= y1):
                widths[net] = widths.get(net, 0) + (top - bottom)
    return widths


# labels in the Magic script

def test_script_labels_every_port(cell, script):
    print("checking port labels")
    pins = re.findall(r"^_laygo2_generate_pin (\S+) (metal\d)", script, flags=re.M)
    assert sorted(name for name, _ in pins) == sorted(cell.ports)


def test_script_labels_every_probe_on_metal(cell, script):
    print("checking probe labels")
    labels = dict(re.findall(r"^label (\S+) c (metal\d)$", script, flags=re.M))
    assert set(cell.probes) <= set(labels)


def test_script_writes_cell_and_gds(script):
    assert "cellname rename cocoa_driver driver" in script
    assert re.search(r"^gds write \S+/driver\.gds$", script, flags=re.M)


def test_script_is_repeatable(cell, script, tmp_path_factory):
    print("planning a second time")
    again = magic.script(driver.floorplan(cell), "driver", tmp_path_factory.mktemp("layout"))
    strip = lambda text: re.sub(r"\S*/layout\d*\S*", "", text)
    assert strip(again) == strip(script)


# legs

def test_leg_widths_match_schematic(cell, plan):
    print("counting leg fingers in the geometry")
    drawn = gate_widths(plan)
    for gate in cell.gates:
        if gate.group in ("pullup", "pulldown"):
            device = gate.devices[0]
            assert drawn[device.gate] == round(device.total_width * 1000), gate.name


def test_halving_one_leg_changes_the_layout_only(cell, monkeypatch):
    original = legs.leg_fingers
    monkeypatch.setattr(legs, "leg_fingers", lambda gate: original(gate) // 2
                        if gate.name == "pd_leg0" else original(gate))
    drawn = gate_widths(driver.floorplan(cell))
    device = next(gate for gate in cell.gates if gate.name == "pd_leg0").devices[0]
    assert drawn[device.gate] == round(device.width * 1000) * (device.fingers // 2)
    assert device.fingers == driver.DriverSizes().legs_n[0]


def test_spread_rows_keeps_every_finger_and_spreads_each_leg(cell):
    pull = [gate for gate in cell.gates if gate.kind == "pleg"]
    total = sum(legs.leg_fingers(gate) for gate in pull)
    for count in (1, 2, 4, 6):
        print(f"spreading {total} pull-up fingers over {count} rows")
        split = legs.spread_rows(pull, count)
        assert len(split) == count
        filled = [sum(fingers for _, fingers in groups) for groups in split]
        assert sum(filled) == total and max(filled) - min(filled) <= 1
        for gate in pull:
            net = gate.devices[0].gate
            shares = [sum(fingers for name, fingers in groups if name == net) for groups in split]
            assert sum(shares) == legs.leg_fingers(gate) and max(shares) - min(shares) <= 1


def test_spread_rows_drops_empty_rows():
    pull = [leg("pu_leg0", "pfet", "PAD", "gp0", "VDDIO", "VDDIO_Q", 5.0, 4)]
    assert legs.spread_rows(pull, 6) == [[("gp0", 1)]] * 4


def test_small_cell_plans(tmp_path):
    plan = driver.floorplan(small_cell())
    assert gate_widths(plan) == {"gp0": 200000, "gn0": 100000}
    text = magic.script(plan, "small", tmp_path)
    assert "label gp0 c metal4" in text and "label gn0 c metal4" in text


def test_engine_plans_a_cell_of_logic_only(tmp_path):
    cell = Cell("logic", ["A", "Y", "VDDIO_Q", "VSS"])
    cell.gates = [inverter("first", "A", "middle", "VDDIO_Q", "VSS", "VDDIO_Q", 1.0, 2.0),
                  inverter("second", "middle", "Y", "VDDIO_Q", "VSS", "VDDIO_Q", 1.0, 2.0)]
    cell.probes = ["middle"]
    plan = engine.plan_logic(cell)
    assert plan.area > 0 and len(plan.rows) == 1
    text = magic.script(plan, "logic", tmp_path)
    pins = re.findall(r"^_laygo2_generate_pin (\S+) (metal\d)", text, flags=re.M)
    assert sorted(name for name, _ in pins) == sorted(cell.ports)
    assert re.search(r"^label middle c metal\d$", text, flags=re.M)


# garbled or missing input

def test_unknown_gate_kind_fails(cell):
    broken = copy.deepcopy(cell)
    broken.gates[0].kind = "xor2"
    with pytest.raises(LayoutError, match="unknown gate kind 'xor2'"):
        driver.floorplan(broken)


def test_zero_width_fails():
    broken = small_cell()
    broken.gates[0].devices[0].width = 0
    with pytest.raises(LayoutError, match="width 0 um is not positive"):
        driver.floorplan(broken)


def test_width_just_below_minimum_fails():
    with pytest.raises(LayoutError, match="below 420 nm"):
        driver.floorplan(small_cell(wn=0.415))
    driver.floorplan(small_cell(wn=0.42))


def test_length_just_below_minimum_fails():
    with pytest.raises(LayoutError, match="below 500 nm"):
        driver.floorplan(small_cell(length=0.495))


def test_width_off_grid_fails():
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        driver.floorplan(small_cell(wp=2.001))


def test_unknown_device_kind_fails():
    broken = small_cell()
    broken.gates[0].devices[0].kind = "nokit"
    with pytest.raises(LayoutError, match="unknown kind 'nokit'"):
        driver.floorplan(broken)


def test_driver_floorplan_refuses_missing_legs():
    broken = small_cell()
    broken.gates = [gate for gate in broken.gates if gate.kind != "nleg"]
    engine.check_cell(broken)
    with pytest.raises(LayoutError, match="needs pull-up and pull-down legs"):
        driver.floorplan(broken)


def test_empty_cell_fails():
    with pytest.raises(LayoutError, match="has no gates"):
        driver.floorplan(Cell("empty", ["A"]))


def test_wrong_body_fails():
    broken = small_cell()
    broken.gates[0].devices[0].body = "VSSIO"
    with pytest.raises(LayoutError, match="body VSSIO"):
        driver.floorplan(broken)


def test_magic_script_error_fails(tmp_path):
    script_path = tmp_path / "x.tcl"
    script_path.write_text("no_such_command\nquit -noprompt\n")
    with pytest.raises(RuntimeError, match="Magic failed"):
        magic.run(script_path, tmp_path, "x")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"\x00\x02\x00\x02")
    with pytest.raises(RuntimeError, match="bad GDS record"):
        magic.clear_gds_dates(path)


def test_small_cell_builds_in_magic(tmp_path):
    print("painting a small cell in Magic")
    gds = build_layout(small_cell(), tmp_path, driver.floorplan)
    assert gds == tmp_path.resolve() / "small.gds"
    assert gds.stat().st_size > 1000
    text = (tmp_path / "small.mag").read_text()
    assert "timestamp 0" in text
    for name in ("PAD", "VDDIO", "VSSIO", "VDDIO_Q", "VSS", "A", "gp0", "gn0"):
        assert re.search(rf"^(rlabel|flabel) \S+ .* {name}$", text, flags=re.M), name


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    script_path = tmp_path / "x.tcl"
    script_path.write_text("quit -noprompt\n")
    with pytest.raises(RuntimeError, match="magic is not on PATH"):
        magic.run(script_path, tmp_path, "x")


# routing helpers

def test_pack_tracks_spacing_limit():
    assert rows.pack_tracks({"a": (0, 1000), "b": (1300, 2000)}) == {"a": 0, "b": 0}
    assert rows.pack_tracks({"a": (0, 1000), "b": (1295, 2000)}) == {"a": 0, "b": 1}


def test_pack_tracks_in_both_orders():
    forward = rows.pack_tracks({"a": (0, 5000), "b": (100, 200), "c": (6000, 7000)})
    backward = rows.pack_tracks({"c": (6000, 7000), "b": (100, 200), "a": (0, 5000)})
    assert forward == backward == {"a": 0, "b": 1, "c": 0}


def test_row_height_takes_the_widest_device_in_either_order():
    heights = []
    for widths in ((1.0, 3.0), (3.0, 1.0)):
        row = rows.Row("VDDIO_Q", "VSS", "VDDIO_Q", [])
        for index, width in enumerate(widths):
            rows.place_gate(row, inverter(f"i{index}", "A", f"Y{index}", "VDDIO_Q", "VSS",
                                          "VDDIO_Q", width, 2.0))
        rows.size_row(row, {})
        heights.append((row.pmos_top, row.height))
    assert heights[0] == heights[1]


def test_row_counts_whose_bars_do_not_fit_are_refused(cell, monkeypatch):
    print("two rows put half of leg 0 on one bar, which needs more than half a finger")
    with pytest.raises(legs.FitError, match="metal2 bars do not fit a 5000 nm finger"):
        driver.floorplan(cell, route=False, leg_rows=2)
    monkeypatch.setattr(driver_plan, "LEG_ROW_CHOICES", (2, 4))
    assert driver.floorplan(cell, route=False).leg_rows == 4
    monkeypatch.setattr(driver_plan, "LEG_ROW_CHOICES", (2,))
    with pytest.raises(legs.FitError, match="no count of leg rows fits, 2 rows: two"):
        driver.floorplan(cell, route=False)


def test_bars_just_fit_and_just_do_not():
    spare = 5000 - legs.SOURCE_BAR_GAP - legs.BAR_SPACING
    legs.bar_bands(5000, spare // 2)
    with pytest.raises(legs.FitError):
        legs.bar_bands(5000, spare // 2 + 5)


def test_strip_wider_than_the_pitch_allows_fails():
    with pytest.raises(legs.FitError, match="metal1 strip of 655 nm is outside 260 to 650 nm"):
        legs.build_array("nfet", 5000, 500, [[("gn0", 2)]], -2000, 2000, {"gn0": 0}, strip=655)
    legs.build_array("nfet", 5000, 500, [[("gn0", 2)]], -2000, 2000, {"gn0": 0}, strip=650)


def test_drawn_bars_strips_and_straps_take_their_widths(plan):
    flat = plan.flat_shapes()
    for side, geometry in plan.legs.items():
        print(f"{side}: bars {geometry['bar']} nm, strips {geometry['strip']} nm")
        bars = [box for layer, box in flat if layer == "metal2" and box[3] - box[1] == geometry["bar"]]
        assert len(bars) >= 2 * len(geometry["rows"])
        strips = [box for layer, box in flat if layer == "metal1"
                  and box[2] - box[0] == geometry["strip"] and box[3] - box[1] == geometry["width"]]
        fingers = sum(count for groups in geometry["rows"] for _, count in groups)
        assert len(strips) >= fingers + len(geometry["rows"])
    for net, width in plan.straps.items():
        print(f"{net} strap {width} nm")
        assert any(layer == "metal3" and box[1] == 0 and box[2] - box[0] == width
                   for layer, box in flat)


def test_least_area_choice_ignores_order(cell, monkeypatch):
    chosen = []
    for choices in ((4, 6), (6, 4)):
        monkeypatch.setattr(driver_plan, "LEG_ROW_CHOICES", choices)
        plan = driver.floorplan(cell, route=False)
        areas = {count: driver.floorplan(cell, route=False, leg_rows=count).area for count in choices}
        assert areas[4] != areas[6]
        assert plan.leg_rows == min(areas, key=areas.get)
        chosen.append(plan.leg_rows)
    assert chosen[0] == chosen[1]


def assert_slots_unique(plan):
    for row in plan.rows:
        owners = {}
        for net, pins in rows.row_nets(row).items():
            for slot, _ in pins:
                owners.setdefault(slot, set()).add(net)
        assert all(len(nets) == 1 for nets in owners.values())


def test_column_slots_are_unique_per_net(plan):
    assert_slots_unique(plan)


def test_tap_wells_and_substrate(plan):
    flat = plan.flat_shapes()
    assert any(layer == "mvpsubdiff" for layer, _ in flat)
    assert any(layer == "mvnsubdiff" for layer, _ in flat)
    assert not any(layer in ("ndiff", "pdiff", "nmos", "pmos") for layer, _ in flat)


# free transistor groups

LOGIC = dict(supply="VDDIO_Q", ground="VSS", well="VDDIO_Q")


def group_cell():
    """A comparator, a transmission gate, a long charging device and a tied-off dummy."""
    cell = Cell("groups", ["INP", "INN", "OUT", "BIAS", "A", "B", "EN", "ENB", "VDDIO_Q", "VSS"])
    cell.gates = [
        group("cmp", [("nfet", "in0", "x", "INP", "tail", 6.0, 1.0),
                      ("nfet", "in1", "OUT", "INN", "tail", 6.0, 1.0),
                      ("pfet", "load0", "x", "x", "VDDIO_Q", 4.0, 2.0),
                      ("pfet", "load1", "OUT", "x", "VDDIO_Q", 4.0, 2.0),
                      ("nfet", "tail", "tail", "BIAS", "VSS", 5.0, 2.0, 2)], **LOGIC),
        group("pass", [("nfet", "n", "A", "EN", "B", 2.0, 0.5),
                       ("pfet", "p", "A", "ENB", "B", 4.0, 0.5)], **LOGIC),
        group("charge", [("pfet", "c", "B", "EN", "VDDIO_Q", 1.0, 10.0),
                         ("nfet", "off", "B", "VSS", "VSS", 1.0, 0.5)], **LOGIC),
    ]
    return cell


def placed_devices(plan):
    return {item.device.name: item for row in plan.rows for item in row.devices}


def test_group_places_every_device_once():
    cell = group_cell()
    print("planning a comparator, a transmission gate and a 10 um channel")
    plan = engine.plan_logic(cell)
    placed = placed_devices(plan)
    assert sorted(placed) == sorted(device.name for device in cell.devices)
    assert sum(len(row.devices) for row in plan.rows) == len(cell.devices)
    assert placed["cmp_tail"].device.fingers == 2
    assert placed["charge_c"].length == 10000
    assert_slots_unique(plan)


def test_group_nets_on_bars_and_pads():
    placed = placed_devices(engine.plan_logic(group_cell()))

    # sources on nets take a bar, sources on the own rail do not
    assert placed["cmp_in0"].source == "bar" and placed["cmp_load0"].source == "rail"
    assert placed["pass_n"].source == placed["pass_p"].source == "bar"

    # a diode-connected device puts its drain on the column of its own gate pad
    load = placed["cmp_load0"]
    assert load.slots["D"] == load.slots["G"]

    # both halves of the transmission gate reach A and B, each through its own gate
    nmos, pmos = placed["pass_n"], placed["pass_p"]
    assert nmos.pad != pmos.pad
    assert (nmos.slots["D"], nmos.slots["S"]) == (pmos.slots["D"], pmos.slots["S"])


def test_group_ties_rail_pins_to_the_rail():
    plan = engine.plan_logic(group_cell())
    dummy = placed_devices(plan)["charge_off"]
    assert dummy.ties == {"G": "ground"}
    row = next(row for row in plan.rows if dummy in row.devices)
    assert "VSS" not in rows.row_nets(row) and "VSS" not in plan.trunks
    x, y = dummy.slots["G"] * rows.COLUMN_PITCH, row.rail_y("ground")
    half = rows.tech.VIA1 // 2
    assert ("via1", (x - half, y - half, x + half, y + half)) in plan.shapes


def move_to_core_rail(cell):
    cell.gates.append(inverter("core", "A", "C", "VDD", "VSS", "VDD", 1.0, 2.0))
    cell.gates[1].devices[0].gate = "VDD"


def move_drain_to_rail(cell):
    cell.gates[2].devices[0].drain = "VDDIO_Q"


@pytest.mark.parametrize("change, message", [
    (move_to_core_rail, "gate on VDD, a rail of other gates but not of gate pass"),
    (move_drain_to_rail, "drain on the rail VDDIO_Q"),
])
def test_group_refuses_pins_on_rails_it_cannot_reach(change, message):
    cell = group_cell()
    change(cell)
    with pytest.raises(LayoutError, match=message):
        engine.plan_logic(cell)


def test_group_fingers_reach_the_netlist():
    made = group("mirror", [("nfet", "out", "OUT", "BIAS", "VSS", 2.0, 4.0, 4),
                            ("nfet", "ref", "BIAS", "BIAS", "VSS", 2.0, 4.0)], **LOGIC)
    assert [device.fingers for device in made.devices] == [4, 1]
    assert made.devices[0].spice().endswith("W=2 L=4 m=4")
