#------------------------------------------------------------------------------
# test_settle.py  rail settling measurement and the startup post script
#------------------------------------------------------------------------------
import os

import numpy as np
import pytest

from measure.posts import ready_figures, startup_figures
from measure.record import RecordError
from measure.settle import ENABLE, settling

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 0.2e-9
STOP = 6.0e-6
RAIL = 1.27


def first_order(tau, stop=STOP, final=RAIL):
    time = np.arange(0, stop + STEP / 2, STEP)
    rail = np.where(time > ENABLE, final * (1 - np.exp(-(time - ENABLE) / tau)), 0.0)
    return time, rail


def write_startup(path, time, rail, ready=None):
    if ready is None:
        ready = np.where(time > 3e-6, 1.8, 0.0)
    np.savetxt(path, np.column_stack([time, rail, ready]), header="time vrail ready", comments="")


def ready_between(time, *spans):
    ready = np.zeros_like(time)
    for start, stop in spans:
        ready[(time > start) & (time < stop)] = 1.8
    return ready


#---------------------------------------------------------------- known answers
@pytest.mark.parametrize("tau", [0.3e-6, 0.5e-6, 0.7e-6])
def test_first_order_step(tau):
    time, rail = first_order(tau)
    settle, final = settling(time, rail)
    assert settle == pytest.approx(tau * np.log(100), rel=0.02)
    assert final == pytest.approx(RAIL, rel=1e-3)


def test_settling_scales_with_time_constant():
    short, _ = settling(*first_order(0.4e-6))
    long, _ = settling(*first_order(0.8e-6))
    assert long / short == pytest.approx(2.0, rel=0.03)


def test_overshoot_from_above():
    time, rail = first_order(0.5e-6)
    ringing = 0.3 * RAIL * np.exp(-(time - ENABLE) / 0.5e-6) * np.sin(2 * np.pi * 2e6 * (time - ENABLE))
    rail = rail + np.where(time > ENABLE, ringing, 0.0)
    settle, _ = settling(time, rail)
    late = time > ENABLE + settle + STEP
    assert np.all(np.abs(rail[late] - RAIL) <= 0.0101 * RAIL)
    assert np.abs(rail[np.searchsorted(time, ENABLE + settle) - 2] - RAIL) > 0.0099 * RAIL


def test_clock_ripple_inside_band_is_settled():
    time, rail = first_order(0.5e-6)
    rail = rail + np.where(time > ENABLE, 0.004 * np.sin(2 * np.pi * 20e6 * time), 0.0)
    settle, _ = settling(time, rail)
    assert settle == pytest.approx(0.5e-6 * np.log(RAIL / (0.01 * RAIL - 0.004)), rel=0.01)


#---------------------------------------------------------------- rails that do not settle
def test_ramp_still_moving_fails():
    time = np.arange(0, STOP + STEP / 2, STEP)
    rail = np.clip((time - ENABLE) / (STOP - ENABLE), 0, None) * RAIL
    with pytest.raises(RecordError, match="drifts"):
        settling(time, rail)


def test_slow_drift_inside_band_fails():
    time, rail = first_order(0.3e-6)
    rail = rail + 0.009 * RAIL * (time - 5.85e-6) / 1.3e-6
    with pytest.raises(RecordError, match="drifts"):
        settling(time, rail)


def test_late_crossing_fails():
    time, rail = first_order(0.3e-6)
    rail = rail + np.where((time > 5.6e-6) & (time < 5.7e-6), 0.05, 0.0)
    with pytest.raises(RecordError, match="final window"):
        settling(time, rail)


def test_slow_step_past_the_limit_fails():
    with pytest.raises(RecordError):
        settling(*first_order(1.3e-6))


def test_dead_rail_fails():
    time = np.arange(0, STOP + STEP / 2, STEP)
    with pytest.raises(RecordError):
        settling(time, np.zeros_like(time))


#---------------------------------------------------------------- bad records
def test_startup_post(tmp_path):
    path = tmp_path / "startup.dat"
    write_startup(path, *first_order(0.5e-6))
    figures = startup_figures(path)
    assert figures["settle_us"] == pytest.approx(0.5 * np.log(100), rel=0.01)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        startup_figures(tmp_path / "startup.dat")


def test_record_ending_at_old_stop_fails(tmp_path):
    path = tmp_path / "startup.dat"
    write_startup(path, *first_order(0.5e-6, stop=4.7e-6))
    with pytest.raises(RecordError, match="record ends"):
        startup_figures(path)


def test_record_cut_mid_line_fails(tmp_path):
    path = tmp_path / "startup.dat"
    write_startup(path, *first_order(0.5e-6))
    text = path.read_text()
    path.write_text(text[: len(text) - 30])
    with pytest.raises(RecordError):
        startup_figures(path)


def test_garbled_record_fails():
    with pytest.raises(RecordError):
        startup_figures(os.path.join(CASES, "startup_garbled.dat"))


def test_record_without_rail_fails():
    with pytest.raises(RecordError):
        startup_figures(os.path.join(CASES, "no_ready_column.dat"))


#---------------------------------------------------------------- READY against settling
# tau of 0.5 us settles to 1 % at 2.303 us after enable, at 2.403 us on the record
SETTLED_AT = ENABLE + 0.5e-6 * np.log(100)


def test_ready_after_settling(tmp_path):
    path = tmp_path / "startup.dat"
    time, rail = first_order(0.5e-6)
    write_startup(path, time, rail, ready_between(time, (3.0e-6, STOP + 1)))
    figures = ready_figures(path)
    assert figures["ready_after_settle_us"] == pytest.approx((3.0e-6 - SETTLED_AT) * 1e6, abs=2e-3)
    assert figures["settle_us"] == pytest.approx(0.5 * np.log(100), rel=0.01)


def test_ready_before_settling_is_negative(tmp_path):
    path = tmp_path / "startup.dat"
    time, rail = first_order(0.5e-6)
    write_startup(path, time, rail, ready_between(time, (1.5e-6, STOP + 1)))
    assert ready_figures(path)["ready_after_settle_us"] == pytest.approx((1.5e-6 - SETTLED_AT) * 1e6, abs=2e-3)


@pytest.mark.parametrize("spans, first", [
    (((1.0e-6, 1.2e-6), (3.0e-6, STOP + 1)), 1.0e-6),
    (((3.0e-6, 3.5e-6), (4.0e-6, STOP + 1)), 3.0e-6),
])
def test_first_rise_of_ready_counts(tmp_path, spans, first):
    path = tmp_path / "startup.dat"
    time, rail = first_order(0.5e-6)
    write_startup(path, time, rail, ready_between(time, *spans))
    assert ready_figures(path)["ready_after_settle_us"] == pytest.approx((first - SETTLED_AT) * 1e6, abs=2e-3)


def test_late_rail_exit_after_ready(tmp_path):
    path = tmp_path / "startup.dat"
    time, rail = first_order(0.5e-6)
    rail = rail + np.where((time > 3.6e-6) & (time < 3.7e-6), 0.05, 0.0)
    write_startup(path, time, rail, ready_between(time, (3.0e-6, STOP + 1)))
    assert ready_figures(path)["ready_after_settle_us"] == pytest.approx(-0.7, abs=2e-3)


def test_ready_never_rising_fails(tmp_path):
    path = tmp_path / "startup.dat"
    time, rail = first_order(0.5e-6)
    write_startup(path, time, rail, np.zeros_like(time))
    with pytest.raises(RecordError, match="READY"):
        ready_figures(path)


def test_ready_post_without_ready_column_fails(tmp_path):
    path = tmp_path / "startup.dat"
    time, rail = first_order(0.5e-6)
    np.savetxt(path, np.column_stack([time, rail]), header="time vrail", comments="")
    with pytest.raises(RecordError):
        ready_figures(path)


def test_ready_post_garbled_fails():
    with pytest.raises(RecordError):
        ready_figures(os.path.join(CASES, "startup_garbled.dat"))


def test_ready_post_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        ready_figures(tmp_path / "startup.dat")
