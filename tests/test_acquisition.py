from pathlib import Path

import numpy as np
import pytest

from misty_lens import acquisition
from misty_lens.records import RecordError
from synthetic import long_record, settling_state, write_run

RATE = 1e9
UNIT = 1.0 / RATE
CASES = Path(__file__).parent / "cases"
LATENCY = 0.4e-9


def opening_record(light_on, open_bit, count, stop, rising_delay_ui=0.0):
    """Dead output until bit open_bit reaches it, then a clean 0.75 UI eye."""
    time, volts = long_record(RATE, count, light_on, 0.25, 0.5, LATENCY, stop, rising_delay_ui=rising_delay_ui)
    dead = time < light_on + open_bit * UNIT + LATENCY
    return time, np.where(dead, 0.0, volts)


# opening time

def test_opens_at_known_bit():
    time, volts = opening_record(10e-9, 300, 900, 0.9e-6)
    found = acquisition.opening_time(time, volts, RATE, 10e-9)
    assert abs(found - (10e-9 + 300 * UNIT)) <= 2 * UNIT


def test_late_closed_window_counts():
    # open from bit 100, closed again around bit 500, open for good from bit 520
    time, volts = opening_record(0.0, 100, 900, 0.9e-6)
    volts[(time > 500e-9) & (time < 520e-9 + LATENCY)] = 0.0
    found = acquisition.opening_time(time, volts, RATE, 0.0)
    assert abs(found - 520 * UNIT) <= 2 * UNIT


def test_inverted_record_never_opens():
    time, volts = opening_record(10e-9, 300, 900, 0.9e-6)
    with pytest.raises(RecordError, match="still closed"):
        acquisition.opening_time(time, -volts, RATE, 10e-9)


def test_record_that_ends_before_opening_fails():
    time, volts = opening_record(10e-9, 300, 900, 0.9e-6)
    kept = time < 350e-9
    with pytest.raises(RecordError, match="still closed"):
        acquisition.opening_time(time[kept], volts[kept], RATE, 10e-9)


def test_record_shorter_than_a_window_fails():
    time, volts = opening_record(10e-9, 0, 200, 120e-9)
    with pytest.raises(RecordError, match="no whole window"):
        acquisition.opening_time(time, volts, RATE, 10e-9)


# loop state fit

@pytest.mark.parametrize("change", [0.18, -0.18])
def test_known_time_constant(change):
    time = np.arange(0.0, 12e-6, 1e-9)
    state = settling_state(time, 10e-9, 0.01, change, 1.3e-6)
    # ripple that repeats with the pattern, as data leaves on the state
    state += 2e-3 * np.sin(2 * np.pi * time / (127 * UNIT))
    final, moved, tau = acquisition.settling(time, state, RATE, 10e-9)
    assert tau == pytest.approx(1.3e-6, rel=0.02)
    assert moved == pytest.approx(change, rel=0.01)
    assert final == pytest.approx(0.01 + change, abs=1e-3)


def test_state_that_never_settles_fails():
    time = np.arange(0.0, 12e-6, 1e-9)
    ramp = np.clip(time - 10e-9, 0.0, None) * 2e4
    with pytest.raises(RecordError):
        acquisition.settling(time, ramp, RATE, 10e-9)


def test_time_constant_too_long_for_the_record_fails():
    time = np.arange(0.0, 12e-6, 1e-9)
    state = settling_state(time, 10e-9, 0.0, 0.18, 8e-6)
    with pytest.raises(RecordError):
        acquisition.settling(time, state, RATE, 10e-9)


def test_still_state_fails():
    time = np.arange(0.0, 12e-6, 1e-9)
    with pytest.raises(RecordError, match="does not move"):
        acquisition.settling(time, np.full_like(time, 0.2), RATE, 10e-9)


# whole run folders

def acquire_folder(folder, volts_sign=1.0):
    light_on = 10e-9
    time, volts = opening_record(light_on, 200, 2100, 2.1e-6, rising_delay_ui=0.05)
    state = settling_state(time, light_on, 0.0, 0.18, 0.1e-6)
    log = "can_scale_v_per_ua = 2.25e-02\nlight_on_us = 1.0e-02\n"
    write_run(folder, "acquire.dat", {"time": time, "vout": volts_sign * volts, "vcan": state}, log)


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_acquire_folder(tmp_path, capsys):
    acquire_folder(tmp_path)
    assert acquisition.main(["acquire", "--folder", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["acquire_us"] == pytest.approx(0.2, abs=0.002)
    assert figures["crossing_skew_ui"] == pytest.approx(0.05, abs=0.01)
    assert figures["loop_tau_us"] == pytest.approx(0.1, rel=0.03)
    assert figures["loop_change_ua"] == pytest.approx(8.0, rel=0.01)
    assert figures["loop_drift_ua"] < 0.005 and figures["loop_remaining_ua"] < 0.005


def test_inverted_acquire_folder_fails(tmp_path, capsys):
    acquire_folder(tmp_path, volts_sign=-1.0)
    assert acquisition.main(["acquire", "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def powerup_folder(folder, open_bit, count):
    time, volts = opening_record(0.0, open_bit, count, count * UNIT)
    log = "supply_1v71_us = 0.95\nlight_on_us = 0\n"
    write_run(folder, "powerup.dat", {"time": time, "vout": volts, "vcan": np.zeros_like(time)}, log)


def test_powerup_folder(tmp_path, capsys):
    powerup_folder(tmp_path, 1500, 5600)
    assert acquisition.main(["powerup", "--folder", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["powerup_us"] == pytest.approx(0.55, abs=0.002)
    assert figures["powerup_open_bits"] == pytest.approx(4100, abs=3)


def test_powerup_open_too_briefly_fails(tmp_path, capsys):
    # the same opening, seen open for 3,700 bits
    powerup_folder(tmp_path, 1500, 5200)
    assert acquisition.main(["powerup", "--folder", str(tmp_path)]) == 1
    assert "open for only" in capsys.readouterr().err


def wake_folder(folder, open_bit, count, release_us):
    time, volts = opening_record(0.0, open_bit, count, count * UNIT)
    log = f"light_on_us = 0\nrelease_us = {release_us}\n"
    write_run(folder, "wake.dat", {"time": time, "vout": volts, "vcan": np.zeros_like(time)}, log)


def test_wake_counts_from_pd_falling(tmp_path, capsys):
    # the eye opens at bit 1,500, 1.4 us after PD fell at 0.1 us
    wake_folder(tmp_path, 1500, 5600, 0.1)
    assert acquisition.main(["wake", "--folder", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["wake_us"] == pytest.approx(1.4, abs=0.002)
    assert figures["wake_open_bits"] == pytest.approx(4100, abs=3)


def test_wake_without_its_event_fails(tmp_path, capsys):
    time, volts = opening_record(0.0, 1500, 5600, 5600 * UNIT)
    write_run(tmp_path, "wake.dat", {"time": time, "vout": volts, "vcan": np.zeros_like(time)}, "light_on_us = 0\n")
    assert acquisition.main(["wake", "--folder", str(tmp_path)]) == 1
    assert "release_us" in capsys.readouterr().err


def test_wake_open_too_briefly_fails(tmp_path, capsys):
    wake_folder(tmp_path, 1500, 5200, 0.1)
    assert acquisition.main(["wake", "--folder", str(tmp_path)]) == 1
    assert "open for only" in capsys.readouterr().err


def test_garbled_and_truncated_records_fail(tmp_path):
    (tmp_path / "run.log").write_text("can_scale_v_per_ua = 0.0225\nlight_on_us = 0.01\n")
    (tmp_path / "acquire.dat").write_text((CASES / "garbled_eye.dat").read_text())
    assert acquisition.main(["acquire", "--folder", str(tmp_path)]) == 1

    acquire_folder(tmp_path)
    text = (tmp_path / "acquire.dat").read_text()
    (tmp_path / "acquire.dat").write_text(text[: len(text) // 2 + 7])
    with pytest.raises(RecordError, match="columns"):
        acquisition.acquire(tmp_path, RATE)


def test_transient_operating_point_voids(tmp_path):
    acquire_folder(tmp_path)
    with open(tmp_path / "run.log", "a") as log:
        log.write("Note: Transient op started\n")
    with pytest.raises(RecordError, match="transient"):
        acquisition.acquire(tmp_path, RATE)


def test_slow_ramp_folder(tmp_path, capsys):
    time = np.linspace(0.0, 1.02e-3, 2000)
    state = settling_state(time, 0.0, 0.0, 0.1755, 20e-6) - 0.0225 * 0.05
    log = "can_op_v = 0.1755\ncan_scale_v_per_ua = 0.0225\nramp_end_us = 1000\n"
    write_run(tmp_path, "slow_ramp.dat", {"time": time, "vcan": state}, log)
    assert acquisition.main(["slow-ramp", "--folder", str(tmp_path)]) == 0
    assert printed(capsys)["slow_ramp_error_ua"] == pytest.approx(0.05, rel=0.01)

    write_run(tmp_path, "slow_ramp.dat", {"time": time[:1000], "vcan": state[:1000]}, log)
    assert acquisition.main(["slow-ramp", "--folder", str(tmp_path)]) == 1
