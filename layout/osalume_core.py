# Osalume core layout

import math
import os
import sys

import klayout.db as db

GRID = 0.005

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "npc": (95, 20),
    "li.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5),
    "met3.label": (70, 5), "met4.label": (71, 5), "met5.label": (72, 5),
    "li.pin": (67, 16), "met1.pin": (68, 16), "met2.pin": (69, 16),
    "met3.pin": (70, 16), "met4.pin": (71, 16), "met5.pin": (72, 16),
}

# Metal stack: min width, min area, and the cut above (layer, size, space, enclosure)
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
MIN_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}
MIN_AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24, "met5": 4.0}
CUT_ABOVE = {
    "li": ("mcon", 0.17, 0.19, 0.06),
    "met1": ("via1", 0.15, 0.17, 0.085),
    "met2": ("via2", 0.2, 0.2, 0.085),
    "met3": ("via3", 0.2, 0.2, 0.09),
    "met4": ("via4", 0.8, 0.8, 0.31),
}

# Front-end dimensions (um)
CONT = 0.17          # licon and mcon size
CONT_SPACE = 0.17    # licon spacing
MCON_SPACE = 0.19
GATE_GAP = 0.075     # diff licon to gate, rule 0.055
DIFF_END = 0.08      # diff beyond the outer licon columns, rule 0.06
DIFF_SIDE = 0.06     # diff beyond licon along a column, rule 0.06 one direction
LI_END = 0.1         # li beyond licon; 0.08 would leave li at its exact min area
M1_END = 0.06
M1_SIDE = 0.03
ENDCAP = 0.15        # poly past diff, rule 0.13
IMPLANT = 0.125      # nsdm/psdm over diff or tap
WELL = 0.2           # nwell over pdiff or ntap, rule 0.18
WELL_MIN = 0.84
LVTN = 0.18
BAR = 0.4            # height of the source, drain and gate met1 pads
BAR_MIN = 0.6        # their minimum length
TAP_HEIGHT = 0.33
TAP_END = 0.13       # tap beyond licon along the strip, rule 0.12

# MIM unit dimensions (um)
MIM_M3 = 0.2         # met3 over capm, rule 0.14
MIM_VIA = 0.2        # capm over via3, rule 0.14
MIM_M4 = 0.1         # top met4 inset from capm edge
MIM_GAP = 0.5        # top met4 to bottom-plate met4 pad
MIM_PAD = 0.6        # width of the bottom-plate met4 pad
MIM_TAIL = 0.1       # met3 beyond that pad


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


def snap_box(box):
    return db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))


def rect(cell, layer, box):
    key = LAYER[layer] if isinstance(layer, str) else layer
    index = cell.layout().layer(*key)
    cell.shapes(index).insert(snap_box(box))
    return box


def cut_array(box, size, space):
    """Centered grid of square cuts that fits inside box."""
    pitch = size + space
    nx = int((box.width() + space + 1e-6) // pitch)
    ny = int((box.height() + space + 1e-6) // pitch)
    if nx < 1 or ny < 1:
        raise ValueError("no room for a %.3f um cut in %s" % (size, box))
    left = box.left + snap_down((box.width() - nx * pitch + space) / 2)
    bottom = box.bottom + snap_down((box.height() - ny * pitch + space) / 2)
    return [db.DBox(left + i * pitch, bottom + j * pitch,
                    left + i * pitch + size, bottom + j * pitch + size)
            for i in range(nx) for j in range(ny)]


def bound(boxes):
    total = db.DBox()
    for box in boxes:
        total += box
    return total


def widen(box, width, height):
    """Grow box symmetrically to at least width x height, on grid."""
    dx = max(0.0, width - box.width()) / 2
    dy = max(0.0, height - box.height()) / 2
    grown = box.enlarged(dx, dy)
    return db.DBox(snap_down(grown.left), snap_down(grown.bottom),
                   -snap_down(-grown.right), -snap_down(-grown.top))


def place(cell, shapes, x, y):
    """Draw (layer, box) pairs shifted so their lower-left lands on (x, y)."""
    total = bound(box for _, box in shapes)
    shift = db.DVector(snap(x - total.left), snap(y - total.bottom))
    for layer, box in shapes:
        rect(cell, layer, box.moved(shift))
    return shift


def mos(cell, x, y, kind, w, l, nf=1, lvt=False):
    if kind not in ("n", "p"):
        raise ValueError("kind must be 'n' or 'p', got %r" % kind)
    finger = snap(w / nf)
    if abs(finger * nf - w) > 1e-6:
        raise ValueError("w/nf = %g is off the 0.005 um grid" % (w / nf))
    if finger < 0.42:
        raise ValueError("finger width %g below 0.42 um" % finger)
    if l < 0.15 or (lvt and kind == "p" and l < 0.35):
        raise ValueError("gate length %g too short for this device" % l)
    shapes = []

    def put(layer, box):
        shapes.append((layer, box))
        return box

    # Draw the diffusion strip and its implants
    pitch = l + 2 * GATE_GAP + CONT
    diff = put("diff", db.DBox(0, 0, 2 * DIFF_END + nf * pitch + CONT, finger))
    put("nsdm" if kind == "n" else "psdm", diff.enlarged(IMPLANT, IMPLANT))
    if lvt:
        put("lvtn", diff.enlarged(LVTN, LVTN))

    # Join the poly fingers with a bar above the strip
    bar_bottom = finger + 0.2
    bar_top = bar_bottom + 0.35
    gate_y = (bar_bottom + bar_top) / 2
    for k in range(nf):
        left = DIFF_END + CONT + GATE_GAP + k * pitch
        put("poly", db.DBox(left, -ENDCAP, left + l, bar_top))

    # Contact the gate left of the strip, clear of column 0
    pad_right = DIFF_END - M1_SIDE - 0.2
    gate_x = pad_right - BAR_MIN / 2
    gate_cut = db.DBox(gate_x - CONT / 2, gate_y - CONT / 2, gate_x + CONT / 2, gate_y + CONT / 2)
    put("poly", db.DBox(gate_cut.left - 0.08, bar_bottom,
                        DIFF_END + CONT + GATE_GAP + (nf - 1) * pitch + l, bar_top))
    put("licon", gate_cut)
    put("npc", gate_cut.enlarged(0.1, 0.1))
    put("li", gate_cut.enlarged(0.08, 0.04))
    put("mcon", gate_cut)
    gate = put("met1", db.DBox(pad_right - BAR_MIN, gate_y - BAR / 2, pad_right, gate_y + BAR / 2))

    # Fill the columns, strapping sources down and drains up
    source_top = -0.35
    drain_bottom = bar_top + 0.1
    columns = []
    for k in range(nf + 1):
        left = DIFF_END + k * pitch
        licons = cut_array(db.DBox(left, DIFF_SIDE, left + CONT, finger - DIFF_SIDE), CONT, CONT_SPACE)
        for cut in licons:
            put("licon", cut)
        li = put("li", bound(licons).enlarged(0, LI_END))
        mcons = cut_array(li, CONT, MCON_SPACE)
        for cut in mcons:
            put("mcon", cut)
        strap = bound(mcons).enlarged(M1_SIDE, M1_END)
        if k % 2 == 0:
            strap.bottom = source_top
        else:
            strap.top = drain_bottom
        columns.append(put("met1", strap))

    # Add the source and drain bars
    span_left = columns[0].left
    span_right = max(columns[-1].right, span_left + BAR_MIN)
    source = put("met1", db.DBox(span_left, source_top - BAR, span_right, source_top))
    drain = put("met1", db.DBox(span_left, drain_bottom, span_right, drain_bottom + BAR))

    shift = place(cell, shapes, x, y)
    well = None
    if kind == "p":
        well = widen(diff.enlarged(WELL, WELL), WELL_MIN, WELL_MIN).moved(shift)
    return {"s": source.moved(shift), "d": drain.moved(shift), "g": gate.moved(shift),
            "box": bound(box for _, box in shapes).moved(shift), "well": well}


def tap(cell, x, y, kind, length, vertical=False):
    if kind not in ("n", "p"):
        raise ValueError("kind must be 'n' or 'p', got %r" % kind)
    shapes = []

    def put(layer, box):
        shapes.append((layer, box))
        return box

    strip = put("tap", db.DBox(0, 0, length, TAP_HEIGHT))
    put("psdm" if kind == "p" else "nsdm", strip.enlarged(IMPLANT, IMPLANT))
    row = db.DBox(TAP_END, (TAP_HEIGHT - CONT) / 2, length - TAP_END, (TAP_HEIGHT + CONT) / 2)
    licons = cut_array(row, CONT, CONT_SPACE)
    for cut in licons:
        put("licon", cut)
    li = put("li", bound(licons).enlarged(LI_END, 0))
    mcons = cut_array(li, CONT, MCON_SPACE)
    for cut in mcons:
        put("mcon", cut)
    metal = put("met1", widen(bound(mcons).enlarged(M1_END, M1_END), 0, BAR))

    # turn a vertical strip on its side
    if vertical:
        swap = lambda box: db.DBox(box.bottom, box.left, box.top, box.right)
        shapes = [(layer, swap(box)) for layer, box in shapes]
        strip, metal = swap(strip), swap(metal)

    shift = place(cell, shapes, x, y)
    well = None
    if kind == "n":
        well = widen(strip.enlarged(WELL, WELL), WELL_MIN, WELL_MIN).moved(shift)
    return {"m1": metal.moved(shift), "box": bound(box for _, box in shapes).moved(shift),
            "well": well}


def guard_ring(cell, box):
    """p-tap ring just outside box, its corners joined in met1."""
    bottom = tap(cell, box.left - 1.0, box.bottom - 1.0, "p", box.width() + 2.0)
    top = tap(cell, box.left - 1.0, box.top + 1.0 - TAP_HEIGHT, "p", box.width() + 2.0)
    height = top["box"].bottom - bottom["box"].top - 0.8
    for x in (box.left - 1.0, box.right + 1.0 - TAP_HEIGHT):
        side = tap(cell, x, bottom["box"].top + 0.4, "p", height, vertical=True)
        for end in (bottom, top):
            rect(cell, "met1", db.DBox(side["m1"].left, min(side["m1"].top, end["m1"].top),
                                       side["m1"].right, max(side["m1"].bottom, end["m1"].bottom)))
            rect(cell, "psdm", db.DBox(side["box"].left, min(side["box"].top, end["box"].top),
                                       side["box"].right, max(side["box"].bottom, end["box"].bottom)))
    return bottom


def mim_pitch(w, l):
    """Unit pitch (x, y) that keeps neighbouring MIM units DRC-clean."""
    # Magic wants 1.34 um from a capm to any met3 that does not enclose it, and the
    # bottom-plate pad puts 1.1 um of met3 to the right of capm.
    return (snap(w + 2.6), snap(l + 1.8))


def mim(cell, x, y, w, l):
    shapes = []

    def put(layer, box):
        shapes.append((layer, box))
        return box

    cap = put("capm", db.DBox(0, 0, w, l))
    pad = db.DBox(w - MIM_M4 + MIM_GAP, MIM_M4, w - MIM_M4 + MIM_GAP + MIM_PAD, l - MIM_M4)
    put("met3", db.DBox(-MIM_M3, -MIM_M3, pad.right + MIM_TAIL, l + MIM_M3))

    # Tie the top plate to met4
    for cut in cut_array(cap.enlarged(-MIM_VIA, -MIM_VIA), 0.2, 0.2):
        put("via3", cut)
    top = put("met4", cap.enlarged(-MIM_M4, -MIM_M4))

    # Bring the bottom plate up to its own met4 pad
    for cut in cut_array(pad.enlarged(-0.09, -0.09), 0.2, 0.2):
        put("via3", cut)
    bottom = put("met4", pad)

    shift = place(cell, shapes, x, y)
    return {"top": top.moved(shift), "bot": bottom.moved(shift),
            "box": bound(box for _, box in shapes).moved(shift), "pitch": mim_pitch(w, l)}


def via(cell, box, lower, upper):
    """Cut stack from metal lower up to metal upper; every metal in between gets a pad."""
    levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
    if len(levels) < 2:
        raise ValueError("need two different metals, got %s and %s" % (lower, upper))

    # Size each pad for its own rules and for the cuts touching it
    pads = []
    for i, metal in enumerate(levels):
        pad = widen(box, MIN_WIDTH[metal], MIN_WIDTH[metal])
        touching = levels[max(i - 1, 0):min(i + 1, len(levels) - 1)]
        for below in touching:
            _, size, _, enclosure = CUT_ABOVE[below]
            pad = widen(pad, size + 2 * enclosure, size + 2 * enclosure)
        if pad.width() * pad.height() < 1.2 * MIN_AREA[metal]:
            pad = widen(pad, pad.width(), 1.2 * MIN_AREA[metal] / pad.width())
        pads.append(rect(cell, metal, pad))

    # Fill the overlap of neighbouring pads with cuts
    for i, metal in enumerate(levels[:-1]):
        layer, size, space, enclosure = CUT_ABOVE[metal]
        room = (pads[i] & pads[i + 1]).enlarged(-enclosure, -enclosure)
        for cut in cut_array(room, size, space):
            rect(cell, layer, cut)
    return pads[-1]


def label(cell, layer, text, point):
    """Port label at point, which must lie half a min width inside the metal.

    Magic makes ports only from text on the pin purpose (16), and it reads the pin
    square as metal, so both are drawn next to the usual label text (purpose 5).
    """
    half = MIN_WIDTH[layer] / 2
    where = db.DPoint(snap(point.x), snap(point.y))
    rect(cell, layer + ".pin", db.DBox(where.x - half, where.y - half, where.x + half, where.y + half))
    for purpose in (".label", ".pin"):
        index = cell.layout().layer(*LAYER[layer + purpose])
        cell.shapes(index).insert(db.DText(text, where.x, where.y))


# ---------------------------------------------------------------------------
# The core

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "osalume_core"
MAX_FINGER = 6.0     # tallest finger, so that every diffusion stays near its tap

# devices drawn as one finger whatever their width, because a narrower finger
# falls in another model bin; the DAC's reference mirror moved 10% when split
ONE_FINGER = {"xt.xr"}
GAP = 1.2            # between neighbouring devices
TRACK_PITCH = 1.2    # met3 channel tracks, room for facing via pads
TRACK_WIDTH = 0.4
DROP_PITCH = 0.8     # drops of one device
WIDE_PITCH = 2.4     # drops of a comparator device, whose floating inputs feel every edge
DROP_WIDTH = {"met2": 0.3, "met4": 0.4}
PAD_HALF = 0.39      # half the height of a via pad on met3, grown for its minimum area
JOIN_PADS = 1.2      # via pads on one track nearer than this are joined
TRACK_GAP = 3.0      # between the drops of two nets that share a track


def read_spice(path, subckts=None):
    """Subcircuits of one netlist, as port lists and element lines."""
    subckts = {} if subckts is None else subckts
    current = None
    for line in open(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = subckts[words[1]] = {"ports": words[2:], "lines": []}
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)
    return subckts


def read_netlists():
    """Subcircuits of every file under analog/."""
    subckts = {}
    folder = os.path.join(ROOT, "analog")
    for name in sorted(os.listdir(folder)):
        if name.endswith(".spice"):
            read_spice(os.path.join(folder, name), subckts)
    return subckts


def flatten(subckts, name, nets, prefix=""):
    """Kit devices under a subcircuit, with their nets named from the top."""
    local = dict(zip(subckts[name]["ports"], nets))
    devices = {}
    for words in subckts[name]["lines"]:
        if words[0][0] in "cC":
            raise ValueError("a drawn cell has no ideal elements: %s%s" % (prefix, words[0]))
        plain = [i for i, word in enumerate(words) if "=" not in word]
        model = words[plain[-1]]
        pins = [local.get(net, prefix + net) for net in words[1:plain[-1]]]
        if model.startswith("sky130_fd_pr__"):
            params = dict(word.split("=") for word in words[plain[-1] + 1:])
            devices[prefix + words[0]] = {
                "model": model[len("sky130_fd_pr__"):], "pins": pins,
                "w": float(params["w"]), "l": float(params["l"])}
        else:
            devices.update(flatten(subckts, model, pins, prefix + words[0] + "."))
    return devices


# Floorplan
# Each row entry is a device name, (name, units) for one of its units, or a dummy.
# Stage 1 sits at the input end, the output devices at the other, stages 2 and 3
# and FF1 between. The MIM arrays stand apart, on the right, with nothing under them.

def split(name, units):
    return (name, units)


PAIR_A, PAIR_B = split("x1.xm1", 4), split("x1.xm2", 4)
DUMMY_PAIR = ("dummy", "nfet_01v8_lvt", 6, 2)

# trim DAC: the upper units interdigitated between their two diode units, the lower
# units between their eight, then the switches, inverters and reference mirrors; the
# series units of bit 0 and the termination sit by the switches, the termination
# being tied to bus2
UPPER_UNITS = [("xt.xd0", 1)] + [("xt.xb%d_%d" % (bit, k), 1) for bit, k in (
    (7, 0), (6, 0), (7, 1), (5, 0), (7, 2), (6, 1), (7, 3), (4, 0),
    (7, 4), (6, 2), (7, 5), (5, 1), (7, 6), (6, 3), (7, 7))] + [("xt.xd1", 1)]
LOWER_UNITS = [("xt.x%s" % name, 1) for name in (
    "e0", "b3_0", "e1", "b2_0", "e2", "b3_1", "e3", "b1_0", "e4", "b3_2", "e5", "b2_1",
    "e6", "b3_3", "e7")]
TAIL_UNITS = [("xt.x%s" % name, 1) for name in ("b0_0", "b0_1", "t_0", "t_1")]
TRIM_P = ["xt.xpr%d" % k for k in range(8)] + ["xt.xq", "xt.xcpr", "xt.xcdg", "xt.xcdl"] + \
    ["xt.xi%dp" % bit for bit in range(7, -1, -1)] + \
    [name for name, _ in LOWER_UNITS + TAIL_UNITS] + \
    ["xt.xw%d%s" % (bit, side) for bit in range(3, -1, -1) for side in "ab"] + \
    [name for name, _ in UPPER_UNITS] + \
    ["xt.xw%d%s" % (bit, side) for bit in range(7, 3, -1) for side in "ab"]
TRIM_N = ["xt.xr"] + ["xt.xnr%d" % k for k in range(10)] + ["xt.xs0", "xt.xs1", "xt.xs2", "xt.xcnr"] + \
    ["xt.xi%dn" % bit for bit in range(7, -1, -1)]

# the folding nodes and the DAC's steered nets, on the tracks nearest the P row so
# that their drops stay short
TOP_NETS = {"fold1", "fold2", "xt.bus1", "xt.bus2"} | {"xt.n%d" % bit for bit in range(8)} | {"xt.h0", "xt.ht"}

# FF1's gate and drain, each alone on its level between free ones, because beside
# each other and the mirror's nodes they cost 2 deg of phase margin
SOLO_NETS = ["d", "gn"]

# logic nets, on tracks of their own between the MIM nets and the rest, a free track on
# each side, because decide beside nb and the DAC's dl kicked the output by 3 mV
LOGIC_NETS = {"decide", "xs.decideb", "azero", "cmp", "en", "pdbuf", "range", "r_en", "r_enb"} | \
    {"trim%d" % bit for bit in range(8)} | {"xt.trim%db" % bit for bit in range(8)} | \
    {"xk.%s" % name for name in ("zero", "zero_b", "hold_b", "idle", "idle_b", "window_b",
                                 "a1", "w1", "i1", "o1", "out3")}

# the folding source that stage 1's ring is placed under
STAGE1_UNDER = "x1.xmf1"

# comparator, at the left end of the core, the trim DAC between it and stage 1
COMPARATOR_N = ["xk.x%s" % name for name in (
    "k1", "n1", "sn1", "k2", "n2", "sn2", "k3", "n3", "sn3", "o1", "o2",
    "a1", "a2", "a5", "h1", "w1", "w2", "i1", "i2", "i5")]
COMPARATOR_P = ["xk.x%s" % name for name in (
    "p1", "sp1", "p2", "sp2", "p3", "sp3", "o3", "o4",
    "a3", "a4", "a6", "h2", "h3", "w3", "w4", "i3", "i4", "i6")]

# stage 1's NMOS inside a p-tap guard ring
N_STAGE1 = [
    # input pair, common centroid with dummies at the ends
    DUMMY_PAIR, PAIR_A, PAIR_B, PAIR_B, PAIR_A, PAIR_A, PAIR_B, PAIR_B, PAIR_A, DUMMY_PAIR,
    # calibration switches on the fb device's gate
    "xs.xfn", "xs.xin", "xs.xdn",
    split("x1.xmt", 2), split("x1.xmt", 2),
    # cascode mirror: the cascodes interdigitated, the narrow lower pair side by side
    split("x1.xn1", 2), split("x1.xn2", 2), split("x1.xn2", 2), split("x1.xn1", 2),
    "x1.xm3", "x1.xm4", "x1.xcv1", "x1.xcd",
]

N_ROW = [
    # FF1 beside the mirror whose gate it shares
    "xf1.xm1", "xf1.xl1", "xf1.xm3", "xf1.xl3", "xf1.xs3", "xf1.xm2", "xf1.xm4", "xf1.xk",
    "x2.xm1",
    "xf2.xm1", "xf2.xs1", "xf2.xm2", "xf2.xs2",
    "x3.xpassn", "xnd3", "xnd4", "xiv2",
    # class-AB NMOS side, each stack device beside MN
    "xo.xpi", "xo.xn2", "xo.xn1", "xo.xmn", "xo.xmn2", "xo.xsn", "xo.xsn2",
    "xo.xmnf", "xo.xmnf2", "xo.xgp1", "xo.xgn3", "xo.xgn2", "xo.xcgn", "xo.xcfn",
]

# n-well islands, each with its body net
P_ROW = [
    # trim DAC with its switches last, the calibration switches, then the folding
    # sources interdigitated and their cascodes, above the input pair
    ("vdd", COMPARATOR_P + TRIM_P + ["xs.xfp", "xs.xip", "xs.xdp", "xt.xk1", "xt.xk2",
        split("x1.xmf1", 2), split("x1.xmf2", 2), split("x1.xmf2", 2), split("x1.xmf1", 2),
        "x1.xmc1", "x1.xmc2",
        "xnd1", "xnd2", "xiv1",
        # MP beside its stack device
        "xo.xni", "xo.xp1", "xo.xmp", "xo.xmp2", "xo.xsp", "xo.xsp2",
        "xo.xgp3", "xo.xgp2", "xo.xgn1", "xo.xcgp", "xo.xcfp",
        # stage 2 load beside the stage 3 driver, then Ra next to the MIM arrays
        "x2.xcv2", "x2.xm2", "x3.xm1", "x3.xm2", "x3.xs2",
        "x3.xpass", "x3.xoff", "x3.xra", "x3.xra2", "x3.xcl", "x3.xran", "x3.xran2", "x3.xcln",
        "x3.xrb", "x3.xrb2", "x3.xcl2", "x3.xrbn", "x3.xrbn2", "x3.xcln2"]),
    # floating PMOS in their own wells, with the stack device that twins them
    ("xo.s1", ["xo.xp2"]),
    ("gp", ["xo.xmpf"]),
    ("gp", ["xo.xmpf2"]),
]

# MIM columns of two units each: Cm, then Ca, then the 1 nF range's Ca
MIM_COLUMNS = [("xcm1", "xcm2"), ("xcm3", "xcm4"),
               ("x3.xca1", "x3.xca2"), ("x3.xca3", "x3.xca4"),
               ("x3.xcb1", "x3.xcb2"), ("x3.xcb3", "x3.xcb4")]

# the comparator's input and coupling capacitors, one a column, at the left end of the
# core beside the comparator, so that its tracks never run beside the amplifier's; its
# nets share the lowest tracks with the MIM nets of the buffer where their spans allow
LEFT_COLUMNS = [("xk.xcin",), ("xk.xc2",), ("xk.xc3",)]
LEFT_TRACKS = ["xk.in1", "xk.out1", "xk.in2", "xk.out2", "xk.in3"]


def fingers(width):
    """Fewest fingers no taller than MAX_FINGER, each on the grid."""
    count = max(1, math.ceil(width / MAX_FINGER - 1e-9))
    while abs(snap(width / count) * count - width) > 1e-6:
        count += 1
    return count


def name_of(entry):
    return entry if isinstance(entry, str) else entry[0]


def place_row(cell, entries, devices, x, y, upward, drops, where=None):
    """Draw one row of devices from x; note each terminal's drop (net, x, pin box),
    and the left edge of each device's first unit in where."""
    for entry in entries:
        if isinstance(entry, tuple) and entry[0] == "dummy":
            _, model, width, length = entry
            pins = ["vss"] * 4 if model.startswith("n") else ["vdd"] * 4
        else:
            name, units = entry if isinstance(entry, tuple) else (entry, 1)
            device = devices.pop(name) if units == 1 else devices[name]
            if units > 1:
                device.setdefault("left", units)
                device["left"] -= 1
                if device["left"] == 0:
                    devices.pop(name)
            model, width, length = device["model"], device["w"] / units, device["l"]
            pins = device["pins"]
        drain, gate, source = pins[0], pins[1], pins[2]
        count = 1 if entry in ONE_FINGER else fingers(width)
        drawn = mos(cell, x + 1.0, y, model[0], width, length, count, "lvt" in model)
        if where is not None and isinstance(entry, (str, tuple)) and entry[0] != "dummy":
            where.setdefault(entry if isinstance(entry, str) else entry[0], drawn["box"].left)

        # one drop a terminal, spaced along the device, bars lengthened where short
        gate_x = drawn["g"].center().x
        pitch = WIDE_PITCH if name_of(entry) in COMPARATOR_N + COMPARATOR_P else DROP_PITCH
        drain_x = max(drawn["d"].left + 0.2, gate_x + pitch)
        source_x = drain_x + pitch
        right = drawn["box"].right
        for bar, at in (("d", drain_x), ("s", source_x)):
            box = drawn[bar]
            if at + 0.25 > box.right:
                box = rect(cell, "met1", db.DBox(box.left, box.bottom, at + 0.25, box.top))
                drawn[bar] = box
                right = max(right, box.right)
        for net, at, box in ((gate, gate_x, drawn["g"]), (drain, drain_x, drawn["d"]),
                             (source, source_x, drawn["s"])):
            drops.append((net, at, box, upward))
        drawn["box"] = db.DBox(drawn["box"].left, drawn["box"].bottom, right, drawn["box"].top)
        yield drawn
        x = right + GAP


def draw_core(layout):
    """Draw once to find where the folding sources land, once with a track a net
    to learn where each net's drops land, then with the nets packed onto shared tracks."""
    ring_left = draw_cell(db.Layout(), None, None)[3][STAGE1_UNDER]
    _, drops, mim_nets, _ = draw_cell(db.Layout(), None, ring_left)
    return draw_cell(layout, pack_tracks(drops, mim_nets), ring_left)[0]


def mim_levels(mim_nets, spans):
    """Lowest track levels: the buffer's MIM nets one a level, then each of the
    comparator's on the lowest level whose nets lie clear of its span."""
    levels = {net: k for k, net in enumerate(net for net in mim_nets if net not in LEFT_TRACKS)}
    for net in LEFT_TRACKS:
        left, right = spans[net]
        level = 0
        while any(spans[other][0] - TRACK_GAP < right and left < spans[other][1] + TRACK_GAP
                  for other, at in levels.items() if at == level):
            level += 1
        levels[net] = level
    return levels


def pack_tracks(drops, mim_nets):
    """Track level of each net: the MIM arrays' nets lowest, one a level, then
    the rest by their left ends, each on the lowest level that is free by then;
    the logic nets go first, apart, and the folding nodes and the DAC's steered nets
    on top, nearest the P row."""
    spans = {}
    for net, at, _, _ in drops:
        left, right = spans.get(net, (at, at))
        spans[net] = (min(left, at), max(right, at))
    levels = mim_levels(mim_nets, spans)
    logic = [net for net in spans if net not in levels and net in LOGIC_NETS]
    rest = [net for net in spans if net not in levels and net not in TOP_NETS and net not in LOGIC_NETS
            and net not in SOLO_NETS]
    top = [net for net in spans if net in TOP_NETS]
    solo = [[net] for net in SOLO_NETS if net in spans and net not in levels]
    groups = [(logic, 1)] + [(net, 1) for net in solo] + [(rest, 1), (top, 0)]
    for group, free in groups:
        base = max(levels.values()) + 1 + free
        ends = []
        for net in sorted(group, key=lambda net: (spans[net][0], net)):
            left, right = spans[net]
            free = [k for k, end in enumerate(ends) if end + TRACK_GAP < left]
            if free:
                ends[free[0]] = right
                levels[net] = base + free[0]
            else:
                ends.append(right)
                levels[net] = base + len(ends) - 1
    return levels


def draw_mims(cell, columns, x, mims, track_y, drops):
    """Draw MIM columns from x, above the highest track of their nets, each plate
    strapped down to its track."""
    bottom = max(track_y[net] for column in columns for net in mims[column[0]]["pins"]) + 4.0
    for column in columns:
        first = mims[column[0]]
        if any(mims[name]["pins"] != first["pins"] or mims[name]["w"] != first["w"] for name in column):
            raise ValueError("the units of a MIM column differ: %s" % ", ".join(column))
        width, length = first["w"], first["l"]
        pitch_x, pitch_y = mim_pitch(width, length)
        units = [mim(cell, x, bottom + k * pitch_y, width, length) for k in range(len(column))]
        for net, plate in zip(first["pins"], ("top", "bot")):
            at = units[0][plate].center().x
            rect(cell, "met4", db.DBox(at - 0.3, track_y[net] - 0.3, at + 0.3, units[-1][plate].top))
            via(cell, db.DBox(at - 0.2, track_y[net] - 0.2, at + 0.2, track_y[net] + 0.2), "met3", "met4")
            drops.append((net, at, None, None))
        x += pitch_x + 2.0


def draw_cell(layout, levels, ring_left):
    cell = layout.create_cell(CELL)
    subckts = read_netlists()
    devices = flatten(subckts, CELL, subckts[CELL]["ports"])
    mims = {name: devices.pop(name) for name in list(devices) if devices[name]["model"].startswith("cap")}
    if sorted(mims) != sorted(name for column in MIM_COLUMNS + LEFT_COLUMNS for name in column):
        raise ValueError("MIM units in the schematic and in the floorplan differ")
    mim_nets = []
    for column in MIM_COLUMNS + LEFT_COLUMNS:
        for net in mims[column[0]]["pins"]:
            if net not in mim_nets:
                mim_nets.append(net)
    if sorted(set(mim_nets) - set(LEFT_TRACKS)) != sorted({net for column in MIM_COLUMNS
                                                           for net in mims[column[0]]["pins"]}):
        raise ValueError("the comparator's MIM nets in the floorplan differ from the schematic's")
    left_width = 2.0 + sum(mim_pitch(mims[column[0]]["w"], mims[column[0]]["l"])[0] + 2.0
                           for column in LEFT_COLUMNS) + 6.0
    drops = []
    used = {net for device in devices.values() for net in device["pins"][:3]}
    used |= {"vss", "vdd"} | {body for body, _ in P_ROW} | set(mim_nets)
    nets = sorted(used, key=lambda net: (net not in mim_nets, mim_nets.index(net) if net in mim_nets else 0, net))

    # N row: the comparator and the trim DAC's mirrors, then stage 1 in its ring
    # under the folding sources, the rest on a p-tap strip; only vss taps the substrate
    n_bottom = 1.5
    trim_devices = list(place_row(cell, COMPARATOR_N + TRIM_N, devices, left_width + 1.0, n_bottom, True, drops))
    trim_right = max(d["box"].right for d in trim_devices)
    left = max(trim_right + 3.0, ring_left or 0.0)
    ring_devices = list(place_row(cell, N_STAGE1, devices, left, n_bottom, True, drops))
    inside = bound(d["box"] for d in ring_devices)
    ring = guard_ring(cell, db.DBox(inside.left - 0.5, n_bottom - 0.5, inside.right + 0.5,
                                    inside.top + 0.5))
    drops.append(("vss", ring["box"].left + 1.0, ring["m1"], True))
    start = ring["box"].right + 1.5
    n_devices = trim_devices + ring_devices + list(place_row(cell, N_ROW, devices, start, n_bottom, True, drops))
    n_top = max(d["box"].top for d in n_devices) + 1.0
    n_right = max(d["box"].right for d in n_devices)
    strip = tap(cell, start, n_bottom - 1.2, "p", n_right - start)
    drops.append(("vss", start + 0.6, strip["m1"], True))
    strip = tap(cell, left_width + 1.0, n_bottom - 1.2, "p", trim_right - left_width - 1.0)
    drops.append(("vss", left_width + 1.6, strip["m1"], True))

    # channel of met3 tracks, those of the MIM arrays lowest
    if levels is None:
        levels = {net: k for k, net in enumerate(nets)}
    missing = sorted(set(nets) - set(levels))
    if missing:
        raise ValueError("nets without a track: %s" % ", ".join(missing))
    channel = n_top + 3.0
    track_y = {net: channel + levels[net] * TRACK_PITCH for net in nets}
    p_bottom = channel + (max(levels.values()) + 1) * TRACK_PITCH + 3.0

    # P row, one n-well island a body net, each with its own tap on top
    where = {}
    x = left_width + 2.0
    for body, entries in P_ROW:
        first = x
        island = list(place_row(cell, entries, devices, x + 1.2, p_bottom, False, drops, where))
        top = max(d["box"].top for d in island)
        right = max(d["box"].right for d in island)
        strip = tap(cell, first, top + 0.6, "n", right - first)
        drops.append((body, first + 0.6, strip["m1"], False))
        well = strip["well"]
        for drawn in island:
            well += drawn["well"]
        rect(cell, "nwell", well)
        x = right + 4.0
    if devices:
        raise ValueError("devices left out of the floorplan: %s" % ", ".join(sorted(devices)))
    rows_right = max(n_right, x)

    # MIM columns to the right and the comparator's to the left, above the tracks
    # that feed them
    for columns, x in ((MIM_COLUMNS, rows_right + 6.0), (LEFT_COLUMNS, 2.0)):
        draw_mims(cell, columns, x, mims, track_y, drops)

    # drops from each pin to its track
    for net, at, box, upward in drops:
        if box is None:
            continue
        metal = "met2" if upward else "met4"
        half = DROP_WIDTH[metal] / 2
        pin = db.DBox(at - 0.1, box.center().y - 0.1, at + 0.1, box.center().y + 0.1)
        via(cell, pin, "met1", metal)
        y = track_y[net]
        rect(cell, metal, db.DBox(at - half, min(pin.bottom, y - 0.2), at + half, max(pin.top, y + 0.2)))
        via(cell, db.DBox(at - 0.1, y - 0.1, at + 0.1, y + 0.1), *sorted((metal, "met3")))

    # tracks, each from its first drop to its last; via pads closer than a
    # spacing are joined, so that no notch is left between them
    for net in nets:
        spots = sorted(at for name, at, _, _ in drops if name == net)
        y = track_y[net]
        rect(cell, "met3", db.DBox(spots[0] - 0.5, y - TRACK_WIDTH / 2, spots[-1] + 0.5, y + TRACK_WIDTH / 2))
        for left, right in zip(spots, spots[1:]):
            if right - left < JOIN_PADS:
                rect(cell, "met3", db.DBox(left, y - PAD_HALF, right, y + PAD_HALF))

    # port labels on their tracks
    for port in subckts[CELL]["ports"]:
        spots = [at for name, at, _, _ in drops if name == port]
        label(cell, "met3", port, db.DPoint(min(spots), track_y[port]))
    return cell, drops, mim_nets, where


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", CELL + ".gds")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw_core(layout)
    os.makedirs(os.path.dirname(target), exist_ok=True)
    layout.write(target)
    box = cell.dbbox()
    print("wrote %s, %.1f um by %.1f um, %.0f um2" % (target, box.width(), box.height(), box.area()))


if __name__ == "__main__":
    main()
