# Datasheet plots from a sign-off run

import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, loop_figures, read_table  # noqa: E402

TYPICAL = "tt"
NOISE_CORNERS = ("tt", "ss_hot")
SETTLE_EDGES = (5e-6, 15e-6)
SETTLE_END = 25e-6
WAKE_EDGE = 2e-6
MODEL_SHOWN = 3e-6
SIZE = (6.4, 4.0)
DPI = 100
PM_TOLERANCE = 0.01
SAMPLE = re.compile(r"\bsample \d+$")
VOS_LINE = re.compile(r"^vos_mv\s*=\s*(\S+)\s*$", re.M)


class PlotError(Exception):
    pass


class Values:
    """The rows of values.csv, with each figure kept as text until it is used."""

    def __init__(self, path):
        self.path = path
        try:
            with open(path, newline="") as handle:
                records = list(csv.reader(handle))
        except OSError as error:
            raise PlotError(f"cannot read {path}: {error.strerror}") from None

        # Check the header
        if not records:
            raise PlotError(f"{path} is empty")
        header = records[0]
        for name in ("row", "where", "value"):
            if name not in header:
                raise PlotError(f"{path} has no column {name} (it has {','.join(header)})")
        columns = [header.index(name) for name in ("row", "where", "value")]

        # Keep every line, in file order
        self.lines = []
        for number, record in enumerate(records[1:], start=2):
            if not record:
                continue
            if len(record) != len(header):
                raise PlotError(f"{path} line {number} has {len(record)} fields, not {len(header)}")
            row, where, value = (record[column] for column in columns)
            self.lines.append((number, row, where.strip(), value))

    def figures(self, row, samples=False):
        """Return (where, value) for each corner of a row, mismatch samples left out
        unless samples is true."""
        found = []
        for number, name, where, text in self.lines:
            if name != row or (SAMPLE.search(where) and not samples):
                continue
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise PlotError(f"{self.path} line {number} ({row} at {where}) holds {text!r}, not a number")
            found.append((where, value))
        if not found:
            raise PlotError(f"{self.path} has no row {row}")
        return found

    def worst(self, rows, pick):
        """Return the where and value of the least (pick=min) or greatest (pick=max) figure over rows."""
        found = [pair for row in rows for pair in self.figures(row)]
        return pick(found, key=lambda pair: pair[1])

    def at(self, row, corner):
        """Return the where and value of a row at one corner."""
        for where, value in self.figures(row):
            if corner_of(where) == corner:
                return where, value
        raise PlotError(f"{self.path} has no row {row} at {corner}")


def corner_of(where):
    return re.split(r"[\s,]", where, maxsplit=1)[0]


def folder_of(where):
    # Same mapping as the sign-off run uses for its run folders
    return re.sub(r"[^\w.+-]", "_", where)


def pair(typical, worst):
    """Return the typical and worst run, or the typical run alone when it is the worst."""
    return [typical] if corner_of(typical) == corner_of(worst) else [typical, worst]


def names(typical, worst):
    return " and ".join(corner_of(where) for where in pair(typical, worst))


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, list(axes[:, 0])


def finish(axis, xlabel, ylabel, title):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_loop(spec, values, out, range_name, row, load):
    typical = values.at(row, TYPICAL)[0]
    least = values.worst([row], min)[0]
    figure, (gain_axis, phase_axis) = new_figure(2)

    for where in pair(typical, least):
        path = spec / "loop" / folder_of(where) / "loop.txt"
        f, g_re, g_im = read_table(path, ["frequency", "g_re", "g_im", "s_re", "s_im"])[:3]
        loop = -(g_re + 1j * g_im)
        try:
            figures = loop_figures(f, loop)
        except MeasureError as error:
            raise PlotError(f"{path}: {error}") from None

        # Check the table against values.csv
        listed = dict(values.figures(row))[where]
        if abs(figures["pm_deg"] - listed) > PM_TOLERANCE:
            raise PlotError(
                f"{path} gives a phase margin of {figures['pm_deg']:.3f} deg, "
                f"but values.csv has {listed:.3f} deg for {row} at {where}")

        # Draw gain and phase
        corner = corner_of(where)
        label = corner if where != least else f"{corner} (least margin)"
        label += f", {figures['ugb_mhz']:.2f} MHz, PM {figures['pm_deg']:.1f} deg"
        gain_line, = gain_axis.semilogx(f, 20 * np.log10(np.abs(loop)), label=label)
        phase_axis.semilogx(f, np.degrees(np.unwrap(np.angle(loop))), color=gain_line.get_color())

        # Mark the unity-gain frequency and the margin
        ugb = figures["ugb_mhz"] * 1e6
        for axis in (gain_axis, phase_axis):
            axis.axvline(ugb, color=gain_line.get_color(), linestyle=":", linewidth=1)
        phase_axis.plot([ugb, ugb], [-180, figures["pm_deg"] - 180], color=gain_line.get_color(), linewidth=3)

    gain_axis.axhline(0, color="grey", linewidth=0.8)
    phase_axis.axhline(-180, color="grey", linewidth=0.8)
    gain_axis.set_ylabel("Loop gain (dB)")
    phase_axis.set_ylabel("Phase (deg)")
    phase_axis.set_xlabel("Frequency (Hz)")
    gain_axis.legend(fontsize=8)
    gain_axis.set_title(f"Loop gain, {load} range, {names(typical, least)}")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", alpha=0.3)
    save(figure, out / f"loop_{range_name}.png")
    return f"{names(typical, least)} (least phase margin at {corner_of(least)})"


def plot_step(spec, values, out):
    typical = values.at("settle_up", TYPICAL)[0]
    slowest = values.worst(["settle_up", "settle_down"], max)[0]
    figure, (axis,) = new_figure()

    for index, where in enumerate(pair(typical, slowest)):
        path = spec / "settle" / folder_of(where) / "settle.txt"
        t, out_v, inp_v = read_table(path, ["time", "v(out)", "v(inp)"])
        if index == 0:
            axis.plot(t * 1e6, inp_v, color="grey", linestyle="--", linewidth=1, label="v(inp)")
        corner = corner_of(where)
        label = corner if where != slowest else f"{corner} (slowest)"
        axis.plot(t * 1e6, out_v, label=f"v(out), {label}")

    finish(axis, "Time (us)", "Voltage (V)", f"Step 0.8 V to 1.3 V and back, 500 pF, {names(typical, slowest)}")
    save(figure, out / "step.png")
    return f"{names(typical, slowest)} (longest settling at {corner_of(slowest)})"


def plot_wake(spec, values, out):
    typical = values.at("wake_1n", TYPICAL)[0]
    slowest, longest = values.worst(["wake_1n"], max)
    figure, (voltage_axis, current_axis) = new_figure(2)
    shown = WAKE_EDGE + 3 * longest * 1e-6

    for where in pair(typical, slowest):
        path = spec / "wake" / folder_of(where) / "wake.txt"
        t, out_v, idd = read_table(path, ["time", "v(out)", "i(vdd)"])
        inside = t <= shown
        corner = corner_of(where)
        label = corner if where != slowest else f"{corner} (slowest)"
        label += f", {dict(values.figures('wake_1n'))[where]:.2f} us"
        line, = voltage_axis.plot(t[inside] * 1e6, out_v[inside], label=label)

        # Plot the current drawn from vdd, which ngspice reports as negative
        current_axis.plot(t[inside] * 1e6, -idd[inside] * 1e6, color=line.get_color())

    for axis in (voltage_axis, current_axis):
        axis.axvline(WAKE_EDGE * 1e6, color="grey", linestyle=":", linewidth=1)
        axis.grid(True, alpha=0.3)
    voltage_axis.set_ylabel("v(out) (V)")
    current_axis.set_ylabel("Supply current (uA)")
    current_axis.set_xlabel("Time (us)")
    voltage_axis.legend(fontsize=8)
    voltage_axis.set_title(f"Wake-up from power-down, 1 nF, {names(typical, slowest)}")
    save(figure, out / "wake.png")
    return f"{names(typical, slowest)} (slowest wake-up at {corner_of(slowest)})"


def plot_noise(spec, values, out):
    figure, (axis,) = new_figure()

    for corner in NOISE_CORNERS:
        path = spec / "noise" / corner / "noise.txt"
        f, density = read_table(path, ["frequency", "inoise_spectrum"])
        if np.any(f <= 0) or np.any(density <= 0):
            raise PlotError(f"{path} holds a frequency or density that is not positive")
        if not f[0] <= 10e3 <= f[-1]:
            raise PlotError(f"{path} does not reach 10 kHz")
        at_10k = 10 ** np.interp(4, np.log10(f), np.log10(density)) * 1e9
        axis.loglog(f, density * 1e9, label=f"{corner}, {at_10k:.1f} nV/rtHz at 10 kHz")

    axis.axvline(10e3, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input noise (nV/rtHz)")
    axis.set_title(f"Input-referred noise, {' and '.join(NOISE_CORNERS)}")
    axis.legend(fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    save(figure, out / "noise.png")
    return " and ".join(NOISE_CORNERS)


def read_offsets(spec):
    folders = sorted((spec / "offset").glob(f"{TYPICAL}_sample_*"))
    if not folders:
        raise PlotError(f"{spec / 'offset'} has no {TYPICAL}_sample_* folder")
    offsets = []
    for folder in folders:
        path = folder / "run.log"
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise PlotError(f"cannot read {path}: {error.strerror}") from None
        found = VOS_LINE.findall(text)
        if not found:
            raise PlotError(f"{path} has no vos_mv line")
        try:
            value = float(found[-1])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise PlotError(f"{path} gives vos_mv as {found[-1]!r}, not a number")
        offsets.append(value)
    return np.array(offsets)


def plot_offset(spec, values, out):
    offsets = read_offsets(spec)
    if offsets.size < 2:
        raise PlotError(f"{spec / 'offset'} has only one {TYPICAL} sample")
    mean = offsets.mean()
    sigma = offsets.std(ddof=1)

    # Check that every sample is here
    listed = values.at("offset_sigma", TYPICAL)[1]
    if abs(sigma - listed) > 1e-6 * max(1.0, abs(listed)):
        raise PlotError(
            f"the {offsets.size} run.log files under {spec / 'offset'} give a sigma of {sigma:.4f} mV, "
            f"but values.csv has {listed:.4f} mV for offset_sigma")

    figure, (axis,) = new_figure()
    counts = axis.hist(offsets, bins=max(5, int(round(math.sqrt(offsets.size)))), edgecolor="black",
                       label=f"{offsets.size} samples, mean {mean:.2f} mV, sigma {sigma:.2f} mV")[0]
    axis.set_ylim(0, 1.3 * counts.max())
    finish(axis, "Input offset (mV)", "Samples", f"Input offset over mismatch samples, {TYPICAL}")
    save(figure, out / "offset.png")
    return f"{TYPICAL}, {offsets.size} samples"


def plot_model(spec, values, out):
    folder = spec / "model" / TYPICAL
    t, out_v = read_table(folder / "settle.txt", ["time", "v(out)", "v(inp)"])[:2]
    after, up, down = read_table(folder / "model_step.txt", ["time", "up", "down"])
    if t[0] > SETTLE_EDGES[0] or t[-1] < SETTLE_END:
        raise PlotError(f"{folder / 'settle.txt'} does not span {SETTLE_EDGES[0]:g} s to {SETTLE_END:g} s")

    # Show the slew and the last percent, where the two can part
    figure, axes = plt.subplots(2, 2, figsize=(6.4, 5.0), dpi=DPI, sharex=True)
    shown = min(MODEL_SHOWN, after[-1], SETTLE_EDGES[1] - SETTLE_EDGES[0], SETTLE_END - SETTLE_EDGES[1])
    steps = ((0, SETTLE_EDGES[0], up, "0.8 V to 1.3 V", 1.3), (1, SETTLE_EDGES[1], down, "1.3 V to 0.8 V", 0.8))
    for column, edge, model, name, level in steps:
        inside = (t >= edge) & (t <= edge + shown)
        kept = after <= shown
        for row, scale, offset in ((0, 1.0, 0.0), (1, 1e3, level)):
            axis = axes[row, column]
            axis.plot((t[inside] - edge) * 1e6, (out_v[inside] - offset) * scale, label="transistors")
            axis.plot(after[kept] * 1e6, (model[kept] - offset) * scale, linestyle="--", label="model")
            axis.grid(True, alpha=0.3)
        band = axes[1, column]
        for sign in (1, -1):
            band.axhline(sign * 5, color="grey", linewidth=0.8)
        band.set_ylim(-15, 15)
        band.set_xlabel("Time after the edge (us)")
        axes[0, column].set_title(name, fontsize=10)
    axes[0, 0].set_ylabel("v(out) (V)")
    axes[1, 0].set_ylabel("v(out) less the level (mV)")
    axes[0, 0].legend(fontsize=8)
    figure.suptitle(f"Model against transistors, {TYPICAL}")
    save(figure, out / "model.png")
    return TYPICAL


PLOTS = [
    ("loop_500p.png", lambda spec, values, out: plot_loop(spec, values, out, "500p", "pm_500p", "500 pF")),
    ("loop_1n.png", lambda spec, values, out: plot_loop(spec, values, out, "1n", "pm_1n", "1 nF")),
    ("step.png", plot_step),
    ("wake.png", plot_wake),
    ("noise.png", plot_noise),
    ("offset.png", plot_offset),
    ("model.png", plot_model),
]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: datasheet_plots.py SPEC_DIR OUT_DIR", file=sys.stderr)
        return 2
    spec, out = Path(argv[0]), Path(argv[1])
    if not spec.is_dir():
        print(f"datasheet_plots.py: {spec} is not a folder", file=sys.stderr)
        return 1

    try:
        values = Values(spec / "values.csv")
    except PlotError as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)

    # Draw every plot, so that one failure does not hide the next
    failed = []
    for name, draw in PLOTS:
        # Remove the old picture, so that a failed plot leaves none behind
        (out / name).unlink(missing_ok=True)
        try:
            shown = draw(spec, values, out)
        except (PlotError, MeasureError) as error:
            plt.close("all")
            print(f"{name}: FAILED: {error}", file=sys.stderr, flush=True)
            failed.append(name)
            continue
        print(f"{name}: {shown}", flush=True)

    if failed:
        print(f"datasheet_plots.py: {len(failed)} of {len(PLOTS)} plots failed ({', '.join(failed)})", file=sys.stderr)
        return 1
    print(f"wrote {len(PLOTS)} plots to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
