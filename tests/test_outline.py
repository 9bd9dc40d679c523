# Tests for the core outline bench

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import outline  # noqa: E402
from test_measure import figures_from  # noqa: E402



def write_gds(path, top="osalume_core", width=30.0, height=10.0, empty=False):
    """A top cell whose outline is width by height um, half of it in a child cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    if not empty:
        metal = layout.layer(68, 20)
        child = layout.create_cell("block")
        cell.shapes(metal).insert(db.DBox(0, 0, width / 2, height))
        child.shapes(metal).insert(db.DBox(0, 0, width / 2, height / 2))
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(width / 2, height / 2))))
        cell.shapes(layout.layer(68, 5)).insert(db.DText("out", db.DTrans(db.DVector(1, 1))))
    layout.write(str(path))
    return path


def run_cli(*arguments):
    result = subprocess.run([sys.executable, "benches/outline.py", *arguments],
                            cwd=ROOT, capture_output=True, text=True)
    print(f"outline.py: exit {result.returncode}, {result.stderr.strip()}")
    return result




@pytest.mark.parametrize("width, height", [(30.0, 10.0), (12.5, 50.0)])
def test_outline_of_a_small_cell(tmp_path, width, height):
    path = write_gds(tmp_path / "core.gds", width=width, height=height)
    result = run_cli("--gds", str(path))
    assert result.returncode == 0
    figures = figures_from(result.stdout)
    print(f"{width} by {height} um: {figures}")
    assert figures["width_um"] == pytest.approx(width, abs=1e-3)
    assert figures["height_um"] == pytest.approx(height, abs=1e-3)
    assert figures["ratio"] == pytest.approx(max(width, height) / min(width, height), rel=1e-4)


@pytest.mark.parametrize("kind, message", [
    ("missing", "does not exist"),
    ("other cell", "no cell osalume_core"),
    ("empty cell", "no area"),
    ("garbled", "cannot read"),
])
def test_outline_fails_without_the_core(tmp_path, kind, message):
    path = tmp_path / "core.gds"
    if kind == "other cell":
        write_gds(path, top="osalume_bias")
    elif kind == "empty cell":
        write_gds(path, empty=True)
    elif kind == "garbled":
        write_gds(path)
        path.write_bytes(path.read_bytes()[:40])
    with pytest.raises(outline.OutlineError, match=message):
        outline.outline(str(path))
    result = run_cli("--gds", str(path))
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert message in result.stderr


NETLIST = """* The cells of bench outline
* {cell}, {how}
.subckt {cell} vdd vss out
X0 out vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


def test_drawn_cells_read_from_the_netlist(tmp_path):
    drawn = tmp_path / "drawn.spice"
    drawn.write_text(NETLIST.format(cell="osalume_core", how="extracted by Magic"))
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(NETLIST.format(cell="osalume_core", how="schematic"))
    print(f"drawn: {outline.drawn_cells(drawn)}, schematic: {outline.drawn_cells(schematic)}")
    assert outline.drawn_cells(drawn) == ["osalume_core"]
    assert outline.drawn_cells(schematic) == []
    with pytest.raises(outline.OutlineError, match="cannot read"):
        outline.drawn_cells(tmp_path / "missing.spice")


@pytest.mark.parametrize("netlist, message", [
    (None, "SIGNOFF_NETLIST is not set"),
    ("schematic", "no extraction of osalume_core"),
    ("other cell", "no extraction of osalume_core"),
])
def test_outline_needs_a_drawn_core_in_the_run(tmp_path, netlist, message):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_NETLIST"}
    if netlist:
        path = tmp_path / "cells.spice"
        cell, how = ("osalume_core", "schematic") if netlist == "schematic" else ("osalume_bias", "extracted by Magic")
        path.write_text(NETLIST.format(cell=cell, how=how))
        env["SIGNOFF_NETLIST"] = str(path)
    result = subprocess.run([sys.executable, "benches/outline.py"], cwd=ROOT, capture_output=True, text=True, env=env)
    print(f"outline.py with {netlist or 'no'} netlist: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert message in result.stderr
