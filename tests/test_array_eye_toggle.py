import re
from pathlib import Path

import numpy as np
import pytest
from test_array_eye import STEP, UNIT, output, printed, write_folder

from misty_lens import array_eye, eye, prbs, records

RATE = 1e9
CASES = Path(__file__).parent / "cases"
LOG = (CASES / "array_eye_toggle.log").read_text()
SCALES = [float(value) for value in re.findall(r"(?m)^can_scale_v_per_ua_ch\d = (\S+)$", LOG)]
TOGGLED = 2
JUDGED = prbs.window(prbs.ARRAY_TOGGLE_BITS)
TOGGLE_TIME = prbs.start_time(RATE) + JUDGED[0] * UNIT


def write_toggle_folder(folder, rises=(0.2, 0.4, 0.8, 0.3), decay_ns=1.0, residual_v=0.0, steps_ua=None,
                        ramp_before_ua=None, dead=False, stop=None, log=LOG):
    """A toggle run's folder as the aggressor deck leaves it, channel 2 powered down at the start of the window.

    Each live channel's eye is 1 - rise / 2 wide. The toggled channel decays towards residual_v after the toggle,
    steps_ua moves a channel's loop state that far 2 ns after the toggle, and ramp_before_ua walks one channel's
    state that far over each pattern period before it.
    """
    stop = stop if stop is not None else prbs.stop_time(RATE, bits_total=prbs.ARRAY_TOGGLE_BITS)
    time = np.arange(0.0, stop + STEP / 2, STEP)
    after = time >= TOGGLE_TIME
    columns = {"time": time}
    for channel, rise in enumerate(rises):
        bits = prbs.array_bits(channel, bits_total=prbs.ARRAY_TOGGLE_BITS)
        volts = output(time, bits, prbs.start_time(RATE), rise)
        if channel == TOGGLED:
            fading = np.exp(-np.clip(time - TOGGLE_TIME, 0.0, None) / (decay_ns * 1e-9))
            volts = np.where(after, volts * fading + residual_v, 0.0 if dead else volts)
        columns[f"vout{channel}"] = volts
    steps_ua = steps_ua or {}
    for channel in range(4):
        state = np.full_like(time, 0.3)
        state += SCALES[channel] * steps_ua.get(channel, 0.0) * (time >= TOGGLE_TIME + 2e-9)
        if ramp_before_ua and channel == ramp_before_ua[0]:
            periods = np.minimum(time, TOGGLE_TIME) / (len(JUDGED) * UNIT)
            state += SCALES[channel] * ramp_before_ua[1] * periods
        columns[f"vcan{channel}"] = state
    columns["isupply"] = np.where(after, -18e-3, -24e-3)
    table = np.column_stack(list(columns.values()))
    np.savetxt(folder / array_eye.RECORD, table, fmt="%.9e", header=" ".join(columns), comments="")
    (folder / "run.log").write_text(log)


def edited(find, replace):
    assert find in LOG
    return LOG.replace(find, replace)


# window

def test_drift_period_closes_at_the_toggle():
    before = array_eye.before_toggle(JUDGED)
    assert len(before) == len(JUDGED) == 127
    assert before[-1] + 1 + eye.EDGE_UI == JUDGED[0] == prbs.PATTERN_BITS
    assert TOGGLE_TIME * 1e9 == pytest.approx(301.0)


def test_stimulus_covers_the_toggle_run():
    assert len(prbs.array_bits(TOGGLED, bits_total=prbs.ARRAY_TOGGLE_BITS)) == prbs.ARRAY_TOGGLE_BITS + prbs.TAIL_BITS
    assert np.array_equal(prbs.array_bits(TOGGLED, bits_total=prbs.ARRAY_TOGGLE_BITS)[: prbs.PATTERN_BITS],
                          prbs.array_bits(TOGGLED)[: prbs.PATTERN_BITS])


# the toggled channel

def test_toggled_channel_is_left_out_of_the_width(tmp_path, capsys):
    write_toggle_folder(tmp_path)
    assert array_eye.main(["--rate", "1e9", "--folder", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["toggle_channel"] == TOGGLED
    assert "eye_width_ch2_ui" not in figures
    assert figures["eye_width_ch0_ui"] == pytest.approx(0.9, abs=0.01)
    assert figures["eye_width_ch1_ui"] == pytest.approx(0.8, abs=0.01)
    assert figures["eye_width_ch3_ui"] == pytest.approx(0.85, abs=0.01)
    assert figures["eye_width_ui"] == pytest.approx(0.8, abs=0.01)
    assert figures["worst_channel"] == 1
    assert figures["toggled_eye_width_before_ui"] == pytest.approx(0.6, abs=0.01)
    assert figures["toggled_output_mv"] < 1e-3
    assert "penalty_ui" not in figures and "reference_eye_width_ui" not in figures
    assert figures["supply_ma"] == pytest.approx(18.0, rel=1e-3)


def test_narrowest_live_channel_is_found_past_the_toggled_one(tmp_path):
    write_toggle_folder(tmp_path, rises=(0.5, 0.2, 0.1, 0.3))
    figures = array_eye.judge(tmp_path, RATE)
    assert figures["worst_channel"] == 0
    assert figures["eye_width_ui"] == pytest.approx(0.75, abs=0.01)


@pytest.mark.parametrize("decay_ns, residual_v", [(1e9, 0.0), (30.0, 0.0), (1.0, 0.02), (1.0, -0.02)])
def test_toggled_output_that_does_not_go_quiet_fails(tmp_path, capsys, decay_ns, residual_v):
    write_toggle_folder(tmp_path, decay_ns=decay_ns, residual_v=residual_v)
    with pytest.raises(records.RecordError, match="channel 2 still shows"):
        array_eye.judge(tmp_path, RATE)
    assert array_eye.main(["--rate", "1e9", "--folder", str(tmp_path)]) == 1
    assert printed(capsys) == {}


def test_quiet_just_inside_the_limit_passes(tmp_path):
    write_toggle_folder(tmp_path, residual_v=0.009)
    assert array_eye.judge(tmp_path, RATE)["toggled_output_mv"] == pytest.approx(9.0, abs=0.01)


def test_toggled_channel_without_data_before_the_toggle_fails(tmp_path):
    write_toggle_folder(tmp_path, dead=True)
    with pytest.raises(records.RecordError, match="no open eye before its PD rises"):
        array_eye.judge(tmp_path, RATE)


# drift and loop shift

def test_drift_is_judged_before_the_toggle(tmp_path):
    # A 0.1 uA step just after the toggle would void a run judged across the window.
    write_toggle_folder(tmp_path, steps_ua={0: 0.1})
    text, record = records.read_run(tmp_path, array_eye.RECORD, array_eye.columns(reference=False))
    across = eye.drift_ua(record["time"], record["vcan0"], SCALES[0], RATE, prbs.start_time(RATE), JUDGED)
    assert across > eye.DRIFT_LIMIT_UA

    figures = array_eye.judge(tmp_path, RATE)
    assert figures["loop_drift_ua"] == pytest.approx(0.0, abs=1e-6)
    assert figures["loop_shift_ch0_ua"] == pytest.approx(0.1, rel=1e-3)
    assert figures["loop_shift_ch1_ua"] == pytest.approx(0.0, abs=1e-6)
    assert figures["loop_shift_ch3_ua"] == pytest.approx(0.0, abs=1e-6)
    assert figures["loop_shift_ua"] == pytest.approx(0.1, rel=1e-3)


def test_loop_shift_is_a_magnitude(tmp_path):
    write_toggle_folder(tmp_path, steps_ua={3: -0.25, 1: 0.05})
    figures = array_eye.judge(tmp_path, RATE)
    assert figures["loop_shift_ch3_ua"] == pytest.approx(0.25, rel=1e-3)
    assert figures["loop_shift_ua"] == pytest.approx(0.25, rel=1e-3)


def test_drift_before_the_toggle_voids(tmp_path):
    write_toggle_folder(tmp_path, ramp_before_ua=(3, 0.05))
    with pytest.raises(records.RecordError, match="channel 3 drifts"):
        array_eye.judge(tmp_path, RATE)


def test_toggled_channel_loop_may_run_off(tmp_path):
    write_toggle_folder(tmp_path, steps_ua={TOGGLED: 5.0}, ramp_before_ua=None)
    figures = array_eye.judge(tmp_path, RATE)
    assert "loop_shift_ch2_ua" not in figures
    assert figures["loop_shift_ua"] == pytest.approx(0.0, abs=1e-6)


# runs without the reference receiver

def test_late_run_without_reference_reports_no_penalty(tmp_path, capsys):
    write_folder(tmp_path, rises=(0.2, 0.4, 0.3, 0.2), delay_ui=0.5)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("reference_receiver = 1", "reference_receiver = 0"))
    path = tmp_path / array_eye.RECORD
    path.write_text(path.read_text().replace("vout_reference", "vout_spare", 1).replace("vcan_reference", "vcan_spare", 1))
    assert array_eye.main(["--rate", "1e9", "--folder", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["eye_width_ui"] == pytest.approx(0.8, abs=0.01)
    assert not {"penalty_ui", "reference_eye_width_ui", "reference_crossing_skew_ui"} & set(figures)


# missing or garbled input

def test_missing_record_fails(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    with pytest.raises(records.RecordError, match="missing"):
        array_eye.judge(tmp_path, RATE)


def test_garbled_record_fails(tmp_path):
    write_toggle_folder(tmp_path)
    (tmp_path / array_eye.RECORD).write_text((CASES / "array_eye_garbled.dat").read_text())
    with pytest.raises(records.RecordError, match="not a row of numbers"):
        array_eye.judge(tmp_path, RATE)


def test_record_of_a_plain_length_fails(tmp_path):
    write_toggle_folder(tmp_path, stop=prbs.stop_time(RATE))
    with pytest.raises(records.RecordError, match="short of its window"):
        array_eye.judge(tmp_path, RATE)


@pytest.mark.parametrize("find, replace, message", [
    ("toggle_channel = 2.0000000000e+00\n", "", "prints no toggle_channel"),
    ("toggle_channel = 2.0000000000e+00", "toggle_channel = 2.5000000000e+00", "not -1 or a channel"),
    ("toggle_channel = 2.0000000000e+00", "toggle_channel = 4.0000000000e+00", "not -1 or a channel"),
    ("toggle_channel = 2.0000000000e+00", "toggle_channel = two", "not a number"),
    ("reference_receiver = 0.0000000000e+00\n", "", "prints no reference_receiver"),
    ("reference_receiver = 0.0000000000e+00", "reference_receiver = 5.0000000000e-01", "not 0 or 1"),
    ("toggle_time_ns = 3.0100000000e+02\n", "", "prints no toggle_time_ns"),
    ("toggle_time_ns = 3.0100000000e+02", "toggle_time_ns = 1.7400000000e+02", "not at the start of the judged window"),
    ("can_scale_v_per_ua_ch3 = 3.1886002904e-02", "can_scale_v_per_ua_ch3 = nan", "no usable scale"),
])
def test_garbled_log_fails(tmp_path, find, replace, message):
    write_toggle_folder(tmp_path, log=edited(find, replace))
    with pytest.raises(records.RecordError, match=message):
        array_eye.judge(tmp_path, RATE)


def test_reference_named_in_the_log_but_missing_from_the_record_fails(tmp_path):
    write_toggle_folder(tmp_path, log=edited("reference_receiver = 0.0000000000e+00", "reference_receiver = 1.0000000000e+00"))
    with pytest.raises(records.RecordError, match="lacks"):
        array_eye.judge(tmp_path, RATE)
