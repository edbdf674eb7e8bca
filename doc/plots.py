#------------------------------------------------------------------------------
# plots.py  generates the datasheet's PNG plots in doc/
#------------------------------------------------------------------------------
import argparse
import math
import os
import sys
import tomllib
from pathlib import Path

# one BLAS thread, so the least-squares fits stay within the cores of a run
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import NullFormatter, ScalarFormatter  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.intermod import im3_above_dbc, im3_dbc  # noqa: E402
from measure.posts import IM3_TONES_HZ, SPAN, STEP, STOP, ready_window  # noqa: E402
from measure.posts import tone_gains as filter_tone_gains  # noqa: E402
from measure.record import RecordError, first_crossing, phasors, read_record, window  # noqa: E402
from measure.response import PASSBAND_HZ, TONES_HZ  # noqa: E402
from measure.settle import ENABLE  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LIMITS = ROOT / "signoff" / "orgmtune.limits.toml"

WIDTH_IN, HEIGHT_IN, DPI = 6.0, 4.0, 100
RESPONSE_TOP_HZ = 200e6
SPECTRUM_TOP_HZ = 100e6
SPECTRUM_SHOWN_HZ = 45e6

# the loop testbench takes the same half clock period off its phase margin
SAMPLE_DELAY = 25e-9

DEFAULT_RUNS = ["build/plots/corners", "build/plots/tt", "build/plots/core"]
DEFAULT_MODEL = "build/model"


class PlotError(Exception):
    pass


#---------------------------------------------------------------- inputs
def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def find_record(runs, bench, corner, name):
    """The record that a bench wrote at a corner, from the first run folder that holds it."""
    tried = []
    for run in runs:
        path = Path(run) / "spec" / bench / corner / name
        if path.is_file():
            return path
        tried.append(str(path))
    raise PlotError(f"no {name} of the {bench} testbench at {corner}; looked for {', '.join(tried)}")


def read_sweep(path, names):
    """Columns of an ac wrdata file (wr_singlescale, wr_vecnames) by vector name."""
    try:
        return read_record(path, names, scale="frequency")
    except RecordError as error:
        raise PlotError(str(error)) from None


def read_csv(path, names, comments=None):
    """Numeric columns of a CSV with a header line; comment lines start with #."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None

    if comments is not None:
        comments.extend(line[1:].strip() for line in lines if line.startswith("#"))
    lines = [line for line in lines if not line.startswith("#")]
    if not lines:
        raise PlotError(f"{path} has no header line")
    header = [name.strip() for name in lines[0].split(",")]
    missing = [name for name in names if name not in header]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)}")
    if len(lines) < 3:
        raise PlotError(f"{path} holds {len(lines) - 1} rows, fewer than two")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise PlotError(f"{path}: row {number} has {len(fields)} fields, the header {len(header)}")
        try:
            rows.append([float(fields[header.index(name)]) for name in names])
        except ValueError:
            raise PlotError(f"{path}: row {number} holds a field that is not a number") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path} holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def limits():
    """Cutoff window and IM3 bound of the specification."""
    try:
        with open(LIMITS, "rb") as handle:
            rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
        return rows["cutoff"]["min"], rows["cutoff"]["max"], rows["im3"]["max"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"cannot read the cutoff and im3 rows from {relative(LIMITS)}: {error}") from None


#---------------------------------------------------------------- measurements
def tone_gains(path):
    """Gain of every tone of a filter record, fitted as the post script fits it."""
    return np.array(TONES_HZ), filter_tone_gains(path)[1]


def falling_crossing(x, y, level):
    """First x at which y falls through level, interpolated in log x, or None."""
    below = np.nonzero((y[:-1] >= level) & (y[1:] < level))[0]
    if len(below) == 0:
        return None
    index = below[0]
    fraction = (y[index] - level) / (y[index] - y[index + 1])
    return math.exp(math.log(x[index]) + fraction * (math.log(x[index + 1]) - math.log(x[index])))


def rising_crossing(x, y, level):
    return falling_crossing(x, -np.asarray(y), -level)


#---------------------------------------------------------------- drawing
def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharex=rows > 1)
    return figure, axes


def save(figure, path, sources):
    figure.tight_layout()
    metadata = {
        "Software": "doc/plots.py",
        "Source": "; ".join(relative(source) for source in sources),
        "Description": "Generated by doc/plots.py from the records named in Source",
    }
    figure.savefig(path, dpi=DPI, metadata=metadata)
    plt.close(figure)


def response_plot(runs, out):
    low, high, _ = limits()
    curves, sources = {}, []
    for corner in CORNERS:
        core_path = find_record(runs, "core", corner, "core_ac.dat")
        filter_path = find_record(runs, "filter", corner, "filter.dat")
        curves[corner] = read_sweep(core_path, ["gain_db"]), tone_gains(filter_path)
        sources += [core_path, filter_path]

    # each corner against its own gain at 5 MHz, so the -3 dB line reads as the cutoff
    figure, axes = new_figure()
    for corner, (sweep, (tones, gains)) in curves.items():
        frequency, gain = sweep["frequency"], sweep["gain_db"]
        passband = np.interp(math.log(PASSBAND_HZ), np.log(frequency), gain)
        shown = frequency <= RESPONSE_TOP_HZ * 1.001
        colour = COLOURS[corner]
        axes.semilogx(frequency[shown] / 1e6, gain[shown] - passband, color=colour,
                      label=f"{corner}, core (.ac), {passband:+.2f} dB")
        axes.semilogx(tones / 1e6, gains - gains[TONES_HZ.index(PASSBAND_HZ)], "o", color=colour,
                      markersize=4, markerfacecolor="none",
                      label=f"{corner}, filter (tones), {gains[TONES_HZ.index(PASSBAND_HZ)]:+.2f} dB")

    axes.axvspan(low, high, color="0.9", zorder=0, label="cutoff limits")
    axes.axhline(-3, color="0.5", linestyle=":", linewidth=1)
    axes.set_xlim(1, RESPONSE_TOP_HZ / 1e6)
    axes.set_xticks([1, 2, 5, 10, 20, 50, 100, 200])
    axes.xaxis.set_major_formatter(ScalarFormatter())
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_ylim(-40, 3)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Gain against 5 MHz (dB)")
    axes.set_title("Frequency response, extracted core, core and filter testbenches", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left", ncol=2, title="gain at 5 MHz", title_fontsize=7)
    save(figure, out / "plot_response.png", sources)


def spectrum_plot(runs, out):
    path = find_record(runs, "im3", "tt", "im3.dat")
    columns = read_record(path, ["vin", "vout", "ready"])
    _, start = ready_window(columns, STOP)
    grid, vout = window(columns["time"], columns["vout"], start, SPAN, STEP)

    # every bin of the window up to the top is fitted at once, with the trend
    spacing = 1 / SPAN
    bins = spacing * np.arange(1, int(round(SPECTRUM_TOP_HZ / spacing)) + 1)
    amplitude = np.abs(phasors(grid, vout, list(bins)))
    tone = amplitude[[int(round(f / spacing)) - 1 for f in IM3_TONES_HZ]].max()
    level = 20 * np.log10(np.maximum(amplitude, 1e-12) / tone)
    worst = im3_dbc(grid, vout, *IM3_TONES_HZ)
    above = im3_above_dbc(grid, vout, *IM3_TONES_HZ)

    low, high = sorted(IM3_TONES_HZ)
    products = [2 * low - high, 2 * high - low]
    above_products = [2 * low + high, 2 * high + low]
    shown = bins <= SPECTRUM_SHOWN_HZ
    floor = math.floor(level[shown].min() / 10) * 10 - 10

    figure, axes = new_figure()
    axes.vlines(bins[shown] / 1e6, floor, level[shown], color="0.4", linewidth=1)
    marked = [(IM3_TONES_HZ, "tab:blue", "tones"), (products, "tab:red", f"IM3, {worst:.1f} dBc"),
              (above_products, "tab:orange", f"2 f1 + f2, 2 f2 + f1, {above:.1f} dBc")]
    for frequencies, colour, label in marked:
        index = [int(round(f / spacing)) - 1 for f in frequencies]
        axes.vlines(bins[index] / 1e6, floor, level[index], color=colour, linewidth=2)
        axes.plot(bins[index] / 1e6, level[index], "o", color=colour, markersize=4, label=label)
    axes.set_xlim(0, SPECTRUM_SHOWN_HZ / 1e6)
    axes.set_ylim(floor, 5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Differential output (dBc)")
    axes.set_title("Two-tone output spectrum, im3 testbench, tt, extracted core", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    save(figure, out / "plot_im3_spectrum.png", [path])


def startup_plot(runs, out):
    records, sources = {}, []
    for corner in CORNERS:
        path = find_record(runs, "startup", corner, "startup.dat")
        columns = read_record(path, ["vrail", "ready"])
        t_ready = first_crossing(columns["time"], columns["ready"], 0.5 * columns["ready"].max())
        if t_ready is None or columns["ready"].max() < 1.0:
            raise PlotError(f"READY never rose in {path}")
        records[corner] = columns, t_ready
        sources.append(path)

    # time runs from EN's rise, the reference of the settling row and of READY
    figure, axes = new_figure()
    end = 0.0
    for corner, (columns, t_ready) in records.items():
        time, rail = columns["time"], columns["vrail"]
        end = max(end, time[-1] - ENABLE)
        colour = COLOURS[corner]
        after = (t_ready - ENABLE) * 1e6
        axes.plot((time - ENABLE) * 1e6, rail, color=colour, linewidth=1,
                  label=f"{corner}, READY {after:.2f} us after EN")
        axes.plot(after, np.interp(t_ready, time, rail), "v", color=colour, markersize=7)

    axes.set_xlim(0, end * 1e6)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("Time after EN (us)")
    axes.set_ylabel("VRAIL (V)")
    axes.set_title("VRAIL after EN, startup testbench, extracted core, READY marked", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    save(figure, out / "plot_startup.png", sources)


def loop_plot(runs, out):
    path = find_record(runs, "loop", "tt", "loop_tune.dat")
    sweep = read_sweep(path, ["tune_db", "tune_phase"])
    frequency, gain, phase = sweep["frequency"], sweep["tune_db"], sweep["tune_phase"]
    delayed = phase - 360 * frequency * SAMPLE_DELAY

    crossover = falling_crossing(frequency, gain, 0.0)
    if crossover is None:
        raise PlotError(f"the loop gain in {path} never falls through 0 dB")
    margin = 180 + np.interp(math.log(crossover), np.log(frequency), delayed)

    figure, (gain_axes, phase_axes) = new_figure(rows=2)
    gain_axes.semilogx(frequency, gain, color="tab:blue")
    gain_axes.axhline(0, color="0.5", linewidth=0.8)
    gain_axes.set_ylabel("Gain (dB)")
    gain_axes.set_title("Tuning loop gain, loop testbench, tt, extracted core", fontsize=10)

    # the delayed phase runs off by thousands of degrees above the crossover
    shown = frequency <= 20 * crossover
    phase_axes.semilogx(frequency, phase, color="tab:blue", label=".ac phase")
    phase_axes.semilogx(frequency[shown], delayed[shown], color="tab:orange", linestyle="--",
                        label="with 25 ns sample delay")
    phase_axes.axhline(-180, color="0.5", linewidth=0.8)
    phase_axes.set_ylim(-270, 45)
    phase_axes.set_ylabel("Phase (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    phase_axes.legend(fontsize=7, loc="lower left")

    for axes in (gain_axes, phase_axes):
        axes.axvline(crossover, color="0.3", linestyle=":", linewidth=1)
        axes.grid(True, which="both", linewidth=0.3)
    gain_axes.text(0.98, 0.92, f"crossover {crossover / 1e6:.2f} MHz, margin {margin:.1f} deg",
                   transform=gain_axes.transAxes, ha="right", va="top", fontsize=8)
    save(figure, out / "plot_loop.png", [path])


def montecarlo_plot(model, corner, out):
    low, high, _ = limits()
    path = Path(model) / "montecarlo.csv"
    columns = read_csv(path, ["draw", "regulated_mhz", "unregulated_mhz"])
    regulated, unregulated = columns["regulated_mhz"], columns["unregulated_mhz"]
    if np.any(regulated <= 0) or np.any(unregulated <= 0):
        raise PlotError(f"{path} holds a cutoff that is not positive")

    edges = np.histogram_bin_edges(np.concatenate([regulated, unregulated, [low, high]]), bins=60)
    figure, axes = new_figure()
    for values, colour, name in [(unregulated, "tab:orange", "unregulated 1.8 V rail"),
                                 (regulated, "tab:blue", "regulated rail")]:
        label = f"{name}, {values.min():.1f} to {values.max():.1f} MHz"
        axes.hist(values, bins=edges, color=colour, alpha=0.7, label=label)
    axes.axvline(low, color="0.3", linestyle="--", linewidth=1, label="cutoff limits")
    axes.axvline(high, color="0.3", linestyle="--", linewidth=1)
    axes.set_xlabel("Cutoff (MHz)")
    axes.set_ylabel("Draws")
    axes.set_title(f"Cutoff Monte Carlo, model, {corner}, {len(regulated)} draws", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    save(figure, out / "plot_montecarlo.png", [path])


def dynamic_range_plot(model, corner, out):
    _, _, im3_max = limits()
    path = Path(model) / "dynamic_range.csv"
    comments = []
    columns = read_csv(path, ["tone_mvpp", "im3_dbc", "im3_above_dbc"], comments)

    noise = [line for line in comments if line.split("=")[0].strip() == "noise_uvrms"]
    if len(noise) != 1:
        raise PlotError(f"{path} needs exactly one comment line '# noise_uvrms = X', has {len(noise)}")
    try:
        noise_uvrms = float(noise[0].split("=", 1)[1])
    except (IndexError, ValueError):
        raise PlotError(f"{path}: cannot read the noise from '# {noise[0]}'") from None
    if not math.isfinite(noise_uvrms) or noise_uvrms <= 0:
        raise PlotError(f"{path}: noise of {noise_uvrms} uVrms")

    order = np.argsort(columns["tone_mvpp"])
    tone, im3 = columns["tone_mvpp"][order], columns["im3_dbc"][order]
    above = columns["im3_above_dbc"][order]
    if np.any(tone <= 0) or np.any(np.diff(tone) == 0):
        raise PlotError(f"{path} holds a tone amplitude that is not positive or appears twice")

    figure, axes = new_figure()
    axes.semilogx(tone, im3, "o-", color="tab:blue", markersize=3, label="IM3 beside the tones")
    axes.semilogx(tone, above, "s--", color="tab:green", markersize=3, label="products above the tones")
    axes.axhline(im3_max, color="tab:red", linestyle="--", linewidth=1, label=f"{im3_max:g} dBc")
    largest = rising_crossing(tone, im3, im3_max)
    if largest is not None:
        axes.axvline(largest, color="0.3", linestyle=":", linewidth=1)
        note = f"{im3_max:g} dBc at {largest:.0f} mVpp a tone"
    else:
        note = f"IM3 does not rise through {im3_max:g} dBc in the sweep"
    axes.text(0.02, 0.95, f"{note}\nnoise {noise_uvrms:.1f} uVrms", transform=axes.transAxes,
              ha="left", va="top", fontsize=8)
    axes.xaxis.set_major_formatter(ScalarFormatter())
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("Tone amplitude, each tone (mVpp differential)")
    axes.set_ylabel("IM3 (dBc)")
    axes.set_title(f"Two-tone sweep for dynamic range, model, {corner}", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    save(figure, out / "plot_dynamic_range.png", [path])


#---------------------------------------------------------------- main
PLOTS = {
    "response": lambda options: response_plot(options.runs, options.out),
    "im3": lambda options: spectrum_plot(options.runs, options.out),
    "startup": lambda options: startup_plot(options.runs, options.out),
    "loop": lambda options: loop_plot(options.runs, options.out),
    "montecarlo": lambda options: montecarlo_plot(options.model, options.model_corner, options.out),
    "dynamic_range": lambda options: dynamic_range_plot(options.model, options.model_corner, options.out),
}


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from testbench runs and the model.")
    parser.add_argument("runs", nargs="*", default=DEFAULT_RUNS,
                        help="signoff sim output folders, searched in order (default: %(default)s)")
    parser.add_argument("--model", default=DEFAULT_MODEL, help="folder of the model's CSV files (default: %(default)s)")
    parser.add_argument("--model-corner", default="tt", help="corner of the model's CSV files (default: %(default)s)")
    parser.add_argument("--only", nargs="+", choices=list(PLOTS), default=list(PLOTS), help="plots to make")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files (default: doc)")
    options = parser.parse_args()

    failed = []
    for name in options.only:
        try:
            PLOTS[name](options)
            print(f"{name}: written")
        except (PlotError, RecordError) as error:
            print(f"{name}: error: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots not made: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
