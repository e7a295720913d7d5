"""Every registered cell, and the cell interface"""

import json
from dataclasses import dataclass
from pathlib import Path

import pytest

from cocoa_drive import flow, netlist
from cocoa_drive.cells import CELLS, CellKind
from cocoa_drive.circuit import Cell, inverter, nand
from cocoa_drive.cli import main
from cocoa_drive.layout import engine
from cocoa_drive.spec import SpecError

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "outbuf.toml"


@pytest.mark.parametrize("kind", list(CELLS.values()), ids=list(CELLS))
def test_a_registered_cell_builds_and_plans(kind, tmp_path):
    print(f"building {kind.name} from its default sizes")
    cell = kind.build(kind.sizes())
    assert cell.name == kind.name

    # write the netlist and read it back
    path = tmp_path / f"{kind.name}.spice"
    path.write_text(cell.spice())
    subcircuits, _ = netlist.read_subcircuits(path)
    assert subcircuits[kind.name].ports == cell.ports
    found, _ = netlist.devices(path, kind.name)
    print(f"  {len(found)} devices read back, every one rated")
    assert len(found) == len(cell.devices) + len(cell.passives)

    # check it and plan it without routing
    engine.check_cell(cell)
    plan = kind.floorplan(cell, route=False)
    labelled = {name for name, _, _ in plan.ports}
    print(f"  planned {plan.area / 1e6:.0f} um2 without routing")
    assert plan.area > 0
    assert set(cell.ports) <= labelled
    assert kind.benches.is_dir(), f"{kind.name} has no bench folder {kind.benches}"


def test_the_cells_come_in_the_order_of_the_block():
    print("checking the registry")
    assert list(CELLS)[0] == "driver"
    for name, kind in CELLS.items():
        assert kind.name == name
        assert set(kind.views) <= {"sizes", "report", "netlist", "layout"}


# a cell of logic only, registered for one test

@dataclass
class GateSizes:
    wn: float = 1.0
    wp: float = 2.0


def gate_cell(sizes):
    cell = Cell("gates", ["A", "B", "Y", "VDDIO_Q", "VSS"])
    logic = dict(supply="VDDIO_Q", ground="VSS", well="VDDIO_Q", wn=sizes.wn, wp=sizes.wp)
    cell.gates = [nand("both", ["A", "B"], "both_b", **logic),
                  inverter("out", "both_b", "Y", **logic)]
    return cell


GATES = CellKind(name="gates", sizes=GateSizes, build=gate_cell,
                 floorplan=lambda cell, route=True: engine.plan_logic(cell, route=route))


def test_a_cell_without_legs_runs_through_the_flow(tmp_path, monkeypatch):
    print("registering a cell of two gates and running size and views on it")
    monkeypatch.setitem(CELLS, "gates", GATES)
    out = tmp_path / "out"
    assert GATES.views == ("sizes", "netlist", "layout")
    assert main(["size", str(SPEC), "--cell", "gates", "--out", str(out), "--workers", "1"]) == 0
    assert json.loads((out / "sizes" / "gates.json").read_text()) == {"wn": 1.0, "wp": 2.0}
    assert not (out / "report").exists()
    assert (out / "layout" / "gates.gds").is_file()
    netlist_text = (out / "netlist" / "gates.spice").read_text()
    assert ".subckt gates A B Y VDDIO_Q VSS" in netlist_text

    print("writing the views again from the saved sizes")
    (out / "netlist" / "gates.spice").unlink()
    assert main(["views", str(SPEC), "--cell", "gates", "--out", str(out)]) == 0
    assert (out / "netlist" / "gates.spice").read_text() == netlist_text


def test_an_unknown_cell_is_refused(capsys):
    print("checking a cell that is not registered")
    with pytest.raises(SystemExit) as stop:
        main(["size", str(SPEC), "--cell", "nocell"])
    assert stop.value.code == 2
    assert "nocell" in capsys.readouterr().err
    with pytest.raises(SpecError, match="no cell 'nocell'"):
        flow.pick_cells("nocell")


def test_without_a_cell_every_cell_is_taken():
    print("checking the default cell list")
    assert [kind.name for kind in flow.pick_cells()] == list(CELLS)
    assert [kind.name for kind in flow.pick_cells("driver")] == ["driver"]
