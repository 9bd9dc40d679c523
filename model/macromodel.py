# Nodal small-signal macromodel of the four-stage buffer
import numpy as np

NODES = ("v1", "v2", "gp", "gn", "m", "out")
INDEX = {name: k for k, name in enumerate(NODES)}


def stamp_admittance(matrix, a, b, value):
    if a is not None:
        matrix[INDEX[a], INDEX[a]] += value
    if b is not None:
        matrix[INDEX[b], INDEX[b]] += value
    if a is not None and b is not None:
        matrix[INDEX[a], INDEX[b]] -= value
        matrix[INDEX[b], INDEX[a]] -= value


def stamp_gm(matrix, out, control, gm):
    """Current gm*v(control) drawn out of node out."""
    matrix[INDEX[out], INDEX[control]] += gm


def matrices(p):
    size = len(NODES)
    g = np.zeros((size, size))
    c = np.zeros((size, size))

    # stage 1 output and Miller capacitor
    stamp_admittance(g, "v1", None, p["g1"])
    stamp_admittance(c, "v1", None, p["c1"])
    stamp_admittance(c, "v1", "out", p["cm"])

    # stage 2, NMOS into a diode load
    stamp_gm(g, "v2", "v1", p["gm2"])
    stamp_admittance(g, "v2", None, p["g2"])
    stamp_admittance(c, "v2", None, p["c2"])

    # stage 3, PMOS mirror of the diode, into gp with the Ra-Ca load
    stamp_gm(g, "gp", "v2", p["gm3"])
    stamp_admittance(g, "gp", None, p["ggp"])
    stamp_admittance(c, "gp", None, p["cgp"])
    stamp_admittance(c, "gp", "m", p["ca"])
    stamp_admittance(g, "m", None, 1.0 / p["ra"])
    stamp_admittance(c, "m", None, p["cm_node"])

    # floating class-AB pair from gp to gn
    stamp_gm(g, "gp", "gp", p["gmpf"])
    stamp_gm(g, "gp", "gn", -p["gmnf"])
    stamp_gm(g, "gn", "gp", -p["gmpf"])
    stamp_gm(g, "gn", "gn", p["gmnf"])
    stamp_admittance(g, "gn", None, p["ggn"])
    stamp_admittance(c, "gn", None, p["cgn"])

    # output devices and FF2
    stamp_gm(g, "out", "gp", p["gmp"])
    stamp_gm(g, "out", "gn", p["gmn"])
    stamp_gm(g, "out", "v1", p["gmf2"])
    stamp_admittance(g, "out", None, p["gout"])
    stamp_admittance(c, "out", None, p["cl"])
    return g, c


def input_vector(p):
    """Currents into each node per volt of v(inp) - v(fb)."""
    drive = np.zeros(len(NODES))
    drive[INDEX["v1"]] = -p["gm1"]
    d = p["gm1"] / 2.0 / p["gmm"]
    drive[INDEX["gn"]] = -p["gmf1"] * d
    return drive


def open_loop(p, freq):
    g, c = matrices(p)
    drive = input_vector(p)
    out = INDEX["out"]
    gain = []
    for f in freq:
        y = g + 2j * np.pi * f * c
        gain.append(np.linalg.solve(y, drive)[out])
    return np.array(gain)


def poles(p, closed=False):
    g, c = matrices(p)
    if closed:
        g = g.copy()
        g[:, INDEX["out"]] += input_vector(p)
    values = np.linalg.eigvals(np.linalg.solve(c, -g))
    return np.sort_complex(values)


def loop_figures(p, fmin=1e-2, fmax=1e9, points=2000):
    freq = np.logspace(np.log10(fmin), np.log10(fmax), points)
    a = open_loop(p, freq)
    mag = np.abs(a)
    phase = np.unwrap(np.angle(a)) * 180 / np.pi
    k = np.nonzero(mag < 1)[0][0]
    ugb = freq[k]
    return 20 * np.log10(mag[0]), ugb, 180 + phase[k]
