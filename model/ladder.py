#------------------------------------------------------------------------------
# ladder.py  gm-C model of the tuned third-order ladder
#------------------------------------------------------------------------------
from dataclasses import dataclass

import control
import numpy as np
from scipy.optimize import brentq

from model.blocks import NODES

PASSBAND_HZ = 5e6

#---------------------------------------------------------------- signal path
# source and input coupling of the datasheet's test set-up, per side
R_SOURCE = 50.0
COUPLING_UNITS = 6
C_BIAS_WIRE = 15e-15
C_LOAD = 250e-15

# replica cells in parallel
REPLICA_CELLS = 2

# differential nodes: after the source resistor, core input, C1, C2, C3
STATES = ["x", "in", "n1", "n2", "out"]

# (input node, output node, sign of the input): a crossed input reads -v
LADDER = [
    ("vs_in", "n1", +1), ("vs_in", "n1", +1),        # source cells, twice the termination
    ("n1", "n1", -1),                                # termination, its own outputs crossed
    ("n2", "n1", -1),
    ("n1", "n2", +1), ("out", "n2", -1),
    ("n2", "out", +1),
    ("out", "out", -1),                              # termination
]


# odd monomials vi^p vo^q of total degree 3 and 5 in the cell's large-signal current
EXCESS_TERMS = [(3, 0), (2, 1), (1, 2), (0, 3),
                (5, 0), (4, 1), (3, 2), (2, 3), (1, 4), (0, 5)]


@dataclass
class Cell:
    """One gm_cell at its rail in differential quantities.

    The current out of the cell into its output node is

        i(vi, vo) = gm vi - g_out vo + sum k_pq vi^p vo^q

    over EXCESS_TERMS, with g_out = 3 go + gm4 - gm3 from the outputs, so
    Ao = gm / g_out. Capacitances are those of the two-port, c_fwd and c_rev the
    input-output coupling.
    """
    gm: float
    g_out: float
    g_in: float
    c_in: float
    c_fwd: float
    c_rev: float
    c_out: float
    excess: tuple = (0.0,) * len(EXCESS_TERMS)

    @property
    def ao(self):
        return self.gm / self.g_out

    def excess_current(self, vi, vo):
        """Large-signal current beyond gm vi - g_out vo, out of the cell."""
        return sum(k * vi ** p * vo ** q for k, (p, q) in zip(self.excess, EXCESS_TERMS))

    def current(self, vi, vo):
        return self.gm * vi - self.g_out * vo + self.excess_current(vi, vo)

    def term(self, p, q):
        return self.excess[EXCESS_TERMS.index((p, q))]


def cell_at(table, rail, gm_scale=1.0):
    """gm_cell's figures at rail, from the block sweeps; gm_scale carries mismatch.

    The small-signal gm and g_out come from the .ac two-port, so the cutoff does
    not depend on the fit; the odd polynomial takes what the swept current adds
    to them. gm_scale multiplies the whole current i(vi, vo).
    """
    g, c = table.y(rail)
    vi, vo, current = table.transfer(rail)
    gm = -g["g21"]
    g_out = g["g22"]

    # fit of the excess over the swept plane
    basis = np.column_stack([vi ** p * vo ** q for p, q in EXCESS_TERMS])
    excess, _, rank, _ = np.linalg.lstsq(basis, current - (gm * vi - g_out * vo), rcond=None)
    if rank < len(EXCESS_TERMS):
        raise ValueError(f"the transfer sweep of {len(vi)} points cannot fix {len(EXCESS_TERMS)} terms")

    return Cell(gm=gm * gm_scale, g_out=g_out * gm_scale, g_in=g["g11"], c_in=c["c11"],
                c_fwd=c["c21"], c_rev=c["c12"], c_out=c["c22"],
                excess=tuple(float(k) * gm_scale for k in excess))


#---------------------------------------------------------------- lock
def lock_rail(table, resistance, offset=0.0, replica_scale=1.0):
    """VRAIL at which the replica's current into R gives back the tap voltage.

    REPLICA_CELLS * i_d(vid, vid) * R = vid (1 + offset), with the replica driven
    from its own taps at their common mode and its outputs swinging the same vid.
    """
    def error(rail):
        current = REPLICA_CELLS * replica_scale * table.at("i_lock", rail)
        return current * resistance - table.at("vid", rail) * (1 + offset)

    low, high = table.rail[0], table.rail[-1]
    if error(low) > 0 or error(high) < 0:
        raise ValueError(f"no lock between {low:.2f} and {high:.2f} V for R = {resistance:.1f} ohm")
    return brentq(error, low, high, xtol=1e-6)


#---------------------------------------------------------------- ladder
class Ladder:
    """Nodal equations C dv/dt + G v + b vs = i_x(v) of the differential ladder.

    Per-side elements enter at half their value and capacitors across a pair in
    full, so every node voltage and current is differential. i_x is the cells'
    large-signal excess, which the small-signal analyses leave out.
    """

    def __init__(self, cells, core_capacitors, c_coupling):
        size = len(STATES)
        self.G = np.zeros((size, size))
        self.C = np.zeros((size, size))
        self.b = np.zeros(size)
        self.cells = cells
        x, core_in, out = (STATES.index(n) for n in ["x", "in", "out"])

        # source, coupling and loads
        self.G[x, x] += 0.5 / R_SOURCE
        self.b[x] -= 0.5 / R_SOURCE
        self.stamp_capacitor(x, core_in, 0.5 * COUPLING_UNITS * c_coupling)
        self.C[core_in, core_in] += 0.5 * C_BIAS_WIRE
        self.C[out, out] += 0.5 * C_LOAD

        # extracted capacitors of the core
        nets = sorted(NODES)
        projection = np.zeros((len(nets), size))
        for row, net in enumerate(nets):
            node, sign = NODES[net]
            projection[row, STATES.index(node)] = 0.5 * sign
        single = np.zeros((len(nets), len(nets)))
        for a, b, value in core_capacitors:
            i = nets.index(a)
            single[i, i] += value
            if b is not None:
                j = nets.index(b)
                single[j, j] += value
                single[i, j] -= value
                single[j, i] -= value
        self.C += projection.T @ single @ projection

        # cells, as two-ports with currents into their ports
        self.ports = []
        for (source, target, sign), cell in zip(LADDER, cells):
            i = STATES.index(target)
            j = STATES.index("in" if source == "vs_in" else source)
            self.ports.append((i, j, sign))
            self.G[i, i] += cell.g_out
            self.C[i, i] += cell.c_out
            self.G[i, j] += -sign * cell.gm
            self.C[i, j] += sign * cell.c_fwd
            self.G[j, j] += cell.g_in
            self.C[j, j] += cell.c_in
            self.C[j, i] += sign * cell.c_rev

    def excess_currents(self, v):
        """i_x: each cell's excess current into its output node, vi = sign v_j, vo = v_i."""
        currents = np.zeros(len(STATES))
        for (i, j, sign), cell in zip(self.ports, self.cells):
            currents[i] += cell.excess_current(sign * v[j], v[i])
        return currents

    def stamp_capacitor(self, i, j, value):
        self.C[i, i] += value
        self.C[j, j] += value
        self.C[i, j] -= value
        self.C[j, i] -= value

    def state_space(self):
        """dv/dt = A v + B vs + C^-1 i_x(v) and y = v_out, the linear part as a system."""
        inverse = np.linalg.inv(self.C)
        output = np.zeros((1, len(STATES)))
        output[0, STATES.index("out")] = 1.0
        return control.ss(-inverse @ self.G, -(inverse @ self.b)[:, None], output, np.zeros((1, 1)))

    def response(self, frequencies):
        out = STATES.index("out")
        gains = []
        for f in np.atleast_1d(frequencies):
            s = 2j * np.pi * f
            v = np.linalg.solve(self.G + s * self.C, -self.b)
            gains.append(v[out])
        return np.array(gains)

    def gain_db(self, frequency):
        return float(20 * np.log10(abs(self.response([frequency])[0])))

    def cutoff_hz(self):
        """Frequency at which the gain first falls 3 dB below the passband."""
        target = self.gain_db(PASSBAND_HZ) - 3.0
        grid = np.geomspace(PASSBAND_HZ, 1e9, 400)
        gains = 20 * np.log10(np.abs(self.response(grid)))
        below = np.nonzero(gains < target)[0]
        if len(below) == 0:
            raise ValueError("the ladder never falls 3 dB below its passband")
        k = below[0]
        return brentq(lambda f: self.gain_db(f) - target, grid[k - 1], grid[k], xtol=1.0)


def tuned_ladder(table, resistance, core_capacitors, rail=None, offset=0.0,
                 replica_scale=1.0, cell_scales=None):
    """The ladder on the rail that the lock sets, or on a given rail."""
    if rail is None:
        rail = lock_rail(table, resistance, offset, replica_scale)
    scales = cell_scales if cell_scales is not None else np.ones(len(LADDER))
    cells = [cell_at(table, rail, scale) for scale in scales]
    return rail, Ladder(cells, core_capacitors, table.c_coupling)
