# Osalume folding-node wiring with the trim DAC drawn

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import net_caps  # noqa: E402

# each folding node, and the DAC bus that its output cascode isolates from it
NODES = {"fold1": "xt_bus1", "fold2": "xt_bus2"}


def loads(total):
    """Wiring on each folding node and on the bus behind it (fF)."""
    missing = [net for pair in NODES.items() for net in pair if net not in total]
    if missing:
        raise KeyError(", ".join(missing))
    return {node: (total[node], total[bus]) for node, bus in NODES.items()}


def main():
    path = net_caps.bench_netlist("foldload")
    if not path:
        return 1

    # Read the extracted wiring
    total, _, _ = net_caps.wiring(path)
    try:
        found = loads(total)
    except KeyError as error:
        print(f"foldload: no extracted wiring for {error}; the core must be the extracted one", file=sys.stderr)
        return 1

    # Report each node and its bus
    for node, (wire, bus) in found.items():
        print(f"{node}_wiring_ff = {wire:.4g}")
        print(f"{node}_bus_ff = {bus:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
