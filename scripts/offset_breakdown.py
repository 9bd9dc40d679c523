# Input offset sigma, device by device

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import osalume_core as layout  # noqa: E402

FET = re.compile(r"sky130_fd_pr__([np]fet_\w+)$")
VALUE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def kit_slopes():
    """Threshold mismatch of each transistor kind, in V um, from the kit's global models."""
    path = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous/models_global.spice"
    slopes = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\+\s*sw_mm_vth0_sky130_fd_pr__(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            slopes[match.group(1)] = float(match.group(2))
    return slopes


def threshold_sigma(model, width, length, slopes):
    """Sigma of one instance's threshold shift, as the kit draws it."""
    sigma = slopes[model] / math.sqrt(width * length)
    # the kit scales the standard NMOS's draw by its size, and no other kind's
    if model == "nfet_01v8":
        sigma *= (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * \
            (0.001 * 56 / (width * length) + 0.999)
    return sigma


def read_subckts(*paths):
    subckts = {}
    for path in paths:
        layout.read_spice(path, subckts)
    return subckts


def walk(subckts, name, nets, path, found):
    """Every transistor under a subcircuit instance, with its nets named from that level."""
    local = dict(zip(subckts[name]["ports"], nets))
    for index, words in enumerate(subckts[name]["lines"]):
        if words[0][0] not in "xX":
            continue
        plain = [i for i, word in enumerate(words) if "=" not in word]
        model = words[plain[-1]]
        pins = [local.get(net, path + net) for net in words[1:plain[-1]]]
        if model in subckts:
            walk(subckts, model, pins, path + words[0] + ".", found)
            continue
        match = FET.match(model)
        if match:
            params = dict(word.split("=") for word in words[plain[-1] + 1:])
            found.append({"subckt": name, "line": index, "path": path + words[0],
                          "model": match.group(1), "pins": pins,
                          "w": float(params["w"]), "l": float(params["l"])})


def key_of(top, device):
    """Terminals and kind, which parallel fingers share, with nets named under top."""
    nets = [net[len(top) + 1:] if net.startswith(top + ".") else net for net in device["pins"]]
    drain, gate, source, body = (net.replace(".", "_").lower() for net in nets)
    return (top, device["model"], round(device["l"], 3), gate, tuple(sorted((drain, source))), body)


def schematic_names():
    """Schematic device names of the core, by their terminals."""
    subckts = layout.read_netlists()
    ports = subckts["osalume_core"]["ports"]
    names = {}
    for name, device in layout.flatten(subckts, "osalume_core", ports).items():
        if device["model"].startswith(("nfet", "pfet")):
            names.setdefault(key_of("xc", device), []).append(name)
    return names


def rewrite(run, target, subckts, devices):
    """Copy the run with a source in series with every gate, each named in the flat circuit."""
    lines = (run / "cells.spice").read_text().splitlines()
    current, count, edits, inserts = None, {}, {}, {}
    for number, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current, count[words[1]] = words[1], -1
        elif words[0] == ".ends":
            current = None
        elif words[0].startswith("+"):
            sys.exit("continuation lines in %s" % (run / "cells.spice"))
        elif current is not None:
            count[current] += 1
            edits[(current, count[current])] = number
    for device in devices:
        number = edits[(device["subckt"], device["line"])]
        source = "vvt%d" % number
        if number not in inserts:
            words = lines[number].split()
            gate = words[2]
            words[2] = "vt%d" % number
            lines[number] = " ".join(words)
            inserts[number] = "%s vt%d %s 0" % (source, number, gate)
        instance = device["path"].rsplit(".", 1)[0]
        device["source"] = "v.xdut.%s.%s" % (instance, source)
    out = []
    for number, line in enumerate(lines):
        out.append(line)
        if number in inserts:
            out.append(inserts[number])
    target.mkdir(parents=True, exist_ok=True)
    (target / "cells.spice").write_text("\n".join(out) + "\n")
    (target / ".spiceinit").write_text("set ngbehavior=hsa\n")


def control(groups):
    """A control block that moves each group's threshold by its sigma in turn."""
    body = ["set num_threads=1", "option numdgt=7", "op",
            "setplot const", "let base_mv = (op1.v(out) - op1.v(inp))*1e3", "print base_mv"]
    for index, group in enumerate(groups):
        for device in group["devices"]:
            body.append("alter %s dc = %.6e" % (device["source"], group["sigma"]))
        body += ["op", "let shift%d = (v(out) - v(inp))*1e3 - const.base_mv" % index, "print shift%d" % index]
        for device in group["devices"]:
            body.append("alter %s dc = 0" % device["source"])
    return ".control\n" + "\n".join(body) + "\n.endc\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="a run folder of the offset bench without mismatch")
    parser.add_argument("target")
    args = parser.parse_args()
    run, target = pathlib.Path(args.run), pathlib.Path(args.target)

    # find every transistor under the buffer
    print("reading %s" % run)
    deck = (run / "run.sp").read_text()
    subckts = read_subckts(run / "cells.spice", run / "run.sp")
    devices = []
    for words in subckts["osalume"]["lines"]:
        block = words[-1]
        walk(subckts, block, subckts[block]["ports"], words[0] + ".", devices)

    # group parallel fingers and name them from the schematic
    slopes = kit_slopes()
    names = schematic_names()
    groups = {}
    for device in devices:
        where = device["path"].split(".")[0]
        key = key_of(where, device)
        group = groups.setdefault(key, {"devices": [], "area": 0.0, "variance": 0.0})
        group["devices"].append(device)
        sigma = threshold_sigma(device["model"], device["w"], device["l"], slopes)
        group["weight"] = group.get("weight", 0.0) + device["w"]
        group["variance"] += (sigma * device["w"]) ** 2
        group["area"] += device["w"] * device["l"]
    ordered = []
    for key, group in sorted(groups.items()):
        if key[0] == "xc" and key in names:
            label = ", ".join(sorted(names[key]))
        elif key[0] == "xc":
            label = "unmatched " + " ".join(device["path"] for device in group["devices"])
        else:
            label = ", ".join(sorted(device["path"] for device in group["devices"]))
        # parallel fingers share the current by width, and their thresholds average with it
        group["sigma"] = math.sqrt(group["variance"]) / group["weight"]
        group["label"], group["model"] = label, key[1]
        ordered.append(group)

    # move each group's threshold by its sigma
    rewrite(run, target, subckts, devices)
    text, count = re.subn(r"\.control.*?\.endc\n", control(ordered), deck, flags=re.S)
    if count != 1:
        sys.exit("no control block in %s" % (run / "run.sp"))
    (target / "run.sp").write_text(text)
    print("moving %d groups of %d transistors, one at a time" % (len(ordered), len(devices)))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, capture_output=True, text=True)
    (target / "run.log").write_text(result.stdout + result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        match = VALUE.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    if result.returncode != 0 or "base_mv" not in values:
        sys.exit("ngspice failed in %s" % target)

    # report the shares, largest first
    for index, group in enumerate(ordered):
        if "shift%d" % index not in values:
            sys.exit("no shift for %s in %s" % (group["label"], target / "run.log"))
        group["shift"] = values["shift%d" % index]
    total = math.sqrt(sum(group["shift"] ** 2 for group in ordered))
    print("offset without mismatch %.3f mV" % values["base_mv"])
    print("root sum of squares %.3f mV over %d groups" % (total, len(ordered)))
    blocks = {}
    for group in ordered:
        block = group["label"].split(".")[0]
        blocks[block] = blocks.get(block, 0.0) + group["shift"] ** 2
    print("by block: " + ", ".join("%s %.3f mV" % (block, math.sqrt(value)) for block, value in
                                   sorted(blocks.items(), key=lambda item: -item[1]) if value > 1e-6))
    print("| Devices | Kind | Area (um2) | Threshold sigma (mV) | Offset (mV) | Share |")
    print("|---|---|---|---|---|---|")
    for group in sorted(ordered, key=lambda group: -abs(group["shift"])):
        share = group["shift"] ** 2 / total ** 2
        if share < 0.002:
            continue
        print("| %s | %s | %.1f | %.2f | %.3f | %.1f%% |" % (
            group["label"], group["model"], group["area"], group["sigma"] * 1e3,
            abs(group["shift"]), 100 * share))


if __name__ == "__main__":
    main()
