# Buffer model checks
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import blocks  # noqa: E402
import osalume_model  # noqa: E402
from osalume_model import Model, ModelError  # noqa: E402

NODES = ("v1", "d", "out")


def two_pole(gm1=1e-6, g1=1e-8, c1=10e-12, gmo=1e-3, gout=1e-4, line=100e-12, **limits):
    """Stage 1 into v1, a transconductor from v1 into the line, and d idle."""
    params = {"g1": g1, "c1": c1, "gd": 1e-6, "cd": 1e-15, "gmf2": gmo, "gout": gout, "cout": 0.0}
    b_fb = np.array([gm1, 0.0, 0.0])
    return Model(NODES, params, -b_fb, b_fb, line, **limits)


def two_pole_answers(gm1=1e-6, g1=1e-8, c1=10e-12, gmo=1e-3, gout=1e-4, line=100e-12):
    p1, p2 = g1 / c1, gout / line
    a0 = gm1 * gmo / (g1 * gout)

    # |L|^2 = 1 is a quadratic in w^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / p1) + math.atan(crossover / p2))
    return a0, crossover / (2 * math.pi), margin, p1, p2


def test_two_pole_bandwidth_and_margin():
    model = two_pole()
    gain_db, ugb, margin = model.margins()
    a0, ugb_expected, margin_expected, p1, p2 = two_pole_answers()
    print(f"model: ugb {ugb / 1e6:.4f} MHz, closed form {ugb_expected / 1e6:.4f} MHz; "
          f"margin {margin:.3f} deg, closed form {margin_expected:.3f} deg")
    assert gain_db == pytest.approx(20 * math.log10(a0), abs=1e-6)
    assert ugb == pytest.approx(ugb_expected, rel=1e-5)
    assert margin == pytest.approx(margin_expected, abs=1e-3)
    # d is idle, with its own pole far above
    poles = sorted(-model.poles().real)
    assert poles[:2] == pytest.approx([p1, p2], rel=1e-6)
    assert poles[2] > 100 * p2


def test_two_pole_settling_time():
    model = two_pole(gm1=10e-6, gout=1e-3)
    a0, _, _, p1, p2 = two_pole_answers(gm1=10e-6, gout=1e-3)

    # Closed loop: s^2/(p1 p2) + s (1/p1 + 1/p2) + 1 + a0, overdamped here
    s1, s2 = np.roots([1 / (p1 * p2), 1 / p1 + 1 / p2, 1 + a0])
    assert np.isreal(s1) and np.isreal(s2)
    s1, s2 = s1.real, s2.real

    def remaining(t):
        return (s1 * math.exp(s2 * t) - s2 * math.exp(s1 * t)) / (s1 - s2) - 0.01

    expected = brentq(remaining, 1e-12, 1e-4)
    times, output = model.step(0.1, edge=1e-12, stop=20e-6, points=20001)
    settled = osalume_model.settling_time(times, output)
    print(f"model: settles in {settled * 1e9:.2f} ns, closed form {expected * 1e9:.2f} ns")
    assert settled == pytest.approx(expected, rel=0.01)


def test_halving_gm1_halves_bandwidth():
    full = two_pole(line=1e-12).margins()[1]
    half = two_pole(gm1=0.5e-6, line=1e-12).margins()[1]
    print(f"model: ugb {full / 1e6:.3f} MHz, with gm1 halved {half / 1e6:.3f} MHz")
    assert half / full == pytest.approx(0.5, rel=0.01)


def test_swapped_stage_sign_gives_right_half_plane_pole():
    model = two_pole()
    swapped = model.copy(b_inp=-model.b_inp, b_fb=-model.b_fb)
    poles = swapped.closed_loop_poles()
    print(f"model: closed-loop poles with stage 1 swapped {poles}")
    assert np.max(poles.real) > 0
    with pytest.raises(ModelError, match="DC loop gain"):
        swapped.margins()


def test_negative_conductance_fails_as_open_loop_pole():
    model = two_pole()
    params = dict(model.params, gout=-1e-4)
    with pytest.raises(ModelError, match="right-half-plane pole"):
        model.copy(params=params).margins()


def miller_integrator(**limits):
    """Stage 1 into v1, Cm from v1 to out and a strong output transconductor."""
    params = {"g1": 1e-9, "c1": 0.1e-12, "gd": 1e-6, "cd": 1e-15, "gout": 1e-5, "cout": 0.0,
              "cm": 10e-12, "gmf2": 1e-2}
    b_fb = np.array([1e-3, 0.0, 0.0])
    return Model(NODES, params, -b_fb, b_fb, 100e-12, **limits)


def slope_in_middle(times, output, size):
    """Mean slope while the output crosses 30 % to 70 % of the step."""
    start = output[0]
    low = np.interp(0.3, (output - start) / size, times)
    high = np.interp(0.7, (output - start) / size, times)
    return 0.4 * size / (high - low)


def test_slew_limited_by_stage_current():
    model = miller_integrator(i_up=10e-6, i_down=20e-6)
    for size, current in ((1.0, 10e-6), (-1.0, 20e-6)):
        times, output = model.step(size, stop=4e-6, points=8001)
        slope = slope_in_middle(times, output, size)
        expected = current / model.params["cm"]
        print(f"model: slope {slope / 1e6:.4f} V/us for {size:+} V, I/Cm {expected / 1e6:.4f} V/us")
        assert abs(slope) == pytest.approx(expected, rel=0.02)


def test_slew_limited_by_line_current():
    model = miller_integrator(i_up=10e-6, line_up=0.1e-3)
    model = model.copy(line=1e-9)
    times, output = model.step(0.5, stop=10e-6, points=10001)
    slope = slope_in_middle(times, output, 0.5)

    # Stage 1 draws its own current out of the line through Cm
    expected = (model.line_up - model.i_up) / model.line
    print(f"model: slope {slope / 1e6:.4f} V/us, net line current over the line "
          f"{expected / 1e6:.4f} V/us")
    assert slope == pytest.approx(expected, rel=0.02)


def test_step_that_does_not_settle_fails():
    times = np.linspace(0, 1e-6, 101)
    with pytest.raises(ModelError, match="not settled"):
        osalume_model.settling_time(times, 1 - np.exp(-times / 0.5e-6))


# block-simulation output
def write_response(path, rows, count=2):
    names = ["frequency"] + [f"{part}{k}" for k in range(count) for part in ("re", "im")]
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def good_rows(count=2):
    return [[f] + [1.0] * (2 * count) for f in blocks.FREQUENCIES]


def test_response_reads_a_good_file(tmp_path):
    path = tmp_path / "ac_v1.txt"
    write_response(path, good_rows())
    response = blocks.read_response(str(path), 2)
    assert response.shape == (len(blocks.FREQUENCIES), 2)
    assert response[0, 0] == 1 + 1j


def test_missing_response_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="cannot read"):
        blocks.read_response(str(tmp_path / "ac_v1.txt"), 2)


def test_garbled_response_fails(tmp_path):
    path = tmp_path / "ac_v1.txt"
    rows = good_rows()
    write_response(path, rows)
    text = path.read_text().split("\n")
    text[3] = text[3].replace("1.000000e+00", "1.0000#0e+00", 1)
    path.write_text("\n".join(text))
    with pytest.raises(blocks.BlockError, match="line 4"):
        blocks.read_response(str(path), 2)


def test_short_response_fails(tmp_path):
    path = tmp_path / "ac_v1.txt"
    write_response(path, good_rows()[:-1])
    with pytest.raises(blocks.BlockError, match="analysis frequencies"):
        blocks.read_response(str(path), 2)


def test_response_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "ac_v1.txt"
    write_response(path, good_rows(3), count=3)
    with pytest.raises(blocks.BlockError, match="columns"):
        blocks.read_response(str(path), 2)


def test_printed_value_missing_or_garbled_fails():
    log = "v(xdut.xc.v1) = 5.80e-01\ni(vhold) = nan\n"
    assert blocks.read_printed(log, ["v(xdut.xc.v1)"], "log")["v(xdut.xc.v1)"] == 0.58
    with pytest.raises(blocks.BlockError, match="no value"):
        blocks.read_printed(log, ["i(vline)"], "log")
    with pytest.raises(blocks.BlockError, match="i\\(vhold\\)"):
        blocks.read_printed(log, ["i(vhold)"], "log")


def test_bench_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["--edges", "5e-6", "15e-6", "--end", "25e-6"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_wrong_stage_sign_in_measurement_fails():
    measured = {"nodes": NODES, "g": np.eye(3) * 1e-6, "c": np.eye(3) * 1e-12,
                "b_inp": np.array([1e-5, 0, 0]), "b_fb": np.array([-1e-5, 0, 0])}
    drive = dict(stage1_up=1e-6, stage1_down=1e-6, line_up=1e-3, line_down=1e-3)
    with pytest.raises(ModelError, match="sign"):
        osalume_model.from_blocks(measured, 500e-12, drive)


def test_node_without_capacitance_fails():
    c = np.diag([1e-12, 0.0, 1e-12])
    measured = {"nodes": NODES, "g": np.eye(3) * 1e-6, "c": c,
                "b_inp": np.array([-1e-5, 0, 0]), "b_fb": np.array([1e-5, 0, 0])}
    drive = dict(stage1_up=1e-6, stage1_down=1e-6, line_up=1e-3, line_down=1e-3)
    model = osalume_model.from_blocks(measured, 500e-12, drive)
    with pytest.raises(ModelError, match="singular"):
        model.margins()


def test_named_elements_rebuild_the_measured_matrices():
    rng = np.random.default_rng(7)
    nodes = ("v1", "d", "v2", "gp", "m", "gn", "out", "vfp", "vfn")
    g = rng.normal(size=(9, 9)) * 1e-5
    c = rng.normal(size=(9, 9)) * 1e-14
    c = c @ c.T / 1e-14 + np.eye(9) * 1e-13
    measured = {"nodes": nodes, "g": g, "c": c,
                "b_inp": np.r_[-3e-5, 3e-5, np.zeros(7)], "b_fb": np.r_[3e-5, -3e-5, np.zeros(7)]}
    drive = dict(stage1_up=1e-6, stage1_down=1e-6, line_up=1e-3, line_down=1e-3)
    model = osalume_model.from_blocks(measured, 0.0, drive)
    rebuilt_g, rebuilt_c = model.matrices()
    assert np.allclose(rebuilt_g, g, rtol=0, atol=1e-18)
    assert np.allclose(rebuilt_c, c, rtol=0, atol=1e-27)
    assert model.params["gm2"] == g[2, 0]
    assert model.params["cm"] == pytest.approx(-c[0, 6])


def test_mode_above_the_band_is_reflected():
    # d given a negative conductance, a right-half-plane pole far above the band
    model = two_pole()
    params = dict(model.params, gd=-1e-3, cd=1e-15)
    reflected = model.copy(params=params)
    gain_db, ugb, margin = reflected.margins()
    print(f"model: {reflected.reflected} mode reflected, ugb {ugb / 1e6:.4f} MHz, margin {margin:.3f} deg")
    assert reflected.reflected == 1
    assert np.max(reflected.poles().real) < 0
    assert (ugb, margin) == pytest.approx(model.margins()[1:], rel=1e-6)


def test_bias_lines_are_probed_where_the_bias_meets_the_core():
    for extracted in (True, False):
        probes = [blocks.probe(node, extracted) for node in ("pb", "pc", "fold1")]
        print("extracted" if extracted else "schematic", probes)
        assert probes[:2] == ["xdut.pb", "xdut.pc"]
        assert probes[2] == "xdut.xc.fold1"
    assert {"pb", "pc"} <= set(blocks.NODES_500P) <= set(blocks.NODES_1N)
