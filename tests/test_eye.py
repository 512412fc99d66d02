import numpy as np
import pytest

from misty_lens import eye, prbs, records
from synthetic import eye_record, write_eye_folder

RATE = 1e9
CASES = __import__("pathlib").Path(__file__).parent / "cases"


def judged_eye(volts_of):
    time, volts = volts_of
    return eye.Eye(time, volts, prbs.sent_bits(), RATE, prbs.start_time(RATE), prbs.window())


def test_known_width_and_height():
    # straight edges of 0.5 UI between +-250 mV cross +-125 mV 0.125 UI from each boundary: 0.75 UI open, 500 mV tall
    found = judged_eye(eye_record(RATE, 0.25, 0.5, latency=1.37e-9))
    assert found.width_ui() == pytest.approx(0.75, abs=0.02)
    assert found.height_v() * 1e3 == pytest.approx(500.0, abs=5.0)


def test_narrower_edges_open_wider():
    found = judged_eye(eye_record(RATE, 0.25, 0.2, latency=0.4e-9))
    assert found.width_ui() == pytest.approx(0.9, abs=0.02)


def test_swapped_polarity_reads_closed():
    time, volts = eye_record(RATE, 0.25, 0.5, latency=0.8e-9)
    found = judged_eye((time, -volts))
    assert found.width_ui() == 0.0
    assert found.height_v() < 0


def test_crossing_skew_sign():
    found = judged_eye(eye_record(RATE, 0.25, 0.3, latency=0.6e-9, rising_delay_ui=0.05))
    assert found.crossing_skew_ui() == pytest.approx(0.05, abs=0.01)
    assert judged_eye(eye_record(RATE, 0.25, 0.3, latency=0.6e-9)).crossing_skew_ui() == pytest.approx(0.0, abs=0.01)


def test_truncated_record_fails():
    short = eye_record(RATE, 0.25, 0.5, latency=0.5e-9, stop=250e-9)
    with pytest.raises(records.RecordError, match="short of its window"):
        judged_eye(short)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(records.RecordError, match="missing"):
        records.read_columns(tmp_path / "eye.dat", ["time", "vout"])
    with pytest.raises(records.RecordError, match="not a row of numbers"):
        records.read_columns(CASES / "garbled_eye.dat", ["time", "vout", "vcan", "isupply"])
    (tmp_path / "run.log").write_text("can_scale_v_per_ua = 0.05\n")
    (tmp_path / "eye.dat").write_text((CASES / "garbled_eye.dat").read_text())
    assert eye.main(["--rate", "1e9", "--folder", str(tmp_path)]) == 1


def test_whole_run_folder(tmp_path, capsys):
    write_eye_folder(tmp_path, RATE, eye_record(RATE, 0.25, 0.5, latency=1.1e-9))
    assert eye.main(["--rate", "1e9", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["eye_width_ui"]) == pytest.approx(0.75, abs=0.02)
    assert float(printed["supply_ma"]) == pytest.approx(7.5, rel=1e-3)


def test_drifting_loop_state_voids(tmp_path):
    # 5 mV over the record at 50 mV/uA is about 0.04 uA across the window
    write_eye_folder(tmp_path, RATE, eye_record(RATE, 0.25, 0.5, latency=1.1e-9), drift_v=5e-3)
    with pytest.raises(records.RecordError, match="drifts"):
        eye.judge(tmp_path, RATE)
    assert eye.main(["--rate", "1e9", "--folder", str(tmp_path)]) == 1


def test_transient_operating_point_voids(tmp_path):
    write_eye_folder(tmp_path, RATE, eye_record(RATE, 0.25, 0.5, latency=1.1e-9), log_extra="Note: Transient op started\n")
    with pytest.raises(records.RecordError, match="transient"):
        eye.judge(tmp_path, RATE)


def test_missing_scale_voids(tmp_path):
    write_eye_folder(tmp_path, RATE, eye_record(RATE, 0.25, 0.5, latency=1.1e-9))
    (tmp_path / "run.log").write_text("nothing here\n")
    with pytest.raises(records.RecordError, match="prints no"):
        eye.judge(tmp_path, RATE)


def test_wander_of_a_known_ramp():
    time = np.arange(0.0, 400e-9, 5e-12)
    judged = np.arange(100, 300)
    # 10 mV across the 200-bit window at 50 mV/uA is 0.2 uA, less one bit's worth of slope from the averaging
    state = 0.3 + 0.01 * np.clip((time - 101e-9) / 200e-9, 0, 1)
    assert eye.wander_ua(time, state, 0.05, RATE, 1e-9, judged) == pytest.approx(0.199, abs=0.002)
    assert eye.wander_ua(time, state[::-1], -0.05, RATE, 1e-9, judged) == pytest.approx(0.199, abs=0.002)
    with pytest.raises(records.RecordError, match="does not cover"):
        eye.wander_ua(time[time < 250e-9], state[time < 250e-9], 0.05, RATE, 1e-9, judged)
