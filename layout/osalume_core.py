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


def mos(cell, x, y, kind, w, l, nf=1, lvt=False, flip=False):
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

    # mirror a device over its channel, so that its source bar lies on top
    if flip:
        mirror = lambda box: db.DBox(box.left, -box.top, box.right, -box.bottom)
        shapes = [(layer, mirror(box)) for layer, box in shapes]
        source, drain, gate, diff = mirror(source), mirror(drain), mirror(gate), mirror(diff)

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
            rect(cell, "met1", db.DBox(min(side["m1"].left, end["m1"].left), end["m1"].bottom,
                                       max(side["m1"].right, end["m1"].right), end["m1"].top))
            rect(cell, "psdm", db.DBox(side["box"].left, min(side["box"].top, end["box"].top),
                                       side["box"].right, max(side["box"].bottom, end["box"].bottom)))
    return bottom, top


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


def via(cell, box, lower, upper, square=()):
    """Cut stack from metal lower up to metal upper; every metal in between gets a pad,
    grown for its minimum area upward, or on every side on the metals in square."""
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
            if metal in square:
                side = math.sqrt(1.2 * MIN_AREA[metal])
                pad = widen(pad, side, side)
            else:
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
GAP = 0.6            # between neighbouring devices
ISLAND_GAP = 4.0     # between n-well islands, and between an island and a ring
TRACK_PITCH = 1.0    # met3 channel tracks, room for facing square via pads
TRACK_WIDTH = 0.3
DROP_PITCH = {"met2": 0.6, "met4": 0.8}
WIDE_PITCH = 2.4     # drops of a device on the comparator's floating inputs, which feel every edge
FLOATING_NETS = {"xk.in1", "xk.in2", "xk.in3"}
# the filter's two bypass switches drawn with ug next to their gate drop, as in their
# dummies, and each with its own drop pitch, which sets its gate line's wiring onto ug
# against that of its dummy's line (extracted: 2.10 fF against 2.24 fF for the standard
# pair, 2.08 fF against 1.80 fF for the lvt pair); these pitches left the offset 20 us
# after wake-up within 0.036 mV at every corner, where drops 0.6 um apart left 0.2 mV
SWITCH_PITCH = {"xt.xbg": 1.0, "xt.xhg": 0.85}
DROP_WIDTH = {"met2": 0.3, "met4": 0.4}
PAD_HALF = 0.27      # half the side of a square via pad on met3, grown for its minimum area
JOIN_PADS = 1.2      # via pads on one track nearer than this are joined
TRACK_GAP = 3.0      # between the drops of two nets that share a track
ROW_TO_CHANNEL = 1.5
WIDE_SOURCE = 20.0   # a source this wide carries the output's current, so it keeps its drop too
GROUP_GAP = 2.5      # from the taps over one group to the taps under the next
SPINE_PITCH = 0.8
SPINE_WIDTH = 0.3
RAIL_WIDTH = 1.2     # vdd and vss in the spine
MIM_GAP = 2.0        # from a MIM block's channel to its units
BLOCK_GAP = 1.0      # between MIM blocks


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
# The core is four groups stacked from the bottom, each a short row under a channel of
# met3 tracks and a row over it: the comparator; stage 1 with the calibration switches
# and the DAC's upper units; the signal path (stages 2 and 3, FF1, FF2, the output stage
# and Ra); and the DAC's reference and lower units. A spine of met2 lines right of the
# groups joins every net that leaves a group, and the MIM arrays stand right of the spine
# over clear ground (MIM_BLOCKS). A row is a list of islands (body net, entries); an entry
# is a device name, (name, units) for one of its units, or a dummy.

def split(name, units):
    return (name, units)


PAIR_A, PAIR_B = split("x1.xm1", 4), split("x1.xm2", 4)
DUMMY_PAIR = ("dummy", "nfet_01v8_lvt", 6, 2)

# comparator, in the lowest group, away from the amplifier's nets; its logic under the
# PMOS half of each gate
COMPARATOR_N = ["xk.x%s" % name for name in (
    "k1", "n1", "sn1", "k2", "n2", "sn2", "k3", "n3", "sn3")] + [
    entry for twin, names in (("o3", ("o1", "o2")), ("a3", ("a1", "a2", "a5")), ("h2", ("h1",)),
                              ("w3", ("w1", "w2")), ("i3", ("i1", "i2", "i5")))
    for entry in [("under", "xk.x" + twin)] + ["xk.x" + name for name in names]]
COMPARATOR_P = ["xk.x%s" % name for name in (
    "p1", "sp1", "p2", "sp2", "p3", "sp3", "o3", "o4",
    "a3", "a4", "a6", "h2", "h3", "w3", "w4", "i3", "i4", "i6")]
COMPARATOR_MIMS = [("xk.xcin",), ("xk.xc2",), ("xk.xc3",)]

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
DAC_REFERENCE = ["xt.xpr%d" % k for k in range(4)]
DAC_P = ["xt.xpr%d" % k for k in range(4, 8)] + ["xt.xq", "xt.xcpr", "xt.xcdg", "xt.xcdl"] + \
    [name for name, _ in LOWER_UNITS + TAIL_UNITS]
DAC_N = ["xt.xr"] + ["xt.xnr%d" % k for k in range(10)] + ["xt.xs0", "xt.xs1", "xt.xs2", "xt.xcnr"]


# the DAC's wake timer and the upper gate's filter, under the upper units where the row
# has room: the ramp's NMOS in the gaps between the upper code inverters, the inverters
# after them, then the filter in a well on dg, so that no junction on the held gate ug has
# a voltage across it, and right of the timer, so that the ramp's track ends short of ug's drops
TIMER_GAPS = {"xt.xi7n": ["xt.xrk"], "xt.xi6n": ["xt.xrs"], "xt.xi5n": ["xt.xen"]}
TIMER_N = ["xt.x%s" % name for name in ("an", "bn", "cn", "fn", "gn")]
TIMER_P = ["xt.x%s" % name for name in ("rc", "ep", "ap", "bp", "cp", "fp", "gp")]
FILTER = ["xt.x%sg" % name for name in ("z", "y", "b", "h", "f")]


def steering(bits):
    """Each bit's inverter beside its two switches, over the row; the NMOS halves under them."""
    over = [name for bit in bits for name in ("xt.xi%dp" % bit, "xt.xw%da" % bit, "xt.xw%db" % bit)]
    under = [name for bit in bits for name in (("under", "xt.xi%dp" % bit), "xt.xi%dn" % bit)]
    return over, under


LOWER_STEERING, LOWER_INVERTERS = steering(range(3, -1, -1))
UPPER_STEERING, UPPER_INVERTERS = steering(range(7, 3, -1))
UPPER_INVERTERS = [entry for name in UPPER_INVERTERS for entry in [name] + TIMER_GAPS.get(name, [])]

# stage 1's NMOS inside a p-tap guard ring, which ends under the cascodes, so that
# the input pair stands under the folding sources and the mirror at the spine
INPUT_N = [
    ("under", "xt.xb7_4"),
    # calibration switches on the fb device's gate, and the tail
    "xs.xfn", "xs.xin", "xs.xdn",
    split("x1.xmt", 2), split("x1.xmt", 2),
    # input pair, common centroid with dummies at the ends
    DUMMY_PAIR, PAIR_A, PAIR_B, PAIR_B, PAIR_A, PAIR_A, PAIR_B, PAIR_B, PAIR_A, DUMMY_PAIR,
    # cascode mirror: the cascodes interdigitated, the narrow lower pair side by side
    split("x1.xn1", 2), split("x1.xn2", 2), split("x1.xn2", 2), split("x1.xn1", 2),
    "x1.xm3", "x1.xm4", "x1.xcd",
]

# the DAC's upper switches and units, then the calibration switches, the folding
# sources interdigitated over the input pair, their cascodes and the DAC's steering
# cascodes into the folding nodes, so that stage 1's outputs stand at the spine
INPUT_P = UPPER_STEERING + [name for name, _ in UPPER_UNITS] + \
    ["xs.xfp", "xs.xip", "xs.xdp", "xt.xk1", "xt.xk2",
     split("x1.xmf1", 2), split("x1.xmf2", 2), split("x1.xmf2", 2), split("x1.xmf1", 2),
     "x1.xmc1", "x1.xmc2"]

# the signal path from the range decode outward to the spine: FF2, the class-AB stacks
# beside MP and MN, stages 2 and 3, the floating pair beside its stack twins and FF1,
# so that gp, gn, v2 and the stacks' nets stay short, and Ra at the spine nearest Ca
SIGNAL_N = [
    "xnd3", "xnd4", "xiv2",
    "xf2.xs1", "xf2.xm1", "xf2.xm2", "xf2.xs2",
    # class-AB NMOS stack and its range gates, MN beside its twin
    "xo.xpi", "xo.xgp1", "xo.xgn3", "xo.xgn2", "xo.xcfn", "xo.xn1",
    "xo.xsn", "xo.xmn", "xo.xmn2", "xo.xsn2",
    "x2.xs1", "x2.xm1",
    # the floating NMOS beside its twin, then FF1, which shares its drain
    "xo.xn2", "xo.xmnf", "xo.xmnf2", "xo.xcgn",
    "xf1.xm2", "xf1.xm4", "xf1.xm1", "xf1.xm3", "xf1.xl1", "xf1.xl3", "xf1.xs3", "xf1.xk",
    "x3.xpassn",
]
SIGNAL_P = [
    "xnd1", "xnd2", "xiv1",
    # class-AB PMOS stack and its range gates, MP beside its twin
    "xo.xni", "xo.xcfp", "xo.xgp3", "xo.xgp2", "xo.xgn1", "xo.xp1",
    "xo.xsp", "xo.xmp", "xo.xmp2", "xo.xsp2", "xo.xcgp",
    # stage 2 load beside the stage 3 driver
    "x2.xcv1", "x2.xcv2", "x2.xm2", "x3.xs2", "x3.xm1", "x3.xm2"]
RA_P = ["x3.xpass", "x3.xoff", "x3.xra", "x3.xra2", "x3.xcl", "x3.xran", "x3.xran2", "x3.xcln",
        "x3.xrb", "x3.xrb2", "x3.xcl2", "x3.xrbn", "x3.xrbn2", "x3.xcln2"]

GROUPS = [
    ("comparator", [("vss", COMPARATOR_N)], [("vdd", COMPARATOR_P)], COMPARATOR_MIMS),
    ("input", [("vss", UPPER_INVERTERS + TIMER_N), ("vdd", TIMER_P), ("xt.dg", FILTER), ("ring", INPUT_N)],
     [("vdd", INPUT_P)], []),
    # floating PMOS in their own wells, the lower one with the stack device that twins it
    ("signal", [("vss", SIGNAL_N)],
     [("vdd", SIGNAL_P), ("xo.s1", ["xo.xp2"]), ("gp", ["xo.xmpf"]), ("gp", ["xo.xmpf2"]),
      ("vdd", RA_P)], []),
    # half the DAC's reference mirror under the channel, beside the NMOS mirror that it feeds
    ("dac", [("vdd", DAC_REFERENCE), ("vss", DAC_N + LOWER_INVERTERS)], [("vdd", DAC_P + LOWER_STEERING)], []),
]

# MIM blocks right of the spine, from the bottom, each (name, columns under its
# channel, columns over it, the group whose channel it continues or None): Cm over its
# own channel, then Ca over the 1 nF range's Ca, their channel level with the signal
# path's highest tracks, so that gp, gn and Ra's nodes run straight across to the plates
MIM_BLOCKS = [
    ("cm", [], [("xcm1", "xcm2"), ("xcm3", "xcm4")], None),
    ("ca", [("x3.xcb1", "x3.xcb2"), ("x3.xcb3", "x3.xcb4")],
     [("x3.xca1", "x3.xca2"), ("x3.xca3", "x3.xca4")], "signal"),
]

# within a group, the folding nodes and the DAC's steered nets nearest the row over
# the channel, so that their drops stay short, and the upper diode net dg with them,
# beside the held gate's level, so that the gate lines below cross no drop of dg
TOP_NETS = {"fold1", "fold2", "xt.bus1", "xt.bus2", "xt.h0", "xt.ht", "xt.dg"} | {"xt.n%d" % bit for bit in range(8)}

# the held unit gate on the level nearest the units, above the quiet steered nets, so
# that its drops from the units cross no track
HELD_NETS = {"xt.ug"}

# FF1's gate and drain, each alone on its level between free ones, because beside
# each other and the mirror's nodes they cost 2 deg of phase margin
SOLO_NETS = ["d", "gn"]

# logic nets on levels of their own, a free level between them and the rest, because
# decide beside nb and the DAC's dl kicked the output by 3 mV
LOGIC_NETS = {"decide", "xs.decideb", "azero", "cmp", "en", "pdbuf", "range", "r_en", "r_enb"} | \
    {"trim%d" % bit for bit in range(8)} | {"xt.trim%db" % bit for bit in range(8)} | \
    {"xk.%s" % name for name in ("zero", "zero_b", "hold_b", "idle", "idle_b", "window_b",
                                 "a1", "w1", "i1", "o1", "out3")}

# spine lines from the groups outward: the DAC's and stage 1's nets, vss, the bias and
# logic, vdd, then the nets of the MIM arrays nearest them, so that vss and vdd stand
# between the DAC's gates and out, m, mn, m2 and mn2
SPINE_LAST = ["v1", "d", "gp", "gn", "out", "x3.m", "x3.mn", "x3.m2", "x3.mn2"]
RAILS = ("vss", "vdd")


def fingers(width):
    """Fewest fingers no taller than MAX_FINGER, each on the grid."""
    count = max(1, math.ceil(width / MAX_FINGER - 1e-9))
    while abs(snap(width / count) * count - width) > 1e-6:
        count += 1
    return count


def name_of(entry):
    return entry if isinstance(entry, str) else entry[0]


def place_row(cell, entries, devices, x, y, metal, body, drops, ties, anchors):
    """Draw one row of devices from x; note each terminal's drop (net, x, pin box, metal),
    in ties each source bar on the island's body net, which its tap strip takes, and in
    anchors where each device starts. An entry ("under", name) moves on to the device
    name of the row over the channel, once an earlier drawing has placed it."""
    for entry in entries:
        if isinstance(entry, tuple) and entry[0] == "under":
            x = max(x, anchors.get(entry[1], x + 1.0) - 1.0)
            continue
        if isinstance(entry, tuple) and entry[0] == "dummy":
            _, model, width, length = entry
            pins = ["vss"] * 4 if model.startswith("n") else ["vdd"] * 4
        else:
            name, units = entry if isinstance(entry, tuple) else (entry, 1)
            if name not in devices:
                raise ValueError("%s is placed twice or is not in the schematic" % name)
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
        flip = metal == "met4"
        drawn = mos(cell, x + 1.0, y, model[0], width, length, count, "lvt" in model, flip)
        anchors.setdefault(name_of(entry), drawn["box"].left)

        # one drop a terminal, spaced along the device, bars lengthened where short;
        # a source on the body net goes to the tap strip instead, and a wide one to both
        tied = source == (body if body != "ring" else "vss")
        terminals = [(gate, "g"), (drain, "d")]
        if tied:
            ties.append(drawn["s"])
        if not tied or width > WIDE_SOURCE:
            terminals.append((source, "s"))
        pitch = WIDE_PITCH if {drain, gate, source} & FLOATING_NETS else DROP_PITCH[metal]
        pitch = SWITCH_PITCH.get(name_of(entry), pitch)
        at = drawn["g"].center().x
        right = drawn["box"].right
        for net, bar in terminals:
            if bar != "g":
                at = max(drawn[bar].left + 0.2, at + pitch)
            box = drawn[bar]
            if at + 0.25 > box.right:
                box = rect(cell, "met1", db.DBox(box.left, box.bottom, at + 0.25, box.top))
                drawn[bar] = box
                right = max(right, box.right)
            drops.append((net, at, box, metal))
        drawn["box"] = db.DBox(drawn["box"].left, drawn["box"].bottom, right, drawn["box"].top)
        yield drawn
        x = right + GAP


def tie(cell, bars, strip):
    """Join source bars to the met1 of the tap strip beside them."""
    for bar in bars:
        at = bar.center().x
        low, high = sorted((bar.center().y, strip.center().y))
        rect(cell, "met1", db.DBox(at - 0.2, low - 0.2, at + 0.2, high + 0.2))


def draw_row(cell, islands, devices, x, y, under, drops, anchors):
    """Draw a row of islands from x, device bottoms at y. A row under its channel
    has its taps below it and drops in met2; a row over it, taps above and drops in met4.
    Returns the row's bounding box."""
    metal = "met2" if under else "met4"
    boxes = []
    for body, entries in islands:
        first = x
        inset = 1.6 if body == "ring" else 1.2
        ties = []
        island = list(place_row(cell, entries, devices, x + inset, y, metal, body, drops, ties, anchors))
        if not island:
            raise ValueError("an island of %s has no device" % body)
        inside = bound(drawn["box"] for drawn in island)

        # stage 1's NMOS inside a p-tap ring, tied from the side that faces the channel
        if body == "ring":
            bottom, top = guard_ring(cell, inside.enlarged(0.5, 0.5))
            near, far = (top, bottom) if under else (bottom, top)
            drops.append(("vss", near["box"].left + 1.0, near["m1"], metal))
            tie(cell, ties, far["m1"])
            boxes += [bottom["box"], top["box"], inside]
            x = max(bottom["box"].right, top["box"].right) + ISLAND_GAP
            continue

        # a tap strip on the side away from the channel; only vss taps the substrate
        kind = "p" if body == "vss" else "n"
        strip = tap(cell, first, inside.bottom - 1.2 if under else inside.top + 0.6, kind,
                    inside.right - first)
        drops.append((body, first + 0.6, strip["m1"], metal))
        tie(cell, ties, strip["m1"])
        if kind == "n":
            well = strip["well"]
            for drawn in island:
                well += drawn["well"]
            rect(cell, "nwell", well)
            boxes.append(well)
        boxes += [strip["box"], inside]
        x = inside.right + ISLAND_GAP
    return bound(boxes)


def spans_of(drops):
    spans = {}
    for net, at, _, _ in drops:
        left, right = spans.get(net, (at, at))
        spans[net] = (min(left, at), max(right, at))
    return spans


def pack_tracks(spans, first=(), solo=(), top=(), logic=(), last=(), held=()):
    """Track level of each net: the nets in first one a level, then the logic nets
    apart, each solo net alone between free levels, the rest, the nets in top, the held
    nets, and last the nets in last one a level; each net of a group on the lowest level
    free by its left end."""
    levels = {net: k for k, net in enumerate(net for net in first if net in spans)}
    placed = set(levels) | set(last)
    held = [net for net in spans if net in held and net not in placed]
    placed |= set(held)
    logic = [net for net in spans if net in logic and net not in placed]
    solo = [[net] for net in solo if net in spans and net not in placed]
    upper = [net for net in spans if net in top and net not in placed]
    rest = [net for net in spans if net not in placed and net not in logic and net not in upper
            and [net] not in solo]
    groups = [(logic, 1)] + [(net, 1) for net in solo] + [(rest, 1), (upper, 0), (held, 0)]
    for group, free in groups:
        if not group:
            continue
        base = (max(levels.values()) + 1 + free) if levels else 0
        ends = []
        for net in sorted(group, key=lambda net: (spans[net][0], net)):
            left, right = spans[net]
            open_levels = [k for k, end in enumerate(ends) if end + TRACK_GAP < left]
            if open_levels:
                ends[open_levels[0]] = right
                levels[net] = base + open_levels[0]
            else:
                ends.append(right)
                levels[net] = base + len(ends) - 1
    base = max(levels.values()) + 1 if levels else 0
    levels.update({net: base + k for k, net in enumerate(last)})
    return levels


def draw_mims(cell, columns, x, mims, track_y, drops, floor=0.0, ceiling=None):
    """Draw MIM columns from x, above the highest track of their nets and no lower than
    floor, each plate strapped down to its track; or, given a ceiling, below the lowest
    track and under the ceiling, strapped up. Returns the units' bounding box."""
    nets = [net for column in columns for net in mims[column[0]]["pins"]]
    boxes = []
    for column in columns:
        first = mims[column[0]]
        if any(mims[name]["pins"] != first["pins"] or mims[name]["w"] != first["w"] for name in column):
            raise ValueError("the units of a MIM column differ: %s" % ", ".join(column))
        width, length = first["w"], first["l"]
        pitch_x, pitch_y = mim_pitch(width, length)
        if ceiling is None:
            bottom = max(floor, max(track_y[net] for net in nets) + MIM_GAP)
        else:
            bottom = min(ceiling, min(track_y[net] for net in nets) - MIM_GAP) - \
                (len(column) - 1) * pitch_y - length
        units = [mim(cell, x, bottom + k * pitch_y, width, length) for k in range(len(column))]
        for net, plate in zip(first["pins"], ("top", "bot")):
            at = units[0][plate].center().x
            y = track_y[net]
            reach = units[-1][plate].top if ceiling is None else units[0][plate].bottom
            rect(cell, "met4", db.DBox(at - 0.3, min(y - 0.3, reach), at + 0.3, max(y + 0.3, reach)))
            via(cell, db.DBox(at - 0.2, y - 0.2, at + 0.2, y + 0.2), "met3", "met4")
            drops.append((net, at, None, None))
        boxes += [unit["box"] for unit in units]
        x += pitch_x + 2.0
    return bound(boxes)


def block_nets(under, over, mims):
    """Nets of a MIM block's channel from the bottom, column by column: the bottom plate
    of the column under it, the top plates' net, then the bottom plate of the column
    over it. A strap from below then never reaches past one from above at the same x,
    and each top plate's track lies between its own bottom plates'. A net on more than
    one plate, such as a rail, takes the level of its last place."""
    nets, pairs = [], []
    for lower, upper in zip(under or [None] * len(over), over or [None] * len(under)):
        pins = [mims[column[0]]["pins"] for column in (lower, upper) if column]
        if len(pins) == 2 and pins[0][0] != pins[1][0]:
            raise ValueError("MIM columns over each other have different top plates")
        nets += ([pins[0][1]] if lower else []) + [pins[0][0]] + ([pins[-1][1]] if upper else [])
        if lower and upper:
            pairs.append((pins[0][1], pins[1][1]))
    order = list(reversed(dict.fromkeys(reversed(nets))))
    for below, above in pairs:
        if below != above and order.index(below) > order.index(above):
            raise ValueError("the straps of bottom plates %s and %s would overlap" % (below, above))
    return order


def mim_block_width(columns, mims):
    return sum(mim_pitch(mims[column[0]]["w"], mims[column[0]]["l"])[0] + 2.0 for column in columns)


def draw_drops(cell, drops, track_y):
    """Join each pin to its net's track."""
    for net, at, box, metal in drops:
        if box is None:
            continue
        half = DROP_WIDTH[metal] / 2
        pin = db.DBox(at - 0.1, box.center().y - 0.1, at + 0.1, box.center().y + 0.1)
        via(cell, pin, "met1", metal)
        y = track_y[net]
        rect(cell, metal, db.DBox(at - half, min(pin.bottom, y - 0.2), at + half, max(pin.top, y + 0.2)))
        via(cell, db.DBox(at - 0.1, y - 0.1, at + 0.1, y + 0.1), *sorted((metal, "met3")), square=("met3",))


def draw_tracks(cell, drops, track_y, ends):
    """Draw each track from its first drop to its last, or on to its spine line;
    via pads closer than a spacing are joined, so that no notch is left between them."""
    for net, y in track_y.items():
        spots = sorted(at for name, at, _, _ in drops if name == net)
        if net in ends:
            spots.append(ends[net])
        rect(cell, "met3", db.DBox(spots[0] - 0.5, y - TRACK_WIDTH / 2, spots[-1] + 0.5, y + TRACK_WIDTH / 2))
        for left, right in zip(spots, spots[1:]):
            if right - left < JOIN_PADS:
                rect(cell, "met3", db.DBox(left, y - PAD_HALF, right, y + PAD_HALF))


def spine_order(places):
    """Nets that join more than one group or MIM block, in the spine's order from the left."""
    shared = [net for net in sorted(places) if len(places[net]) > 1]
    last = [net for net in SPINE_LAST if net in shared]
    rest = [net for net in shared if net not in last and net not in RAILS]
    dac = [net for net in rest if net.startswith(("xt.", "x1.", "fold"))]
    middle = [net for net in rest if net not in dac]
    return dac + ["vss"] + middle + ["vdd"] + last


def spine_lines(order, left):
    """Centre and width of each spine line, from x = left."""
    lines, edge = {}, left
    for net in order:
        width = RAIL_WIDTH if net in RAILS else SPINE_WIDTH
        pad = max(width, 0.37)
        lines[net] = (edge + pad / 2, width)
        edge += pad + 0.45
    return lines, edge


def draw_cell(layout, plan=None, anchors=None):
    """Draw the core. Without a plan only the rows are drawn, to learn where each
    device and each group's drops land; the plan then gives every group its packed
    track levels. anchors holds where an earlier drawing placed each device."""
    placed = {}
    if anchors is None:
        anchors = {}
    cell = layout.create_cell(CELL)
    subckts = read_netlists()
    devices = flatten(subckts, CELL, subckts[CELL]["ports"])
    mims = {name: devices.pop(name) for name in list(devices) if devices[name]["model"].startswith("cap")}
    listed = [name for _, _, _, columns in GROUPS for column in columns for name in column] + \
        [name for _, under, over, _ in MIM_BLOCKS for column in under + over for name in column]
    if sorted(mims) != sorted(listed):
        raise ValueError("MIM units in the schematic and in the floorplan differ")

    # groups from the bottom, each with its own channel
    groups = {}
    y = 0.0
    for name, under, over, columns in GROUPS:
        drops = []
        lower = draw_row(cell, under, devices, 0.0, y + 1.6, True, drops, dict(anchors))
        channel = lower.top + ROW_TO_CHANNEL
        levels = plan["levels"][name] if plan else {}
        track_y = {net: channel + level * TRACK_PITCH for net, level in levels.items()}
        count = max(levels.values()) + 1 if levels else 0
        row_y = channel + count * TRACK_PITCH + ROW_TO_CHANNEL
        left = 2.0 + mim_block_width(columns, mims) + 4.0 if columns else 0.0
        upper = draw_row(cell, over, devices, left, row_y, False, drops, placed)
        boxes = [lower, upper]
        if columns:
            if not plan:
                track_y = {net: channel for column in columns for net in mims[column[0]]["pins"]}
            boxes.append(draw_mims(cell, columns, 2.0, mims, track_y, drops, row_y + 0.5))
        box = bound(boxes)
        groups[name] = {"drops": drops, "track_y": track_y, "box": box}
        y = box.top + GROUP_GAP
    if devices:
        raise ValueError("devices left out of the floorplan: %s" % ", ".join(sorted(devices)))

    # which groups each net reaches
    places = {}
    for name, group in groups.items():
        for net, _, _, _ in group["drops"]:
            places.setdefault(net, set()).add(name)
    for name, under, over, level in MIM_BLOCKS:
        for net in block_nets(under, over, mims):
            places.setdefault(net, set()).add(name)
            if level and places[net] == {name, level}:
                places[net] = {level}
    rows_right = max(max(at for _, at, _, _ in group["drops"]) for group in groups.values())
    rows_right = max([rows_right] + [group["box"].right for group in groups.values()])
    order = spine_order(places)
    lines, spine_right = spine_lines(order, rows_right + 3.0)
    if not plan:
        first = {level: block_nets(under, over, mims) for _, under, over, level in MIM_BLOCKS if level}
        return cell, groups, places, lines, placed, first

    # MIM blocks right of the spine, from the bottom, each a channel with columns under
    # it strapped up and columns over it strapped down; a block level with a group takes
    # that group's tracks for its nets, and every other block stands over the last
    mim_left = spine_right + 3.0
    y = 0.0
    blocks = {}
    for name, under, over, level in MIM_BLOCKS:
        nets = block_nets(under, over, mims)
        if level:
            track_y = {net: groups[level]["track_y"][net] for net in nets}
        else:
            track_y = {net: y + 0.8 + k * TRACK_PITCH for k, net in enumerate(nets)}
        drops, boxes = [], []
        if under:
            boxes.append(draw_mims(cell, under, mim_left, mims, track_y, drops, ceiling=min(track_y.values())))
            if boxes[-1].bottom < y - BLOCK_GAP:
                raise ValueError("MIM block %s reaches into the one under it" % name)
        if over:
            boxes.append(draw_mims(cell, over, mim_left, mims, track_y, drops, floor=y))
        blocks[name] = {"drops": drops, "track_y": track_y, "level": level}
        y = max(y, bound(boxes).top + BLOCK_GAP)

    # drops, tracks and spine; a track level with a MIM block runs on to its plates
    ends = {net: lines[net][0] for net in lines}
    for block in blocks.values():
        if block["level"]:
            for net in block["track_y"]:
                if net not in lines:
                    ends[net] = min(at for name, at, _, _ in block["drops"] if name == net)
    reach = {}
    for place in list(groups.values()) + list(blocks.values()):
        draw_drops(cell, place["drops"], place["track_y"])
        draw_tracks(cell, place["drops"], place["track_y"], ends)
        for net, track in place["track_y"].items():
            if net in lines:
                reach.setdefault(net, []).append(track)
    for net, (at, width) in lines.items():
        low, high = min(reach[net]), max(reach[net])
        rect(cell, "met2", db.DBox(at - width / 2, low - 0.2, at + width / 2, high + 0.2))
        for track in reach[net]:
            via(cell, db.DBox(at - 0.1, track - 0.1, at + 0.1, track + 0.1), "met2", "met3", square=("met3",))

    # port labels on their first track
    for port in subckts[CELL]["ports"]:
        for place in groups.values():
            spots = [at for net, at, _, _ in place["drops"] if net == port]
            if spots:
                label(cell, "met3", port, db.DPoint(min(spots), place["track_y"][port]))
                break
        else:
            raise ValueError("port %s reaches no group" % port)
    return cell


def plan_tracks(groups, places, lines, level_with):
    """Pack each group's tracks; a net that leaves the group runs on to its spine line,
    and the nets of a MIM block level with the group take its highest levels in order."""
    levels = {}
    for name, group in groups.items():
        spans = spans_of(group["drops"])
        mim_nets = []
        for net, at, box, _ in group["drops"]:
            if box is None and net not in mim_nets:
                mim_nets.append(net)
        right = max(right for _, right in spans.values())
        for net in spans:
            if net in lines:
                spans[net] = (spans[net][0], lines[net][0])
            elif net in level_with.get(name, []):
                spans[net] = (spans[net][0], right + 1000.0)
        levels[name] = pack_tracks(spans, first=mim_nets, solo=SOLO_NETS, top=TOP_NETS, logic=LOGIC_NETS,
                                   last=level_with.get(name, []), held=HELD_NETS)
    return {"levels": levels}


def draw_core(layout):
    """Draw once to learn where the devices over each channel start, once more with
    the devices under it lined up to learn where each group's drops land, then with
    packed tracks."""
    anchors = draw_cell(db.Layout())[4]
    _, groups, places, lines, _, level_with = draw_cell(db.Layout(), None, anchors)
    return draw_cell(layout, plan_tracks(groups, places, lines, level_with), anchors)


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
