#------------------------------------------------------------------------------
# intermod.py  third-order intermodulation of a two-tone record
#------------------------------------------------------------------------------
import numpy as np

from measure.record import RecordError, phasor


def im3_dbc(time, signal, tone_a, tone_b):
    """Worse of the two third-order products, each against its nearer tone."""
    if tone_a == tone_b:
        raise RecordError("the two tones are equal")
    low, high = sorted([tone_a, tone_b])
    amplitude = {f: abs(phasor(time, signal, f)) for f in (low, high, 2 * low - high, 2 * high - low)}
    if min(amplitude[low], amplitude[high]) <= 0:
        raise RecordError("a fundamental is missing from the record")

    lower = amplitude[2 * low - high] / amplitude[low]
    upper = amplitude[2 * high - low] / amplitude[high]
    worst = max(lower, upper)
    if worst <= 0:
        raise RecordError("both products are exactly zero")
    return float(20 * np.log10(worst))
