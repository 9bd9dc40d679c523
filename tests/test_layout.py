# Tests for the core layout script

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("osalume_layout", ROOT / "layout" / "osalume_core.py")
layout_script = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout_script)


def test_flatten_names_nets_from_the_top():
    print("flattening a two-level case")
    subckts = layout_script.read_spice(CASES / "two_level.spice")
    devices = layout_script.flatten(subckts, "top", subckts["top"]["ports"])
    assert sorted(devices) == ["x1.xm1", "x1.xm2", "x2.xm1", "x2.xm2", "xc1"]
    assert devices["x2.xm1"]["pins"] == ["q", "p", "vss", "vss"]
    assert devices["x1.xm2"]["pins"] == ["q", "p", "x1.inner", "vss"]
    assert devices["x1.xm2"]["model"] == "nfet_01v8_lvt"
    assert devices["xc1"]["w"] == 10.0


def test_flatten_refuses_an_ideal_load():
    print("reading a case with a wire-load capacitor")
    subckts = layout_script.read_spice(CASES / "ideal_load.spice")
    with pytest.raises(ValueError, match="ideal"):
        layout_script.flatten(subckts, "top", subckts["top"]["ports"])


@pytest.mark.parametrize("width", [0.5, 4, 6, 6.5, 12, 26, 30, 40, 60, 80])
def test_fingers_stay_short_and_on_grid(width):
    count = layout_script.fingers(width)
    finger = width / count
    print(f"{width} um in {count} fingers of {finger} um")
    on_grid = lambda n: abs(round(width / n / 0.005) * 0.005 - width / n) < 1e-9
    short = lambda n: width / n <= layout_script.MAX_FINGER + 1e-9
    assert on_grid(count) and short(count)
    assert not any(on_grid(n) and short(n) for n in range(1, count))


def test_floorplan_holds_every_core_device(tmp_path):
    print("drawing the core")
    layout = layout_script.db.Layout()
    layout.dbu = 0.001
    cell = layout_script.draw_core(layout)
    assert cell.name == "osalume_core"
    labels = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text.string)
    subckts = layout_script.read_netlists()
    assert set(subckts["osalume_core"]["ports"]) <= labels
    assert not math.isclose(cell.dbbox().area(), 0.0)


def mim_units(**pins):
    return {name: {"pins": list(nets), "w": 25, "l": 25} for name, nets in pins.items()}


def test_block_nets_keep_bottom_plates_apart():
    mims = mim_units(b1=("gp", "m2"), a1=("gp", "m"), b2=("gn", "mn2"), a2=("gn", "mn"))
    nets = layout_script.block_nets([("b1",), ("b2",)], [("a1",), ("a2",)], mims)
    print("channel from the bottom:", nets)
    assert nets == ["m2", "gp", "m", "mn2", "gn", "mn"]


def test_block_nets_put_a_shared_rail_at_its_last_place():
    mims = mim_units(b1=("gp", "m2"), a1=("gp", "vss"), b2=("gn", "mn2"), a2=("gn", "vss"))
    nets = layout_script.block_nets([("b1",), ("b2",)], [("a1",), ("a2",)], mims)
    print("channel from the bottom:", nets)
    assert nets == ["m2", "gp", "mn2", "gn", "vss"]


def test_block_nets_refuse_overlapping_straps():
    mims = mim_units(b1=("gp", "x"), a1=("gp", "y"), b2=("gn", "y"), a2=("gn", "z"), b3=("gq", "w"),
                     a3=("gq", "x"))
    print("a lower plate's net placed after the upper plate's net at one x")
    with pytest.raises(ValueError, match="overlap"):
        layout_script.block_nets([("b1",), ("b2",), ("b3",)], [("a1",), ("a2",), ("a3",)], mims)
