# Load sweep checks, without the simulator

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import load_sweep  # noqa: E402


@pytest.fixture
def no_simulator(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("ngspice was started")

    monkeypatch.setattr(blocks, "run_deck", refuse)


@pytest.mark.parametrize("value, found", [
    (0.95, ["UGB 0.950 MHz under 1 MHz"]),
    (1.05, []),
])
def test_bandwidth_limit_on_both_sides(value, found):
    assert load_sweep.misses(0, 500e-12, {"ugb_mhz": value}) == found

    # The 1 nF range's own row is lower
    assert load_sweep.misses(1, 1e-9, {"ugb_mhz": value}) == []


@pytest.mark.parametrize("value, found", [
    (2.9, []),
    (3.1, ["settling up 3.10 us over 3 us", "settling down 3.10 us over 3 us"]),
])
def test_settling_limit_on_both_sides(value, found):
    assert load_sweep.misses(0, 500e-12, {"up_us": value, "down_us": value}) == found

    # The 1 nF range has no settling row, and other loads no limit at all
    assert load_sweep.misses(1, 500e-12, {"up_us": value}) == []
    assert load_sweep.misses(0, 1e-9, {"up_us": value}) == []


def test_phase_margin_limits_and_notes():
    assert load_sweep.misses(1, 1e-9, {"pm_deg": 54.9}) == ["PM 54.9 deg under 55 deg"]
    assert load_sweep.misses(1, 1e-9, {"pm_deg": 55.1}) == []
    assert load_sweep.notes(1, 1e-9, {"pm_deg": 54.9}) == []

    # A load without a limit gets a note, never a miss
    assert load_sweep.misses(0, 2e-9, {"pm_deg": 40.0}) == []
    assert load_sweep.notes(0, 2e-9, {"pm_deg": 40.0}) == ["PM 40.0 deg under 55 deg"]
    assert load_sweep.notes(0, 2e-9, {"pm_deg": 70.0}) == []


@pytest.mark.parametrize("model, transistors, over", [
    (1.0, 1.2, True), (1.2, 1.0, True),
    (1.0, 1.1, False), (1.1, 1.0, False),
])
def test_settling_error_in_both_orders(model, transistors, over):
    text, flagged = load_sweep.settling_check(model, transistors, False)
    assert flagged is over
    assert float(text) == pytest.approx(100 * (model - transistors) / transistors, abs=0.05)


def test_settling_error_with_unsettled_transistors():
    assert load_sweep.settling_check(2.0, 10.0, True) == ("at most -80", True)
    assert load_sweep.settling_check(9.5, 10.0, True) == ("unknown", False)
    assert load_sweep.settling_check(None, 1.0, False) == ("none", True)


def test_table_writer():
    table = load_sweep.markdown_table(["Corner", "Flags"], [["tt", "a|b"], ["ss_hot", ""]])
    assert table == ("| Corner | Flags |\n"
                     "|---|---|\n"
                     "| tt | a\\|b |\n"
                     "| ss_hot |  |\n")
    with pytest.raises(ValueError):
        load_sweep.markdown_table(["Corner", "Flags"], [["tt"]])


def test_load_names():
    names = [load_sweep.format_load(load) for load in load_sweep.LOADS]
    assert names == ["100 pF", "200 pF", "300 pF", "500 pF", "700 pF", "1 nF", "1.5 nF", "2 nF"]


def test_missing_run_folder_fails(tmp_path, no_simulator, capsys):
    record = tmp_path / "doc" / "record.md"
    plot = tmp_path / "doc" / "plot.png"
    status = load_sweep.main([str(tmp_path / "absent"), str(tmp_path / "work"), str(record), str(plot)])
    assert status == 1
    text = record.read_text()
    assert "runs could not be made" in text
    assert "absent is not a folder" in text
    assert plot.is_file()
    print(capsys.readouterr().out)


def test_missing_corner_files_fail(tmp_path, no_simulator):
    runs = tmp_path / "runs"
    (runs / "tt").mkdir(parents=True)
    (runs / "tt" / "header.spice").write_text("* tt\n")
    record = tmp_path / "record.md"
    status = load_sweep.main([str(runs), str(tmp_path / "work"), str(record), str(tmp_path / "plot.png")])
    assert status == 1
    text = record.read_text()
    for corner in load_sweep.CORNERS:
        assert f"- {corner}: " in text
    assert "cells.spice missing" in text
    assert "| tt | 500 pF | missing | missing | missing | missing | missing |" in text
