#------------------------------------------------------------------------------
# signals.py  synthetic records with known answers
#------------------------------------------------------------------------------
import numpy as np

from measure.response import TONES_HZ


def butterworth(frequency, cutoff):
    """Third-order Butterworth low-pass at s = j f / cutoff."""
    s = 1j * np.asarray(frequency) / cutoff
    return 1 / ((s + 1) * (s * s + s + 1))


def multitone_record(cutoff, stop=3.5e-6, step=0.05e-9, ready_at=1.0e-6, gain=1.0):
    time = np.arange(0, stop + step / 2, step)
    vin = np.zeros_like(time)
    vout = np.zeros_like(time)
    for index, frequency in enumerate(TONES_HZ):
        phase = np.pi * index * index / len(TONES_HZ)
        response = gain * butterworth(frequency, cutoff)
        vin += 0.01 * np.cos(2 * np.pi * frequency * time + phase)
        vout += 0.01 * abs(response) * np.cos(2 * np.pi * frequency * time + phase + np.angle(response))
    ready = np.where(time >= ready_at, 1.8, 0.0)
    return {"time": time, "vin": vin, "vout": vout, "ready": ready}


def two_tone(lower_dbc, upper_dbc, tones=(10e6, 11e6), span=2e-6, step=0.05e-9):
    time = np.arange(0, span, step)
    low, high = tones
    amplitude = 0.075
    signal = amplitude * (np.cos(2 * np.pi * low * time) + np.cos(2 * np.pi * high * time + 0.3))
    signal += amplitude * 10 ** (lower_dbc / 20) * np.cos(2 * np.pi * (2 * low - high) * time + 1.1)
    signal += amplitude * 10 ** (upper_dbc / 20) * np.cos(2 * np.pi * (2 * high - low) * time - 0.7)
    return time, signal


def two_tone_above(lower_dbc, upper_dbc, tones=(10e6, 11e6), span=2e-6, step=0.05e-9):
    """Two tones with products at 2 f1 + f2 and 2 f2 + f1, and weaker ones beside the tones."""
    time = np.arange(0, span, step)
    low, high = tones
    amplitude = 0.075
    signal = amplitude * (np.cos(2 * np.pi * low * time) + np.cos(2 * np.pi * high * time + 0.3))
    signal += amplitude * 10 ** (-70 / 20) * np.cos(2 * np.pi * (2 * low - high) * time)
    signal += amplitude * 10 ** (-70 / 20) * np.cos(2 * np.pi * (2 * high - low) * time)
    signal += amplitude * 10 ** (lower_dbc / 20) * np.cos(2 * np.pi * (2 * low + high) * time + 0.5)
    signal += amplitude * 10 ** (upper_dbc / 20) * np.cos(2 * np.pi * (2 * high + low) * time - 1.2)
    return time, signal


def drift(time, offset=0.6, slope=20e3, step=0.05, tau=4e-6, onset=-0.3e-6):
    """Offset, ramp and a decaying step, as the coupling capacitors relax after a start."""
    return offset + slope * time + step * np.exp(-(time - onset) / tau)


def write_record(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="", fmt="%.9e")
