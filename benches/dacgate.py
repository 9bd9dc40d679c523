# Osalume coupling onto the trim DAC's unit gates

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import net_caps  # noqa: E402

# the held unit gate of the upper bits behind its filter, its diode, and the lower bits' gate,
# and the nets that swing with the output
GATES = ["xt_ug", "xt_dg", "xt_dl"]
SWINGING = ["out", "x3_m", "x3_mn", "x3_m2", "x3_mn2"]


def coupling(pairs, gates=GATES, swinging=SWINGING):
    """Capacitance between each swinging net and each gate (fF), keyed by (net, gate)."""
    found = {}
    for gate in gates:
        for net in swinging:
            found[(net, gate)] = pairs.get((net, gate), 0.0) + pairs.get((gate, net), 0.0)
    return found


def main():
    path = net_caps.bench_netlist("dacgate")
    if not path:
        return 1

    # Read the extracted couplings
    pairs = net_caps.couplings(path)
    nets = {net for pair in pairs for net in pair}
    missing = [net for net in GATES + SWINGING if net not in nets]
    if missing:
        print(f"dacgate: {', '.join(missing)} not in the extracted wiring; the core must be the extracted one",
              file=sys.stderr)
        return 1

    # Report the largest
    found = coupling(pairs)
    for (net, gate), value in sorted(found.items(), key=lambda item: -item[1]):
        print(f"dacgate: {value:.3f} fF from {net} to {gate}", file=sys.stderr)
    print(f"largest_ff = {max(found.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
