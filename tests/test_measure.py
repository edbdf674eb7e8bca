#------------------------------------------------------------------------------
# test_measure.py  cutoff, attenuation and IM3 measurements
#------------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "cases"))

from measure.intermod import im3_above_dbc, im3_dbc
from measure.posts import filter_figures, im3_figures, psr_figures
from measure.record import RecordError, phasor, phasors, read_record
from measure.response import TONES_HZ, attenuation_db, cutoff_hz, gain_db
from signals import butterworth, drift, multitone_record, two_tone, two_tone_above, write_record

CASES = os.path.join(os.path.dirname(__file__), "cases")


#---------------------------------------------------------------- cutoff
@pytest.mark.parametrize("cutoff", [50e6, 46.5e6, 53.5e6])
def test_butterworth_gives_its_corner(cutoff):
    gains = 20 * np.log10(np.abs(butterworth(np.array(TONES_HZ), cutoff)))
    found = cutoff_hz(TONES_HZ, gains, gains[0])
    assert found == pytest.approx(cutoff, rel=0.005)


def test_cutoff_of_half_bandwidth_filter():
    frequencies = np.array([2e6, 15e6, 20e6, 24e6, 27e6, 30e6, 40e6])
    gains = 20 * np.log10(np.abs(butterworth(frequencies, 25e6)))
    assert cutoff_hz(frequencies, gains, gains[0]) == pytest.approx(25e6, rel=0.005)


def test_cutoff_ignores_flat_gain_offset():
    gains = 20 * np.log10(np.abs(butterworth(np.array(TONES_HZ), 50e6))) - 6.0
    assert cutoff_hz(TONES_HZ, gains, gains[0]) == pytest.approx(50e6, rel=0.005)


def test_cutoff_not_bracketed_fails():
    gains = np.zeros(len(TONES_HZ))
    with pytest.raises(RecordError):
        cutoff_hz(TONES_HZ, gains, 0.0)


def test_attenuation_at_100mhz():
    gains = 20 * np.log10(np.abs(butterworth(np.array(TONES_HZ), 50e6)))
    expected = 10 * np.log10(1 + 2.0 ** 6)
    assert attenuation_db(TONES_HZ, gains, gains[0]) == pytest.approx(expected, abs=0.15)


def test_attenuation_sign():
    gains = 20 * np.log10(np.abs(butterworth(np.array(TONES_HZ), 50e6)))
    assert attenuation_db(TONES_HZ, gains, gains[0]) > 17


#---------------------------------------------------------------- whole record
def test_filter_record(tmp_path):
    path = tmp_path / "filter.dat"
    write_record(path, multitone_record(48e6, gain=0.9))
    figures = filter_figures(str(path), stop=3.5e-6)
    assert figures["cutoff_mhz"] == pytest.approx(48.0, rel=0.005)
    assert figures["passband_db"] == pytest.approx(20 * np.log10(0.9), abs=0.01)
    assert figures["atten_100m_db"] == pytest.approx(10 * np.log10(1 + (100 / 48) ** 6), abs=0.2)


def test_truncated_record_fails(tmp_path):
    record = multitone_record(50e6)
    keep = record["time"] < 2.5e-6
    path = tmp_path / "filter.dat"
    write_record(path, {name: values[keep] for name, values in record.items()})
    with pytest.raises(RecordError):
        filter_figures(str(path), stop=3.5e-6)


def test_record_cut_mid_line_fails(tmp_path):
    path = tmp_path / "filter.dat"
    write_record(path, multitone_record(50e6))
    text = path.read_text()
    path.write_text(text[: len(text) // 2 - 7])
    with pytest.raises(RecordError):
        filter_figures(str(path), stop=3.5e-6)


def test_window_before_ready_fails(tmp_path):
    path = tmp_path / "filter.dat"
    write_record(path, multitone_record(50e6, ready_at=2.4e-6))
    with pytest.raises(RecordError):
        filter_figures(str(path), stop=3.5e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError):
        filter_figures(str(tmp_path / "absent.dat"))


@pytest.mark.parametrize("name", ["garbled.dat", "no_ready_column.dat", "ready_never_rises.dat"])
def test_bad_files_fail(name):
    with pytest.raises(RecordError):
        filter_figures(os.path.join(CASES, name))


def test_phasor_rejects_partial_periods():
    time = np.arange(0, 1.03e-6, 0.05e-9)
    with pytest.raises(RecordError):
        phasor(time, np.cos(2 * np.pi * 10e6 * time), 10e6)


#---------------------------------------------------------------- trend removal
def test_tone_on_ramp_and_decaying_step():
    time = np.arange(0, 1e-6, 0.05e-9)
    signal = 0.01 * np.cos(2 * np.pi * 5e6 * time + 0.7) + drift(time)
    value = phasor(time, signal, 5e6)
    assert abs(value) == pytest.approx(0.01, rel=0.002)
    assert np.angle(value) == pytest.approx(0.7, abs=0.002)


def test_plain_transform_is_misled_by_the_step():
    # the trend alone puts more than 5 percent of the tone's amplitude into its bin
    time = np.arange(0, 1e-6, 0.05e-9)
    plain = 2 * np.sum(drift(time) * np.exp(-2j * np.pi * 5e6 * time)) / len(time)
    assert abs(plain) > 0.0005


def test_supply_tone_over_two_periods_with_drift():
    time = np.arange(0, 2e-6, 0.05e-9)
    signal = 0.002 * np.sin(2 * np.pi * 1e6 * time) + drift(time, step=0.03) + 1e-3 * np.cos(2 * np.pi * 20e6 * time)
    assert abs(phasors(time, signal, [1e6, 20e6])[0]) == pytest.approx(0.002, rel=0.005)


def test_multitone_gains_with_drift(tmp_path):
    record = multitone_record(50e6, gain=0.9)
    record["vout"] = record["vout"] + drift(record["time"], slope=-30e3)
    record["vin"] = record["vin"] + drift(record["time"], offset=0.0, step=-0.02)
    path = tmp_path / "filter.dat"
    write_record(path, record)
    figures = filter_figures(str(path), stop=3.5e-6)
    assert figures["passband_db"] == pytest.approx(20 * np.log10(0.9), abs=0.01)
    assert figures["cutoff_mhz"] == pytest.approx(50.0, rel=0.005)


def test_repeated_tone_fails():
    time = np.arange(0, 1e-6, 0.05e-9)
    with pytest.raises(RecordError):
        phasors(time, np.cos(2 * np.pi * 5e6 * time), [5e6, 5e6])


#---------------------------------------------------------------- IM3
def test_known_im3():
    time, signal = two_tone(-45.0, -60.0)
    assert im3_dbc(time, signal, 10e6, 11e6) == pytest.approx(-45.0, abs=0.05)


@pytest.mark.parametrize("measure, record", [(im3_dbc, two_tone), (im3_above_dbc, two_tone_above)])
@pytest.mark.parametrize("lower, upper", [(-45.0, -52.0), (-52.0, -45.0)])
def test_swapped_tone_order_same_worst(measure, record, lower, upper):
    time, signal = record(lower, upper)
    forward = measure(time, signal, 10e6, 11e6)
    backward = measure(time, signal, 11e6, 10e6)
    assert forward == pytest.approx(backward, abs=1e-9)
    assert forward == pytest.approx(max(lower, upper), abs=0.05)


# a memoryless cubic puts 3/4 k A^3 at 2 f1 - f2, 2 f2 - f1, 2 f1 + f2 and 2 f2 + f1 alike
@pytest.mark.parametrize("measure", [im3_dbc, im3_above_dbc])
def test_cubic_nonlinearity(measure):
    amplitude, k = 0.075, 2.0
    time = np.arange(0, 2e-6, 0.05e-9)
    x = amplitude * (np.cos(2 * np.pi * 10e6 * time) + np.cos(2 * np.pi * 11e6 * time))
    y = x - k * x ** 3
    fundamental = amplitude * (1 - k * amplitude ** 2 * 9 / 4)
    expected = 20 * np.log10(0.75 * k * amplitude ** 3 / fundamental)
    assert measure(time, y, 10e6, 11e6) == pytest.approx(expected, abs=0.05)


def test_im3_with_drift():
    time, signal = two_tone(-52.0, -47.0)
    assert im3_dbc(time, signal + drift(time), 10e6, 11e6) == pytest.approx(-47.0, abs=0.05)


#---------------------------------------------------------------- products above the tones
def test_known_im3_above():
    time, signal = two_tone_above(-38.0, -44.0)
    assert im3_above_dbc(time, signal, 10e6, 11e6) == pytest.approx(-38.0, abs=0.05)
    assert im3_dbc(time, signal, 10e6, 11e6) == pytest.approx(-70.0, abs=0.05)


def test_im3_above_against_nearer_tone():
    # both products lie nearer the upper tone, which is 6 dB down here
    time, signal = two_tone_above(-40.0, -60.0)
    signal = signal - 0.5 * 0.075 * np.cos(2 * np.pi * 11e6 * time + 0.3)
    assert im3_above_dbc(time, signal, 10e6, 11e6) == pytest.approx(-40.0 + 20 * np.log10(2), abs=0.05)


def test_im3_above_missing_tone_fails():
    time = np.arange(0, 2e-6, 0.05e-9)
    with pytest.raises(RecordError):
        im3_above_dbc(time, 0.075 * np.cos(2 * np.pi * 10e6 * time), 10e6, 11e6)


def test_im3_above_missing_file_fails(tmp_path):
    with pytest.raises(RecordError):
        im3_figures(str(tmp_path / "absent.dat"))


def test_im3_above_garbled_file_fails():
    with pytest.raises(RecordError):
        im3_figures(os.path.join(CASES, "garbled.dat"))


def im3_case(ready_at):
    time, signal = two_tone(-48.0, -55.0)
    time = time + 1.5e-6
    early = np.array([0.0, 1.0e-6])
    columns = {
        "time": np.concatenate([early, time]),
        "vin": np.concatenate([np.zeros(2), signal]),
        "vout": np.concatenate([np.zeros(2), signal]),
    }
    columns["ready"] = np.where(columns["time"] >= ready_at, 1.8, 0.0)
    return columns


def test_im3_record(tmp_path):
    path = tmp_path / "im3.dat"
    write_record(path, im3_case(1.0e-6))
    figures = im3_figures(str(path), stop=3.5e-6)
    assert figures["im3_dbc"] == pytest.approx(-48.0, abs=0.05)
    assert figures["im3_above_dbc"] < -100
    assert figures["tone_in_mvpp"] == pytest.approx(150.0, rel=0.01)


def test_im3_window_before_ready_fails(tmp_path):
    path = tmp_path / "im3.dat"
    write_record(path, im3_case(2.4e-6))
    with pytest.raises(RecordError):
        im3_figures(str(path), stop=3.5e-6)


def test_read_record_columns(tmp_path):
    path = tmp_path / "r.dat"
    write_record(path, {"time": np.arange(20) * 1e-9, "vin": np.ones(20)})
    columns = read_record(str(path), ["vin"])
    assert columns["vin"].sum() == 20
    with pytest.raises(RecordError):
        read_record(str(path), ["vout"])


def test_read_sweep_by_frequency(tmp_path):
    path = tmp_path / "s.dat"
    write_record(path, {"frequency": np.geomspace(1e3, 1e8, 20), "gain_db": np.arange(20.0)})
    assert read_record(str(path), ["gain_db"], scale="frequency")["gain_db"][3] == 3.0
    with pytest.raises(RecordError):
        read_record(str(path), ["gain_db"])
    falling = tmp_path / "f.dat"
    write_record(falling, {"frequency": np.geomspace(1e8, 1e3, 20), "gain_db": np.zeros(20)})
    with pytest.raises(RecordError):
        read_record(str(falling), ["gain_db"], scale="frequency")


#---------------------------------------------------------------- supply rejection
def psr_case(leak):
    time = np.arange(0, 3.5e-6, 0.05e-9)
    supply = 1.8 + 0.02 * np.sin(2 * np.pi * 1e6 * time)
    vout = leak * 0.02 * np.sin(2 * np.pi * 1e6 * time + 0.4) + 1e-3 * np.sin(2 * np.pi * 20e6 * time)
    return {"time": time, "vsupply": supply, "vout": vout, "ready": np.where(time > 1e-6, 1.8, 0.0)}


@pytest.mark.parametrize("leak, expected", [(10 ** (-35 / 20), 35.0), (10 ** (-17.5 / 20), 17.5)])
def test_psr_known(tmp_path, leak, expected):
    path = tmp_path / "psr.dat"
    write_record(path, psr_case(leak))
    assert psr_figures(str(path), stop=3.5e-6)["psr_db"] == pytest.approx(expected, abs=0.05)


def test_psr_window_spans_two_periods(tmp_path):
    # READY at 2 us leaves 1.5 us before the end of the record, less than two periods
    case = psr_case(0.01)
    case["ready"] = np.where(case["time"] > 2.0e-6, 1.8, 0.0)
    path = tmp_path / "psr.dat"
    write_record(path, case)
    with pytest.raises(RecordError):
        psr_figures(str(path), stop=3.5e-6)


def test_psr_with_drift(tmp_path):
    case = psr_case(10 ** (-35 / 20))
    case["vout"] = case["vout"] + drift(case["time"], offset=0.0, slope=2e3, step=0.005)
    path = tmp_path / "psr.dat"
    write_record(path, case)
    assert psr_figures(str(path), stop=3.5e-6)["psr_db"] == pytest.approx(35.0, abs=0.05)


def test_psr_without_supply_column_fails(tmp_path):
    case = psr_case(0.01)
    del case["vsupply"]
    path = tmp_path / "psr.dat"
    write_record(path, case)
    with pytest.raises(RecordError):
        psr_figures(str(path), stop=3.5e-6)
