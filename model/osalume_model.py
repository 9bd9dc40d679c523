# Osalume buffer model: poles, zeros and slewing

import dataclasses
import math

import control
import numpy as np
from scipy.integrate import solve_ivp
from scipy.linalg import eigvals
from scipy.optimize import brentq

# Named elements of the nodal equations (G + sC) v = b_inp v(inp) + b_fb v(fb).
# A transconductance (out, control) draws gm v(control) out of node out; a
# capacitance (a, b) sits between two nodes, b None for ground.
TRANSCONDUCTANCES = {
    "gmm": ("v1", "d", "stage 1 mirror, d to v1"),
    "gm2": ("v2", "v1", "stage 2"),
    "gm3": ("gp", "v2", "stage 3"),
    "gmf1": ("gn", "d", "FF1"),
    "gnp": ("gp", "gn", "floating pair, gn to gp"),
    "gpn": ("gn", "gp", "floating pair, gp to gn"),
    "gmp": ("out", "gp", "MP"),
    "gmn": ("out", "gn", "MN"),
    "gmf2": ("out", "v1", "FF2"),
}
CONDUCTANCES = {
    "g1": ("v1", "stage 1 output"),
    "gd": ("d", "stage 1 mirror diode"),
    "g2": ("v2", "stage 2 output"),
    "ggp": ("gp", "stage 3 output and floating pair"),
    "gra": ("m", "Ra, half on gp"),
    "gran": ("mn", "Ra, half on gn"),
    "gra2": ("m2", "Ra of the 1 nF range, half on gp"),
    "gran2": ("mn2", "Ra of the 1 nF range, half on gn"),
    "ggn": ("gn", "FF1 output and floating pair"),
    "gout": ("out", "output stage"),
}
CAPACITANCES = {
    "cm": ("v1", "out", "Miller capacitor"),
    "ca": ("gp", "m", "Ca, half on gp"),
    "can": ("gn", "mn", "Ca, half on gn"),
    "cb": ("gp", "m2", "Ca of the 1 nF range, half on gp"),
    "cbn": ("gn", "mn2", "Ca of the 1 nF range, half on gn"),
    "c1": ("v1", None, "v1 to ground"),
    "cd": ("d", None, "d to ground"),
    "c2": ("v2", None, "v2 to ground"),
    "cgp": ("gp", None, "gp to ground"),
    "cmid": ("m", None, "Ra-Ca middle node to ground"),
    "cmid2": ("m2", None, "1 nF range middle node to ground"),
    "cmidn": ("mn", None, "gn's Ra-Ca middle node to ground"),
    "cmidn2": ("mn2", None, "gn's 1 nF range middle node to ground"),
    "cgn": ("gn", None, "gn to ground"),
    "cout": ("out", None, "output node to ground, without the line"),
}


# top of the band that the block simulations resolve, five times their last point
BAND_HZ = 5e8


class ModelError(Exception):
    pass


@dataclasses.dataclass(eq=False)
class Model:
    """The linearised buffer at one operating point, with its large-signal limits.

    params holds the named elements in siemens and farads. coupling_g and
    coupling_c hold what the block simulations measured beyond them (gate-drain
    overlaps, hidden cascode nodes), so that the named elements can be edited
    on their own. b_inp and b_fb are the currents that stage 1 pushes into each
    node per volt of inp and fb. line is the load on out. i_up and i_down are
    the largest currents that stage 1 pushes into v1 for a rising and a falling
    step; line_up and line_down the largest that the output pushes into the line.
    """

    nodes: tuple
    params: dict
    b_inp: np.ndarray
    b_fb: np.ndarray
    line: float
    coupling_g: np.ndarray = None
    coupling_c: np.ndarray = None
    i_up: float = math.inf
    i_down: float = math.inf
    line_up: float = math.inf
    line_down: float = math.inf

    def __post_init__(self):
        self.nodes = tuple(self.nodes)
        self.index = {name: k for k, name in enumerate(self.nodes)}
        self.params = dict(self.params)
        self.b_inp = np.asarray(self.b_inp, dtype=float)
        self.b_fb = np.asarray(self.b_fb, dtype=float)
        size = len(self.nodes)
        for name in ("coupling_g", "coupling_c"):
            value = getattr(self, name)
            value = np.zeros((size, size)) if value is None else np.asarray(value, dtype=float)
            if value.shape != (size, size):
                raise ModelError(f"{name} is {value.shape[0]} by {value.shape[1]}, not {size} by {size}")
            setattr(self, name, value)

    def copy(self, **changes):
        return dataclasses.replace(self, **changes)

    # nodal matrices
    def matrices(self):
        g = self.coupling_g.copy()
        c = self.coupling_c.copy()
        for name, (out, control_node, _) in TRANSCONDUCTANCES.items():
            if out in self.index and control_node in self.index:
                g[self.index[out], self.index[control_node]] += self.params.get(name, 0.0)
        for name, (node, _) in CONDUCTANCES.items():
            if node in self.index:
                g[self.index[node], self.index[node]] += self.params.get(name, 0.0)
        for name, (a, b, _) in CAPACITANCES.items():
            if a not in self.index or (b is not None and b not in self.index):
                continue
            value = self.params.get(name, 0.0)
            c[self.index[a], self.index[a]] += value
            if b is not None:
                c[self.index[b], self.index[b]] += value
                c[self.index[a], self.index[b]] -= value
                c[self.index[b], self.index[a]] -= value
        c[self.index["out"], self.index["out"]] += self.line
        return g, c

    def dynamics(self):
        """A and C^-1 of x' = A x + C^-1 i, with every mode above the band that the
        block simulations resolve reflected into the left half-plane. Those modes
        come from the capacitances' unequal pairs read at 1 MHz, they can land in
        the right half-plane at tens of gigahertz, and near the crossover they act
        as a static gain either way."""
        g, c = self.matrices()
        try:
            c_inverse = np.linalg.inv(c)
        except np.linalg.LinAlgError:
            raise ModelError("the capacitance matrix is singular, so a node has no capacitance") from None
        a = -c_inverse @ g
        values, vectors, reflected = self.fast_unstable_modes(a)
        if np.any(reflected):
            values = np.where(reflected, -values.real + 1j * values.imag, values)
            a = (vectors @ np.diag(values) @ np.linalg.inv(vectors)).real
        return a, c_inverse

    @staticmethod
    def fast_unstable_modes(a):
        values, vectors = np.linalg.eig(a)
        return values, vectors, (np.abs(values) > 2 * math.pi * BAND_HZ) & (values.real > 0)

    @property
    def reflected(self):
        """How many modes dynamics() reflects."""
        g, c = self.matrices()
        return int(np.count_nonzero(self.fast_unstable_modes(-np.linalg.solve(c, g))[2]))

    def state_space(self):
        """Open loop from fb to out, with inp held."""
        a, c_inverse = self.dynamics()
        b = (c_inverse @ self.b_fb).reshape(-1, 1)
        out = np.zeros((1, len(self.nodes)))
        out[0, self.index["out"]] = 1.0
        return control.ss(a, b, out, 0.0)

    def loop_gain(self, frequencies):
        """Return ratio around the unity-gain loop, positive at DC."""
        a, c_inverse = self.dynamics()
        b = c_inverse @ self.b_fb
        out = self.index["out"]
        identity = np.eye(len(self.nodes))
        values = [-np.linalg.solve(2j * math.pi * f * identity - a, b)[out] for f in frequencies]
        return np.array(values)

    def poles(self):
        return np.sort_complex(control.poles(self.state_space()))

    def zeros(self):
        """Finite zeros of the loop, from the pencil of its state-space form."""
        system = self.state_space()
        size = system.nstates
        pencil = np.block([[system.A, system.B], [system.C, system.D]])
        mass = np.zeros((size + 1, size + 1))
        mass[:size, :size] = np.eye(size)
        values = eigvals(pencil, mass)
        return np.sort_complex(values[np.isfinite(values)])

    def check_stable_open_loop(self):
        poles = self.poles()
        scale = np.max(np.abs(poles))
        unstable = poles[poles.real > 1e-9 * scale]
        if unstable.size:
            listed = ", ".join(f"{p / (2 * math.pi):.4g} Hz" for p in unstable)
            raise ModelError(f"the open loop has a right-half-plane pole ({listed})")

    def margins(self, fmin=1e-3, fmax=1e10, points=1301):
        """DC loop gain in dB, unity-gain bandwidth in Hz and phase margin in degrees."""
        self.check_stable_open_loop()
        dc = float(np.real(self.loop_gain([0.0])[0]))
        if dc <= 1:
            raise ModelError(f"the DC loop gain is {dc:.3g}, not above 1")

        # Find the first fall through 1 on a log grid
        frequencies = np.logspace(math.log10(fmin), math.log10(fmax), points)
        loop = self.loop_gain(frequencies)
        level = np.log(np.abs(loop))
        falls = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
        if falls.size == 0:
            raise ModelError("the loop gain never falls through 1")
        k = falls[0]

        # Refine the crossover, then carry the unwrapped phase to it
        crossover = brentq(lambda f: math.log(abs(self.loop_gain([f])[0])),
                           frequencies[k], frequencies[k + 1], xtol=1e-6 * frequencies[k])
        phase = np.unwrap(np.angle(loop))
        step = np.angle(self.loop_gain([crossover])[0] / loop[k])
        margin = 180 + math.degrees(phase[k] + step)
        return 20 * math.log10(dc), crossover, margin

    def stage1_transconductance(self):
        """Current drawn out of v1 per volt of inp less fb at DC, with v1 and out held
        as the drive deck holds them: the pair's share and the mirror's together."""
        g, _ = self.matrices()
        v1, out = self.index["v1"], self.index["out"]
        others = [k for k in range(len(self.nodes)) if k not in (v1, out)]
        b_diff = (self.b_inp - self.b_fb) / 2
        inner = np.linalg.solve(g[np.ix_(others, others)], b_diff[others])
        return -(b_diff[v1] - g[v1, others] @ inner)

    def closed_conductances(self, g):
        """G with fb tied to out, as in the unity-gain loop."""
        return g - np.outer(self.b_fb, np.eye(len(self.nodes))[self.index["out"]])

    def closed_loop_poles(self):
        a, c_inverse = self.dynamics()
        closed = a + c_inverse @ np.outer(self.b_fb, np.eye(len(self.nodes))[self.index["out"]])
        return np.sort_complex(np.linalg.eigvals(closed))

    # large-signal step
    def step(self, size, edge=10e-9, stop=10e-6, points=2001):
        """Output after an input step of size volts, from rest, as deviation from the
        final level. Stage 1 saturates at i_up or i_down and the output at line_up or
        line_down; between those limits the model is the linear one."""
        g, c = self.matrices()
        out = self.index["out"]
        v1 = self.index["v1"]
        closed = self.closed_conductances(g)
        b_diff = (self.b_inp - self.b_fb) / 2
        b_common = self.b_inp + self.b_fb

        # Start at rest, the step still ahead
        rest = np.linalg.solve(closed, self.b_inp * (-size))
        a, c_inverse = self.dynamics()
        # Saturate the pair and its mirror together, so that v1 gets i_up or i_down
        gm_v1 = self.stage1_transconductance()
        if gm_v1 <= 0:
            raise ModelError("a rise of inp does not pull v1 down, so stage 1's sign is wrong")
        limit_up = self.i_up / gm_v1
        limit_down = self.i_down / gm_v1

        def source(t):
            return -size * (1.0 - min(t / edge, 1.0))

        def derivative(t, x):
            vin = source(t)
            vd = vin - x[out]
            vcm = (vin + x[out]) / 2
            drive = b_diff * saturate(vd, limit_up if vd >= 0 else limit_down) + b_common * vcm
            device = -(g[out] @ x)
            drive[out] += min(max(device, -self.line_down), self.line_up) - device
            return a @ x + c_inverse @ drive

        times = np.linspace(0.0, stop, points)
        solution = solve_ivp(derivative, (0.0, stop), rest, method="LSODA", t_eval=times,
                             rtol=1e-7, atol=1e-10, max_step=times[1])
        if not solution.success:
            raise ModelError(f"the step did not integrate: {solution.message}")
        return solution.t, solution.y[out]


def saturate(value, limit):
    if math.isinf(limit):
        return value
    return limit * math.tanh(value / limit)


def settling_time(times, output, band_fraction=0.01, tail=0.1):
    """Time until the output last leaves the band around its final level, from the
    step's start. The final level is the mean over the record's last tenth, and the
    band is a fraction of the whole step."""
    final = np.mean(output[times >= times[-1] * (1 - tail)])
    band = band_fraction * abs(final - output[0])
    outside = np.flatnonzero(np.abs(output - final) > band)
    if outside.size == 0:
        raise ModelError("the output never leaves the band, so there is no step to time")
    last = outside[-1]
    if last == len(output) - 1:
        raise ModelError("the output has not settled by the end of the step")
    edge = final + math.copysign(band, output[last] - final)
    fraction = (edge - output[last]) / (output[last + 1] - output[last])
    return times[last] + fraction * (times[last + 1] - times[last])


def from_blocks(measured, line, drive):
    """Name the elements of the measured node admittances.

    Every figure comes from model/blocks.py, whose decks run on the netlist that
    signoff supplies for the corner ($SIGNOFF_NETLIST: the core as extracted from
    its layout, the bias as schematic) with the buffer's own top level:
    - g, c: the admittance deck, a current injected into each node in turn with
      the loop closed at DC and no line, read at 100 Hz (G) and 1 MHz (C);
    - b_inp, b_fb: the same deck, an AC volt on inp and on fb;
    - drive: the drive deck, the loop open and the input stepped.
    The line is the bench's, an ideal capacitor.
    drive holds the full-input limits of the rising (up) and falling (down) step:
    stage 1's current into v1 and the current into the line.
    Whatever the named elements leave over stays in the coupling matrices.
    """
    nodes = tuple(measured["nodes"])
    index = {name: k for k, name in enumerate(nodes)}
    g = np.asarray(measured["g"], dtype=float)

    # Keep the capacitance matrix whole. Its unequal off-diagonal pairs are the
    # transistors' own transcapacitances and the excess phase of hidden nodes, and
    # its symmetric part alone need not be positive definite.
    c = np.asarray(measured["c"], dtype=float)
    params = {}

    # Name the transconductances and node conductances
    for name, (out, control_node, _) in TRANSCONDUCTANCES.items():
        if out in index and control_node in index:
            params[name] = g[index[out], index[control_node]]
    for name, (node, _) in CONDUCTANCES.items():
        if node in index:
            params[name] = g[index[node], index[node]]

    # Name the coupling capacitors, then what each node keeps to ground
    for name, (a, b, _) in CAPACITANCES.items():
        if b is not None and a in index and b in index:
            params[name] = -(c[index[a], index[b]] + c[index[b], index[a]]) / 2
    for name, (a, b, _) in CAPACITANCES.items():
        if b is None and a in index:
            coupled = sum(params[other] for other, (x, y, _) in CAPACITANCES.items()
                          if y is not None and a in (x, y) and other in params)
            params[name] = c[index[a], index[a]] - coupled

    # Keep the rest as couplings
    bare = Model(nodes, params, measured["b_inp"], measured["b_fb"], 0.0)
    named_g, named_c = bare.matrices()
    model = Model(nodes, params, measured["b_inp"], measured["b_fb"], line,
                  coupling_g=g - named_g, coupling_c=c - named_c,
                  i_up=drive["stage1_up"], i_down=drive["stage1_down"],
                  line_up=drive["line_up"], line_down=drive["line_down"])
    if model.stage1_transconductance() <= 0:
        raise ModelError("a rise of inp does not pull v1 down, so stage 1's sign is wrong")
    return model
