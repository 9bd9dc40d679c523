# Wiring capacitance of the extracted core against the schematic's estimates

import collections
import sys

# wire loads that the schematic carried before the core was drawn (fF)
ESTIMATES = {"v1": 25, "d": 25, "v2": 15, "gp": 30, "gn": 20, "x3_m": 40, "x3_m2": 40,
             "out": 30, "r_en": 10, "r_enb": 10, "vfp": 5, "vfn": 5}

# plates of the MIM arrays, whose mutual capacitance adds to Cm and Ca, not to the wiring
PLATES = {frozenset(("v1", "out")), frozenset(("gp", "x3_m")), frozenset(("gp", "x3_m2"))}


def wiring(path):
    """Wiring capacitance on each net, and the part of it to the rails, in fF."""
    total = collections.Counter()
    to_ground = collections.Counter()
    plates = collections.Counter()
    for line in open(path):
        words = line.split()
        if not words or not words[0].upper().startswith("C") or len(words) < 4:
            continue
        first, second, value = words[1], words[2], float(words[3]) * 1e15
        if frozenset((first, second)) in PLATES:
            plates[first] += value
            plates[second] += value
            continue
        for net, other in ((first, second), (second, first)):
            total[net] += value
            if other in ("vss", "vdd"):
                to_ground[net] += value
    return total, to_ground, plates


def main():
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


if __name__ == "__main__":
    main()
