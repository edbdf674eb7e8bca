#------------------------------------------------------------------------------
# record.py  transient records written by ngspice wrdata
#------------------------------------------------------------------------------
import numpy as np


class RecordError(ValueError):
    pass


def read_record(path, names, scale="time"):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by vector name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None

    missing = [name for name in [scale, *names] if name not in header]
    if missing:
        raise RecordError(f"{path} has no column {', '.join(missing)}")
    if len(rows) < 16:
        raise RecordError(f"{path} holds {len(rows)} rows")

    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise RecordError(f"{path} holds a line that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise RecordError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path} holds a value that is not finite")

    columns = {name: table[:, header.index(name)] for name in [scale, *names]}
    if np.any(np.diff(columns[scale]) <= 0):
        raise RecordError(f"{path} has {scale} that does not increase")
    return columns


def first_crossing(time, signal, level):
    """Time at which signal first rises through level, or None."""
    above = np.nonzero(signal >= level)[0]
    if len(above) == 0:
        return None
    index = above[0]
    if index == 0:
        return time[0]
    fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def window(time, signal, start, span, step):
    """Signal resampled uniformly over [start, start + span)."""
    if start < time[0] or start + span > time[-1] + step:
        raise RecordError(
            f"window {start * 1e6:.3f} to {(start + span) * 1e6:.3f} us lies outside the record "
            f"({time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us)")
    count = int(round(span / step))
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, signal)


def phasors(time, signal, frequencies):
    """Complex amplitudes of tones fitted together with a quadratic trend.

    The window must hold a whole number of periods of every tone. The trend
    (offset, slope and curvature) takes up the decaying step of a tone's onset
    and the relaxation of the coupling capacitors, which would otherwise leak
    into every bin of a plain transform.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) != len(signal) or len(time) < 16:
        raise RecordError("the window holds too few points")
    step = time[1] - time[0]
    span = step * len(time)
    for frequency in frequencies:
        periods = span * frequency
        if frequency <= 0 or abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
            raise RecordError(f"window of {span:.4e} s holds {periods:.4f} periods of {frequency:.4e} Hz")
    if len(set(frequencies)) != len(frequencies):
        raise RecordError("a tone is listed twice")

    # trend in time centred on the window, scaled to +/-1
    centred = (time - time[0] - 0.5 * (span - step)) / (0.5 * span)
    columns = [np.ones_like(time), centred, centred ** 2 - 1 / 3]
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * time
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(basis, signal, rcond=None)
    if rank < basis.shape[1]:
        raise RecordError("the tones cannot be told apart in this window")

    coefficients = solution[3:]
    return [complex(coefficients[2 * k], -coefficients[2 * k + 1]) for k in range(len(frequencies))]


def phasor(time, signal, frequency):
    """Complex amplitude of one tone over a whole number of its periods, trend removed."""
    return phasors(time, signal, [frequency])[0]
