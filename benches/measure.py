# Waveform measurements for the benches

import argparse
import math
import os
import re
import sys

import numpy as np

LAST = 1e-6
BAND = 0.01
PEAK_WINDOW = 20e-9
FOLLOW_LIMIT = 5e-3
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class MeasureError(Exception):
    pass


def note(text):
    print(f"note: {text}", file=sys.stderr)


def read_table(path, names):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    # Drop the trailing blank lines
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path} is empty")

    # Check the header
    header = lines[0].lower().split()
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(
            f"{path} has no column {', '.join(missing)} (it has {' '.join(header)})")
    if header[0] != names[0].lower():
        raise MeasureError(f"{path} has {header[0]} as its scale, not {names[0]}")

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(
                f"{path} line {number} has {len(fields)} values, not {len(header)}")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise MeasureError(f"{path} line {number} holds {field!r}, which is not a finite number")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise MeasureError(f"{path} has fewer than two rows of data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value out of floating-point range")

    # Check the scale
    # Repeated scale values are accepted because the nine digits that wrdata
    # prints can merge the tiny steps ngspice takes at breakpoints.
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: the {header[0]} column is not monotonic")
    if scale[-1] <= scale[0]:
        raise MeasureError(f"{path}: the {header[0]} column does not advance")

    return [data[:, header.index(name.lower())] for name in names]


def window(t, y, t0, t1):
    if not t0 < t1:
        raise MeasureError(f"window {t0:g} s to {t1:g} s is empty")

    # Allow for the rounding of the printed end times
    slack = 1e-8 * max(abs(t[0]), abs(t[-1]))
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise MeasureError(
            f"window {t0:g} s to {t1:g} s lies outside the data ({t[0]:g} s to {t[-1]:g} s)")
    t0 = max(t0, t[0])
    t1 = min(t1, t[-1])

    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    return times, values


def mean_over(t, y, t0, t1):
    times, values = window(t, y, t0, t1)
    return np.trapezoid(values, times) / (times[-1] - times[0])


def peak_to_peak(t, y, t0, t1):
    values = window(t, y, t0, t1)[1]
    return values.max() - values.min()


def settling_time(t, y, t0, t1, final, band):
    """Return the time from t0 until y last leaves final +- band, and whether it settled."""
    times, values = window(t, y, t0, t1)
    offset = values - final
    outside = np.abs(offset) > band
    if not outside[0]:
        raise MeasureError(
            f"the output is already within {band:g} V of {final:g} V at {t0:g} s, so there is no step to time")
    if outside[-1]:
        return t1 - t0, False

    # Interpolate the last exit from the band
    last = np.flatnonzero(outside)[-1]
    edge = final + math.copysign(band, offset[last])
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    instant = times[last] + fraction * (times[last + 1] - times[last])
    return instant - t0, True


def integral_to(times, values, cumulative, x):
    """Integral of the piecewise-linear waveform from its first time to each x."""
    k = np.clip(np.searchsorted(times, x, side="right") - 1, 0, len(times) - 2)
    return cumulative[k] + (x - times[k]) * (values[k] + np.interp(x, times, values)) / 2


def moving_peak(t, y, t0, t1, width):
    """Return the largest mean of y over a window of the given width inside t0 to t1, and its start."""
    if not width > 0:
        raise MeasureError(f"an averaging window of {width:g} s is not positive")
    if t1 - t0 < width:
        raise MeasureError(f"{t0:g} s to {t1:g} s is shorter than the {width:g} s averaging window")
    times, values = window(t, y, t0, t1)
    keep = np.concatenate(([True], np.diff(times) > 0))
    times, values = times[keep], values[keep]
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(times) * (values[1:] + values[:-1]) / 2)))

    # Place the window's start or end on every sample
    starts = np.concatenate((times, times - width))
    starts = np.unique(starts[(starts >= t0) & (starts <= t1 - width)])

    # Between those places the mean is quadratic in the start; add each interior maximum
    slope = np.interp(starts + width, times, values) - np.interp(starts, times, values)
    turns = np.flatnonzero((slope[:-1] > 0) & (slope[1:] < 0))
    fraction = slope[turns] / (slope[turns] - slope[turns + 1])
    starts = np.concatenate((starts, starts[turns] + fraction * (starts[turns + 1] - starts[turns])))

    means = (integral_to(times, values, cumulative, starts + width)
             - integral_to(times, values, cumulative, starts)) / width
    best = int(np.argmax(means))
    return means[best], starts[best]


def largest_rise(t, y, t0, t1):
    values = window(t, y, t0, t1)[1]
    return (values - np.minimum.accumulate(values)).max()


def loop_curves(f, T):
    """Return the loop gain in dB and its unwrapped phase in degrees."""
    if np.any(f <= 0):
        raise MeasureError("the frequency column holds a value that is not positive")
    magnitude = np.abs(T)
    if np.any(magnitude == 0):
        raise MeasureError("the return ratio is zero at some frequency")
    level = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(T)))

    # Check the sign at the lowest frequency
    if abs(phase[0]) > 90:
        raise MeasureError(
            f"the return ratio has a phase of {phase[0]:.1f} deg at {f[0]:g} Hz, so its sign is wrong")
    return level, phase


def unity_crossing(level):
    """Return the sweep interval of the first fall through 0 dB and the fraction into it."""
    falls = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    if falls.size == 0:
        raise MeasureError("the loop gain never falls through 1 within the sweep")
    k = falls[0]
    return k, level[k] / (level[k] - level[k + 1])


def between(values, k, fraction):
    return values[k] + fraction * (values[k + 1] - values[k])


def loop_figures(f, T):
    level, phase = loop_curves(f, T)
    k, fraction = unity_crossing(level)
    ugb = 10 ** between(np.log10(f), k, fraction)
    return {"gain_db": level[0], "ugb_mhz": ugb / 1e6, "pm_deg": 180 + between(phase, k, fraction)}


def gain_margin(f, T):
    """Return minus the loop gain in dB where the phase first falls through -180 deg
    above the unity-gain frequency."""
    level, phase = loop_curves(f, T)
    k_unity, fraction_unity = unity_crossing(level)
    unity_phase = between(phase, k_unity, fraction_unity)
    falls = np.flatnonzero((phase[:-1] > -180) & (phase[1:] <= -180))
    fractions = (phase[falls] + 180) / (phase[falls] - phase[falls + 1])
    above = (falls > k_unity) | ((falls == k_unity) & (fractions > fraction_unity))

    # Take an unstable loop's margin, which is negative, at the last fall below the crossing;
    # the sign check at the lowest frequency leaves at least one fall there
    if unity_phase <= -180:
        k, fraction = falls[~above][-1], fractions[~above][-1]
    elif np.any(above):
        k, fraction = falls[above][0], fractions[above][0]
    else:
        ugb = 10 ** between(np.log10(f), k_unity, fraction_unity)
        raise MeasureError(
            f"the phase never reaches -180 deg between the unity-gain frequency ({ugb:.4g} Hz) "
            f"and the end of the sweep ({f[-1]:.4g} Hz, {phase[-1]:.1f} deg), so the gain margin is unknown")
    return -between(level, k, fraction)


def check_level(start, stop):
    if stop - start < LAST:
        raise MeasureError(
            f"the level from {start:g} s to {stop:g} s is shorter than {LAST:g} s")


def measure_loop(path, compare_hz=None):
    f, g_re, g_im, s_re, s_im = read_table(path, ["frequency", "g_re", "g_im", "s_re", "s_im"])
    loop = -(g_re + 1j * g_im)
    figures = loop_figures(f, loop)
    figures["gm_db"] = gain_margin(f, loop)
    if compare_hz is None:
        return figures

    # Read both gains where the loop break is transparent
    if not f[0] <= compare_hz <= f[-1]:
        raise MeasureError(f"{compare_hz:g} Hz lies outside the sweep")
    log_f = np.log10(f)
    gain = np.interp(np.log10(compare_hz), log_f, 20 * np.log10(np.abs(g_re + 1j * g_im)))
    source = np.interp(np.log10(compare_hz), log_f, 20 * np.log10(np.abs(s_re + 1j * s_im)))
    figures["gain_src_db"] = source
    figures["gain_delta_db"] = abs(gain - source)
    return figures


def measure_settle(path, up, down, end):
    t, out, inp = read_table(path, ["time", "v(out)", "v(inp)"])
    check_level(up, down)
    check_level(down, end)

    # Average the settled levels
    marks = (up, down, end)
    before, high, low = (mean_over(t, out, mark - LAST, mark) for mark in marks)
    inputs = [mean_over(t, inp, mark - LAST, mark) for mark in marks]

    # Check that the output follows the input
    for edge, start, stop, input_start, input_stop in (
            (up, before, high, inputs[0], inputs[1]),
            (down, high, low, inputs[1], inputs[2])):
        if start == stop or np.sign(stop - start) != np.sign(input_stop - input_start):
            raise MeasureError(f"the output does not follow the input step at {edge:g} s")

    # Time both edges
    up_time, up_settled = settling_time(t, out, up, down, high, BAND * abs(high - before))
    if not up_settled:
        note(f"the output has not settled by {down:g} s, so up_us is the whole level")
    down_time, down_settled = settling_time(t, out, down, end, low, BAND * abs(low - high))
    if not down_settled:
        note(f"the output has not settled by {end:g} s, so down_us is the whole level")

    ripple = max(peak_to_peak(t, out, mark - LAST, mark) for mark in marks)
    # Take the largest rise of out above its running minimum, falling edge to 1% settling
    reversal = largest_rise(t, out, down, down + down_time)
    return {"up_us": up_time * 1e6, "down_us": down_time * 1e6, "ripple_mv": ripple * 1e3,
            "reversal_mv": reversal * 1e3}


def measure_wake(path, edge, target, end, peak_window=PEAK_WINDOW):
    t, out, idd = read_table(path, ["time", "v(out)", "i(vdd)"])
    check_level(edge, end)
    if target == 0:
        raise MeasureError("a target of 0 V leaves no band to settle into")

    time, settled = settling_time(t, out, edge, end, target, BAND * abs(target))
    if not settled:
        note(f"the output has not settled by {end:g} s, so time_us is the whole interval")

    # Check that vdd sources the settled current, since i(vdd) flows into the source
    supply = -idd
    settled_supply = mean_over(t, supply, end - LAST, end)
    if settled_supply <= 0:
        raise MeasureError(
            f"vdd sinks {-settled_supply * 1e6:.3g} uA once settled, so i(vdd) has the wrong sign")

    # Average the supply current over a moving window after the edge
    peak, start = moving_peak(t, supply, edge, end, peak_window)

    return {
        "time_us": time * 1e6,
        "idd_ua": settled_supply * 1e6,
        "ripple_mv": peak_to_peak(t, out, end - LAST, end) * 1e3,
        "peak_ma": peak * 1e3,
        "peak_at_us": (start + peak_window / 2 - edge) * 1e6,
    }


def measure_buffer(path, ends):
    t, out, inp = read_table(path, ["time", "v(out)", "v(inp)"])
    worst = max(np.abs(window(t, out - inp, end - LAST, end)[1]).max() for end in ends)
    return {"error_mv": worst * 1e3}


def measure_inrange(path, start):
    t, out, inp = read_table(path, ["time", "v(out)", "v(inp)"])
    error = window(t, out - inp, start, t[-1])[1]
    inputs = window(t, inp, start, t[-1])[1]
    if abs(error[0]) > FOLLOW_LIMIT:
        raise MeasureError(
            f"the output is already {abs(error[0]) * 1e3:.2f} mV from the input at {start:g} s")

    outside = np.flatnonzero(np.abs(error) > FOLLOW_LIMIT)
    if outside.size == 0:
        return {"low_v": inputs.min()}

    # Interpolate the first exit from the limit
    k = outside[0]
    edge = math.copysign(FOLLOW_LIMIT, error[k])
    fraction = (edge - error[k - 1]) / (error[k] - error[k - 1])
    return {"low_v": inputs[k - 1] + fraction * (inputs[k] - inputs[k - 1])}


def measure_pd(path, windows):
    if len(windows) % 2:
        raise MeasureError("--windows takes pairs of start and end times")
    t, idd, iline = read_table(path, ["time", "i(vdd)", "i(vline)"])
    pairs = list(zip(windows[::2], windows[1::2]))
    return {
        "idd_ua": max(abs(mean_over(t, idd, a, b)) for a, b in pairs) * 1e6,
        "iout_ua": max(abs(mean_over(t, iline, a, b)) for a, b in pairs) * 1e6,
    }


def finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite number")
    return value


def build_parser():
    parser = argparse.ArgumentParser(
        prog="measure.py", description="Measure an ngspice wrdata table from a testbench.")
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument(
        "--file", metavar="PATH", help="table to read (default: $SIGNOFF_DIR/KIND.txt)")
    kinds = parser.add_subparsers(dest="kind", metavar="KIND", required=True)

    loop = kinds.add_parser("loop", parents=[common], help="loop gain, bandwidth, phase and gain margin")
    loop.add_argument("--compare", type=finite, metavar="HZ",
                      help="also print the gain from the source at HZ and its difference")
    loop.set_defaults(run=lambda args, path: measure_loop(path, args.compare))

    settle = kinds.add_parser("settle", parents=[common], help="1%% settling of a step up and down")
    settle.add_argument("--edges", nargs=2, type=finite, required=True, metavar=("T_UP", "T_DOWN"))
    settle.add_argument("--end", type=finite, required=True, metavar="T_END")
    settle.set_defaults(run=lambda args, path: measure_settle(path, *args.edges, args.end))

    wake = kinds.add_parser("wake", parents=[common], help="wake-up from power-down")
    wake.add_argument("--edge", type=finite, required=True, metavar="T_PD")
    wake.add_argument("--target", type=finite, required=True, metavar="V")
    wake.add_argument("--end", type=finite, required=True, metavar="T_END")
    wake.add_argument("--window", type=finite, default=PEAK_WINDOW, metavar="T",
                      help="averaging window of the peak supply current (default: %(default)g s)")
    wake.set_defaults(run=lambda args, path: measure_wake(path, args.edge, args.target, args.end, args.window))

    buffer = kinds.add_parser("buffer", parents=[common], help="settled error against the input")
    buffer.add_argument("--ends", nargs="+", type=finite, required=True, metavar="T")
    buffer.set_defaults(run=lambda args, path: measure_buffer(path, args.ends))

    inrange = kinds.add_parser("inrange", parents=[common], help="lowest input that is followed")
    inrange.add_argument("--start", type=finite, required=True, metavar="T0")
    inrange.set_defaults(run=lambda args, path: measure_inrange(path, args.start))

    pd = kinds.add_parser("pd", parents=[common], help="currents in power-down")
    pd.add_argument("--windows", nargs="+", type=finite, required=True, metavar="T")
    pd.set_defaults(run=lambda args, path: measure_pd(path, args.windows))

    return parser


def main(argv=None):
    parser = build_parser()
    args = parser.parse_args(argv)

    try:
        # Locate the table
        if args.file:
            path = args.file
        elif os.environ.get("SIGNOFF_DIR"):
            path = os.path.join(os.environ["SIGNOFF_DIR"], f"{args.kind}.txt")
        else:
            raise MeasureError("SIGNOFF_DIR is not set and no --file was given")

        figures = args.run(args, path)
        bad = [name for name, value in figures.items() if not math.isfinite(value)]
        if bad:
            raise MeasureError(f"{', '.join(bad)} came out as a non-finite number")
    except MeasureError as error:
        print(f"measure.py {args.kind}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
