# Tests for the wiring table of the extracted core

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import net_caps  # noqa: E402


def write_core(path, scale):
    """A core whose compared nets each have 10 fF to vss and 5 fF to the next one,
    times scale, and Cm's plates between v1 and out."""
    nets = net_caps.COMPARED
    lines = [f"* wiring case, times {scale}", ".subckt osalume_core vdd vss " + " ".join(nets)]
    for k, net in enumerate(nets):
        lines.append(f"Cg{k} {net} vss {10 * scale}f")
        if k + 1 < len(nets):
            lines.append(f"Cc{k} {net} {nets[k + 1]} {5 * scale}f")
    lines += ["Cm v1 out 300f", ".ends osalume_core", ""]
    path.write_text("\n".join(lines))
    return path


def test_wiring_leaves_out_the_plates_and_counts_the_rails(tmp_path):
    total, rails, plates = net_caps.wiring(write_core(tmp_path / "core.spice", 1))
    print("v1:", total["v1"], rails["v1"], plates["v1"])
    assert abs(total["v1"] - 15.0) < 1e-9
    assert abs(rails["v1"] - 10.0) < 1e-9
    assert abs(plates["v1"] - 300.0) < 1e-9
    assert abs(total["v2"] - 20.0) < 1e-9


def test_compare_prints_both_drawings_side_by_side(tmp_path, capsys):
    net_caps.compare(write_core(tmp_path / "before.spice", 2), write_core(tmp_path / "after.spice", 1))
    text = capsys.readouterr().out
    print(text)
    row = next(line for line in text.splitlines() if line.startswith("| v2 |"))
    assert row == "| v2 | 40.0 | 20.0 | 20.0 | 10.0 | -50% |"
    assert len([line for line in text.splitlines() if line.startswith("| ")]) == len(net_caps.COMPARED) + 1
