# Block simulations for the buffer model

import os
import re
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# nodes of the nodal model, as named inside the core (extracted, then schematic)
NODE_NETS = {
    "v1": ("v1", "v1"),
    "d": ("d", "d"),
    "v2": ("v2", "v2"),
    "gp": ("gp", "gp"),
    "m": ("x3_m", "x3.m"),
    "m2": ("x3_m2", "x3.m2"),
    "mn": ("x3_mn", "x3.mn"),
    "mn2": ("x3_mn2", "x3.mn2"),
    "gn": ("gn", "gn"),
    "fold1": ("fold1", "fold1"),
    "fold2": ("fold2", "fold2"),
    "vfp": ("vfp", "vfp"),
    "vfn": ("vfn", "vfn"),
    "vfp2": ("xo_vfp2", "xo.vfp2"),
    "vfn2": ("xo_vfn2", "xo.vfn2"),
}

# bias lines between the bias block and the core, probed at the buffer's level. They gate
# the folding sources and cascodes of both halves, so left free they couple the folding
# nodes through a pole near 1 MHz, and read there the folding nodes' capacitances were
# not positive definite under the stage 1 tail fault
BIAS_NODES = ("pb", "pc")

# The floating pair's gates and stage 1's folding nodes are nodes of their own.
# Folded into gp and gn, the gates leave a capacitance matrix that is not positive
# definite in the 1 nF range; folded into v1 and d, the folding nodes take stage
# 1's excess phase with them, and the phase margin reads 3 deg high.
NODES_500P = ("v1", "d", "v2", "gp", "m", "gn", "mn", "out", "vfp", "vfn", "fold1", "fold2", "pb", "pc")
NODES_1N = NODES_500P + ("m2", "mn2", "vfp2", "vfn2")

# analysis points; the loop break is open above 1 Hz
FREQUENCIES = np.logspace(1, 8, 29)
LOW_HZ = 100.0
HIGH_HZ = 1e6

# ngspice settings that match the sign-off runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BlockError(Exception):
    pass


def is_extracted(netlist_text):
    body = re.search(r"^\.subckt\s+osalume_core\b(.*?)^\.ends", netlist_text, re.S | re.M | re.I)
    if body is None:
        raise BlockError("the netlist holds no osalume_core subcircuit")
    return re.search(r"\bosalume_stage3\b", body.group(1), re.I) is None


def probe(node, extracted):
    if node == "out":
        return "out"
    if node in BIAS_NODES:
        return "xdut." + node
    return "xdut.xc." + NODE_NETS[node][0 if extracted else 1]


def deck_head(title, header, netlist, range_1n, level, fb="fb", pins="vdd 0 0 0 0 0 0 0 0 0 cmp"):
    """Title, includes, controls, input and the buffer; the trim pins, decide, azero
    and cmp follow pins, code 128 with decide and azero low unless given."""
    return f"""* {title}

.include {os.path.abspath(header)}
.include {os.path.abspath(netlist)}
.include {ROOT}/analog/osalume.spice
.include {ROOT}/benches/supply.inc

vpd pdsrc 0 0
rpd pdsrc pd 1k
vrange rangesrc 0 {{{range_1n}*vdd}}
rrange rangesrc range 1k

vin insrc 0 dc {level} ac 0
rin insrc inp 1k
xdut vdd 0 inp {fb} out ibias pd range {pins} osalume
"""


def admittance_deck(header, netlist, nodes, extracted, range_1n, level):
    """Closed at DC through the loop break, no line; one AC run for each current
    injection and one for each input."""
    lines = [deck_head("Osalume model, node admittances", header, netlist, range_1n, level)]
    lines.append("lbreak out fb 1t\ncbreak fb drive 1\nvdrive drive 0 dc 0 ac 0\n")
    for node in nodes:
        lines.append(f"i{node} 0 {probe(node, extracted)} dc 0 ac 0")
    voltages = " ".join(f"v({probe(node, extracted)})" for node in nodes)

    control = ["", ".control", "set wr_singlescale", "set wr_vecnames", "op",
               f"print {voltages}"]
    sweep = f"ac dec 4 {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g}"
    sources = [(f"i{node}", node) for node in nodes] + [("vin", "inp"), ("vdrive", "fb")]
    for source, label in sources:
        control.append(f"alter @{source}[acmag]=1")
        control.append(sweep)
        names = []
        for k, node in enumerate(nodes):
            control.append(f"let re{k} = real(v({probe(node, extracted)}))")
            control.append(f"let im{k} = imag(v({probe(node, extracted)}))")
            names += [f"re{k}", f"im{k}"]
        control.append(f"wrdata ac_{label}.txt {' '.join(names)}")
        control.append(f"alter @{source}[acmag]=0")
    control += [".endc", ".end", ""]
    return "\n".join(lines + control)


def drive_deck(header, netlist, extracted, range_1n, start, final, v1_rest):
    """Loop open, inp at the final level and fb at the start. The first point holds
    v1 at rest and reads the current that stage 1 pushes into it; the second frees
    v1 and reads the current that the whole amplifier pushes into the line, held
    at the start level."""
    text = deck_head("Osalume model, large-signal drive", header, netlist, range_1n, final)
    text += f"""vfb fb 0 {start}
vline out 0 {start}
vhold hold 0 {v1_rest}
rhold hold {probe('v1', extracted)} 1m

.control
op
print i(vhold)
alter rhold 1e15
op
print i(vline)
.endc
.end
"""
    return text


def signoff_environment(name):
    """A variable that signoff sets for a command bench."""
    value = os.environ.get(name)
    if not value:
        raise BlockError(f"{name} is not set; run this through signoff")
    return value


def run_deck(directory, name, text):
    path = os.path.join(directory, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(directory, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    log_path = os.path.join(directory, name + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=directory,
                                stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        log_text = handle.read()
    if result.returncode != 0:
        raise BlockError(f"ngspice failed on {path} (exit {result.returncode}); see {log_path}")
    for marker in ("Error", "error:", "doAnalyses", "singular matrix", "Timestep too small"):
        if marker in log_text:
            raise BlockError(f"ngspice reported '{marker}' in {log_path}")
    return log_text


def read_printed(log_text, names, path):
    values = {}
    for name in names:
        pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)", re.M | re.I)
        found = pattern.findall(log_text)
        if not found:
            raise BlockError(f"{path} prints no value for {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise BlockError(f"{path} prints {found[-1]!r} for {name}, which is not a number") from None
        if not np.isfinite(values[name]):
            raise BlockError(f"{path} prints {found[-1]!r} for {name}")
    return values


def read_response(path, count):
    """One AC run: frequency, then the real and imaginary part of each node."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error.strerror}") from None
    header = lines[0].split()
    expected = ["frequency"] + [f"{part}{k}" for k in range(count) for part in ("re", "im")]
    if header != expected:
        raise BlockError(f"{path} has the columns {' '.join(header)}, not {' '.join(expected)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise BlockError(f"{path} line {number} holds a field that is not a number") from None
        if len(row) != len(expected) or not np.all(np.isfinite(row)):
            raise BlockError(f"{path} line {number} is garbled")
        rows.append(row)
    data = np.array(rows)
    if data.shape[0] != len(FREQUENCIES) or not np.allclose(data[:, 0], FREQUENCIES, rtol=1e-6):
        raise BlockError(f"{path} does not hold the {len(FREQUENCIES)} analysis frequencies")
    return data[:, 1::2] + 1j * data[:, 2::2]


def at_frequency(target):
    k = int(np.argmin(np.abs(np.log(FREQUENCIES / target))))
    return k, FREQUENCIES[k]


def admittances(directory, nodes):
    """Invert the measured impedance matrix into the node admittances, and turn each
    input's response into the currents that it injects."""
    count = len(nodes)
    columns = [read_response(os.path.join(directory, f"ac_{node}.txt"), count) for node in nodes]
    impedance = np.stack(columns, axis=2)
    try:
        admittance = np.linalg.inv(impedance)
    except np.linalg.LinAlgError:
        raise BlockError("the measured impedance matrix is singular") from None
    inputs = {}
    for label in ("inp", "fb"):
        response = read_response(os.path.join(directory, f"ac_{label}.txt"), count)
        inputs[label] = np.einsum("fij,fj->fi", admittance, response)
    return admittance, inputs


def measure_admittance(directory, header, netlist, range_1n, level):
    """Rest voltages and node admittances of the core at one output level, the
    loop closed at DC and no line on out."""
    with open(netlist) as handle:
        extracted = is_extracted(handle.read())
    nodes = NODES_1N if range_1n else NODES_500P
    os.makedirs(directory, exist_ok=True)

    # Run one AC sweep for each injection and input
    log = run_deck(directory, "admittance",
                   admittance_deck(header, netlist, nodes, extracted, range_1n, level))
    names = [f"v({probe(node, extracted)})" for node in nodes]
    rest = read_printed(log, names, os.path.join(directory, "admittance.log"))
    admittance, inputs = admittances(directory, nodes)

    # Read conductances low and capacitances near the loop's crossover
    low, _ = at_frequency(LOW_HZ)
    high, high_hz = at_frequency(HIGH_HZ)
    return {
        "nodes": nodes,
        "extracted": extracted,
        "g": admittance[low].real,
        "c": admittance[high].imag / (2 * np.pi * high_hz),
        "b_inp": inputs["inp"][low].real,
        "b_fb": inputs["fb"][low].real,
        "rest": dict(zip(nodes, (rest[name] for name in names))),
    }


def measure_drive(directory, header, netlist, range_1n, start, final, v1_rest):
    """Stage 1's current into v1 held at rest, and the amplifier's current into
    the line held at the start level, with the input stepped to the final level
    and the loop open."""
    with open(netlist) as handle:
        extracted = is_extracted(handle.read())
    os.makedirs(directory, exist_ok=True)
    log = run_deck(directory, "drive",
                   drive_deck(header, netlist, extracted, range_1n, start, final, v1_rest))
    drive = read_printed(log, ["i(vhold)", "i(vline)"], os.path.join(directory, "drive.log"))
    return drive["i(vhold)"], drive["i(vline)"]


def bench_deck(name, header, netlist, changes=None, range_1n=None):
    """A bench as it stands, on the netlists that signoff supplies, with whole element
    lines replaced as changes says, and range_1n set as signoff would set it."""
    path = os.path.join(ROOT, "benches", name + ".sp")
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error.strerror}") from None

    # Swap the bias and core includes for the corner's netlists
    cells = ("osalume_bias.spice", "osalume_core.spice")
    kept = [line for line in lines
            if not (line.lower().startswith(".include") and line.rstrip().endswith(cells))]
    if len(lines) - len(kept) != len(cells):
        raise BlockError(f"{path} does not include the bias and the core once each")
    parameter = "" if range_1n is None else f".param range_1n={range_1n}\n"
    kept.insert(1, f".include {os.path.abspath(header)}\n{parameter}.include {os.path.abspath(netlist)}")

    # Replace the changed elements
    for element, text in (changes or {}).items():
        places = [k for k, line in enumerate(kept) if line.split()[:1] == [element]]
        if len(places) != 1:
            raise BlockError(f"{path} has {len(places)} lines for {element}, not one")
        kept[places[0]] = text
    return "\n".join(kept).replace("$ROOT", ROOT)


def run_settle(directory, header, netlist):
    os.makedirs(directory, exist_ok=True)
    run_deck(directory, "settle", bench_deck("settle", header, netlist))
    return os.path.join(directory, "settle.txt")
