# Tests for the coupling onto the DAC's unit gates

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import dacgate  # noqa: E402


def write_core(path, lines):
    path.write_text("\n".join(["* coupling case", ".subckt osalume_core vdd vss out"] + lines +
                              [".ends osalume_core", ""]))
    return path


def run_bench(path):
    env = dict(os.environ, SIGNOFF_NETLIST=str(path))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "dacgate.py")], env=env,
                          capture_output=True, text=True)


def every_net(extra):
    """One small capacitor to vss on every net that the bench looks for, so that all are present."""
    return [f"Cq{k} {net} vss 1f" for k, net in enumerate(dacgate.GATES + dacgate.SWINGING)] + extra


def test_largest_is_taken_in_both_orders_and_summed(tmp_path):
    print("checking the largest coupling, written both ways round")
    core = write_core(tmp_path / "core.spice", every_net(
        ["C1 out xt_dg 0.2f", "C2 xt_dg out 0.1f", "C3 x3_m xt_dl 0.25f", "C4 xt_dl x3_mn2 0.05f"]))
    result = run_bench(core)
    print(result.stderr)
    assert result.returncode == 0
    assert "largest_ff = 0.3" in result.stdout


def test_other_nets_and_rails_are_left_out(tmp_path):
    print("checking that rails and quiet nets do not count")
    core = write_core(tmp_path / "core.spice", every_net(
        ["C1 vdd xt_dg 40f", "C2 xt_pr xt_dg 3f", "C3 out xt_dl 0.02f"]))
    result = run_bench(core)
    assert result.returncode == 0
    assert "largest_ff = 0.02" in result.stdout


def test_unequal_values_in_both_orders(tmp_path):
    print("checking that the worst is found whichever gate holds it")
    for first, second in (("xt_dg", "xt_dl"), ("xt_dl", "xt_dg")):
        core = write_core(tmp_path / "core.spice", every_net([f"C1 out {first} 0.4f", f"C2 out {second} 0.1f"]))
        assert "largest_ff = 0.4" in run_bench(core).stdout


def test_missing_gate_fails(tmp_path):
    print("checking that a netlist without the gates fails")
    core = write_core(tmp_path / "core.spice", ["C1 out vss 1f"])
    result = run_bench(core)
    assert result.returncode != 0
    assert "largest_ff" not in result.stdout


def test_unset_netlist_fails():
    print("checking that the bench fails outside signoff")
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "dacgate.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
