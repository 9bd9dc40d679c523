# Sizing sweep of stages 2 and 3
import sys

import numpy as np

from macromodel import loop_figures, poles

# Typical-corner estimates for the 500 pF range, from device sweeps of the kit
TYPICAL = dict(
    gm1=70e-6, g1=1 / 20e6, c1=0.15e-12, cm=5.8e-12,
    gm2=110e-6, g2=45e-6, c2=0.08e-12,
    gm3=170e-6, ggp=1 / 2e6, cgp=0.2e-12,
    ra=50e3, ca=5e-12, cm_node=0.05e-12,
    gmpf=150e-6, gmnf=150e-6, ggn=1 / 2e6, cgn=0.08e-12,
    gmp=0.6e-3, gmn=0.9e-3, gmf2=100e-6, gout=30e-6, cl=500e-12,
    gmf1=60e-6, gmm=30e-6,
)

# Everything after stage 2 doubles in the 1 nF range
SCALED = ("gm3", "gmpf", "gmnf", "gmp", "gmn", "gmf1", "gmf2", "gout", "cgp", "cgn", "ggp", "ggn", "ca")


def one_nanofarad(p):
    q = dict(p)
    for key in SCALED:
        q[key] *= 2
    q["ra"] /= 2
    q["cl"] = 1e-9
    return q


def report(p, label):
    gain, ugb, margin = loop_figures(p)
    open_poles = poles(p)
    damping = min(abs(s.real) / abs(s) for s in open_poles if abs(s) > 1e3)
    inner = p["gm2"] / p["g2"] * p["gm3"] * p["ra"]
    print(f"{label:28s} ugb {ugb / 1e6:5.2f} MHz  pm {margin:5.1f} deg  "
          f"damping {damping:4.2f}  A2*A3 {inner:5.1f}  gain {gain:5.1f} dB")
    return max(s.real for s in open_poles) < 0


def main():
    stable = True

    # Chosen point in both ranges
    print("chosen sizes")
    stable &= report(TYPICAL, "500 pF")
    stable &= report(one_nanofarad(TYPICAL), "1 nF")
    print("open-loop poles, 500 pF (MHz):",
          ", ".join(f"{s / 2 / np.pi / 1e6:.3g}" for s in poles(TYPICAL)))

    # Sweep Ra, Ca and stage 2's gm around it
    print("sweep")
    for ra in (35e3, 50e3, 70e3):
        for ca in (4e-12, 5e-12, 8e-12):
            for gm2 in (70e-6, 110e-6, 150e-6):
                point = dict(TYPICAL, ra=ra, ca=ca, gm2=gm2)
                label = f"Ra {ra / 1e3:.0f}k Ca {ca * 1e12:.0f}p gm2 {gm2 * 1e6:.0f}u"
                report(point, label)

    if not stable:
        print("right-half-plane pole at the chosen point", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
