#------------------------------------------------------------------------------
# settle.py  rail settling time from a start-up record
#------------------------------------------------------------------------------
import numpy as np

from measure.record import RecordError

ENABLE = 100.25e-9
LIMIT = 5e-6
FINAL_OPENS = 5.1e-6
FINAL_SPAN_MIN = 0.5e-6
BAND = 0.01

# The rail counts as still moving when a straight line fitted over the final window
# drifts by more than this share of the band across it. The fit ignores clock ripple.
DRIFT_SHARE = 0.5


def time_average(time, signal):
    area = np.sum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time))
    return area / (time[-1] - time[0])


def settling(time, rail, enable=ENABLE, opens=FINAL_OPENS, band=BAND):
    """Time from enable to the last exit of rail from band around its final value.

    The final value is the average over a window that opens `opens` after enable and
    runs to the end of the record. The measurement fails when the window is too short,
    when the rail still drifts inside it, or when the last exit lies inside it.
    """
    start = enable + opens
    if time[-1] - start < FINAL_SPAN_MIN:
        raise RecordError(
            f"record ends at {time[-1] * 1e6:.3f} us, leaving less than "
            f"{FINAL_SPAN_MIN * 1e6:.1f} us after {start * 1e6:.3f} us")

    final_part = time >= start
    final_time, final_rail = time[final_part], rail[final_part]
    final = time_average(final_time, final_rail)
    if final <= 0:
        raise RecordError(f"final rail of {final:.4f} V")
    width = band * final

    slope = np.polyfit(final_time - final_time[0], final_rail, 1)[0]
    drift = slope * (final_time[-1] - final_time[0])
    if abs(drift) > DRIFT_SHARE * width:
        raise RecordError(
            f"rail drifts {drift * 1e3:.2f} mV across the final window, "
            f"more than {DRIFT_SHARE * width * 1e3:.2f} mV")

    outside = np.abs(rail - final) > width
    outside[time < enable] = True
    last = np.nonzero(outside)[0][-1]
    if last == len(time) - 1:
        raise RecordError("rail is outside the band at the end of the record")

    # interpolate the exit between the last sample outside and the next one inside
    miss_before = abs(rail[last] - final) - width
    miss_after = abs(rail[last + 1] - final) - width
    fraction = miss_before / (miss_before - miss_after) if miss_before != miss_after else 0.0
    exit_time = time[last] + fraction * (time[last + 1] - time[last])
    if exit_time >= start:
        raise RecordError(
            f"last exit from the {band * 100:.0f} % band at {exit_time * 1e6:.3f} us "
            f"lies inside the final window from {start * 1e6:.3f} us")
    return exit_time - enable, final
