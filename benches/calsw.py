# Osalume calibration switches, on-resistance over the input range

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import blocks  # noqa: E402
import net_caps  # noqa: E402

LEVELS = [0.8, 0.9, 1.0, 1.1, 1.2, 1.3]
PROBE = 1e-6


def switches(netlist_path):
    """The switches as drawn: the osalume_calsw subcircuit of a schematic netlist, or
    from an extracted core, each device with fbg on its drain or source and the
    decide inverter, as a subcircuit of their own."""
    text = open(netlist_path).read()
    if re.search(r"^\.subckt\s+osalume_calsw\b", text, re.M | re.I):
        return text, "osalume_calsw"
    lines = [line for line, words in net_caps.subckt_words(netlist_path)
             if words[0][0] in "Xx" and len(words) > 5
             and ("fbg" in (words[1], words[3]) or words[1] == "xs_decideb")]
    if len(lines) != 10:
        raise blocks.BlockError(f"{netlist_path} has {len(lines)} calibration-switch devices, not 10")
    return "\n".join([".subckt calsw_drawn vdd vss fb inp fbg decide"] + lines + [".ends calsw_drawn"]), \
        "calsw_drawn"


def deck(header, high, cells, name):
    """Both switches: a probe current into the gate node with the
    fb side on (decide low), then with the inp side on (decide high), at each level."""
    control = [".control", "set num_threads=1", "let worst_fb = 0", "let worst_inp = 0"]
    for level in LEVELS:
        for side, decide in (("fb", 0), ("inp", high)):
            control += [f"alter vfb dc = {level}", f"alter vinp dc = {level}", f"alter vdec dc = {decide}",
                        "op", f"let ron = (v(fbg) - v({side}))/{PROBE}",
                        f"if ron > worst_{side}", f"  let worst_{side} = ron", "end"]
    control += ["let ron_fb_kohm = worst_fb/1e3", "let ron_inp_kohm = worst_inp/1e3",
                "print ron_fb_kohm ron_inp_kohm", ".endc", ".end", ""]
    return f"""* Osalume calibration switches, on-resistance

.include {os.path.abspath(header)}
{cells}

vdd vdd 0 {high}
vfb fb 0 0.9
vinp inp 0 0.9
vdec decide 0 0
iprobe 0 fbg {PROBE}
xs vdd 0 fb inp fbg decide {name}
""" + "\n".join(control)


def main():
    try:
        header, netlist, directory = (blocks.signoff_environment(name) for name in
                                      ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        high = float(blocks.signoff_environment("SIGNOFF_VDD"))
    except blocks.BlockError as error:
        print(f"calsw: {error}", file=sys.stderr)
        return 1

    # Run the two sides over the input range
    print(f"calsw: {len(LEVELS)} levels from {LEVELS[0]} V to {LEVELS[-1]} V", file=sys.stderr)
    try:
        cells, name = switches(netlist)
        log = blocks.run_deck(directory, "calsw", deck(header, high, cells, name))
        values = blocks.read_printed(log, ["ron_fb_kohm", "ron_inp_kohm"], os.path.join(directory, "calsw.log"))
    except blocks.BlockError as error:
        print(f"calsw: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
