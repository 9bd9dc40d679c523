# Osalume model bench

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

import blocks  # noqa: E402
import measure  # noqa: E402
import osalume_model  # noqa: E402

# the settle bench's step, the loop bench's rest level, and the line
LOW = 0.8
HIGH = 1.3
REST = 0.9
LINE = 500e-12


def build_models(directory, header, netlist, range_1n, line, pool=None):
    """The buffer linearised at the loop bench's rest level, and at the final level
    of each step direction. Each level, and then each drive, is its own ngspice run
    in its own folder, so they run side by side in pool (one of three, if not given)."""
    if pool is None:
        with ThreadPoolExecutor(max_workers=3) as own:
            return build_models(directory, header, netlist, range_1n, line, own)
    print("model: node admittances at three levels", file=sys.stderr)
    levels = (("rest", REST), ("high", HIGH), ("low", LOW))
    pending = {label: pool.submit(blocks.measure_admittance, os.path.join(directory, label), header,
                                  netlist, range_1n, level) for label, level in levels}
    measured = {label: job.result() for label, job in pending.items()}

    print("model: drive at full input", file=sys.stderr)
    up = pool.submit(blocks.measure_drive, os.path.join(directory, "drive_up"), header, netlist,
                     range_1n, LOW, HIGH, measured["low"]["rest"]["v1"])
    down = pool.submit(blocks.measure_drive, os.path.join(directory, "drive_down"), header,
                       netlist, range_1n, HIGH, LOW, measured["high"]["rest"]["v1"])
    stage1_up, line_up = up.result()
    stage1_down, line_down = down.result()

    # Check the drive's signs before taking magnitudes
    if not (stage1_up < 0 < stage1_down and line_down < 0 < line_up):
        raise blocks.BlockError(
            f"the drive has the wrong sign (stage 1 {stage1_up:g} A up, {stage1_down:g} A down; "
            f"line {line_up:g} A up, {line_down:g} A down)")
    drive = {"stage1_up": -stage1_up, "stage1_down": stage1_down,
             "line_up": line_up, "line_down": -line_down}
    return {label: osalume_model.from_blocks(value, line, drive) for label, value in measured.items()}


def model_steps(rising, falling, step=HIGH - LOW, stop=10e-6, points=4001):
    times, up = rising.step(step, stop=stop, points=points)
    _, down = falling.step(-step, stop=stop, points=points)
    return times, up + HIGH, down + LOW


def describe_roots(label, roots):
    listed = ", ".join(format_frequency(root / (2 * math.pi)) for root in roots)
    return f"model {label} (Hz, from the model): {listed}"


def format_frequency(value):
    if abs(value.imag) < 1e-9 * abs(value):
        return f"{value.real:.4g}"
    return f"{value.real:.4g}{value.imag:+.4g}j"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Buffer model against the transistors' settle step")
    parser.add_argument("--edges", nargs=2, type=float, required=True, metavar=("UP", "DOWN"))
    parser.add_argument("--end", type=float, required=True)
    args = parser.parse_args(argv)

    try:
        header = blocks.signoff_environment("SIGNOFF_HEADER")
        netlist = blocks.signoff_environment("SIGNOFF_NETLIST")
        directory = blocks.signoff_environment("SIGNOFF_DIR")
        range_1n = int(float(os.environ.get("SIGNOFF_RANGE_1N", "0")))
        if range_1n:
            raise blocks.BlockError("the settle step runs in the 500 pF range only")

        # Build the model from the block simulations, with the transistors' settle step,
        # which does not depend on the model, beside them
        print("model: transistor settle step, beside the block simulations", file=sys.stderr)
        with ThreadPoolExecutor(max_workers=4) as pool:
            settle = pool.submit(blocks.run_settle, directory, header, netlist)
            models = build_models(directory, header, netlist, range_1n, LINE, pool)
            path = settle.result()
        gain_db, ugb, margin = models["rest"].margins()
        poles = models["rest"].poles()
        zeros = models["rest"].zeros()

        # Step the model both ways
        print("model: large-signal steps", file=sys.stderr)
        times, up, down = model_steps(models["high"], models["low"])
        np.savetxt(os.path.join(directory, "model_step.txt"), np.column_stack((times, up, down)),
                   header="time up down", comments="", fmt="%.10e")
        model_up = osalume_model.settling_time(times, up)
        model_down = osalume_model.settling_time(times, down)

        # Read the transistors' step
        transistors = measure.measure_settle(path, args.edges[0], args.edges[1], args.end)
    except (blocks.BlockError, osalume_model.ModelError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    up_error = abs(model_up * 1e6 - transistors["up_us"]) / transistors["up_us"]
    down_error = abs(model_down * 1e6 - transistors["down_us"]) / transistors["down_us"]
    figures = {
        "gain_db_model": gain_db,
        "ugb_mhz_model": ugb / 1e6,
        "pm_deg_model": margin,
        "up_us_model": model_up * 1e6,
        "down_us_model": model_down * 1e6,
        "up_us_transistors": transistors["up_us"],
        "down_us_transistors": transistors["down_us"],
        "error_pct": 100 * max(up_error, down_error),
    }

    print(describe_roots(f"open-loop poles at {REST} V", poles))
    print(f"model modes above {osalume_model.BAND_HZ:g} Hz reflected into the left half-plane at "
          f"{REST} V (from the model): {models['rest'].reflected}")
    print(describe_roots(f"open-loop zeros at {REST} V", zeros))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
