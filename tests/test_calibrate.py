# Tests for the calibration bench's plan, deck and judgement

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import calibrate  # noqa: E402
from calibrate import CalibrationError  # noqa: E402

# closed-loop offsets (mV) of a part whose search ends at code 101, then the codes
# next to the bracketing pair and the end codes
SEARCH = {128: -2.6, 64: 3.6, 96: 0.45, 112: -1.05, 104: -0.25, 100: 0.1, 102: -0.08, 101: 0.02}
OTHERS = {100: 0.1, 103: -0.18, 0: 9.9, 255: -15.1}


def log_of(trials):
    return "".join(f"trial_code = {code}\ntrial_mv = {offset}\n" for code, offset in trials)


def write_table(path, columns):
    names = ["time", "v(out)", "v(inp)", "v(cmp)"]
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<15}" for name in names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" ".join(f"{value: .8e}" for value in row) + "\n")
    return path


def test_bits_from_msb():
    print("checking the bit order of a code")
    assert calibrate.bits_of(128) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert calibrate.bits_of(101) == [0, 1, 1, 0, 0, 1, 0, 1]


def test_read_trials_and_plan():
    print("checking the plan: the search, the bracketing codes, then the end codes")
    trials, codes = calibrate.read_trials(log_of(list(SEARCH.items()) + list(OTHERS.items())))
    sequence, final, below = calibrate.plan(trials, codes)
    assert (final, below) == (101, 102)
    # half a step is 0.05 mV: code 101 leaves less, so 100 stands for the positive side
    assert sequence == [128, 64, 96, 112, 104, 100, 102, 101, 101, 102, 100, 102, 0, 255]


def test_read_trials_refuses_a_short_log():
    print("checking that a search log with a missing trial fails")
    with pytest.raises(CalibrationError, match="printed 11 codes"):
        calibrate.read_trials(log_of(list(SEARCH.items())[:7] + list(OTHERS.items())))


def test_read_trials_refuses_garbled_offsets():
    print("checking that an offset that is not a number fails")
    text = log_of(list(SEARCH.items()) + list(OTHERS.items())).replace("trial_mv = 0.45", "trial_mv = nan(x)")
    with pytest.raises((CalibrationError, ValueError)):
        calibrate.read_trials(text)


def test_transient_deck_timing():
    print("checking the trial period and the sample instants of the transient deck")
    sequence = [128, 64, 96]
    text, samples, stop, period = calibrate.transient_deck("header.spice", "cells.spice", 0.9, 1.8,
                                                           sequence, 3e-6, 3e-6)
    assert period == pytest.approx(6.1e-6)
    assert samples[0] == pytest.approx(calibrate.START + calibrate.GAP + 6e-6 - calibrate.SAMPLE)
    assert samples[2] - samples[0] == pytest.approx(2 * period)
    assert stop == pytest.approx(calibrate.START + 3 * period)
    assert "vt7 t7src 0 pwl(0 1.8" in text


def test_plan_refuses_a_search_that_brackets_nothing():
    print("checking that a search ending at an end code fails")
    trials = {code: 1.0 for code in (128, 192, 224, 240, 248, 252, 254, 255, 253, 255, 0)}
    codes = [128, 192, 224, 240, 248, 252, 254, 255, 254, 255, 0, 255]
    with pytest.raises(CalibrationError, match="bracket zero"):
        calibrate.plan(trials, codes)


def test_judge_counts_wrong_decisions(tmp_path):
    print("checking the judgement against known answers: a miss of half a step or more is wrong")
    t = np.linspace(0, 10e-6, 1001)
    cmp = np.where((t > 2e-6) & (t < 4e-6), 1.8, 0.0)
    path = write_table(tmp_path / "calibrate.txt", [t, 0.9 + 1e-4 * t / 10e-6, np.full_like(t, 0.9), cmp])
    decisions, wrong, inside, excursion = calibrate.judge(path, [3e-6, 5e-6, 7e-6], [0.2, -0.3, -0.1],
                                                          0.05, 1.8, 0.0)
    assert decisions == [True, False, False]
    assert (wrong, inside) == ([], [])
    assert excursion == pytest.approx(1e-4, rel=1e-3)
    _, wrong, inside, _ = calibrate.judge(path, [3e-6, 3.5e-6, 7e-6], [0.2, -0.05, -0.1], 0.05, 1.8, 0.0)
    assert (wrong, inside) == ([1], [])
    _, wrong, inside, _ = calibrate.judge(path, [3e-6, 3.5e-6, 7e-6], [0.2, -0.03, -0.1], 0.05, 1.8, 0.0)
    assert (wrong, inside) == ([], [1])


def test_judge_refuses_a_level_between_the_rails(tmp_path):
    print("checking that cmp halfway between the rails fails instead of counting as a decision")
    t = np.linspace(0, 10e-6, 101)
    path = write_table(tmp_path / "calibrate.txt", [t, np.full_like(t, 0.9), np.full_like(t, 0.9),
                                                    np.full_like(t, 0.9)])
    with pytest.raises(CalibrationError, match="not at a logic level"):
        calibrate.judge(path, [5e-6], [0.1], 0.05, 1.8, 0.0)


def test_judge_refuses_a_garbled_table(tmp_path):
    print("checking that a waveform table with a broken row fails")
    path = tmp_path / "calibrate.txt"
    path.write_text("time v(out) v(inp) v(cmp)\n0 0.9 0.9 0\n1e-6 0.9 garbled 0\n")
    with pytest.raises(calibrate.measure.MeasureError):
        calibrate.judge(path, [0.5e-6], [0.1], 0.05, 1.8, 0.0)
