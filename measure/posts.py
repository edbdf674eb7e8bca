#------------------------------------------------------------------------------
# posts.py  post scripts of the whole-circuit testbenches
#------------------------------------------------------------------------------
import os
import sys

import numpy as np

from measure.intermod import im3_above_dbc, im3_dbc
from measure.record import RecordError, first_crossing, phasors, read_record, window
from measure.response import PASSBAND_HZ, TONES_HZ, attenuation_db, cutoff_hz, gain_db
from measure.settle import ENABLE, settling

SPAN = 1e-6
STOP = 5.75e-6
STEP = 0.05e-9
READY_MARGIN = 0.2e-6
IM3_TONES_HZ = (10e6, 11e6)
SUPPLY_TONE_HZ = 1e6
CLOCK_HZ = 20e6

# two periods of the supply tone, so its phasor is not confused with the trend
PSR_SPAN = 2e-6
PSR_STOP = 6.75e-6


def clock_lines(tones, top):
    """Clock harmonics up to top that are not already tones, fitted with them."""
    return [CLOCK_HZ * k for k in range(1, int(top // CLOCK_HZ) + 1) if CLOCK_HZ * k not in tones]


def ready_window(columns, stop, span=SPAN):
    """The span before stop, which must open after READY."""
    time, ready = columns["time"], columns["ready"]
    if time[-1] < stop - STEP:
        raise RecordError(f"record ends at {time[-1] * 1e6:.3f} us, before {stop * 1e6:.3f} us")
    t_ready = first_crossing(time, ready, 0.5 * max(ready.max(), 1e-3))
    if t_ready is None or ready.max() < 1.0:
        raise RecordError("READY never rose")
    start = stop - span
    if start < t_ready + READY_MARGIN:
        raise RecordError(f"window opens at {start * 1e6:.3f} us, before READY at {t_ready * 1e6:.3f} us")
    return t_ready, start


def tone_gains(path, stop=STOP):
    """READY time and the gain of every tone of a filter record, in dB."""
    columns = read_record(path, ["vin", "vout", "ready"])
    t_ready, start = ready_window(columns, stop)
    grid, vin = window(columns["time"], columns["vin"], start, SPAN, STEP)
    _, vout = window(columns["time"], columns["vout"], start, SPAN, STEP)

    fitted = TONES_HZ + clock_lines(TONES_HZ, max(TONES_HZ))
    count = len(TONES_HZ)
    return t_ready, gain_db(phasors(grid, vin, fitted)[:count], phasors(grid, vout, fitted)[:count])


def filter_figures(path, stop=STOP):
    t_ready, gains = tone_gains(path, stop)
    passband = gains[TONES_HZ.index(PASSBAND_HZ)]
    return {
        "ready_us": t_ready * 1e6,
        "passband_db": passband,
        "cutoff_mhz": cutoff_hz(TONES_HZ, gains, passband) / 1e6,
        "atten_100m_db": attenuation_db(TONES_HZ, gains, passband),
    }


def im3_figures(path, stop=STOP):
    columns = read_record(path, ["vin", "vout", "ready"])
    t_ready, start = ready_window(columns, stop)
    grid, vout = window(columns["time"], columns["vout"], start, SPAN, STEP)
    _, vin = window(columns["time"], columns["vin"], start, SPAN, STEP)
    return {
        "ready_us": t_ready * 1e6,
        "tone_in_mvpp": 2e3 * abs(phasors(grid, vin, list(IM3_TONES_HZ))[0]),
        "im3_dbc": im3_dbc(grid, vout, *IM3_TONES_HZ),
        "im3_above_dbc": im3_above_dbc(grid, vout, *IM3_TONES_HZ),
    }


def psr_figures(path, stop=PSR_STOP):
    columns = read_record(path, ["vsupply", "vout", "ready"])
    t_ready, start = ready_window(columns, stop, PSR_SPAN)
    grid, supply = window(columns["time"], columns["vsupply"], start, PSR_SPAN, STEP)
    _, vout = window(columns["time"], columns["vout"], start, PSR_SPAN, STEP)
    fitted = [SUPPLY_TONE_HZ] + clock_lines([SUPPLY_TONE_HZ], 2 * CLOCK_HZ)
    ripple = abs(phasors(grid, supply, fitted)[0])
    leak = abs(phasors(grid, vout, fitted)[0])
    if ripple <= 0:
        raise RecordError("the supply carries no tone")
    return {
        "ready_us": t_ready * 1e6,
        "supply_tone_mv": ripple * 1e3,
        "psr_db": 20 * np.log10(ripple / max(leak, 1e-15)),
    }


def startup_figures(path):
    columns = read_record(path, ["vrail"])
    settle, final = settling(columns["time"], columns["vrail"])
    return {"settle_us": settle * 1e6, "vrail_v": final}


def ready_figures(path):
    """Settling, and the first rise of READY against the rail's last exit from 1 %."""
    columns = read_record(path, ["vrail", "ready"])
    time, ready = columns["time"], columns["ready"]
    settle, final = settling(time, columns["vrail"])
    if ready.max() < 1.0:
        raise RecordError("READY never rose")
    t_ready = first_crossing(time, ready, 0.5 * ready.max())
    return {
        "settle_us": settle * 1e6,
        "vrail_v": final,
        "ready_after_settle_us": (t_ready - ENABLE - settle) * 1e6,
    }


def main():
    figures = {
        "filter": filter_figures,
        "im3": im3_figures,
        "psr": psr_figures,
        "startup": ready_figures,
        "startup_offset": startup_figures,
    }[sys.argv[1]]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(os.path.join(folder, f"{sys.argv[1]}.dat"))
    except RecordError as error:
        print(f"error: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
