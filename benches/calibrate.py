# Osalume calibration bench

import argparse
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import blocks  # noqa: E402
import measure  # noqa: E402

BITS = 8
EDGE = 10e-9
START = 5e-6
GAP = 50e-9
SAMPLE = 10e-9

# azero falls this long after decide rises, so that the comparator's zero takes in the
# step that the calibration switches' charge gives the output as the loop opens
OVERLAP = 0.25e-6


class CalibrationError(Exception):
    pass


def bits_of(code):
    return [(code >> bit) & 1 for bit in range(BITS - 1, -1, -1)]


def deck_head(title, header, netlist, level):
    pins = " ".join(f"trim{bit}" for bit in range(BITS - 1, -1, -1)) + " decide azero cmp"
    return blocks.deck_head(title, header, netlist, 0, level, fb="out", pins=pins) + \
        "cline out 0 500p\nccmp cmp 0 20f\n"


def set_code(high):
    lines = []
    for position, bit in enumerate(range(BITS - 1, -1, -1)):
        weight = 1 << bit
        lines.append(f"  alter vt{bit} dc = {high}*(floor(const.c/{weight}) - 2*floor(const.c/{2 * weight}))")
    return lines


def search_deck(header, netlist, level):
    """Closed loop: the search on the offset's sign, the codes next to the two that
    bracket zero, then the two end codes. Each trial prints its code and offset."""
    text = deck_head("Osalume calibration, closed-loop signs", header, netlist, level)
    text += "vaz azero 0 0\nvdec decide 0 0\n"
    text += "".join(f"vt{bit} trim{bit} 0 0\n" for bit in range(BITS))
    control = [".control", "set num_threads=1", "op", "let supply = v(vdd)", "setplot const",
               "let high = op1.supply", "let code = 0", "let bit = 128",
               "while const.bit >= 1", "  let const.c = const.code + const.bit"]
    control += set_code("const.high")
    control += ["  op", "  let trial_code = const.c", "  let trial_mv = (v(out) - v(inp))*1e3",
                "  print trial_code trial_mv", "  if v(out) > v(inp)", "    let const.code = const.c",
                "  end", "  let const.bit = const.bit/2", "end",
                "setplot const", "let others = vector(4)", "let others[0] = const.code - 1",
                "let others[1] = const.code + 2", "let others[2] = 0", "let others[3] = 255",
                "if const.code < 1", "  let others[0] = 0", "end",
                "if const.code > 253", "  let others[1] = 255", "end",
                "let k = 0", "while const.k < 4", "  let const.c = const.others[const.k]"]
    control += set_code("const.high")
    control += ["  op", "  let trial_code = const.c", "  let trial_mv = (v(out) - v(inp))*1e3",
                "  print trial_code trial_mv", "  let const.k = const.k + 1", "end", ".endc", ".end", ""]
    return text + "\n".join(control)


def read_trials(log):
    codes = [int(float(x)) for x in re.findall(r"^trial_code\s*=\s*(\S+)", log, re.M)]
    offsets = [float(x) for x in re.findall(r"^trial_mv\s*=\s*(\S+)", log, re.M)]
    if len(codes) != BITS + 4 or len(offsets) != len(codes):
        raise CalibrationError(f"the closed-loop search printed {len(codes)} codes and {len(offsets)} offsets, "
                               f"not {BITS + 4} of each")
    return dict(zip(codes, offsets)), codes


def plan(trials, codes):
    """The trial codes of the transient: the search as the logic runs it, the two
    codes that bracket zero, the nearest code on each side that leaves at least half
    a step, then the end codes."""
    search = codes[:BITS]
    final = 0
    for code in search:
        if trials[code] > 0:
            final = code
    below = final + 1
    if final == 0 or below >= 255 or below not in trials or trials[below] >= 0:
        raise CalibrationError(f"no two codes bracket zero next to code {final}")
    half_step = (trials[final] - trials[below]) / 2
    positive = final if trials[final] >= half_step else final - 1
    negative = below if -trials[below] >= half_step else below + 1
    return search + [final, below, positive, negative] + codes[-2:], final, below
def pwl(name, points):
    pairs = " ".join(f"{t:.9g} {v:.6g}" for t, v in points)
    return f"{name} pwl({pairs})"


def transient_deck(header, netlist, level, high, sequence, settle, window):
    """Each trial: code and azero at its start, decide rises after a gap and the
    settle time and falls after the window, and azero falls just after decide rises."""
    period = GAP + settle + GAP + window
    code_points = {bit: [(0, high * bits_of(sequence[0])[BITS - 1 - bit])] for bit in range(BITS)}
    azero = [(0, high)]
    decide = [(0, 0)]
    samples = []
    for index, code in enumerate(sequence):
        begin = START + index * period
        if index:
            for bit in range(BITS):
                level_now = code_points[bit][-1][1]
                level_next = high * ((code >> bit) & 1)
                code_points[bit] += [(begin, level_now), (begin + EDGE, level_next)]
            azero += [(begin, 0), (begin + EDGE, high)]
        open_at = begin + GAP + settle
        azero += [(open_at + OVERLAP, high), (open_at + OVERLAP + EDGE, 0)]
        decide += [(open_at, 0), (open_at + EDGE, high), (open_at + window, high),
                   (open_at + window + EDGE, 0)]
        samples.append(open_at + window - SAMPLE)
    stop = START + len(sequence) * period
    text = deck_head("Osalume calibration transient", header, netlist, level)
    for bit in range(BITS):
        text += pwl(f"vt{bit} t{bit}src 0", code_points[bit]) + f"\nrt{bit} t{bit}src trim{bit} 1k\n"
    text += pwl("vaz azsrc 0", azero) + "\nraz azsrc azero 1k\n"
    text += pwl("vdec decsrc 0", decide) + "\nrdec decsrc decide 1k\n"
    text += f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(inp) v(cmp)
tran 20n {stop:.9g}
wrdata calibrate.txt v(out) v(inp) v(cmp)
.endc
.end
"""
    return text, samples, stop, period


def judge(path, samples, left, half_step, high, begin):
    """Each decision against the sign of its residual. A decision must be right
    where the residual is half a step or more; a miss inside half a step is listed
    apart."""
    t, out, inp, cmp = measure.read_table(path, ["time", "v(out)", "v(inp)", "v(cmp)"])
    decisions = []
    for instant in samples:
        level = float(np.interp(instant, t, cmp))
        if high * 0.2 < level < high * 0.8:
            raise CalibrationError(f"cmp sits at {level:.3f} V at {instant * 1e6:.3f} us, not at a logic level")
        decisions.append(level > high / 2)
    expected = [residual > 0 for residual in left]
    missed = [index for index, (got, want) in enumerate(zip(decisions, expected)) if got != want]
    wrong = [index for index in missed if abs(left[index]) >= half_step * (1 - 1e-9)]
    inside = [index for index in missed if index not in wrong]
    error = measure.window(t, out - inp, begin, t[-1])[1]
    return decisions, wrong, inside, float(np.abs(error).max())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibration decisions read from cmp against the closed-loop sign")
    parser.add_argument("--inp", type=float, default=0.9, help="input level (V)")
    parser.add_argument("--settle", type=float, default=3e-6, help="settle time of each trial (s)")
    parser.add_argument("--window", type=float, default=3e-6, help="decision window (s)")
    args = parser.parse_args(argv)

    try:
        header = blocks.signoff_environment("SIGNOFF_HEADER")
        netlist = blocks.signoff_environment("SIGNOFF_NETLIST")
        directory = blocks.signoff_environment("SIGNOFF_DIR")
        high = float(blocks.signoff_environment("SIGNOFF_VDD"))

        # Find the closed-loop sign at each trial code
        print("calibrate: closed-loop search", file=sys.stderr)
        log = blocks.run_deck(directory, "search", search_deck(header, netlist, args.inp))
        trials, codes = read_trials(log)
        sequence, final, below = plan(trials, codes)
        half_step = (trials[final] - trials[below]) / 2
        left = [trials[code] for code in sequence]

        # Drive the trials on the transistors and read cmp
        print(f"calibrate: transient of {len(sequence)} decisions", file=sys.stderr)
        text, samples, stop, period = transient_deck(header, netlist, args.inp, high, sequence,
                                                     args.settle, args.window)
        blocks.run_deck(directory, "calibrate", text)
        decisions, wrong, inside, excursion = judge(os.path.join(directory, "calibrate.txt"), samples,
                                                    left, half_step, high, START)
    except (CalibrationError, blocks.BlockError, measure.MeasureError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1

    # Report every decision, then the figures
    for index, code in enumerate(sequence):
        mark = "wrong" if index in wrong else "missed inside half a step" if index in inside else "right"
        print(f"trial {index}: code {code}, closed-loop offset {left[index]:+.4f} mV, "
              f"cmp {int(decisions[index])}, {mark}")
    print(f"wrong_decisions = {len(wrong)}")
    print(f"missed_inside_half_step = {len(inside)}")
    print(f"half_step_mv = {half_step:.6g}")
    print(f"search_us = {BITS * period * 1e6:.6g}")
    print(f"excursion_mv = {excursion * 1e3:.6g}")
    print(f"code_found = {final}")
    print(f"left_mv = {abs(trials[final]):.6g}")
    print(f"residual_plus_mv = {trials[final]:.6g}")
    print(f"residual_minus_mv = {trials[below]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
