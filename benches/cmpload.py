# Osalume comparator's wiring on the amplifier's nodes

import collections
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import net_caps  # noqa: E402

PREFIX = "xk_"

# nets that the comparator may load: the rails, the sensed node (through its series
# capacitor by design), its own pins and the bias block's static controls
ALLOWED = {"vdd", "vss", "out", "azero", "decide", "cmp", "en", "pdbuf"}


def loads(pairs):
    """Wiring from every comparator net to each other net of the core (fF)."""
    total = collections.Counter()
    for (first, second), value in pairs.items():
        for mine, other in ((first, second), (second, first)):
            if mine.startswith(PREFIX) and not other.startswith(PREFIX) and other not in ALLOWED:
                total[other] += value
    return total


def main():
    path = net_caps.bench_netlist("cmpload")
    if not path:
        return 1

    # Read the extracted couplings
    pairs = net_caps.couplings(path)
    if not any(net.startswith(PREFIX) for pair in pairs for net in pair):
        print("cmpload: no comparator net in the extracted wiring; the core must be the extracted one",
              file=sys.stderr)
        return 1

    # Report the most loaded node
    total = loads(pairs)
    node, value = total.most_common(1)[0] if total else ("none", 0.0)
    for other, amount in total.most_common(5):
        print(f"cmpload: {amount:.2f} fF on {other}", file=sys.stderr)
    print(f"largest_ff = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
