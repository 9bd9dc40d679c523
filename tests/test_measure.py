# Tests for the waveform measurements

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

FIGURE_LINE = re.compile(r"[a-z_]+ = [-+0-9.eE]+")


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + " \n")
        for row in rows:
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + " \n")
    return path


def time_grid(end, step, marks=()):
    # Vary the steps as ngspice does, keeping the breakpoints
    rng = np.random.default_rng(7)
    count = int(1.2 * end / step) + 10
    times = np.concatenate(([0.0], np.cumsum(step * rng.uniform(0.5, 1.5, count))))
    times = times[times < end]
    return np.union1d(np.concatenate((times, [end])), np.asarray(marks, dtype=float))


def run_cli(*arguments, env=None):
    result = subprocess.run(
        [sys.executable, "benches/measure.py", *arguments],
        cwd=ROOT, capture_output=True, text=True, env=env)
    print(f"measure.py {' '.join(arguments[:1])}: exit {result.returncode}, {result.stderr.strip()}")
    return result


def figures_from(stdout):
    figures = {}
    for line in stdout.splitlines():
        assert FIGURE_LINE.fullmatch(line), line
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# settle

UP, DOWN, END = 2e-6, 8e-6, 14e-6
BEFORE, HIGH = 0.8, 1.3
SETTLE_NAMES = ["time", "v(out)", "v(inp)"]


def step_response(t, tau_up, tau_down):
    out = np.full_like(t, BEFORE)
    rising = (t > UP) & (t <= DOWN)
    out[rising] = HIGH - (HIGH - BEFORE) * np.exp(-(t[rising] - UP) / tau_up)
    peak = HIGH - (HIGH - BEFORE) * math.exp(-(DOWN - UP) / tau_up)
    falling = t > DOWN
    out[falling] = BEFORE + (peak - BEFORE) * np.exp(-(t[falling] - DOWN) / tau_down)
    return out


def step_input(t):
    return np.where((t > UP) & (t <= DOWN), HIGH, BEFORE)


def settle_table(path, tau_up, tau_down, extra=None):
    t = time_grid(END, 5e-9, marks=(UP, DOWN))
    out = step_response(t, tau_up, tau_down)
    if extra is not None:
        out = out + extra(t)
    return write_table(path, SETTLE_NAMES, [t, out, step_input(t)])


def test_settle_first_order(tmp_path):
    tau = 200e-9
    figures = measure.measure_settle(settle_table(tmp_path / "settle.txt", tau, tau), UP, DOWN, END)
    expected = tau * math.log(100) * 1e6
    print(f"settle: up_us {figures['up_us']:.4f}, down_us {figures['down_us']:.4f}, expected {expected:.4f}")
    assert figures["up_us"] == pytest.approx(expected, rel=0.02)
    assert figures["down_us"] == pytest.approx(expected, rel=0.02)
    assert figures["ripple_mv"] < 0.01


def test_settle_catches_double_tau(tmp_path):
    tau = 200e-9
    figures = measure.measure_settle(
        settle_table(tmp_path / "settle.txt", 2 * tau, 2 * tau), UP, DOWN, END)
    expected = tau * math.log(100) * 1e6
    print(f"settle: up_us {figures['up_us']:.4f} with tau doubled")
    assert figures["up_us"] != pytest.approx(expected, rel=0.02)
    assert figures["down_us"] != pytest.approx(expected, rel=0.02)
    assert figures["up_us"] == pytest.approx(2 * expected, rel=0.02)
    assert figures["down_us"] == pytest.approx(2 * expected, rel=0.02)


@pytest.mark.parametrize("tau_up, tau_down", [(400e-9, 200e-9), (200e-9, 400e-9)])
def test_settle_reports_each_direction(tmp_path, tau_up, tau_down):
    figures = measure.measure_settle(
        settle_table(tmp_path / "settle.txt", tau_up, tau_down), UP, DOWN, END)
    print(f"settle: up_us {figures['up_us']:.4f}, down_us {figures['down_us']:.4f}")
    assert figures["up_us"] == pytest.approx(tau_up * math.log(100) * 1e6, rel=0.02)
    assert figures["down_us"] == pytest.approx(tau_down * math.log(100) * 1e6, rel=0.02)


@pytest.mark.parametrize("start, stop", [(DOWN, END), (UP, DOWN)])
def test_settle_finds_ripple(tmp_path, start, stop):
    def sine(t):
        return np.where((t > start) & (t <= stop), 0.15e-3 * np.sin(2 * np.pi * 2e6 * t), 0.0)

    figures = measure.measure_settle(
        settle_table(tmp_path / "settle.txt", 200e-9, 200e-9, sine), UP, DOWN, END)
    print(f"settle: ripple_mv {figures['ripple_mv']:.4f} on the level ending at {stop:g} s")
    assert figures["ripple_mv"] == pytest.approx(0.3, rel=0.02)


def test_settle_still_ramping(tmp_path):
    t = time_grid(END, 5e-9, marks=(UP, DOWN))
    out = step_response(t, 200e-9, 200e-9)
    rising = (t > UP) & (t <= DOWN)
    out[rising] = BEFORE + (HIGH - BEFORE) * (t[rising] - UP) / (DOWN - UP)
    out[t > DOWN] = BEFORE + (HIGH - BEFORE) * np.exp(-(t[t > DOWN] - DOWN) / 200e-9)
    path = write_table(tmp_path / "settle.txt", SETTLE_NAMES, [t, out, step_input(t)])

    result = run_cli("settle", "--file", str(path), "--edges", str(UP), str(DOWN), "--end", str(END))
    assert result.returncode == 0
    figures = figures_from(result.stdout)
    print(f"settle: up_us {figures['up_us']} while ramping")
    assert figures["up_us"] == pytest.approx((DOWN - UP) * 1e6, rel=1e-6)
    assert figures["down_us"] == pytest.approx(200e-9 * math.log(100) * 1e6, rel=0.02)
    assert "note:" in result.stderr


def test_settle_rejects_a_dead_output(tmp_path):
    t = time_grid(END, 5e-9, marks=(UP, DOWN))
    path = write_table(tmp_path / "settle.txt", SETTLE_NAMES, [t, np.full_like(t, BEFORE), step_input(t)])
    with pytest.raises(MeasureError, match="does not follow"):
        measure.measure_settle(path, UP, DOWN, END)


def staircase(t, bump_at=None, bump_mv=0.0):
    # Fall in ten 50 mV treads of 0.2 us, each entered by a 40 ns ramp
    out = step_response(t, 200e-9, 200e-9)
    since = t - DOWN
    falling = since > 0
    tread = np.floor(since[falling] / 0.2e-6)
    into = since[falling] - 0.2e-6 * tread
    drop = 0.05 * (np.minimum(tread, 9) + np.where(tread < 10, np.minimum(into / 40e-9, 1), 1))
    out[falling] = HIGH - drop

    # Raise a raised-cosine bump of 60 ns on one tread
    if bump_at is not None:
        near = np.abs(t - bump_at) < 30e-9
        out[near] += bump_mv * 1e-3 * 0.5 * (1 + np.cos(np.pi * (t[near] - bump_at) / 30e-9))
    return out


def staircase_table(path, bump_at=None, bump_mv=0.0):
    marks = (UP, DOWN) if bump_at is None else (UP, DOWN, bump_at)
    t = time_grid(END, 5e-9, marks=marks)
    return write_table(path, SETTLE_NAMES, [t, staircase(t, bump_at, bump_mv), step_input(t)])


def test_reversal_of_a_clean_exponential(tmp_path):
    figures = measure.measure_settle(settle_table(tmp_path / "settle.txt", 200e-9, 200e-9), UP, DOWN, END)
    print(f"settle: reversal_mv {figures['reversal_mv']:.6f} on a clean exponential")
    assert figures["reversal_mv"] == pytest.approx(0, abs=1e-6)


def test_reversal_of_a_plain_staircase(tmp_path):
    figures = measure.measure_settle(staircase_table(tmp_path / "settle.txt"), UP, DOWN, END)
    print(f"settle: reversal_mv {figures['reversal_mv']:.6f}, down_us {figures['down_us']:.3f} on a staircase")
    assert figures["reversal_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["down_us"] == pytest.approx(1.84, abs=0.01)


@pytest.mark.parametrize("bump_mv", [0.3, 2.0])
def test_reversal_finds_the_bump(tmp_path, bump_mv):
    bump_at = DOWN + 0.72e-6
    path = staircase_table(tmp_path / "settle.txt", bump_at, bump_mv)
    figures = measure.measure_settle(path, UP, DOWN, END)
    print(f"settle: reversal_mv {figures['reversal_mv']:.4f} for a {bump_mv} mV bump")
    assert figures["reversal_mv"] == pytest.approx(bump_mv, rel=1e-3)


def test_reversal_ends_at_settling(tmp_path):
    bump_at = DOWN + 3e-6
    path = staircase_table(tmp_path / "settle.txt", bump_at, 2.0)
    figures = measure.measure_settle(path, UP, DOWN, END)
    print(f"settle: reversal_mv {figures['reversal_mv']:.6f} with a bump after settling")
    assert figures["reversal_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("kind, message", [("garbled", "not a finite number"), ("short", "outside the data")])
def test_reversal_rejects_a_bad_waveform(tmp_path, kind, message):
    lines = staircase_table(tmp_path / "settle.txt", DOWN + 0.72e-6, 2.0).read_text().splitlines()
    if kind == "garbled":
        middle = len(lines) * 3 // 4
        lines[middle] = lines[middle].replace("e-", "e--", 1)
    else:
        times = [float(line.split()[0]) for line in lines[1:]]
        lines = lines[:1 + int(np.searchsorted(times, DOWN + 0.5e-6))]
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=message):
        measure.measure_settle(path, UP, DOWN, END)


# loop

A0 = 1e5
P1 = 2 * np.pi * 10
P2 = 2 * np.pi * 3e6
P3 = 2 * np.pi * 20e6
LOOP_NAMES = ["frequency", "g_re", "g_im", "s_re", "s_im"]


def two_pole(f, gain):
    s = 2j * np.pi * f
    return gain / ((1 + s / P1) * (1 + s / P2))


def loop_table(path, f, T, source):
    g = -T
    return write_table(path, LOOP_NAMES, [f, g.real, g.imag, source.real, source.imag])


def three_pole(f, gain, third):
    return two_pole(f, gain) / (1 + 2j * np.pi * f / third)


def test_loop_three_pole(tmp_path):
    f = np.logspace(0, 9, 9 * 20 + 1)
    path = loop_table(tmp_path / "loop.txt", f, three_pole(f, A0, P3), three_pole(f, 0.9 * A0, P3))

    # Solve |T(jw)| = 1 on the exact loop, then the phase crossing in closed form
    w = 2 * np.pi * brentq(lambda x: abs(three_pole(x, A0, P3)) - 1, 1e3, 1e9)
    ugb = w / (2 * np.pi) / 1e6
    margin = 180 - math.degrees(math.atan(w / P1) + math.atan(w / P2) + math.atan(w / P3))
    gain = 20 * math.log10(abs(three_pole(f[0], A0, P3)))
    w180 = math.sqrt(P1 * P2 + P1 * P3 + P2 * P3)
    gm = -20 * math.log10(abs(three_pole(w180 / (2 * np.pi), A0, P3)))

    figures = measure.measure_loop(path, compare_hz=f[0])
    print(f"loop: ugb_mhz {figures['ugb_mhz']:.4f} ({ugb:.4f}), pm_deg {figures['pm_deg']:.2f} ({margin:.2f}), "
          f"gm_db {figures['gm_db']:.3f} ({gm:.3f})")
    assert figures["gain_db"] == pytest.approx(gain, abs=1e-3)
    assert figures["ugb_mhz"] == pytest.approx(ugb, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=1)
    assert figures["gm_db"] == pytest.approx(gm, abs=0.05)
    assert figures["gain_src_db"] == pytest.approx(gain + 20 * math.log10(0.9), abs=1e-3)
    assert figures["gain_delta_db"] == pytest.approx(-20 * math.log10(0.9), abs=1e-3)


def test_loop_compares_at_the_given_frequency(tmp_path):
    f = np.logspace(0, 9, 9 * 20 + 1)
    source = three_pole(f, A0, P3) * np.where(f < 10, 0.5, 1.0)
    path = loop_table(tmp_path / "loop.txt", f, three_pole(f, A0, P3), source)
    figures = measure.measure_loop(path, compare_hz=100)
    assert figures["gain_delta_db"] == pytest.approx(0, abs=1e-3)
    figures = measure.measure_loop(path, compare_hz=1)
    assert figures["gain_delta_db"] == pytest.approx(-20 * math.log10(0.5), abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.measure_loop(path, compare_hz=1e12)


def test_loop_rejects_a_sign_flip(tmp_path):
    f = np.logspace(0, 9, 181)
    T = two_pole(f, A0)
    path = loop_table(tmp_path / "loop.txt", f, -T, T)
    with pytest.raises(MeasureError, match="sign"):
        measure.measure_loop(path)


@pytest.mark.parametrize("gain, top", [(0.5, 1e9), (A0, 1e5)])
def test_loop_without_unity_crossing(tmp_path, gain, top):
    f = np.logspace(0, math.log10(top), 61)
    T = two_pole(f, gain)
    path = loop_table(tmp_path / "loop.txt", f, T, T)
    with pytest.raises(MeasureError, match="never falls through 1"):
        measure.measure_loop(path)


# gain margin

SWEEP = np.logspace(-3, 9, 12 * 20 + 1)


@pytest.mark.parametrize("gain, third", [(A0, P3), (2 * A0, P3), (3 * A0, 2 * np.pi * 8e6), (A0, 2 * np.pi * 60e6)])
def test_gain_margin_three_pole(gain, third):
    T = three_pole(SWEEP, gain, third)
    w180 = math.sqrt(P1 * P2 + P1 * third + P2 * third)
    expected = -20 * math.log10(abs(three_pole(w180 / (2 * np.pi), gain, third)))
    found = measure.gain_margin(SWEEP, T)
    print(f"three poles, gain {gain:g}, third pole {third / 2 / np.pi / 1e6:g} MHz: "
          f"gm_db {found:.3f} ({expected:.3f})")
    assert found == pytest.approx(expected, abs=0.05)


def test_gain_margin_of_an_unstable_loop_is_negative():
    # Three equal poles cross -180 deg at sqrt(3) times the pole, where the gain is an eighth
    pole = 2 * np.pi * 1e5
    for gain, expected in ((4, 20 * math.log10(2)), (16, -20 * math.log10(2))):
        T = gain / (1 + 2j * np.pi * SWEEP / pole) ** 3
        found = measure.gain_margin(SWEEP, T)
        print(f"three equal poles, gain {gain}: gm_db {found:.3f} ({expected:.3f}), "
              f"pm_deg {measure.loop_figures(SWEEP, T)['pm_deg']:.1f}")
        assert found == pytest.approx(expected, abs=0.05)


def bode(points):
    """A loop whose gain in dB and phase in degrees are straight in log frequency between points."""
    anchors, levels, phases = (np.array(column, dtype=float) for column in zip(*points))
    level = np.interp(np.log10(SWEEP), np.log10(anchors), levels)
    phase = np.interp(np.log10(SWEEP), np.log10(anchors), phases)
    return 10 ** (level / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(12, 8), (8, 12)])
def test_gain_margin_takes_the_first_crossing(first, second):
    # Unity at 1 MHz; -180 deg at 3 MHz, back to -150 deg, then -180 deg again at 30 MHz
    T = bode([(1e-3, 100, -90), (1, 100, -90), (1e6, 0, -120), (1e6 * 10 ** 0.25, -first * 0.5, -165),
              (1e6 * 10 ** 0.75, -first * 1.5, -195), (1e7, -first * 1.5 - 3, -150),
              (1e7 * 10 ** 0.25, -second * 0.5 - 3, -165), (1e7 * 10 ** 0.75, -second * 1.5, -195),
              (1e9, -second * 1.5 - 40, -300)])
    found = measure.gain_margin(SWEEP, T)
    print(f"two crossings, {first} dB then {second} dB: gm_db {found:.3f}")
    assert found == pytest.approx(first, abs=1e-6)


def test_gain_margin_skips_a_crossing_below_unity():
    # Conditionally stable: -180 deg at 100 Hz with 40 dB of gain, back to -120 deg by unity
    T = bode([(1e-3, 120, -90), (10, 60, -170), (1e3, 40, -190), (1e5, 20, -120), (1e6, 0, -140),
              (1e7, -11, -180), (1e9, -51, -300)])
    found = measure.gain_margin(SWEEP, T)
    print(f"conditionally stable: gm_db {found:.3f}")
    assert found == pytest.approx(11, abs=1e-6)


def test_gain_margin_fails_when_the_sweep_ends_first(tmp_path):
    # The phase reaches -180 deg at 7.7 MHz, so a sweep to 2 MHz holds no crossing
    f = SWEEP[SWEEP <= 2e6]
    path = loop_table(tmp_path / "loop.txt", f, three_pole(f, A0, P3), three_pole(f, A0, P3))
    with pytest.raises(MeasureError, match="never reaches -180"):
        measure.measure_loop(path)
    result = run_cli("loop", "--file", str(path), "--compare", "1")
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "never reaches -180" in result.stderr


def test_gain_margin_fails_without_a_crossing():
    # Two poles end at -180 deg without reaching it
    with pytest.raises(MeasureError, match="never reaches -180"):
        measure.gain_margin(SWEEP, two_pole(SWEEP, A0))

    # A dip under -180 deg below unity only leaves no margin to read
    T = bode([(1e-3, 120, -90), (10, 60, -170), (1e3, 40, -190), (1e5, 20, -120), (1e6, 0, -140),
              (1e9, -60, -170)])
    with pytest.raises(MeasureError, match="never reaches -180"):
        measure.gain_margin(SWEEP, T)


# wake

def test_wake(tmp_path):
    edge, end, tau = 2e-6, 30e-6, 2e-6
    t = time_grid(end, 10e-9, marks=(edge,))
    rise = np.where(t > edge, 1 - np.exp(-(t - edge) / tau), 0.0)
    out = 0.9 * rise + np.where(t > edge, 0.1e-3 * np.sin(2 * np.pi * 2e6 * t), 0.0)
    idd = -350e-6 * rise
    path = write_table(tmp_path / "wake.txt", ["time", "v(out)", "i(vdd)"], [t, out, idd])

    figures = measure.measure_wake(path, edge, 0.9, end)
    print(f"wake: time_us {figures['time_us']:.3f}, idd_ua {figures['idd_ua']:.2f}, ripple_mv {figures['ripple_mv']:.4f}")
    assert figures["time_us"] == pytest.approx(tau * math.log(100) * 1e6, rel=0.02)
    assert figures["idd_ua"] == pytest.approx(350, rel=1e-3)
    assert figures["ripple_mv"] == pytest.approx(0.2, rel=0.02)
    assert figures["peak_ma"] == pytest.approx(0.35, rel=1e-3)


WAKE_EDGE, WAKE_END = 2e-6, 30e-6
WAKE_NAMES = ["time", "v(out)", "i(vdd)"]


def wake_table(path, pulses, settled=-200e-6):
    """A wake-up whose supply draws rectangular or triangular pulses on a settled current."""
    # Mark each corner, and a point 0.1 ps outside each box edge so that the edges are sharp
    marks = [WAKE_EDGE]
    for start, width, _, _ in pulses:
        marks += [start - 1e-13, start, start + width / 2, start + width, start + width + 1e-13]
    t = time_grid(WAKE_END, 5e-9, marks=marks)
    out = np.where(t > WAKE_EDGE, 0.9 * (1 - np.exp(-(t - WAKE_EDGE) / 0.3e-6)), 0.0)
    idd = np.where(t > WAKE_EDGE, settled, 0.0)
    for start, width, height, shape in pulses:
        inside = (t >= start) & (t <= start + width)
        if shape == "box":
            idd[inside] -= height
        else:
            idd[inside] -= height * (1 - np.abs(t[inside] - start - width / 2) / (width / 2))
    return write_table(path, WAKE_NAMES, [t, out, idd])


def test_wake_peak_of_a_long_pulse(tmp_path):
    path = wake_table(tmp_path / "wake.txt", [(2.2e-6, 100e-9, 5e-3, "box")])
    figures = measure.measure_wake(path, WAKE_EDGE, 0.9, WAKE_END)
    print(f"wake: peak_ma {figures['peak_ma']:.4f} at {figures['peak_at_us']:.3f} us for a 5 mA, 100 ns pulse")
    assert figures["peak_ma"] == pytest.approx(5.2, rel=1e-6)
    assert 0.21 <= figures["peak_at_us"] <= 0.29


def test_wake_peak_averages_a_short_spike(tmp_path):
    # 10 mA for 5 ns carries a quarter of 10 mA over 20 ns
    path = wake_table(tmp_path / "wake.txt", [(2.5e-6, 5e-9, 10e-3, "box")])
    figures = measure.measure_wake(path, WAKE_EDGE, 0.9, WAKE_END)
    print(f"wake: peak_ma {figures['peak_ma']:.4f} for a 10 mA, 5 ns spike")
    assert figures["peak_ma"] == pytest.approx(2.5 + 0.2, rel=1e-4)

    figures = measure.measure_wake(path, WAKE_EDGE, 0.9, WAKE_END, peak_window=10e-9)
    print(f"wake: peak_ma {figures['peak_ma']:.4f} over 10 ns")
    assert figures["peak_ma"] == pytest.approx(5 + 0.2, rel=1e-4)


def test_wake_peak_of_a_triangle(tmp_path):
    # The best 20 ns window is centred on the apex of a 100 ns triangle, and holds 0.9 of its height
    path = wake_table(tmp_path / "wake.txt", [(2.3e-6, 100e-9, 4e-3, "triangle")])
    figures = measure.measure_wake(path, WAKE_EDGE, 0.9, WAKE_END)
    print(f"wake: peak_ma {figures['peak_ma']:.5f} at {figures['peak_at_us']:.4f} us for a 4 mA triangle")
    assert figures["peak_ma"] == pytest.approx(0.9 * 4 + 0.2, rel=1e-6)
    assert figures["peak_at_us"] == pytest.approx(0.35, abs=1e-4)


@pytest.mark.parametrize("heights", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_wake_peak_takes_the_larger_pulse(tmp_path, heights):
    pulses = [(2.2e-6, 50e-9, heights[0], "box"), (4e-6, 50e-9, heights[1], "box")]
    figures = measure.measure_wake(wake_table(tmp_path / "wake.txt", pulses), WAKE_EDGE, 0.9, WAKE_END)
    print(f"wake: peak_ma {figures['peak_ma']:.4f} at {figures['peak_at_us']:.3f} us for pulses {heights}")
    assert figures["peak_ma"] == pytest.approx(3.2, rel=1e-6)
    assert figures["peak_at_us"] == pytest.approx(0.225 if heights[0] > heights[1] else 2.025, abs=0.016)


def test_wake_peak_ignores_current_before_the_edge(tmp_path):
    path = wake_table(tmp_path / "wake.txt", [(1e-6, 100e-9, 8e-3, "box"), (2.5e-6, 100e-9, 1e-3, "box")])
    figures = measure.measure_wake(path, WAKE_EDGE, 0.9, WAKE_END)
    print(f"wake: peak_ma {figures['peak_ma']:.4f} with 8 mA before the edge")
    assert figures["peak_ma"] == pytest.approx(1.2, rel=1e-6)


def test_wake_peak_rejects_a_reversed_supply(tmp_path):
    lines = wake_table(tmp_path / "wake.txt", [(2.2e-6, 100e-9, 5e-3, "box")]).read_text().splitlines()
    flipped = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        flipped.append(" ".join(fields[:2] + [f"{-float(fields[2]): .8e}"]))
    path = tmp_path / "flipped.txt"
    path.write_text("\n".join(flipped) + "\n")
    with pytest.raises(MeasureError, match="wrong sign"):
        measure.measure_wake(path, WAKE_EDGE, 0.9, WAKE_END)


@pytest.mark.parametrize("window, message", [(0.0, "not positive"), (-20e-9, "not positive"),
                                             (40e-6, "shorter than")])
def test_wake_peak_rejects_a_bad_window(tmp_path, window, message):
    path = wake_table(tmp_path / "wake.txt", [(2.2e-6, 100e-9, 5e-3, "box")])
    with pytest.raises(MeasureError, match=message):
        measure.measure_wake(path, WAKE_EDGE, 0.9, WAKE_END, peak_window=window)


def test_cli_wake_prints_the_peak(tmp_path):
    path = wake_table(tmp_path / "wake.txt", [(2.2e-6, 100e-9, 5e-3, "box")])
    result = run_cli("wake", "--file", str(path), "--edge", str(WAKE_EDGE), "--target", "0.9",
                     "--end", str(WAKE_END))
    assert result.returncode == 0
    figures = figures_from(result.stdout)
    assert set(figures) == {"time_us", "idd_ua", "ripple_mv", "peak_ma", "peak_at_us"}
    assert figures["peak_ma"] == pytest.approx(5.2, rel=1e-5)


@pytest.mark.parametrize("kind", ["missing column", "garbled row", "short row", "nan", "header only"])
def test_cli_wake_rejects_bad_tables(tmp_path, kind):
    lines = wake_table(tmp_path / "wake.txt", [(2.2e-6, 100e-9, 5e-3, "box")]).read_text().splitlines()
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(corrupt(lines, kind)) + "\n")
    result = run_cli("wake", "--file", str(path), "--edge", str(WAKE_EDGE), "--target", "0.9",
                     "--end", str(WAKE_END))
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert result.stderr.strip()


# buffer

@pytest.mark.parametrize("errors", [(1e-3, 2e-3, -3e-3), (-3e-3, 2e-3, 1e-3)])
def test_buffer_takes_the_worst_level(tmp_path, errors):
    ends = [3e-6, 6e-6, 9e-6]
    corners = [0, 3e-6, 3.01e-6, 6e-6, 6.01e-6, 9e-6]
    t = time_grid(ends[-1], 5e-9, marks=corners)
    inp = np.interp(t, corners, [0.9, 0.9, 1.1, 1.1, 1.3, 1.3])
    level = np.interp(t, corners, [errors[0], errors[0], errors[1], errors[1], errors[2], errors[2]])

    # Add a large transient early in every level, which must be ignored
    since = t - np.array([0, 3e-6, 6e-6])[np.minimum(np.searchsorted(ends, t), 2)]
    out = inp + level + np.where(since < 0.5e-6, 50e-3, 0.0)
    path = write_table(tmp_path / "buffer.txt", SETTLE_NAMES, [t, out, inp])

    figures = measure.measure_buffer(path, ends)
    print(f"buffer: error_mv {figures['error_mv']:.4f} for errors {errors}")
    assert figures["error_mv"] == pytest.approx(3.0, rel=1e-3)


# inrange

START = 1e-6


def ramp_table(path, offset, slope):
    t = time_grid(7e-6, 5e-9, marks=(START,))
    inp = np.where(t > START, 1.0 - 0.1e6 * (t - START), 1.0)
    out = inp + offset - slope * np.maximum(0.7 - inp, 0)
    return write_table(path, SETTLE_NAMES, [t, out, inp])


def test_inrange_finds_the_limit(tmp_path):
    figures = measure.measure_inrange(ramp_table(tmp_path / "inrange.txt", 1e-3, 0.5), START)
    print(f"inrange: low_v {figures['low_v']:.4f}")
    assert figures["low_v"] == pytest.approx(0.688, abs=1e-4)


def test_inrange_never_leaves(tmp_path):
    figures = measure.measure_inrange(ramp_table(tmp_path / "inrange.txt", 1e-3, 0.0), START)
    print(f"inrange: low_v {figures['low_v']:.4f} when always followed")
    assert figures["low_v"] == pytest.approx(0.4, abs=1e-6)


def test_inrange_fails_at_start(tmp_path):
    with pytest.raises(MeasureError, match="already"):
        measure.measure_inrange(ramp_table(tmp_path / "inrange.txt", 6e-3, 0.5), START)


# pd

@pytest.mark.parametrize("idd, iline", [((-0.4e-6, -0.7e-6), (0.2e-6, 0.1e-6)),
                                        ((-0.7e-6, -0.4e-6), (0.1e-6, 0.2e-6))])
def test_pd_takes_the_worst_window(tmp_path, idd, iline):
    windows = [1e-6, 2e-6, 3e-6, 4e-6]
    corners = [0, 0.9e-6, 1e-6, 2e-6, 2.1e-6, 2.9e-6, 3e-6, 4e-6, 4.1e-6, 5e-6]
    t = time_grid(5e-6, 5e-9, marks=corners)

    # Put large currents between the windows
    supply = np.interp(t, corners, [-1e-3, -1e-3, idd[0], idd[0], -1e-3, -1e-3, idd[1], idd[1], -1e-3, -1e-3])
    line = np.interp(t, corners, [1e-3, 1e-3, iline[0], iline[0], 1e-3, 1e-3, iline[1], iline[1], 1e-3, 1e-3])
    path = write_table(tmp_path / "pd.txt", ["time", "i(vdd)", "i(vline)"], [t, supply, line])

    figures = measure.measure_pd(path, windows)
    print(f"pd: idd_ua {figures['idd_ua']:.4f}, iout_ua {figures['iout_ua']:.4f}")
    assert figures["idd_ua"] == pytest.approx(0.7, rel=1e-6)
    assert figures["iout_ua"] == pytest.approx(0.2, rel=1e-6)


def test_mean_is_time_weighted():
    t = np.array([0.0, 1.0, 1.1, 3.0])
    y = np.array([0.0, 1.0, 1.0, 1.0])
    assert measure.mean_over(t, y, 0.0, 2.0) == pytest.approx(0.75)
    assert measure.mean_over(t, y, 0.5, 1.5) == pytest.approx(0.875)


# command line

def good_settle(tmp_path):
    return settle_table(tmp_path / "settle.txt", 200e-9, 200e-9)


SETTLE_OPTIONS = ["--edges", str(UP), str(DOWN), "--end", str(END)]


def test_cli_reads_signoff_dir(tmp_path):
    good_settle(tmp_path)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run_cli("settle", *SETTLE_OPTIONS, env=env)
    assert result.returncode == 0
    assert set(figures_from(result.stdout)) == {"up_us", "down_us", "ripple_mv", "reversal_mv"}


def corrupt(lines, kind):
    if kind == "missing column":
        return [line.rsplit(None, 1)[0] for line in lines]
    if kind == "garbled row":
        return lines[:5] + [lines[5].replace("e-", "x-", 1)] + lines[6:]
    if kind == "short row":
        return lines[:5] + [lines[5].rsplit(None, 1)[0]] + lines[6:]
    if kind == "nan":
        fields = lines[5].split()
        return lines[:5] + [" ".join(fields[:1] + ["nan"] + fields[2:])] + lines[6:]
    if kind == "empty":
        return []
    if kind == "header only":
        return lines[:1]
    if kind == "blank line inside":
        return lines[:5] + [""] + lines[5:]
    if kind == "not monotonic":
        return lines[:5] + [lines[6], lines[5]] + lines[7:]
    raise ValueError(kind)


@pytest.mark.parametrize("kind", [
    "missing column", "garbled row", "short row", "nan", "empty", "header only",
    "blank line inside", "not monotonic"])
def test_cli_rejects_bad_tables(tmp_path, kind):
    lines = good_settle(tmp_path).read_text().splitlines()
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(corrupt(lines, kind)) + "\n")
    result = run_cli("settle", "--file", str(path), *SETTLE_OPTIONS)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert result.stderr.strip()


@pytest.mark.parametrize("arguments", [
    ["settle", "--file", "{dir}/missing.txt", *SETTLE_OPTIONS],
    ["settle", *SETTLE_OPTIONS],
    ["settle", "--file", "{dir}/settle.txt", "--edges", str(UP), str(DOWN), "--end", "20e-6"],
    ["settle", "--file", "{dir}/settle.txt", "--edges", "0.5e-6", str(DOWN), "--end", str(END)],
    ["buffer", "--file", "{dir}/settle.txt", "--ends", "8e-6", "15e-6"],
    ["pd", "--file", "{dir}/settle.txt", "--windows", "1e-6"],
    ["wake", "--file", "{dir}/settle.txt", "--edge", "1e-6", "--target", "0.9", "--end", "5e-6"],
    ["settle", "--file", "{dir}/settle.txt", "--edges", "nan", str(DOWN), "--end", str(END)],
])
def test_cli_fails_without_figures(tmp_path, arguments):
    good_settle(tmp_path)
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = run_cli(*[argument.format(dir=tmp_path) for argument in arguments], env=env)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert result.stderr.strip()


def test_cli_loop_without_crossing(tmp_path):
    f = np.logspace(0, 5, 51)
    T = two_pole(f, A0)
    path = loop_table(tmp_path / "loop.txt", f, T, T)
    result = run_cli("loop", "--file", str(path), "--compare", "1")
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "never falls through 1" in result.stderr
