# Wiring capacitance of the extracted core against the schematic's estimates, or of two
# extractions side by side: net_caps.py --compare BEFORE.spice AFTER.spice

import collections
import os
import re
import sys

CELL = "osalume_core"

# wire loads that the schematic carried before the core was drawn (fF)
ESTIMATES = {"v1": 25, "d": 25, "v2": 15, "gp": 30, "gn": 20, "x3_m": 40, "x3_m2": 40,
             "out": 30, "r_en": 10, "r_enb": 10, "vfp": 5, "vfn": 5}

# nets that the trim added or reached, with no estimate: the folding nodes, the input
# device's gate behind the calibration switches, and the comparator's input behind its
# series capacitor from the sensed node, out
TRIM_NETS = ["fold1", "fold2", "fbg", "xk_in1"]

# plates of the MIM arrays, whose mutual capacitance adds to Cm and Ca, not to the wiring
PLATES = {frozenset(("v1", "out")), frozenset(("gp", "x3_m")), frozenset(("gp", "x3_m2")),
          frozenset(("gn", "x3_mn")), frozenset(("gn", "x3_mn2"))}


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    """A SPICE capacitance, with or without its scale suffix."""
    number = re.match(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", text)
    if not number:
        raise ValueError("not a capacitance: %r" % text)
    rest = text[number.end():].lower()
    return float(number.group(0)) * SCALE.get(rest[:1], 1.0)


def subckt_words(path, cell=CELL):
    """Each line of the cell's subcircuit as (line, its words), the .subckt and .ends
    lines left out."""
    inside = False
    for line in open(path):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words:
            yield line.rstrip("\n"), words


def capacitors(path, cell=CELL):
    """Each capacitor of the cell's subcircuit as (first net, second net, fF)."""
    for _, words in subckt_words(path, cell):
        if words[0].upper().startswith("C") and len(words) >= 4:
            yield words[1], words[2], farads(words[3]) * 1e15


def bench_netlist(bench):
    """The netlist that signoff hands a command bench, or None with the reason told."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print(f"{bench}: SIGNOFF_NETLIST is not set; run this through signoff", file=sys.stderr)
        return None
    print(f"{bench}: reading {path}", file=sys.stderr)
    return path


def couplings(path, cell=CELL):
    """Capacitance between each pair of nets of the cell, in fF."""
    pairs = collections.Counter()
    for first, second, value in capacitors(path, cell):
        pairs[(first, second)] += value
    return pairs


def wiring(path, cell=CELL):
    """Wiring capacitance on each net of the cell's subcircuit, and the part of it
    to the rails, in fF."""
    total = collections.Counter()
    to_ground = collections.Counter()
    plates = collections.Counter()
    for first, second, value in capacitors(path, cell):
        if frozenset((first, second)) in PLATES:
            plates[first] += value
            plates[second] += value
            continue
        for net, other in ((first, second), (second, first)):
            total[net] += value
            if other in ("vss", "vdd"):
                to_ground[net] += value
    return total, to_ground, plates


# nets of the signal path and the comparator's sensed node, for two drawings side by side
COMPARED = ["v1", "v2", "d", "gp", "gn", "x3_m", "x3_mn", "x3_m2", "x3_mn2", "fold1", "fold2",
            "out", "xk_in1"]


def compare(before_path, after_path):
    """Print the wiring of two extractions of the core side by side."""
    before, before_rails, _ = wiring(before_path)
    after, after_rails, _ = wiring(after_path)
    print("| Net | Before: wiring (fF) | to the rails | After: wiring (fF) | to the rails | Change |")
    print("|---|---|---|---|---|---|")
    for net in COMPARED:
        for table, path in ((before, before_path), (after, after_path)):
            if net not in table:
                sys.exit("net %s is not in %s" % (net, path))
        print("| %s | %.1f | %.1f | %.1f | %.1f | %+.0f%% |" % (
            net, before[net], before_rails[net], after[net], after_rails[net],
            100.0 * (after[net] / before[net] - 1.0)))


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--compare":
        compare(sys.argv[2], sys.argv[3])
        return
    path = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/osalume_core.spice"
    total, to_ground, plates = wiring(path)
    if not total:
        sys.exit("no capacitors in %s" % path)
    print("| Net | Estimate (fF) | Extracted wiring (fF) | of which to the rails (fF) | Between MIM plates (fF) |")
    print("|---|---|---|---|---|")
    for net in ESTIMATES:
        if net not in total:
            sys.exit("net %s is not in %s" % (net, path))
        print("| %s | %d | %.1f | %.1f | %.0f |" % (net, ESTIMATES[net], total[net], to_ground[net], plates[net]))
    for net in TRIM_NETS:
        if net not in total:
            sys.exit("net %s is not in %s" % (net, path))
        print("| %s | – | %.1f | %.1f | %.0f |" % (net, total[net], to_ground[net], plates[net]))


if __name__ == "__main__":
    main()
