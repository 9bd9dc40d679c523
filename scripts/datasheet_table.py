# Datasheet tables from a sign-off run

import argparse
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import blocks  # noqa: E402
from datasheet_plots import SAMPLE, PlotError, Values  # noqa: E402
from measure import MeasureError, read_table  # noqa: E402

BEGIN = "<!-- characteristics: written by scripts/datasheet_table.py -->"
END = "<!-- characteristics: end -->"
TYPICAL = "tt"
WAKE_EDGE = 2e-6
LOCKED = "signoff/osalume.limits.toml"
PROJECT = "signoff/osalume.toml"


class TableError(Exception):
    pass


def load_toml(root):
    """Every [[spec]] row, locked ones first, in file order, and the corner names."""
    rows = []
    corners = []
    for name in (LOCKED, PROJECT):
        path = root / name
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except OSError as error:
            raise TableError(f"cannot read {path}: {error.strerror}") from None
        for row in data.get("spec", []):
            rows.append(dict(row, locked=name == LOCKED))
        corners += [corner["name"] for corner in data.get("corner", [])]
    if not rows or not corners:
        raise TableError("no [[spec]] row or no corner was found")
    return rows, corners


def number(value):
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    digits = max(3 - int(math.floor(math.log10(abs(value)))) - 1, 0)
    return f"{value:.{min(digits, 4)}f}" if abs(value) >= 1e-3 else f"{value:.3g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return ", ".join(parts)


def source_of(row):
    if row["figure"].startswith("model."):
        return "model" if row["name"] != "model_settling" else "model against extracted core"
    return "extracted core"


def summarise(row, found):
    """Least, typical and greatest over the corners, or over the samples."""
    samples = [value for where, value in found if SAMPLE.search(where)]
    plain = [(where, value) for where, value in found if not SAMPLE.search(where)]
    if row.get("samples") and samples:
        typical = "–"
        least, greatest = min(samples), max(samples)
        note = f"{row['samples']} samples at each of {len(samples) // row['samples']} corners and ranges"
    elif plain:
        typical_values = [value for where, value in plain if where.split(" ")[0].rstrip(",") == TYPICAL]
        typical = " / ".join(number(value) for value in typical_values) or "–"
        least = min(value for _, value in plain)
        greatest = max(value for _, value in plain)
        note = "" if len(plain) > 1 else plain[0][0]
    else:
        raise TableError(f"row {row['name']} has no figure")
    return number(least), typical, number(greatest), note


def characteristics(rows, values):
    lines = ["| Row | Figure | Min | Typ | Max | Limit | Unit | From | Note |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        found = values.figures(row["name"], samples=True)
        least, typical, greatest, note = summarise(row, found)
        if row.get("stretch"):
            note = ", ".join(part for part in (note, "stretch") if part)
        if not row["locked"]:
            note = ", ".join(part for part in (note, "project row") if part)
        lines.append(f"| {row['name']} | {row['about']} | {least} | {typical} | {greatest} | "
                     f"{limit_text(row)} | {row.get('unit', '')} | {source_of(row)} | {note} |")
    return lines


def printed(path, names):
    try:
        return blocks.read_printed(path.read_text(), names, path)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    except blocks.BlockError as error:
        raise TableError(str(error)) from None


def corners_of(folder, order):
    found = {path.name for path in folder.iterdir() if path.is_dir()} if folder.is_dir() else set()
    names = [corner for corner in order if corner in found]
    if not names:
        raise TableError(f"{folder} holds no run")
    return names


def wake_peaks(spec, order):
    """Largest supply current after the power-down pin falls, at each corner."""
    lines = []
    for corner in corners_of(spec / "wake", order):
        path = spec / "wake" / corner / "wake.txt"
        try:
            time, _, supply = read_table(path, ["time", "v(out)", "i(vdd)"])
        except MeasureError as error:
            raise TableError(str(error)) from None
        after = time >= WAKE_EDGE
        lines.append((corner, max(abs(supply[after])) * 1e3))
    return lines


def range_changes(spec, order):
    names = ["rise_high_mv", "rise_low_mv", "fall_high_mv", "fall_low_mv", "rise_end_mv", "fall_end_mv"]
    return [(corner, printed(spec / "range" / corner / "run.log", names))
            for corner in corners_of(spec / "range", order)]


def model_figures(spec, order):
    names = ["ugb_mhz_model", "pm_deg_model", "up_us_model", "down_us_model",
             "up_us_transistors", "down_us_transistors", "error_pct"]
    return [(corner, printed(spec / "model" / corner / "command.log", names))
            for corner in corners_of(spec / "model", order)]


def transistor_figure(values, row, corner):
    found = [value for where, value in values.figures(row) if where == f"{corner} range_1n=0"]
    if len(found) != 1:
        raise TableError(f"the sign-off run has no single figure for row {row} at {corner}")
    return found[0]


def other_tables(spec, values, order):
    lines = ["Instantaneous peak of the supply current after the power-down pin falls, 1 nF range and "
             "load, line from 0 V (wake bench, extracted core); the row wake_peak_current averages it "
             "over 20 ns:", "",
             "| Corner | Peak (mA) |", "|---|---|"]
    lines += [f"| {corner} | {number(peak)} |" for corner, peak in wake_peaks(spec, order)]

    lines += ["", "Range pin changed while active, 500 pF line, input at 0.9 V: the output's "
              "largest excursion from the input after each edge, and its mean error over the last "
              "microsecond before the next (range bench, extracted core):", "",
              "| Corner | 0 to 1: high, low (mV) | settled (mV) | 1 to 0: high, low (mV) | settled (mV) |",
              "|---|---|---|---|---|"]
    for corner, figures in range_changes(spec, order):
        lines.append(f"| {corner} | {number(figures['rise_high_mv'])}, {number(figures['rise_low_mv'])} | "
                     f"{number(figures['rise_end_mv'])} | {number(figures['fall_high_mv'])}, "
                     f"{number(figures['fall_low_mv'])} | {number(figures['fall_end_mv'])} |")

    lines += ["", "The model against the transistors, 500 pF range (model bench; loop figures at 0.9 V, "
              "the model's settling from its own large-signal step, the transistors' from the settle "
              "bench's step on the extracted core):", "",
              "| Corner | UGB (MHz) model, transistors | PM (deg) model, transistors | "
              "Up (us) model, transistors | Down (us) model, transistors | Error (%) |",
              "|---|---|---|---|---|---|"]
    for corner, figures in model_figures(spec, order):
        ugb = transistor_figure(values, "ugb_500p", corner)
        margin = transistor_figure(values, "pm_500p", corner)
        lines.append(f"| {corner} | {number(figures['ugb_mhz_model'])}, {number(ugb)} | "
                     f"{number(figures['pm_deg_model'])}, {number(margin)} | "
                     f"{number(figures['up_us_model'])}, {number(figures['up_us_transistors'])} | "
                     f"{number(figures['down_us_model'])}, {number(figures['down_us_transistors'])} | "
                     f"{number(figures['error_pct'])} |")
    return lines


def replace_between(text, lines, path):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError(f"{path} must hold each marker once, in order: {BEGIN} and {END}")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's tables from a sign-off run")
    parser.add_argument("spec", type=Path, help="the run's spec folder")
    parser.add_argument("datasheet", type=Path)
    parser.add_argument("--run", required=True, help="words that name the run")
    args = parser.parse_args(argv)

    try:
        rows, order = load_toml(ROOT)
        values = Values(args.spec / "values.csv")
        lines = [f"Figures from {args.run}.", ""]
        lines += characteristics(rows, values)
        print(f"datasheet: {len(rows)} rows")
        lines += [""] + other_tables(args.spec, values, order)
        print("datasheet: wake, range and model tables")
        text = replace_between(args.datasheet.read_text(), lines, args.datasheet)
    except (TableError, PlotError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.datasheet.write_text(text)
    print(f"datasheet: wrote {args.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
