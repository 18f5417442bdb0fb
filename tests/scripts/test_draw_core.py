"""Tests of the core block layout script"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))
import draw_core  # noqa: E402

import klayout.db as db  # noqa: E402

TINY = ROOT / "tests" / "cases" / "draw_core_tiny.spice"
TINY_PLAN = [
    ("tail", [("single", ["xtail"])]),
    ("pair", [("cc", ["xm1", "xm2"])]),
    ("mirror", [("inter", ["xpa", "xpb"])]),
    ("resistor", [("single", ["xr"])]),
    ("caps", [("single", ["xc"])]),
]


@pytest.fixture
def tiny_plan(monkeypatch):
    monkeypatch.setitem(draw_core.PLAN, "tiny", list(TINY_PLAN))
    draw_core.load_kit()


def test_netlist_values_and_continuations():
    ports, devices = draw_core.read_subckt(TINY, "tiny")
    print("read", len(devices), "devices")
    assert ports == ["VIN", "VSS", "INP", "INN", "OUT"]
    assert devices["xm2"]["nets"] == ["OUT", "INN", "tail", "VSS"]
    assert devices["xm2"]["params"]["w"] == pytest.approx(2e-6)
    assert devices["xm2"]["params"]["ng"] == 2
    assert devices["xr"]["params"]["l"] == pytest.approx(50e-6)


def test_common_centroid_and_interdigitation_orders():
    devices = draw_core.read_subckt(TINY, "tiny")[1]
    order = [unit[0] for unit in draw_core.common_centroid([devices["xm1"], devices["xm2"]])]
    assert order == ["xm1", "xm2", "xm2", "xm1"]
    forward = [unit[0] for unit in draw_core.interdigitate([devices["xpa"], devices["xpb"]])]
    backward = [unit[0] for unit in draw_core.interdigitate([devices["xpb"], devices["xpa"]])]
    assert forward == ["xpa", "xpb", "xpa"]
    assert backward == ["xpb", "xpa", "xpa"]
    assert {unit[1] for unit in draw_core.finger_units(devices["xpa"])} == {1500}


def test_tiny_block_is_drawn_and_labelled(tiny_plan, tmp_path):
    gds = tmp_path / "tiny.gds"
    drawing = draw_core.draw_block("tiny", str(TINY), str(gds))
    assert drawing.top.name == "tiny"
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("tiny")
    texts = set()
    label_layer = layout.find_layer(50, 25)
    for shape in top.shapes(label_layer).each():
        texts.add(shape.text.string)
    assert texts == {"VIN", "VSS", "INP", "INN", "OUT"}

    # count the PCell variants by kind and sum their widths
    widths = {}
    lengths = {}
    for inst in top.each_inst():
        cell = layout.cell(inst.cell_index)
        name = cell.name.split("$")[0]
        params = drawing.layout.cell(drawing.layout.cell_by_name(cell.name)).pcell_parameters_by_name()
        widths.setdefault(name, []).append(float(params["w"]) if "w" in params else 0.0)
        lengths.setdefault(name, []).append(float(params["l"]) if "l" in params else 0.0)
    print("instances", {name: len(values) for name, values in widths.items()})
    # pair: four fingers and two dummies of 1 um, tail of 1 um
    assert len(widths["nmos"]) == 7
    assert sum(widths["nmos"]) == pytest.approx(7e-6)
    # mirror: three fingers of 1.5 um and two dummies
    assert len(widths["pmos"]) == 5
    assert sum(widths["pmos"]) == pytest.approx(7.5e-6)
    # resistor: two segments that add up to 50 um
    assert len(lengths["rppd"]) == 2
    assert sum(lengths["rppd"]) == pytest.approx(50e-6)
    assert len(widths["cmim"]) == 1


def test_device_left_out_of_the_plan_stops(monkeypatch, tmp_path):
    plan = [row for row in TINY_PLAN if row[0] != "resistor"]
    monkeypatch.setitem(draw_core.PLAN, "tiny", plan)
    draw_core.load_kit()
    with pytest.raises(draw_core.PlanError, match="xr"):
        draw_core.draw_block("tiny", str(TINY), str(tmp_path / "tiny.gds"))


def test_plan_entry_without_device_stops(monkeypatch, tmp_path):
    plan = TINY_PLAN + [("spare", [("single", ["xghost"])])]
    monkeypatch.setitem(draw_core.PLAN, "tiny", plan)
    draw_core.load_kit()
    with pytest.raises(draw_core.PlanError, match="xghost"):
        draw_core.draw_block("tiny", str(TINY), str(tmp_path / "tiny.gds"))


def test_finger_off_the_10nm_grid_stops(tiny_plan):
    drawing = draw_core.Drawing("odd")
    with pytest.raises(draw_core.PlanError, match="10 nm"):
        draw_core.mos_item(drawing, "sg13_lv_nmos", 245, 130, 1, ("a", "b", "c"))
    draw_core.mos_item(drawing, "sg13_lv_nmos", 250, 130, 1, ("a", "b", "c"))


def test_garbled_inputs_fail(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt tiny A B\nxm1 A B B B sg13_lv_nmos w=2x l=1u\n.ends tiny\n")
    with pytest.raises(draw_core.PlanError, match="2x"):
        draw_core.read_subckt(bad, "tiny")
    with pytest.raises(draw_core.PlanError, match="no subcircuit"):
        draw_core.read_subckt(TINY, "nokit_block")
    assert draw_core.main(["ldo_miller", "--circuits", str(tmp_path / "missing"), "--out", str(tmp_path)]) != 0
    assert draw_core.main(["nokit_block", "--circuits", str(tmp_path), "--out", str(tmp_path)]) != 0
