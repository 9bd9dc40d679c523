# Load sweep of the buffer model

import collections
import concurrent.futures
import contextlib
import io
import math
import os
import sys
import threading

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

import bench  # noqa: E402
import blocks  # noqa: E402
import measure  # noqa: E402
import osalume_model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
RANGES = (0, 1)
RANGE_NAMES = {0: "500 pF range", 1: "1 nF range"}
LOADS = (100e-12, 200e-12, 300e-12, 500e-12, 700e-12, 1e-9, 1.5e-9, 2e-9)
SPOT_LOADS = (200e-12, 1e-9, 2e-9)

# settle bench timing, as the sign-off configuration measures it
EDGES = (5e-6, 15e-6)
END = 25e-6
LEVEL_US = (EDGES[1] - EDGES[0]) * 1e6

WORKERS = 3
PM_NOTE_DEG = 55.0
MODEL_TOLERANCE_PCT = 15.0

FIGURES = ("ugb_mhz", "pm_deg", "up_us", "down_us")
LABELS = {"ugb_mhz": ("UGB", "MHz", 3), "pm_deg": ("PM", "deg", 1),
          "up_us": ("settling up", "us", 2), "down_us": ("settling down", "us", 2)}

Limit = collections.namedtuple("Limit", "range_1n load figure minimum maximum")
LIMITS = (
    Limit(0, 500e-12, "ugb_mhz", 1.0, None),
    Limit(1, 1e-9, "ugb_mhz", 0.6, None),
    Limit(0, 500e-12, "pm_deg", 55.0, None),
    Limit(1, 1e-9, "pm_deg", 55.0, None),
    Limit(0, 500e-12, "up_us", None, 3.0),
    Limit(0, 500e-12, "down_us", None, 3.0),
)

# spot-check tables, with their figures and columns
SPOT_TABLES = (
    ("Loop", ("ugb_mhz", "pm_deg"),
     ["UGB model (MHz)", "UGB transistors (MHz)", "Error (%)",
      "PM model (deg)", "PM transistors (deg)", "Error (%)"]),
    ("Settling", ("up_us", "down_us"),
     ["Up model (us)", "Up transistors (us)", "Error (%)",
      "Down model (us)", "Down transistors (us)", "Error (%)"]),
)

COLORS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:purple",
          "ff_cold": "tab:orange", "ff_hot": "tab:red"}
STYLES = {0: ("-", "o"), 1: ("--", "s")}
PRINTING = threading.Lock()


class Point:
    """Figures at one corner, range and load, with what could not be had."""

    def __init__(self):
        self.values = {}
        self.failures = {}
        self.unsettled = set()


class Sweep:
    def __init__(self):
        self.model = {}
        self.spot = {}
        self.missing = []
        self.lock = threading.Lock()

    def point(self, table, key):
        with self.lock:
            return table.setdefault(key, Point())

    def lose(self, text):
        with self.lock:
            self.missing.append(text)
        say(f"MISSING: {text}")


def say(text):
    with PRINTING:
        print(text, flush=True)


def format_load(load):
    if load >= 1e-9 - 1e-15:
        return f"{load * 1e9:g} nF"
    return f"{load * 1e12:g} pF"


def format_value(figure, value):
    return f"{value:.{LABELS[figure][2]}f}"


def same_load(a, b):
    return math.isclose(a, b, rel_tol=1e-6)


# limits
def limits_at(range_1n, load, figure):
    return [limit for limit in LIMITS
            if limit.range_1n == range_1n and same_load(limit.load, load) and limit.figure == figure]


def misses(range_1n, load, values):
    """Return a line for each figure that misses a limit of the specification."""
    found = []
    for figure in FIGURES:
        if figure not in values:
            continue
        value = values[figure]
        name, unit, _ = LABELS[figure]
        for limit in limits_at(range_1n, load, figure):
            if limit.minimum is not None and value < limit.minimum:
                found.append(f"{name} {format_value(figure, value)} {unit} under {limit.minimum:g} {unit}")
            if limit.maximum is not None and value > limit.maximum:
                found.append(f"{name} {format_value(figure, value)} {unit} over {limit.maximum:g} {unit}")
    return found


def notes(range_1n, load, values):
    """Return a note for a phase margin under 55 deg at a load that has no limit on it."""
    value = values.get("pm_deg")
    if value is None or limits_at(range_1n, load, "pm_deg") or value >= PM_NOTE_DEG:
        return []
    return [f"PM {format_value('pm_deg', value)} deg under {PM_NOTE_DEG:g} deg"]


def error_pct(model, transistors):
    return 100.0 * (model - transistors) / transistors


def settling_check(model, transistors, transistors_unsettled):
    """Compare one settling time. Return the error as text and whether it is over the tolerance.
    A missing model figure counts as over, and so does an unsettled transistor step that
    the model settles well inside."""
    if model is None or transistors is None:
        return "none", True
    if transistors_unsettled:
        if model < (1 - MODEL_TOLERANCE_PCT / 100) * LEVEL_US:
            return f"at most {error_pct(model, LEVEL_US):+.0f}", True
        return "unknown", False
    error = error_pct(model, transistors)
    return f"{error:+.1f}", abs(error) > MODEL_TOLERANCE_PCT


# decks
def loop_deck(header, netlist, range_1n, load):
    return blocks.bench_deck("loop", header, netlist, {"cline": f"cline out 0 {load:.6g}"}, range_1n)


def settle_deck(header, netlist, range_1n, load):
    changes = {"cline": f"cline out 0 {load:.6g}"}
    if range_1n:
        changes["vrange"] = "vrange rangesrc 0 {vdd}"
    return blocks.bench_deck("settle", header, netlist, changes, range_1n)


# runs
def corner_files(runs_dir, corner):
    folder = os.path.join(runs_dir, corner)
    files = (os.path.join(folder, "header.spice"), os.path.join(folder, "cells.spice"))
    absent = [path for path in files if not os.path.isfile(path)]
    return files, absent


def sweep_model(sweep, work_dir, corner, range_1n, header, netlist):
    tag = f"{corner} range_1n={range_1n}"
    directory = os.path.join(work_dir, f"{corner}_{range_1n}")
    say(f"{tag}: building the model")
    try:
        models = bench.build_models(directory, header, netlist, range_1n, LOADS[0])
    except blocks.BlockError as error:
        sweep.lose(f"model at {tag}: {error}")
        return
    except osalume_model.ModelError as error:
        for load in LOADS:
            point = sweep.point(sweep.model, (corner, range_1n, load))
            for figure in FIGURES:
                point.failures[figure] = str(error)
        say(f"{tag}: the model failed: {error}")
        return

    for load in LOADS:
        point = sweep.point(sweep.model, (corner, range_1n, load))

        # Find the loop figures
        try:
            _, ugb, margin = models["rest"].copy(line=load).margins()
            point.values["ugb_mhz"] = ugb / 1e6
            point.values["pm_deg"] = margin
        except osalume_model.ModelError as error:
            point.failures["ugb_mhz"] = point.failures["pm_deg"] = str(error)

        # Step the model both ways
        try:
            times, up, down = bench.model_steps(models["high"].copy(line=load),
                                                models["low"].copy(line=load))
        except osalume_model.ModelError as error:
            point.failures["up_us"] = point.failures["down_us"] = str(error)
        else:
            for figure, wave in (("up_us", up), ("down_us", down)):
                try:
                    point.values[figure] = osalume_model.settling_time(times, wave) * 1e6
                except osalume_model.ModelError as error:
                    point.failures[figure] = str(error)
        shown = ", ".join(f"{figure} {format_value(figure, value)}" for figure, value in point.values.items())
        say(f"{tag} {format_load(load)}: model {shown or 'failed'}")


def run_spot(sweep, work_dir, corner, range_1n, load, kind, header, netlist):
    """Run one transistor bench and return the path of its table, or None."""
    tag = f"{corner} range_1n={range_1n} {kind} {format_load(load)}"
    directory = os.path.join(work_dir, f"{corner}_{range_1n}", f"{kind}_{load * 1e12:.0f}p")
    os.makedirs(directory, exist_ok=True)
    deck = loop_deck if kind == "loop" else settle_deck
    table = os.path.join(directory, kind + ".txt")

    # Remove the last run's table, so that a run that writes none is not measured
    if os.path.exists(table):
        os.remove(table)
    try:
        blocks.run_deck(directory, kind, deck(header, netlist, range_1n, load))
    except blocks.BlockError as error:
        sweep.lose(f"transistor {tag}: {error}")
        return None
    say(f"{tag}: transistors simulated")
    return table


def measure_spot(sweep, corner, range_1n, load, kind, path):
    tag = f"{corner} range_1n={range_1n} {kind} {format_load(load)}"
    point = sweep.point(sweep.spot, (corner, range_1n, load))
    captured = io.StringIO()
    try:
        with contextlib.redirect_stderr(captured):
            if kind == "loop":
                figures = measure.measure_loop(path)
            else:
                figures = measure.measure_settle(path, EDGES[0], EDGES[1], END)
    except measure.MeasureError as error:
        sweep.lose(f"transistor {tag}: {error}")
        return

    # Keep what measure.py noted about an unsettled level
    for line in captured.getvalue().splitlines():
        say(f"{tag}: {line}")
        for figure in ("up_us", "down_us"):
            if line.startswith("note:") and figure in line:
                point.unsettled.add(figure)
    for figure in FIGURES:
        if figure in figures:
            point.values[figure] = figures[figure]
    say(f"{tag}: " + ", ".join(f"{figure} {format_value(figure, point.values[figure])}"
                               for figure in FIGURES if figure in figures))


def collect(sweep, tag, future):
    """Return what a job returned. An error that the job did not expect is recorded
    as a missing run, so that the record is still written."""
    try:
        return future.result()
    except Exception as error:
        sweep.lose(f"{tag}: {type(error).__name__}: {error}")
        return None


def run_all(runs_dir, work_dir):
    sweep = Sweep()
    if not os.path.isdir(runs_dir):
        sweep.lose(f"{runs_dir} is not a folder, so no corner could be run")
        return sweep

    # Queue the model builds first, since each runs five decks in a row
    jobs = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        ready = []
        for corner in CORNERS:
            (header, netlist), absent = corner_files(runs_dir, corner)
            if absent:
                sweep.lose(f"{corner}: {' and '.join(absent)} missing, so neither range was run")
                continue
            ready.append((corner, header, netlist))
            for range_1n in RANGES:
                jobs.append(((corner, range_1n),
                             pool.submit(sweep_model, sweep, work_dir, corner, range_1n, header, netlist)))
        spots = []
        for corner, header, netlist in ready:
            for range_1n in RANGES:
                for load in SPOT_LOADS:
                    for kind in ("loop", "settle"):
                        future = pool.submit(run_spot, sweep, work_dir, corner, range_1n, load, kind,
                                             header, netlist)
                        spots.append(((corner, range_1n, load, kind), future))
        for (corner, range_1n), job in jobs:
            collect(sweep, f"model at {corner} range_1n={range_1n}", job)

    # Measure in this thread, where the notes of measure.py can be read
    for (corner, range_1n, load, kind), future in spots:
        path = collect(sweep, f"transistor {corner} range_1n={range_1n} {kind} {format_load(load)}", future)
        if path is not None:
            measure_spot(sweep, corner, range_1n, load, kind, path)
    return sweep


# record
def markdown_table(header, rows):
    def cell(text):
        return str(text).replace("|", "\\|").replace("\n", " ")

    lines = ["| " + " | ".join(cell(name) for name in header) + " |",
             "|" + "---|" * len(header)]
    for row in rows:
        if len(row) != len(header):
            raise ValueError(f"a row has {len(row)} cells, not {len(header)}")
        lines.append("| " + " | ".join(cell(text) for text in row) + " |")
    return "\n".join(lines) + "\n"


def figure_text(point, figure):
    if point is None:
        return "missing"
    if figure in point.values:
        text = format_value(figure, point.values[figure])
        return f"unsettled (over {LEVEL_US:g})" if figure in point.unsettled else text
    if figure in point.failures:
        return "failed"
    return "missing"


def model_flags(range_1n, load, point):
    if point is None:
        return ["missing"]
    flags = [f"FAIL: {text}" for text in misses(range_1n, load, point.values)]
    flags += [f"note: {text}" for text in notes(range_1n, load, point.values)]
    for message in dict.fromkeys(point.failures.values()):
        figures = [LABELS[figure][0] for figure in FIGURES if point.failures.get(figure) == message]
        flags.append(f"FAIL: no model {' and '.join(figures)}: {message}")
    has_limit = any(limits_at(range_1n, load, figure) for figure in FIGURES)
    if has_limit and not flags:
        flags.append("pass")
    return flags


def spot_flags(range_1n, load, spot, figures):
    flags = []
    if spot is not None:
        values = {figure: spot.values[figure] for figure in figures
                  if figure in spot.values and figure not in spot.unsettled}
        flags += [f"FAIL: transistors' {text}" for text in misses(range_1n, load, values)]
        flags += [f"note: transistors' {text}" for text in notes(range_1n, load, values)]
    return flags


def spot_rows(sweep, range_1n, figures):
    rows = []
    mismatches = []
    for corner in CORNERS:
        for load in SPOT_LOADS:
            key = (corner, range_1n, load)
            model = sweep.model.get(key)
            spot = sweep.spot.get(key)
            row = [corner, format_load(load)]
            flags = spot_flags(range_1n, load, spot, figures)
            for figure in figures:
                model_value = model.values.get(figure) if model else None
                spot_value = spot.values.get(figure) if spot else None
                row += [figure_text(model, figure), figure_text(spot, figure)]
                if figure in ("up_us", "down_us"):
                    unsettled = spot is not None and figure in spot.unsettled
                    text, over = settling_check(model_value, spot_value, unsettled)
                    row.append(text)
                    if over and text == "none":
                        flags.append(f"FAIL: no {LABELS[figure][0]} to compare")
                        mismatches.append((corner, range_1n, load, figure, "no figure"))
                    elif over:
                        flags.append(f"FAIL: model {LABELS[figure][0]} off by more than "
                                     f"{MODEL_TOLERANCE_PCT:g}%")
                        mismatches.append((corner, range_1n, load, figure, f"{text}%"))
                elif model_value is not None and spot_value is not None:
                    row.append(f"{error_pct(model_value, spot_value):+.1f}")
                else:
                    row.append("none")
            row.append("; ".join(flags))
            rows.append(row)
    return rows, mismatches


def worst(sweep, range_1n, figure, pick, loads, table="model"):
    found = []
    for (corner, range_key, load), point in getattr(sweep, table).items():
        if range_key == range_1n and any(same_load(load, wanted) for wanted in loads) \
                and figure in point.values:
            found.append((point.values[figure], corner, load))
    if not found:
        return "none"
    value, corner, load = pick(found)
    return f"{format_value(figure, value)} {LABELS[figure][1]} ({corner}, {format_load(load)})"


def largest_error(sweep, range_1n):
    found = []
    for (corner, range_key, load), spot in sweep.spot.items():
        model = sweep.model.get((corner, range_key, load))
        if range_key != range_1n or model is None:
            continue
        for figure in ("up_us", "down_us"):
            if figure in spot.values and figure in model.values and figure not in spot.unsettled:
                error = error_pct(model.values[figure], spot.values[figure])
                found.append((abs(error), error, corner, load, figure))
    if not found:
        return "none"
    _, error, corner, load, figure = max(found)
    return f"{error:+.1f}% ({corner}, {format_load(load)}, {LABELS[figure][0]})"


def write_record(sweep, path, command):
    own_load = {0: 500e-12, 1: 1e-9}
    head = ["# Load sweep of the buffer model", ""]
    head.append(
        f"This record was written by model/load_sweep.py, run as `{command}`. The model figures "
        "come from the nodal model of the buffer, which is built at each corner and range from block "
        "simulations of the extracted core with the bias as schematic. The spot checks come from "
        "transistors, the loop and settle benches run on the same extracted core with the bias as "
        "schematic, with only the line and the settle bench's range pin changed.")
    head.append("")
    head.append(
        "Only the specification's rows below carry a verdict. The other loads have no limit, so a "
        f"phase margin under {PM_NOTE_DEG:g} deg there is only noted. A spot check fails when the "
        f"model's 1% settling time differs from the transistors' by more than {MODEL_TOLERANCE_PCT:g}%. "
        f"A settle step that has not settled within its {LEVEL_US:g} us level is shown as unsettled.")
    head.append("")
    head.append(markdown_table(
        ["Figure", "Range", "Load", "Limit"],
        [[f"{LABELS[limit.figure][0]}", RANGE_NAMES[limit.range_1n], format_load(limit.load),
          f"{'at least' if limit.minimum is not None else 'at most'} "
          f"{limit.minimum if limit.minimum is not None else limit.maximum:g} {LABELS[limit.figure][1]}"]
         for limit in LIMITS]))

    # Write the model tables, one per range
    text = []
    failures = []
    for range_1n in RANGES:
        rows = []
        for corner in CORNERS:
            for load in LOADS:
                point = sweep.model.get((corner, range_1n, load))
                flags = model_flags(range_1n, load, point)
                failures += [f"{corner}, {RANGE_NAMES[range_1n]}, {format_load(load)}: {flag[6:]}"
                             for flag in flags if flag.startswith("FAIL")]
                rows.append([corner, format_load(load)] + [figure_text(point, figure) for figure in FIGURES]
                            + ["; ".join(flags)])
        text += [f"## Model, {RANGE_NAMES[range_1n]}", ""]
        text.append(markdown_table(
            ["Corner", "Load", "UGB (MHz)", "PM (deg)", "Up (us)", "Down (us)", "Flags"], rows))

    # Write the spot-check tables
    text += ["## Spot checks on transistors", ""]
    text.append("Errors are the model's figure less the transistors', in percent of the transistors'.")
    text.append("")
    mismatches = []
    for kind, figures, names in SPOT_TABLES:
        for range_1n in RANGES:
            rows, found = spot_rows(sweep, range_1n, figures)
            mismatches += found
            text += [f"### {kind}, {RANGE_NAMES[range_1n]}", ""]
            text.append(markdown_table(["Corner", "Load"] + names + ["Flags"], rows))
            failures += [f"{row[0]}, {RANGE_NAMES[range_1n]}, {row[1]}: {flag[6:]}"
                         for row in rows for flag in row[-1].split("; ") if flag.startswith("FAIL: transistors'")]

    # Sum up ahead of the tables
    summary = ["## Summary", ""]
    summary.append(markdown_table(
        ["Figure", RANGE_NAMES[0], RANGE_NAMES[1]],
        [["Least model UGB at the range's own load"]
         + [worst(sweep, r, "ugb_mhz", min, [own_load[r]]) for r in RANGES],
         ["Least model PM at the range's own load"]
         + [worst(sweep, r, "pm_deg", min, [own_load[r]]) for r in RANGES],
         ["Least model PM over every load"] + [worst(sweep, r, "pm_deg", min, LOADS) for r in RANGES],
         ["Longest model settling up at 500 pF"] + [worst(sweep, r, "up_us", max, [500e-12]) for r in RANGES],
         ["Longest model settling down at 500 pF"]
         + [worst(sweep, r, "down_us", max, [500e-12]) for r in RANGES],
         ["Least transistor PM in the spot checks"]
         + [worst(sweep, r, "pm_deg", min, SPOT_LOADS, "spot") for r in RANGES],
         ["Largest model settling error in the spot checks"] + [largest_error(sweep, r) for r in RANGES]]))
    if failures:
        summary += [f"{len(failures)} figures miss a limit or could not be had:", ""]
        summary += [f"- {item}" for item in failures]
    else:
        summary.append("Every figure with a limit meets it, on the model and on the transistors.")
    summary.append("")
    if mismatches:
        summary += [f"In {len(mismatches)} spot checks the model's settling time differs from the "
                    f"transistors' by more than {MODEL_TOLERANCE_PCT:g}%:", ""]
        summary += [f"- {corner}, {RANGE_NAMES[range_1n]}, {format_load(load)}, {LABELS[figure][0]}: {text}"
                    for corner, range_1n, load, figure, text in mismatches]
    else:
        summary.append(f"Every spot check's settling time is within {MODEL_TOLERANCE_PCT:g}% of the transistors'.")
    summary.append("")
    if sweep.missing:
        summary.append(f"{len(sweep.missing)} runs could not be made, and their figures are missing:")
        summary.append("")
        summary += [f"- {item}" for item in sweep.missing]
        summary.append("")

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(head + summary + text).rstrip("\n") + "\n")
    return failures, mismatches


# plot
def write_plot(sweep, path):
    figure, (ugb_axis, pm_axis) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    for range_1n in RANGES:
        line_style, marker = STYLES[range_1n]
        for corner in CORNERS:
            for axis, name in ((ugb_axis, "ugb_mhz"), (pm_axis, "pm_deg")):
                points = [(load, sweep.model[(corner, range_1n, load)].values[name]) for load in LOADS
                          if name in sweep.model.get((corner, range_1n, load), Point()).values]
                if points:
                    loads, values = zip(*points)
                    axis.plot([load * 1e12 for load in loads], values, line_style, color=COLORS[corner],
                              linewidth=1)
                spots = [(load, sweep.spot[(corner, range_1n, load)].values[name]) for load in SPOT_LOADS
                         if name in sweep.spot.get((corner, range_1n, load), Point()).values]
                if spots:
                    loads, values = zip(*spots)
                    axis.plot([load * 1e12 for load in loads], values, marker, color=COLORS[corner],
                              markerfacecolor="none", markersize=5)

    pm_axis.axhline(PM_NOTE_DEG, color="grey", linestyle=":", linewidth=1)
    ugb_axis.set_xscale("log")
    ticks = [100, 200, 500, 1000, 2000]
    pm_axis.set_xticks(ticks, [str(tick) for tick in ticks])
    pm_axis.minorticks_off()
    ugb_axis.set_ylabel("UGB (MHz)")
    pm_axis.set_ylabel("PM (deg)")
    pm_axis.set_xlabel("Line (pF)")
    for axis in (ugb_axis, pm_axis):
        axis.grid(True, which="both", alpha=0.3)
    ugb_axis.set_title("Model (lines) and transistors (markers) against the line", fontsize=10)

    # Label corners by colour and ranges by line and marker
    handles = [Line2D([], [], color=COLORS[corner], label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="black", linestyle=STYLES[r][0], marker=STYLES[r][1],
                       markerfacecolor="none", label=RANGE_NAMES[r]) for r in RANGES]
    ugb_axis.legend(handles=handles, fontsize=7, ncol=2)

    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: load_sweep.py RUNS_DIR WORK_DIR RECORD.md PLOT.png", file=sys.stderr)
        return 2
    runs_dir, work_dir, record, plot = argv
    command = "python3 model/load_sweep.py " + " ".join(argv)

    sweep = run_all(runs_dir, work_dir)
    failures, mismatches = write_record(sweep, record, command)
    say(f"wrote {record}")
    write_plot(sweep, plot)
    say(f"wrote {plot}")

    say(f"{len(failures)} figures miss a limit, {len(mismatches)} spot checks differ by more than "
        f"{MODEL_TOLERANCE_PCT:g}%")
    if sweep.missing:
        print(f"load_sweep.py: {len(sweep.missing)} runs could not be made", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
