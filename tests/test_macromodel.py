# Macromodel checks
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import macromodel  # noqa: E402
from sizing import TYPICAL, one_nanofarad  # noqa: E402


def test_bandwidth_follows_gm1_over_cm():
    gain, ugb, margin = macromodel.loop_figures(TYPICAL)
    expected = TYPICAL["gm1"] / (2 * math.pi * TYPICAL["cm"])
    print(f"macromodel: ugb {ugb / 1e6:.2f} MHz against gm1/Cm {expected / 1e6:.2f} MHz")
    assert ugb == pytest.approx(expected, rel=0.35)

    # Halving gm1 must halve the bandwidth
    _, half, _ = macromodel.loop_figures(dict(TYPICAL, gm1=TYPICAL["gm1"] / 2))
    assert half == pytest.approx(ugb / 2, rel=0.2)


def test_dc_gain_is_positive_and_large():
    gain, _, margin = macromodel.loop_figures(TYPICAL)
    dc = macromodel.open_loop(TYPICAL, [1e-4])[0]
    assert dc.real > 0
    assert gain > 100
    assert 0 < margin < 180


def test_chosen_point_has_left_half_plane_poles_only():
    for point in (TYPICAL, one_nanofarad(TYPICAL)):
        assert max(macromodel.poles(point).real) < 0
        assert max(macromodel.poles(point, closed=True).real) < 0


def test_swapped_stage_sign_shows_a_right_half_plane_pole():
    flipped = dict(TYPICAL, gm3=-TYPICAL["gm3"])
    print("macromodel: stage 3 sign swapped")
    assert max(macromodel.poles(flipped).real) > 0
