# Datasheet table checks
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_table  # noqa: E402
from datasheet_plots import PlotError, Values  # noqa: E402
from datasheet_table import TableError  # noqa: E402

ROW = {"name": "ugb_500p", "figure": "loop.ugb_mhz", "min": 1, "unit": "MHz",
       "about": "Unity-gain bandwidth", "locked": True}


def test_least_typical_greatest_in_both_orders():
    for found in ([("tt range_1n=0", 1.5), ("ss_hot range_1n=0", 1.2), ("ff_cold range_1n=0", 1.9)],
                  [("ff_cold range_1n=0", 1.9), ("ss_hot range_1n=0", 1.2), ("tt range_1n=0", 1.5)]):
        least, typical, greatest, _ = datasheet_table.summarise(ROW, found)
        print(f"datasheet: {least} {typical} {greatest}")
        assert (least, typical, greatest) == ("1.20", "1.50", "1.90")


def test_samples_give_least_and_greatest():
    row = dict(ROW, samples=2)
    found = [("tt range_1n=0", 1.5), ("tt range_1n=0 sample 1", 1.4), ("tt range_1n=0 sample 2", 1.7)]
    assert datasheet_table.summarise(row, found)[:3] == ("1.40", "–", "1.70")


def test_row_without_figure_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npm_500p,tt range_1n=0,82.1,deg,schematic\n")
    with pytest.raises(PlotError, match="no row ugb_500p"):
        datasheet_table.characteristics([ROW], Values(path))


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nugb_500p,tt range_1n=0,1.5x,MHz,schematic\n")
    with pytest.raises(PlotError, match="line 2"):
        datasheet_table.characteristics([ROW], Values(path))
    path.write_text("row,where,value,unit,netlist\nugb_500p,tt range_1n=0\n")
    with pytest.raises(PlotError, match="line 2 has 2 fields"):
        Values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(PlotError, match="cannot read"):
        Values(tmp_path / "values.csv")


def test_markers_must_stand_once_in_order():
    text = f"head\n{datasheet_table.BEGIN}\nold\n{datasheet_table.END}\ntail\n"
    assert datasheet_table.replace_between(text, ["new"], "doc") == \
        f"head\n{datasheet_table.BEGIN}\nnew\n{datasheet_table.END}\ntail\n"
    with pytest.raises(TableError, match="marker"):
        datasheet_table.replace_between("head\n", ["new"], "doc")
    with pytest.raises(TableError, match="marker"):
        datasheet_table.replace_between(f"{datasheet_table.END}\n{datasheet_table.BEGIN}\n", ["new"], "doc")


def test_printed_figure_missing_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("rise_high_mv = 5.4\n")
    assert datasheet_table.printed(path, ["rise_high_mv"]) == {"rise_high_mv": 5.4}
    with pytest.raises(TableError, match="prints no value for fall_high_mv"):
        datasheet_table.printed(path, ["fall_high_mv"])
