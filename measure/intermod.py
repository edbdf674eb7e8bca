#------------------------------------------------------------------------------
# intermod.py  third-order intermodulation of a two-tone record
#------------------------------------------------------------------------------
import numpy as np

from measure.record import RecordError, phasors


def product_amplitudes(time, signal, tone_a, tone_b):
    """Amplitudes of the two tones and of their second- and third-order products."""
    if tone_a == tone_b:
        raise RecordError("the two tones are equal")
    low, high = sorted([tone_a, tone_b])
    wanted = [low, high, 2 * low - high, 2 * high - low, 2 * low + high, 2 * high + low,
              2 * low, 2 * high, low + high, 3 * low, 3 * high]
    frequencies = []
    for frequency in wanted:
        if frequency > 0 and frequency not in frequencies:
            frequencies.append(frequency)

    # every product is fitted with the tones, so none leaks into another through the trend
    fitted = phasors(time, signal, frequencies)
    amplitude = {f: abs(value) for f, value in zip(frequencies, fitted)}
    # the tones are equal at the input and the passband is flat, so a tone 20 dB
    # under the other one is missing rather than filtered
    if min(amplitude[low], amplitude[high]) < 0.1 * max(amplitude[low], amplitude[high]):
        raise RecordError("a fundamental is missing from the record")
    return low, high, amplitude


def worst_dbc(amplitude, products, tones):
    """Worst product, each against the tone nearest to it in frequency."""
    ratios = []
    for product in products:
        nearer = min(tones, key=lambda tone: (abs(tone - product), -tone))
        ratios.append(amplitude[product] / amplitude[nearer])
    worst = max(ratios)
    if worst <= 0:
        raise RecordError("every product is exactly zero")
    return float(20 * np.log10(worst))


def im3_dbc(time, signal, tone_a, tone_b):
    """Worse of the two third-order products beside the tones (2 f1 - f2, 2 f2 - f1)."""
    low, high, amplitude = product_amplitudes(time, signal, tone_a, tone_b)
    return worst_dbc(amplitude, [2 * low - high, 2 * high - low], [low, high])


def im3_above_dbc(time, signal, tone_a, tone_b):
    """Worse of the two third-order products above the tones (2 f1 + f2, 2 f2 + f1)."""
    low, high, amplitude = product_amplitudes(time, signal, tone_a, tone_b)
    return worst_dbc(amplitude, [2 * low + high, 2 * high + low], [low, high])
