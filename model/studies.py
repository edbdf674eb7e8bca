#------------------------------------------------------------------------------
# studies.py  cutoff Monte Carlo, two-tone sweep and the unregulated ladder
#------------------------------------------------------------------------------
import csv
import glob
import os
import re
import sys

import numpy as np
from scipy.integrate import solve_ivp

from measure import intermod
from model import blocks, ladder

#---------------------------------------------------------------- mismatch, 1 sigma
# From .op runs of one block over 25 to 29 fixed seeds with the kit's mismatch
# models at ff_hot (orgmtune: design failures, mismatch after re-centring).
SIGMA_CELL_GM = 0.018          # one gm_cell's transconductance
SIGMA_AMP = 0.0092             # error_amp offset against the tap voltage
SIGMA_TRIP_V = 1.75e-3         # four trip-point diode pairs of the replica
GM_PER_CM = 0.044 / 10e-3      # relative gm per volt of input common mode

DRAWS = 2000
SEED = 20261225

# two tones of the im3 testbench, each swept in differential peak-to-peak volts
TONES_HZ = (10e6, 11e6)
TONE_MVPP = [50, 100, 150, 200, 300, 400, 500, 600, 700, 800]
IM3_LIMIT_DBC = -40.0


class Corner:
    """The block runs that one model testbench run left in its folder."""

    def __init__(self, folder):
        self.folder = folder
        self.name = os.path.basename(folder.rstrip("/"))
        self.table = blocks.parse_blocks(open(os.path.join(folder, "blocks.log")).read())
        self.resistance = blocks.parse_resistance(open(os.path.join(folder, "sc_resistor_r.log")).read())
        self.capacitors = blocks.core_capacitors(os.path.join(folder, "cells.spice"), self.table.c_unit)
        header = open(os.path.join(folder, "header.spice")).read()
        self.vdd = float(re.search(r"^\.param vdd=([0-9.]+)", header, re.MULTILINE).group(1))
        command = open(os.path.join(folder, "command.log")).read()
        match = re.search(r"^transistor_cutoff_mhz = ([-+0-9.eE]+)", command, re.MULTILINE)
        self.transistor_mhz = float(match.group(1)) if match else None

    def regulated_mhz(self, **draw):
        return ladder.tuned_ladder(self.table, self.resistance, self.capacitors, **draw)[1].cutoff_hz() / 1e6

    def unregulated_mhz(self, cell_scales=None):
        rail = min(self.vdd, self.table.rail[-1])
        return ladder.tuned_ladder(self.table, self.resistance, self.capacitors, rail=rail,
                                   cell_scales=cell_scales)[1].cutoff_hz() / 1e6


#---------------------------------------------------------------- Monte Carlo
def monte_carlo(corner, draws=DRAWS, seed=SEED):
    """Cutoff over mismatch draws of the replica, the amplifier and the core cells."""
    generator = np.random.default_rng(seed)
    rows = []
    for draw in range(draws):
        replica = np.mean(1 + SIGMA_CELL_GM * generator.standard_normal(ladder.REPLICA_CELLS))
        replica *= 1 + GM_PER_CM * SIGMA_TRIP_V * generator.standard_normal()
        offset = SIGMA_AMP * generator.standard_normal()
        cells = 1 + SIGMA_CELL_GM * generator.standard_normal(len(ladder.LADDER))
        rows.append((draw,
                     corner.regulated_mhz(offset=offset, replica_scale=replica, cell_scales=cells),
                     corner.unregulated_mhz(cell_scales=cells)))
    return rows


#---------------------------------------------------------------- two tones
def intermodulation(model, tone_vpp, periods_settle=10):
    """Third-order products of the ladder with its cells' large-signal currents.

    Returns the worse product beside the tones (2 f1 - f2, 2 f2 - f1) and the worse
    one above them (2 f1 + f2, 2 f2 + f1), each in dBc against its nearer tone, and
    the output tone in volts peak.
    """
    system = model.state_space()
    inverse = np.linalg.inv(model.C)
    out = ladder.STATES.index("out")
    source = system.B[:, 0]
    amplitude = tone_vpp / 2

    def vs(t):
        return amplitude * (np.cos(2 * np.pi * TONES_HZ[0] * t) + np.cos(2 * np.pi * TONES_HZ[1] * t))

    def derivative(t, v):
        return system.A @ v + source * vs(t) + inverse @ model.excess_currents(v)

    window = 1e-6
    settle = periods_settle / (TONES_HZ[1] - TONES_HZ[0]) / 10
    step = 0.25e-9
    times = settle + np.arange(int(round(window / step))) * step
    solution = solve_ivp(derivative, (0, times[-1]), np.zeros(len(ladder.STATES)), t_eval=times,
                         method="LSODA", rtol=1e-8, atol=1e-12, max_step=step)
    if not solution.success:
        raise RuntimeError(f"two-tone integration failed: {solution.message}")

    # the window holds whole periods of every line, so each sits on its own bin
    spectrum = 2 * np.abs(np.fft.rfft(solution.y[out])) / len(times)
    resolution = 1 / window
    f1, f2 = TONES_HZ
    lines = [f1, f2, 2 * f1 - f2, 2 * f2 - f1, 2 * f1 + f2, 2 * f2 + f1]
    peak = {f: spectrum[int(round(f / resolution))] for f in lines}
    beside = intermod.worst_dbc(peak, [2 * f1 - f2, 2 * f2 - f1], [f1, f2])
    above = intermod.worst_dbc(peak, [2 * f1 + f2, 2 * f2 + f1], [f1, f2])
    return beside, above, min(peak[f1], peak[f2])


def two_tone_sweep(model, levels=TONE_MVPP):
    """Products beside and above the tones, in dBc, at each tone level in mVpp."""
    rows = [intermodulation(model, mvpp * 1e-3) for mvpp in levels]
    return [row[0] for row in rows], [row[1] for row in rows]


def dynamic_range_db(level_mvpp, noise_uvrms):
    """One tone's rms at level_mvpp against the output noise in 1 to 50 MHz."""
    return float(20 * np.log10(level_mvpp * 1e-3 / 2 / np.sqrt(2) / (noise_uvrms * 1e-6)))


def crossing_at(levels, values, target):
    """Level at which values first rise through target, interpolated in dB."""
    for k in range(1, len(levels)):
        if values[k - 1] < target <= values[k]:
            low, high = 20 * np.log10(levels[k - 1]), 20 * np.log10(levels[k])
            fraction = (target - values[k - 1]) / (values[k] - values[k - 1])
            return 10 ** ((low + fraction * (high - low)) / 20)
    return None


#---------------------------------------------------------------- report
def noise_uvrms(folder):
    """The noise row at tt from the run's table of values, an estimate from .noise."""
    path = os.path.join(folder, "spec", "values.csv")
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if row.get("row") == "noise" and row.get("where") == "tt":
                return float(row["value"])
    raise ValueError(f"{path} holds no noise row at tt")


def main():
    runs, crossings, output = sys.argv[1], sys.argv[2], sys.argv[3]
    os.makedirs(output, exist_ok=True)
    corners = [Corner(os.path.join(runs, "spec", "model", name)) for name in ["tt", "ss_cold", "ff_hot"]]
    corners += [Corner(folder) for folder in sorted(glob.glob(os.path.join(crossings, "spec", "model", "*")))]
    tt = corners[0]

    #-------------------------------------------------------- regulated against unregulated
    with open(os.path.join(output, "unregulated.csv"), "w") as handle:
        handle.write("corner,vdd_v,transistor_mhz,regulated_mhz,unregulated_mhz\n")
        for corner in corners:
            transistor = "" if corner.transistor_mhz is None else f"{corner.transistor_mhz:.2f}"
            handle.write(f"{corner.name},{corner.vdd:.2f},{transistor},"
                         f"{corner.regulated_mhz():.2f},{corner.unregulated_mhz():.2f}\n")

    #-------------------------------------------------------- Monte Carlo at tt
    rows = monte_carlo(tt)
    with open(os.path.join(output, "montecarlo.csv"), "w") as handle:
        handle.write("draw,regulated_mhz,unregulated_mhz\n")
        for draw, regulated, unregulated in rows:
            handle.write(f"{draw},{regulated:.4f},{unregulated:.4f}\n")

    #-------------------------------------------------------- dynamic range at tt
    _, model = ladder.tuned_ladder(tt.table, tt.resistance, tt.capacitors)
    noise = noise_uvrms(runs)
    beside, above = two_tone_sweep(model)
    with open(os.path.join(output, "dynamic_range.csv"), "w") as handle:
        handle.write(f"# noise_uvrms = {noise:.2f}\n")
        handle.write("tone_mvpp,im3_dbc,im3_above_dbc\n")
        for mvpp, im3, im3_above in zip(TONE_MVPP, beside, above):
            handle.write(f"{mvpp},{im3:.2f},{im3_above:.2f}\n")
    regulated = np.array([row[1] for row in rows])
    unregulated = np.array([row[2] for row in rows])
    level = crossing_at(TONE_MVPP, beside, IM3_LIMIT_DBC)
    level_above = crossing_at(TONE_MVPP, above, IM3_LIMIT_DBC)
    with open(os.path.join(output, "summary.txt"), "w") as handle:
        handle.write(f"draws = {len(rows)}\n")
        handle.write(f"regulated_mean_mhz = {regulated.mean():.2f}\n")
        handle.write(f"regulated_sigma_pct = {regulated.std() / regulated.mean() * 100:.2f}\n")
        handle.write(f"unregulated_mean_mhz = {unregulated.mean():.2f}\n")
        handle.write(f"unregulated_sigma_pct = {unregulated.std() / unregulated.mean() * 100:.2f}\n")
        if level is None:
            handle.write("im3_40dbc_mvpp = none in the sweep\n")
        else:
            handle.write(f"im3_40dbc_mvpp = {level:.1f}\n")
            handle.write(f"dynamic_range_db = {dynamic_range_db(level, noise):.1f}\n")
        if level_above is None:
            handle.write("im3_above_40dbc_mvpp = none in the sweep\n")
        else:
            handle.write(f"im3_above_40dbc_mvpp = {level_above:.1f}\n")
    print(open(os.path.join(output, "summary.txt")).read(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
