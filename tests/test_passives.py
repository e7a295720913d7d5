"""MIM capacitor and poly resistor templates, and the mixed floorplan"""

import copy
import importlib.util
import re
from pathlib import Path

import pytest

from cocoa_drive import extract
from cocoa_drive.circuit import Cell, capacitor, inverter, resistor
from cocoa_drive.layout import LayoutError, build_layout, engine, passives, tech

CASE = Path(__file__).parent / "cases" / "mixed_trial.py"
RAILS = dict(supply="VDDIO_Q", ground="VSS", well="VDDIO_Q")


def load_trial():
    spec = importlib.util.spec_from_file_location("mixed_trial", CASE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def trial():
    return load_trial()


@pytest.fixture(scope="module")
def plan(trial):
    print("planning the mixed trial cell")
    return engine.plan_mixed(trial.build())


def layer_boxes(shapes, layer):
    return [xy for name, xy in shapes if name == layer]


def inside(inner, outer):
    return all((outer[0] <= inner[0], outer[1] <= inner[1], inner[2] <= outer[2], inner[3] <= outer[3]))


def gap(first, second):
    """Distance between two boxes, 0 where they touch or overlap."""
    dx = max(first[0] - second[2], second[0] - first[2], 0)
    dy = max(first[1] - second[3], second[1] - first[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def one_chain_cell(lengths, width=0.35):
    """A resistor chain from A to B, tapped in the middle to the inverter's input."""
    cell = Cell("chain", ["A", "B", "Y", "VDDIO_Q", "VSS"])
    nets = ["A"] + [f"n{index}" for index in range(1, len(lengths))] + ["B"]
    cell.gates = [inverter("tap", nets[len(nets) // 2], "Y", wn=1.0, wp=2.0, **RAILS)]
    cell.passives = [resistor(f"r{index}", nets[index], nets[index + 1], length, width)
                     for index, length in enumerate(lengths)]
    return cell


# MIM capacitor template

@pytest.mark.parametrize("size", [(5000, 40000), (40000, 5000), (20000, 20000), (2000, 2000)])
def test_mim_plates_and_enclosures(size):
    width, length = size
    print(f"drawing a {width} by {length} nm capacitor")
    shapes = tech.mim_shapes(width, length)
    (capm,) = layer_boxes(shapes, "mimcap")
    (contact,) = layer_boxes(shapes, "mimcapcontact")
    assert capm == (0, 0, width, length)

    # capm sits on the metal3 plate with 140 nm all round (capm.3)
    plate = next(box for box in layer_boxes(shapes, "metal3") if inside(capm, box))
    enclosure = tech.MIM_PLATE_ENCLOSURE
    assert plate == (-enclosure, -enclosure, width + enclosure, length + enclosure)
    assert enclosure >= 140

    # the contact keeps 80 nm of capm, which Magic's 60 nm via3 border makes 140 nm (capm.4)
    inset = tech.MIM_CONTACT_INSET
    assert contact == (inset, inset, width - inset, length - inset)
    assert inset + 60 >= 140

    # the metal4 plate covers the contact and stays on capm
    top = next(box for box in layer_boxes(shapes, "metal4") if inside(contact, box))
    assert inside(top, capm) and top != contact

    # the pin pads keep the 1.34 um from capm that metal3 of other nets needs (capm.11 in Magic)
    pads = [box for box in layer_boxes(shapes, "metal3")
            if box != plate and gap(box, plate) > 0]
    assert pads and min(gap(box, capm) for box in pads) >= tech.MIM_TO_METAL3


def test_mim_pins_sit_on_their_plates():
    width, length = 10000, 30000
    shapes = tech.mim_shapes(width, length)
    pins = tech.mim_pins(width, length)
    top_x, top_y = pins["top"]
    bottom_x, bottom_y = pins["bottom"]
    assert any(layer == "via3" and box[0] < top_x < box[2] and box[1] < top_y < box[3]
               for layer, box in shapes)
    assert not any(layer == "via3" and box[0] < bottom_x < box[2] and box[1] < bottom_y < box[3]
                   for layer, box in shapes)
    assert any(layer == "via2" and box[0] < bottom_x < box[2] for layer, box in shapes)


# poly resistor template

def test_resistor_strips_and_contacts():
    lengths = (20000,) * 6
    shapes, pins = tech.xres_layout(lengths)
    bodies = sorted(layer_boxes(shapes, "uhrpoly"))
    print(f"{len(bodies)} strips, pins {pins}")
    assert len(bodies) == 6
    for index, body in enumerate(bodies):
        assert body[2] - body[0] == 350
        assert body[3] - body[1] == 20000 - tech.XRES_END_LENGTH
        contacts = [box for box in layer_boxes(shapes, "xpc") if box[0] == body[0]]
        assert sorted(box[3] - box[1] for box in contacts) == [2160, 2160]
        assert all(box[3] == body[1] or box[1] == body[3] for box in contacts)
    spacing = min(second[0] - first[2] for first, second in zip(bodies, bodies[1:]))
    assert spacing == tech.XRES_GAP and spacing >= 210

    # nodes alternate between the bottom and the top, each between its two strips
    assert len(pins) == 7
    assert [y < 0 for _, y in pins] == [True, False] * 3 + [True]
    for index, (x, _) in enumerate(pins[1:-1], start=1):
        assert bodies[index - 1][2] < x < bodies[index][0]


def test_resistor_joins_take_the_taller_strip_in_either_order():
    tops = []
    for lengths in ((8000, 12000), (12000, 8000)):
        shapes, pins = tech.xres_layout(lengths)
        metal = layer_boxes(shapes, "metal1")
        _, y = pins[1]
        band = next(box for box in metal if box[1] < y < box[3] and box[0] < pins[1][0] < box[2])
        print(f"lengths {lengths}: top join at {band}")
        tops.append(band[3])
        bodies = layer_boxes(shapes, "uhrpoly")
        assert band[3] <= max(box[3] for box in bodies) + tech.XRES_CONTACT
    assert tops[0] == tops[1]


@pytest.mark.parametrize("check, width, length, message", [
    (tech.check_mim, 1995, 20000, "1995 nm is outside 2000 to 40000 nm"),
    (tech.check_mim, 20000, 40005, "40005 nm is outside 2000 to 40000 nm"),
    (tech.check_mim, 20002, 20000, "off the 5 nm grid"),
    (tech.check_xres, 345, 20000, "resistor width 345 nm of kind xres is not drawn"),
    (tech.check_xres, 690, 20000, "resistor width 690 nm of kind xres is not drawn"),
    (tech.check_xres, 350, 505, "resistor length 505 nm is below 510 nm"),
    (tech.check_xres, 350, 20002, "off the 5 nm grid"),
])
def test_sizes_past_the_limits_fail(check, width, length, message):
    with pytest.raises(ValueError, match=message):
        check(width, length)


@pytest.mark.parametrize("width, length, message", [
    (2845, 20000, "resistor width 2845 nm of kind hres is not drawn"),
    (2855, 20000, "resistor width 2855 nm of kind hres is not drawn"),
    (2850, 3005, "resistor length 3005 nm is below 3010 nm"),
])
def test_wide_resistor_sizes_past_the_limits_fail(width, length, message):
    print(f"300 ohm/sq resistor {width} x {length} nm")
    with pytest.raises(ValueError, match=message):
        tech.check_xres(width, length, "hres")
    tech.check_xres(2850, 3010, "hres")


def test_sizes_at_the_limits_pass():
    for width, length in ((2000, 40000), (40000, 2000)):
        tech.mim_shapes(width, length)
    tech.xres_layout((510, 510))


# chains of resistors

def test_chains_follow_the_string_in_either_order():
    cell = one_chain_cell([20.0] * 6)
    forward = passives.chains(cell.passives)
    backward = passives.chains(list(reversed(cell.passives)))
    assert len(forward) == len(backward) == 1
    names = [resistor.name for resistor, _ in forward[0]]
    assert sorted(names) == sorted(resistor.name for resistor in cell.passives)
    assert [resistor.name for resistor, _ in backward[0]] in (names, names[::-1])


def test_chain_risers_only_where_a_node_leaves_the_chain():
    cell = one_chain_cell([20.0] * 6)
    (item,) = passives.make_items(cell)
    print(f"nets {item.nets}, risers {item.risers}")
    assert item.nets == ["A", "n1", "n2", "n3", "n4", "n5", "B"]
    assert item.risers == [True, False, False, True, False, False, True]


def test_a_branch_ends_the_chain():
    cell = one_chain_cell([20.0] * 4)
    cell.passives.append(resistor("branch", "n2", "Y", 5.0))
    items = passives.make_items(cell)
    print([item.nets for item in items])
    assert [item.names for item in items] == [["r0", "r1"], ["r2", "r3"], ["branch"]]
    assert all(item.risers[0] and item.risers[-1] for item in items)


# refused passives

def test_negative_capacitor_fails(trial):
    cell = trial.build()
    cell.passives[0].width = -20.0
    with pytest.raises(LayoutError, match="passive sample: width -20.0 um is not positive"):
        engine.plan_mixed(cell)


def test_zero_resistor_fails(trial):
    cell = trial.build()
    cell.passives[3].length = 0
    with pytest.raises(LayoutError, match="passive string1: length 0 um is not positive"):
        engine.plan_mixed(cell)


def test_resistor_width_other_than_the_kit_size_fails():
    with pytest.raises(LayoutError, match="passive r0: resistor width 690 nm of kind xres is not drawn"):
        engine.plan_mixed(one_chain_cell([20.0] * 3, width=0.69))
    engine.plan_mixed(one_chain_cell([20.0] * 3, width=0.35))


def test_unknown_passive_kind_fails(trial):
    cell = trial.build()
    cell.passives[1].kind = "nokit"
    with pytest.raises(LayoutError, match="unknown kind 'nokit'"):
        engine.plan_mixed(cell)


def test_passive_shorted_or_dangling_fails(trial):
    cell = trial.build()
    cell.passives[1].a = cell.passives[1].b
    with pytest.raises(LayoutError, match="both ends on VDDIO_Q"):
        engine.plan_mixed(cell)
    cell = trial.build()
    cell.passives[0].b = "nowhere"
    with pytest.raises(LayoutError, match="net nowhere reaches nothing else"):
        engine.plan_mixed(cell)


def test_plan_logic_refuses_passives(trial):
    with pytest.raises(LayoutError, match="passives need plan_mixed"):
        engine.plan_logic(trial.build())


def test_unstrapped_rail_fails(trial):
    cell = trial.build()
    cell.gates.append(inverter("core", "EN", "core_out", "VDD", "VSS", "VDD", 1.0, 2.0))
    cell.ports.append("VDD")
    cell.passives[1].b = "VDD"
    with pytest.raises(LayoutError, match="passives reach the rail VDD, which has no strap"):
        engine.plan_mixed(cell)


# the mixed floorplan

def test_netlist_names_the_metal4_plate_first(trial):
    lines = {line.split()[0]: line.split() for line in trial.build().spice().splitlines()
             if line.startswith("X")}
    assert lines["XCsample"][1:4] == ["SAMPLE", "VSS", "sky130_fd_pr__cap_mim_m3_1"]
    assert lines["XRstring0"][1:5] == ["VDDIO_Q", "ref5", "VSS", "sky130_fd_pr__res_xhigh_po"]


def test_trunks_stay_off_the_capacitors(plan):
    capacitors = layer_boxes(plan.flat_shapes(), "mimcap")
    assert len(capacitors) == 2
    half = tech.TRUNK_WIDTH // 2
    for net, x in plan.trunks.items():
        trunk = [box for box in layer_boxes(plan.shapes, "metal4")
                 if (box[0], box[2]) == (x - half, x + half)]
        assert trunk, net
        for box in trunk:
            assert all(gap(box, capm) > 0 for capm in capacitors), net
    lowest = min(row.base for row in plan.rows)
    assert max(capm[3] for capm in capacitors) < plan.passives.top < lowest


def test_every_passive_net_reaches_its_track(plan, trial):
    tracks = plan.passives.tracks
    print(f"channel tracks {tracks}")
    assert set(tracks) == {"SAMPLE", "VSS", "BIAS", "VDDIO_Q", "REF4", "ref3", "ref1"}
    for net in ("SAMPLE", "BIAS", "ref3", "ref1"):
        assert net in plan.trunks
    flat = plan.flat_shapes()
    for net, y in tracks.items():
        assert any(layer == "metal3" and box[1] < y < box[3] and box[2] - box[0] >= 800
                   for layer, box in flat), net


def test_ports_are_labelled_on_metal(plan, trial):
    labels = {name: layer for name, layer, _ in plan.ports}
    assert sorted(labels) == sorted(trial.PORTS)
    assert labels["REF4"] == "metal3"
    assert all(re.fullmatch(r"metal\d", layer) for layer in labels.values())


def test_trial_extracts_with_drawn_sizes(trial, tmp_path):
    print("painting the trial cell in Magic and extracting it")
    cell = trial.build()
    build_layout(cell, tmp_path, engine.plan_mixed)
    text = extract.extract(tmp_path, cell.name, tmp_path / "extracted").read_text()
    capacitors = sorted(re.findall(r"^X\S* (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 l=(\S+) w=(\S+)",
                                   text, flags=re.M), key=lambda found: found[1])
    print(capacitors)
    assert [found[1:] for found in capacitors] == [("BIAS", "30", "10"), ("VSS", "20", "20")]
    assert capacitors[0][0] == "VDDIO_Q" and capacitors[1][0] not in cell.ports
    resistors = re.findall(r"^X\S* \S+ \S+ \S+ sky130_fd_pr__res_xhigh_po_0p35 l=(\S+)", text,
                           flags=re.M)
    assert resistors == ["20"] * 6


def test_mixed_plan_is_repeatable(trial):
    first = engine.plan_mixed(trial.build())
    second = engine.plan_mixed(copy.deepcopy(trial.build()))
    assert first.flat_shapes() == second.flat_shapes()
