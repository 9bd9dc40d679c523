# Trim DAC linearity from the sweep runs

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CODES = 256
CODE_LINE = re.compile(r"^sweep_code\s*=\s*(\S+)\s*$", re.M)
OFFSET_LINE = re.compile(r"^sweep_mv\s*=\s*(\S+)\s*$", re.M)


class SweepError(Exception):
    pass


def read_sweep(path):
    """Offset at each code, from the run log of the sweep deck."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}") from None
    try:
        codes = [float(value) for value in CODE_LINE.findall(text)]
        offsets = [float(value) for value in OFFSET_LINE.findall(text)]
    except ValueError:
        raise SweepError(f"{path} prints a code or an offset that is not a number") from None
    if len(codes) != CODES or len(offsets) != CODES:
        raise SweepError(f"{path} holds {len(codes)} codes and {len(offsets)} offsets, not {CODES} of each")
    if codes != [float(code) for code in range(CODES)]:
        raise SweepError(f"{path} does not step the codes from 0 to {CODES - 1} in order")
    offsets = np.array(offsets)
    if not np.all(np.isfinite(offsets)):
        raise SweepError(f"{path} holds an offset that is not finite")
    return offsets


def linearity(offsets):
    """Steps, DNL and INL in steps of the end-point line. A higher code lowers the
    offset, so each step is counted positive downward."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 3:
        raise SweepError("a sweep needs at least three codes")
    step = (offsets[0] - offsets[-1]) / (offsets.size - 1)
    if step <= 0:
        raise SweepError(f"the offset does not fall from the first code to the last (mean step {step:g} mV)")
    steps = offsets[:-1] - offsets[1:]
    line = offsets[0] - step * np.arange(offsets.size)
    return {
        "step_mv": step,
        "steps_mv": steps,
        "dnl": steps / step - 1,
        "inl": (line - offsets) / step,
    }


def summary(corner, offsets, result):
    dnl, inl = result["dnl"], result["inl"]
    worst_dnl = int(np.argmax(np.abs(dnl)))
    worst_inl = int(np.argmax(np.abs(inl)))
    return {
        "corner": corner,
        "range_low": offsets[0] - offsets[128],
        "range_high": offsets[128] - offsets[-1],
        "step": result["step_mv"],
        "step_min": result["steps_mv"].min(),
        "step_max": result["steps_mv"].max(),
        "dnl": dnl[worst_dnl],
        "dnl_at": worst_dnl,
        "inl": inl[worst_inl],
        "inl_at": worst_inl,
        "monotonic": bool(np.all(result["steps_mv"] > 0)),
    }


def plot(results, target):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    codes = np.arange(CODES)
    for corner, result in results.items():
        top.step(codes[1:], result["dnl"], where="mid", label=corner, linewidth=0.8)
        bottom.plot(codes, result["inl"], label=corner, linewidth=0.8)
    top.set_ylabel("DNL (steps)")
    bottom.set_ylabel("INL (steps)")
    bottom.set_xlabel("code")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


# the specification's range and largest step, and the plan's mean step (mV)
RANGE_MIN = 10.0
STEP_MAX = 0.15
MEAN_STEP_MAX = 0.1


def misses(row):
    """Each way the corner's sweep falls short, in words."""
    found = []
    for side in ("range_low", "range_high"):
        if row[side] < RANGE_MIN:
            found.append(f"range {'below' if side == 'range_low' else 'above'} code 128 of {row[side]:.2f} mV "
                         f"against {RANGE_MIN:g} mV")
    if row["step_max"] > STEP_MAX:
        found.append(f"largest step {row['step_max'] * 1e3:.1f} uV against {STEP_MAX * 1e3:.0f} uV")
    if row["step"] > MEAN_STEP_MAX:
        found.append(f"mean step {row['step'] * 1e3:.1f} uV against the plan's {MEAN_STEP_MAX * 1e3:.0f} uV")
    if not row["monotonic"]:
        found.append("not monotonic")
    return found


def table(rows, run):
    lines = [
        "# Trim DAC sweep",
        "",
        f"The closed-loop offset was taken at every code of the trim DAC at three corners, on the {run}. "
        "A higher code lowers the offset, so a step is the offset's fall from one code to the next. "
        "DNL and INL are in steps of the line through the two end codes. "
        "You can make this record again with `make trim-sweep`.",
        "",
        "| Corner | Range below code 128 | Range above code 128 | Mean step | Least step | Largest step "
        "| Worst DNL | Worst INL | Monotonic |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(
            f"| {row['corner']} | {row['range_low']:.2f} mV | {row['range_high']:.2f} mV | {row['step'] * 1e3:.1f} uV "
            f"| {row['step_min'] * 1e3:.1f} uV | {row['step_max'] * 1e3:.1f} uV "
            f"| {row['dnl']:+.2f} (code {row['dnl_at']} to {row['dnl_at'] + 1}) "
            f"| {row['inl']:+.2f} (code {row['inl_at']}) | {'yes' if row['monotonic'] else 'no'} |")
    failures = [f"{row['corner']}: {', '.join(misses(row))}" for row in rows if misses(row)]
    if failures:
        lines += ["", "Corners that miss a limit (range and largest step as the rows trim_range and trim_step, mean step "
                  "from the plan):", ""] + [f"- {failure}" for failure in failures]
    else:
        lines += ["", "Every corner meets the range, the largest step and the plan's mean step, and is monotonic."]
    lines += ["", "![Trim DAC DNL and INL](plots/trim_sweep.png)", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="DNL and INL of the trim DAC from the sweep runs")
    parser.add_argument("runs", help="folder of the sweep's runs, one subfolder a corner")
    parser.add_argument("record", help="Markdown record to write")
    parser.add_argument("picture", help="PNG to write")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--run", required=True, help="words that name the run and the netlist")
    args = parser.parse_args(argv)

    results, rows = {}, []
    try:
        for corner in args.corners:
            print(f"trim sweep: reading {corner}", file=sys.stderr)
            offsets = read_sweep(Path(args.runs) / corner / "run.log")
            results[corner] = linearity(offsets)
            rows.append(summary(corner, offsets, results[corner]))
    except SweepError as error:
        print(f"trim sweep: {error}", file=sys.stderr)
        return 1

    plot(results, args.picture)
    Path(args.record).write_text(table(rows, args.run))
    for row in rows:
        print(f"{row['corner']}: mean step {row['step'] * 1e3:.1f} uV, DNL {row['dnl']:+.2f}, "
              f"INL {row['inl']:+.2f}, {'monotonic' if row['monotonic'] else 'not monotonic'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
