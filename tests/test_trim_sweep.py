# Tests for the trim DAC sweep

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import trim_sweep  # noqa: E402
from trim_sweep import SweepError  # noqa: E402


def write_log(path, offsets, codes=None):
    codes = range(len(offsets)) if codes is None else codes
    with open(path, "w") as handle:
        handle.write("Circuit: sweep\n")
        for code, offset in zip(codes, offsets):
            handle.write(f"sweep_code = {code:.10e}\nsweep_mv = {offset:.10e}\n")
    return path


def test_straight_line_has_no_error():
    print("an ideal DAC, 0.1 mV a code")
    result = trim_sweep.linearity(10 - 0.1 * np.arange(256))
    assert result["step_mv"] == pytest.approx(0.1)
    assert np.abs(result["dnl"]).max() < 1e-9
    assert np.abs(result["inl"]).max() < 1e-9


def test_wide_step_shows_in_dnl_and_inl():
    print("one step of two LSB at the MSB carry")
    steps = np.full(255, 0.1)
    steps[127] = 0.2
    offsets = np.concatenate(([10.0], 10.0 - np.cumsum(steps)))
    result = trim_sweep.linearity(offsets)
    mean = (offsets[0] - offsets[-1]) / 255
    assert result["dnl"][127] == pytest.approx(0.2 / mean - 1)
    assert result["dnl"][0] == pytest.approx(0.1 / mean - 1)
    assert result["inl"][0] == pytest.approx(0) and result["inl"][-1] == pytest.approx(0)
    row = trim_sweep.summary("tt", offsets, result)
    assert row["dnl_at"] == 127 and row["monotonic"]


def test_reversed_step_is_not_monotonic():
    print("a DAC whose MSB carry steps backwards")
    steps = np.full(255, 0.1)
    steps[127] = -0.05
    offsets = np.concatenate(([10.0], 10.0 - np.cumsum(steps)))
    row = trim_sweep.summary("tt", offsets, trim_sweep.linearity(offsets))
    assert not row["monotonic"]
    assert row["step_min"] == pytest.approx(-0.05)


def test_rising_offset_fails():
    print("a DAC of the wrong sign")
    with pytest.raises(SweepError, match="does not fall"):
        trim_sweep.linearity(np.arange(256) * 0.1)


def test_log_round_trip(tmp_path):
    print("reading a sweep log")
    offsets = 5 - 0.04 * np.arange(256)
    read = trim_sweep.read_sweep(write_log(tmp_path / "run.log", offsets))
    assert np.allclose(read, offsets)


@pytest.mark.parametrize("case", ["short", "order", "garbled", "missing"])
def test_broken_log_fails(tmp_path, case):
    print(f"reading a broken sweep log: {case}")
    offsets = list(5 - 0.04 * np.arange(256))
    path = tmp_path / "run.log"
    if case == "short":
        write_log(path, offsets[:200])
    elif case == "order":
        write_log(path, offsets, codes=[255 - code for code in range(256)])
    elif case == "garbled":
        write_log(path, offsets)
        path.write_text(path.read_text().replace("sweep_mv = 4.96", "sweep_mv = x4.96", 1))
    else:
        path = tmp_path / "absent.log"
    with pytest.raises(SweepError):
        trim_sweep.read_sweep(path)


def test_misses_name_each_shortfall():
    print("checking that a corner's shortfalls are named against their limits")
    row = {"range_low": 9.5, "range_high": 10.2, "step": 0.105, "step_max": 0.16, "monotonic": False}
    found = trim_sweep.misses(row)
    assert found[0].startswith("range below code 128 of 9.50 mV")
    assert any(text.startswith("largest step 160.0 uV") for text in found)
    assert any("mean step 105.0 uV" in text for text in found)
    assert "not monotonic" in found
    assert trim_sweep.misses({"range_low": 12, "range_high": 12, "step": 0.09, "step_max": 0.12,
                              "monotonic": True}) == []
