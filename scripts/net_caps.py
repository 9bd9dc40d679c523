# Wiring capacitance of the extracted core against the schematic's estimates

import collections
import sys

# wire loads that the schematic carried before the core was drawn (fF)
ESTIMATES = {"v1": 25, "d": 25, "v2": 15, "gp": 30, "gn": 20, "x3_m": 40, "x3_m2": 40,
             "out": 30, "r_en": 10, "r_enb": 10, "xo_vfp": 5, "xo_vfn": 5}


def wiring(path):
    """Total capacitance on each net, and the part of it to vss, in fF."""
    total = collections.Counter()
    to_ground = collections.Counter()
    for line in open(path):
        words = line.split()
        if not words or not words[0].upper().startswith("C") or len(words) < 4:
            continue
        first, second, value = words[1], words[2], float(words[3]) * 1e15
        for net, other in ((first, second), (second, first)):
            total[net] += value
            if other in ("vss", "vdd"):
                to_ground[net] += value
    return total, to_ground


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/osalume_core.spice"
    total, to_ground = wiring(path)
    if not total:
        sys.exit("no capacitors in %s" % path)
    print("| Net | Estimate (fF) | Extracted, all (fF) | Extracted, to the rails (fF) |")
    print("|---|---|---|---|")
    for net in ESTIMATES:
        if net not in total:
            sys.exit("net %s is not in %s" % (net, path))
        print("| %s | %d | %.1f | %.1f |" % (net, ESTIMATES[net], total[net], to_ground[net]))


if __name__ == "__main__":
    main()
