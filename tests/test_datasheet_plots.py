# Tests for the datasheet plots

import shutil
import sys
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import datasheet_plots  # noqa: E402
from measure import loop_figures  # noqa: E402

PNGS = ["loop_500p.png", "loop_1n.png", "step.png", "wake.png", "noise.png", "offset.png", "model.png"]
OFFSETS = [0.4, -1.1, 2.3, -0.2, 0.9]


def write_table(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<17}" for name in names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" " + " ".join(f"{value: .10e}" for value in row) + "\n")


def loop_gain(f, second_pole):
    return 1e5 / ((1 + 1j * f / 10) * (1 + 1j * f / second_pole))


def step(t, edges, levels, tau):
    v = np.full_like(t, levels[0])
    for edge, start, stop in zip(edges, levels, levels[1:]):
        after = t >= edge
        v[after] = stop + (start - stop) * np.exp(-(t[after] - edge) / tau)
    return v


def build(spec, swap=False):
    """Write a small run folder where ss_a is worst, or ff_b when swap is set."""
    worse, better = ("ff_b", "ss_a") if swap else ("ss_a", "ff_b")
    rows = ["row,where,value,unit,netlist"]

    # Loops, with a sample lower than every corner that must be passed over
    f = np.logspace(-3, 9, 241)
    poles = {"tt": 4e6, better: 3e6, worse: 1e6}
    for range_1n, name in ((0, "pm_500p"), (1, "pm_1n")):
        for corner, pole in poles.items():
            where = f"{corner} range_1n={range_1n}"
            gain = -loop_gain(f, pole)
            write_table(spec / "loop" / f"{corner}_range_1n_{range_1n}" / "loop.txt",
                        ["frequency", "g_re", "g_im", "s_re", "s_im"],
                        [f, gain.real, gain.imag, gain.real, gain.imag])
            rows.append(f"{name},{where},{loop_figures(f, -gain)['pm_deg']:.6g},deg,extracted")
        rows.append(f"{name}_mismatch,tt range_1n={range_1n} sample 1,10,deg,extracted")
        rows.append(f"{name},tt range_1n={range_1n} sample 1,10,deg,extracted")

    # Steps, with the worst corner slow on one edge only
    t = np.linspace(0, 25e-6, 2501)
    settle = {"tt": (1.2, 1.1), better: (1.5, 1.3), worse: (1.4, 1.9)}
    for corner, (up, down) in settle.items():
        out = step(t, (5e-6, 15e-6), (0.8, 1.3, 0.8), up * 1e-6 / 4.6)
        inp = step(t, (5e-6, 15e-6), (0.8, 1.3, 0.8), 1e-9)
        write_table(spec / "settle" / corner / "settle.txt", ["time", "v(out)", "v(inp)"], [t, out, inp])
        rows.append(f"settle_up,{corner},{up},us,extracted")
        rows.append(f"settle_down,{corner},{down},us,extracted")

    # Wake-up
    t = np.linspace(0, 40e-6, 4001)
    for corner, time in (("tt", 1.0), (better, 1.1), (worse, 1.6)):
        out = step(t, (2e-6,), (0.0, 0.9), time * 1e-6 / 4.6)
        write_table(spec / "wake" / corner / "wake.txt", ["time", "v(out)", "i(vdd)"],
                    [t, out, np.where(t < 2e-6, -1e-8, -2e-4)])
        rows.append(f"wake_1n,{corner},{time},us,extracted")

    # Noise spectra
    f = np.logspace(1, 7, 61)
    for corner, scale in (("tt", 1.0), ("ss_hot", 1.2)):
        write_table(spec / "noise" / corner / "noise.txt", ["frequency", "inoise_spectrum"],
                    [f, scale * 40e-9 * np.sqrt(1 + 1e4 / f)])

    # Offset samples
    for number, offset in enumerate(OFFSETS, start=1):
        folder = spec / "offset" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"No. of Data Rows : 2008\nvos_mv = {offset:.10e}\n")
    rows.append(f'offset_sigma,"tt, sigma of {len(OFFSETS)} samples",{float(np.std(OFFSETS, ddof=1))!r},mV,extracted')

    # Model against transistors
    (spec / "model" / "tt").mkdir(parents=True)
    shutil.copy(spec / "settle" / "tt" / "settle.txt", spec / "model" / "tt" / "settle.txt")
    t = np.linspace(0, 10e-6, 1001)
    write_table(spec / "model" / "tt" / "model_step.txt", ["time", "up", "down"],
                [t, step(t, (0,), (0.8, 1.3), 0.3e-6), step(t, (0,), (1.3, 0.8), 0.3e-6)])

    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    return worse


def run(spec, out, capsys):
    code = datasheet_plots.main([str(spec), str(out)])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return code, captured.out, captured.err


@pytest.mark.parametrize("swap", [False, True])
def test_every_plot_and_worst_corner(tmp_path, capsys, swap):
    worse = build(tmp_path / "spec", swap)
    code, out, err = run(tmp_path / "spec", tmp_path / "out", capsys)
    assert code == 0, err

    # Check the pictures
    for name in PNGS:
        height, width = matplotlib.image.imread(tmp_path / "out" / name).shape[:2]
        assert (width, height) == ((640, 500) if name == "model.png" else (640, 400))

    # Check the corners named in the progress lines
    lines = dict(line.split(": ", 1) for line in out.splitlines() if ".png: " in line)
    for name in ("loop_500p.png", "loop_1n.png", "step.png", "wake.png"):
        assert lines[name].startswith(f"tt and {worse} (") and lines[name].endswith(f" at {worse})"), lines[name]
    assert lines["offset.png"] == f"tt, {len(OFFSETS)} samples"


@pytest.mark.parametrize("swap", [False, True])
def test_choice_skips_samples(tmp_path, swap):
    low, high = ("ff_b", "ss_a") if swap else ("ss_a", "ff_b")
    (tmp_path / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        f"settle_up,{low},1.2,us,x\n"
        f"settle_up,{high},1.4,us,x\n"
        f"settle_down,{low},1.3,us,x\n"
        f"settle_down,{high},1.6,us,x\n"
        f"settle_down,{high} sample 3,9.0,us,x\n")
    values = datasheet_plots.Values(tmp_path / "values.csv")
    assert values.worst(["settle_up", "settle_down"], max) == (high, 1.6)
    assert values.worst(["settle_up", "settle_down"], min) == (low, 1.2)


def test_missing_file_fails(tmp_path, capsys):
    worse = build(tmp_path / "spec")
    missing = tmp_path / "spec" / "wake" / worse / "wake.txt"
    missing.unlink()
    code, out, err = run(tmp_path / "spec", tmp_path / "out", capsys)
    assert code == 1
    assert str(missing) in err
    assert not (tmp_path / "out" / "wake.png").exists()
    assert (tmp_path / "out" / "step.png").exists()


def test_garbled_line_fails(tmp_path, capsys):
    build(tmp_path / "spec")
    path = tmp_path / "spec" / "noise" / "ss_hot" / "noise.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e+", "x+", 1)
    path.write_text("\n".join(lines) + "\n")
    code, out, err = run(tmp_path / "spec", tmp_path / "out", capsys)
    assert code == 1
    assert f"{path} line 6" in err


def test_missing_row_and_sample_fail(tmp_path, capsys):
    build(tmp_path / "spec")
    values = tmp_path / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True)
                              if not line.startswith("wake_1n,")))
    shutil.rmtree(tmp_path / "spec" / "offset" / "tt_sample_2")
    code, out, err = run(tmp_path / "spec", tmp_path / "out", capsys)
    assert code == 1
    assert f"{values} has no row wake_1n" in err
    assert "offset.png: FAILED" in err


def test_garbled_values_fail(tmp_path, capsys):
    build(tmp_path / "spec")
    values = tmp_path / "spec" / "values.csv"
    values.write_text(values.read_text().replace("settle_up,tt,1.2,", "settle_up,tt,1.2"))
    code, out, err = run(tmp_path / "spec", tmp_path / "out", capsys)
    assert code == 1
    assert str(values) in err and "fields" in err
