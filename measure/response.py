#------------------------------------------------------------------------------
# response.py  cutoff and stopband attenuation from multitone records
#------------------------------------------------------------------------------
import numpy as np
from scipy.interpolate import PchipInterpolator

from measure.record import RecordError

PASSBAND_HZ = 5e6
TONES_HZ = [5e6, 35e6, 43e6, 47e6, 53e6, 57e6, 63e6, 97e6, 103e6]


def gain_db(phasors_in, phasors_out):
    return 20 * np.log10(np.abs(np.asarray(phasors_out)) / np.abs(np.asarray(phasors_in)))


def cutoff_hz(frequencies, gains_db, passband_db):
    """Frequency at which the gain first falls 3 dB below the passband."""
    frequencies = np.asarray(frequencies, dtype=float)
    drop = passband_db - np.asarray(gains_db, dtype=float)
    order = np.argsort(frequencies)
    frequencies, drop = frequencies[order], drop[order]

    past = np.nonzero(drop >= 3.0)[0]
    if len(past) == 0 or past[0] == 0:
        raise RecordError("no tone pair brackets the -3 dB point")
    upper = past[0]

    # monotone interpolation in log frequency between the bracketing tones
    curve = PchipInterpolator(np.log(frequencies), drop)
    low, high = np.log(frequencies[upper - 1]), np.log(frequencies[upper])
    for _ in range(60):
        middle = 0.5 * (low + high)
        if curve(middle) < 3.0:
            low = middle
        else:
            high = middle
    return float(np.exp(0.5 * (low + high)))


def attenuation_db(frequencies, gains_db, passband_db, at_hz=100e6):
    """Passband gain less the gain at at_hz, from the tones either side."""
    frequencies = np.asarray(frequencies, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    below = frequencies[frequencies < at_hz]
    above = frequencies[frequencies > at_hz]
    if len(below) == 0 or len(above) == 0:
        raise RecordError(f"no tones on both sides of {at_hz:.4e} Hz")
    f_low, f_high = below.max(), above.min()
    g_low = gains_db[frequencies == f_low][0]
    g_high = gains_db[frequencies == f_high][0]
    weight = np.log(at_hz / f_low) / np.log(f_high / f_low)
    return float(passband_db - (g_low + weight * (g_high - g_low)))
