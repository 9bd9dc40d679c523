# Input-referred noise at 10 kHz, device by device

import pathlib
import re
import shutil
import subprocess
import sys

SUMMARY = """.control
set num_threads=1
option numdgt=7
noise v(out) vin lin 1 10e3 10e3 1
setplot noise1
let gain = onoise_spectrum/inoise_spectrum
print gain inoise_spectrum
print all
.endc
"""


def rerun(source, target):
    """Run a noise deck again with a control block that prints every source."""
    target.mkdir(parents=True, exist_ok=True)
    shutil.copy(source / "cells.spice", target / "cells.spice")
    (target / ".spiceinit").write_text("set ngbehavior=hsa\n")
    deck = (source / "run.sp").read_text()
    deck, count = re.subn(r"\.control.*?\.endc\n", SUMMARY, deck, flags=re.S)
    if count != 1:
        sys.exit("no control block in %s" % (source / "run.sp"))
    (target / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, capture_output=True, text=True)
    (target / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit("ngspice failed in %s" % target)
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def devices(values):
    """Each device's output noise, with its flicker and thermal parts."""
    totals, parts = {}, {}
    for name, value in values.items():
        if not name.startswith("onoise") or name in ("onoise_spectrum", "onoise_total"):
            continue
        match = re.match(r"onoise\.(.*\.m?sky130_\w+)(?:\.(\w+))?$", name) or \
            re.match(r"onoise_(\w+?)(?:_(thermal|1overf))?$", name)
        base, part = match.group(1), match.group(2)
        if part is None:
            totals[base] = value
        else:
            parts.setdefault(base, {})[part] = value
    return totals, parts


def main():
    source, target = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    print("rerunning %s" % source)
    values = rerun(source, target)
    if "gain" not in values or "inoise_spectrum" not in values:
        sys.exit("no noise figures in %s" % (target / "run.log"))
    gain = values["gain"]
    totals, parts = devices(values)
    if not totals:
        sys.exit("no device noise in %s" % (target / "run.log"))
    squares = sum(value ** 2 for value in totals.values())
    print("input-referred %.2f nV/rtHz, devices together %.2f" %
          (values["inoise_spectrum"] * 1e9, squares ** 0.5 / gain * 1e9))
    print("| Device | Total (nV/rtHz) | Share | Flicker | Thermal |")
    print("|---|---|---|---|---|")
    for base, value in sorted(totals.items(), key=lambda item: -item[1]):
        if value / gain * 1e9 < 0.5:
            continue
        own = parts.get(base, {})
        flicker = own.get("1overf", 0.0) / gain * 1e9
        thermal = (own.get("id", 0.0) or own.get("thermal", 0.0)) / gain * 1e9
        name = base.replace("m.xdut.", "").replace(".msky130_fd_pr__", " ")
        print("| %s | %.2f | %.1f%% | %.2f | %.2f |" %
              (name, value / gain * 1e9, 100 * value ** 2 / squares, flicker, thermal))


if __name__ == "__main__":
    main()
