import re
from pathlib import Path

import numpy as np
import pytest

from misty_lens import array_eye, eye, prbs, records

RATE = 1e9
UNIT = 1.0 / RATE
STEP = 10e-12
AMPLITUDE = 0.25
LATENCY = 0.55e-9
SCALE = 0.026
CASES = Path(__file__).parent / "cases"
STIMULUS = Path(__file__).resolve().parents[1] / "benches" / "stimulus" / "array_prbs7_1g.spice"


def output(time, bits, start, rise_ui):
    """Differential output with straight edges of rise_ui centred LATENCY after each bit boundary.

    Between +-250 mV the edges cross +-125 mV a quarter of rise_ui from their centre, so the eye is 1 - rise_ui / 2 wide.
    """
    half = rise_ui * UNIT / 2
    corners = [(0.0, -AMPLITUDE)]
    previous = -AMPLITUDE
    for index, level in enumerate(np.where(np.asarray(bits) == 1, AMPLITUDE, -AMPLITUDE)):
        if level != previous:
            centre = start + index * UNIT + LATENCY
            corners += [(centre - half, previous), (centre + half, level)]
            previous = level
    times, values = np.array(corners).T
    return np.interp(time, times, values)


def write_folder(folder, rises=(0.2, 0.2, 0.2, 0.2), reference_rise=0.2, delay_ui=0.0, logged_delay_ui=None,
                 drifting=None, stop=None, log_extra=""):
    """A run folder as the array eye deck leaves it: run.log and array_eye.dat."""
    stop = stop if stop is not None else prbs.stop_time(RATE)
    time = np.arange(0.0, stop + STEP / 2, STEP)
    columns = {"time": time}
    for channel, rise in enumerate(rises):
        late = 0.0 if channel == prbs.ARRAY_VICTIM else delay_ui
        columns[f"vout{channel}"] = output(time, prbs.array_bits(channel), prbs.start_time(RATE) + late * UNIT, rise)
    for channel in range(4):
        # 5 mV over the record at 26 mV/uA is about 0.08 uA across the window
        columns[f"vcan{channel}"] = 0.3 + (5e-3 * time / time[-1] if channel == drifting else np.zeros_like(time))
    columns["vout_reference"] = output(time, prbs.sent_bits(), prbs.start_time(RATE), reference_rise)
    columns["vcan_reference"] = np.full_like(time, 0.3)
    # 25 mA over the judged window and 40 mA outside it
    judged = prbs.start_time(RATE) + np.array([prbs.window()[0], prbs.window()[-1] + 1]) * UNIT
    columns["isupply"] = np.where((time >= judged[0]) & (time <= judged[1]), -25e-3, -40e-3)
    table = np.column_stack(list(columns.values()))
    np.savetxt(folder / "array_eye.dat", table, fmt="%.9e", header=" ".join(columns), comments="")

    logged = delay_ui if logged_delay_ui is None else logged_delay_ui
    scales = "".join(f"can_scale_v_per_ua_ch{channel} = {SCALE}\n" for channel in range(4))
    flags = "toggle_channel = -1\nreference_receiver = 1\n"
    log = f"aggressor_delay_ui = {logged}\n{flags}{scales}can_scale_v_per_ua_reference = {SCALE}\n{log_extra}"
    (folder / "run.log").write_text(log)


def printed(capsys):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out)}


# stimulus

def stimulus_bits():
    """Bits of each source in the committed stimulus, read at the middle of every bit."""
    sources = re.findall(r"(?ms)^Vopt(\d) OPT\d 0 PWL\(\n(.*?)^\+ \)(.*?)$", STIMULUS.read_text())
    found = {}
    for channel, body, options in sources:
        corners = np.array(re.findall(r"\+ (\S+)p (\S+)u", body), dtype=float)
        middles = (prbs.start_time(RATE) + (np.arange(prbs.PATTERN_BITS) + 0.5) * UNIT) * 1e12
        light = np.interp(middles, corners[:, 0], corners[:, 1])
        found[int(channel)] = ((light > light.mean()).astype(int), options.strip())
    return found


def test_committed_stimulus_is_regenerated_exactly():
    assert STIMULUS.read_text() == prbs.array_deck(RATE)


def test_aggressor_shifts_found_by_correlation():
    pattern = 2.0 * prbs.prbs(7, 127) - 1
    found = stimulus_bits()
    assert sorted(found) == [0, 1, 2, 3]
    for channel, (bits, options) in found.items():
        signs = 2.0 * bits[:127] - 1
        scores = np.array([signs @ np.roll(pattern, -shift) for shift in range(127)])
        best = int(np.argmax(np.abs(scores)))
        assert best == prbs.ARRAY_SHIFTS[channel]
        assert scores[best] == (-127 if prbs.ARRAY_INVERTED[channel] else 127)
        assert np.array_equal(bits, prbs.array_bits(channel)[: prbs.PATTERN_BITS])
        assert options == ("" if channel == prbs.ARRAY_VICTIM else "td={aggressor_delay_ui * 1e-09}")
    assert sorted(prbs.ARRAY_SHIFTS) == [0, 32, 64, 96] and sum(prbs.ARRAY_INVERTED) == 1
    assert np.array_equal(prbs.array_bits(prbs.ARRAY_VICTIM), prbs.sent_bits())


def test_inverted_channel_is_judged_against_inverted_bits():
    channel = prbs.ARRAY_INVERTED.index(True)
    time = np.arange(0.0, prbs.stop_time(RATE), STEP)
    volts = output(time, prbs.array_bits(channel), prbs.start_time(RATE), 0.5)
    own = eye.Eye(time, volts, prbs.array_bits(channel), RATE, prbs.start_time(RATE), prbs.window())
    plain = eye.Eye(time, volts, 1 - prbs.array_bits(channel), RATE, prbs.start_time(RATE), prbs.window())
    assert own.width_ui() == pytest.approx(0.75, abs=0.01)
    assert plain.width_ui() == 0.0


# picking the worst

def test_lowest_index_in_both_orders():
    assert array_eye.lowest([0.9, 0.8, 0.85, 0.75]) == 3
    assert array_eye.lowest([0.75, 0.85, 0.8, 0.9]) == 0
    assert array_eye.lowest([0.8, 0.7, 0.7, 0.9]) == 1


@pytest.mark.parametrize("rises, worst", [((0.2, 0.4, 0.3, 0.5), 3), ((0.5, 0.3, 0.4, 0.2), 0)])
def test_lowest_channel_in_both_orders(tmp_path, capsys, rises, worst):
    write_folder(tmp_path, rises=rises)
    assert array_eye.main(["--rate", "1e9", "--folder", str(tmp_path)]) == 0
    figures = printed(capsys)
    for channel, rise in enumerate(rises):
        assert figures[f"eye_width_ch{channel}_ui"] == pytest.approx(1 - rise / 2, abs=0.01)
    assert figures["worst_channel"] == worst
    assert figures["eye_width_ui"] == pytest.approx(0.75, abs=0.01)
    assert figures["reference_eye_width_ui"] == pytest.approx(0.9, abs=0.01)
    assert figures["supply_ma"] == pytest.approx(25.0, rel=1e-3)


def test_penalty_sign(tmp_path):
    write_folder(tmp_path, rises=(0.2, 0.5, 0.2, 0.2), reference_rise=0.2)
    assert array_eye.judge(tmp_path, RATE)["penalty_ui"] == pytest.approx(0.15, abs=0.01)
    write_folder(tmp_path, rises=(0.2, 0.3, 0.4, 0.2), reference_rise=0.6)
    assert array_eye.judge(tmp_path, RATE)["penalty_ui"] == pytest.approx(-0.1, abs=0.01)


# delay

def channel_latencies(folder):
    text, record = records.read_run(folder, array_eye.RECORD, array_eye.columns())
    delay = records.logged_value(text, "aggressor_delay_ui")
    eyes, _ = array_eye.channel_eyes(record["time"], record, [SCALE] * 4, RATE, delay)
    return [found.latency for found in eyes], [found.width_ui() for found in eyes]


def test_delayed_channels_are_judged_with_their_delay(tmp_path):
    write_folder(tmp_path, delay_ui=0.75)
    latencies, widths = channel_latencies(tmp_path)
    assert latencies == pytest.approx([latencies[prbs.ARRAY_VICTIM]] * 4, abs=1e-12)
    assert widths == pytest.approx([0.9] * 4, abs=0.01)

    # the same record judged as if nobody were late: the aggressors read 0.75 UI of extra latency
    write_folder(tmp_path, delay_ui=0.75, logged_delay_ui=0.0)
    late, _ = channel_latencies(tmp_path)
    assert late[prbs.ARRAY_VICTIM] == pytest.approx(latencies[prbs.ARRAY_VICTIM], abs=1e-12)
    for channel in (0, 2, 3):
        assert late[channel] - latencies[channel] == pytest.approx(0.75 * UNIT, abs=0.01 * UNIT)


# void runs

def test_missing_record_fails(tmp_path):
    (tmp_path / "run.log").write_text("aggressor_delay_ui = 0\n")
    with pytest.raises(records.RecordError, match="missing"):
        array_eye.judge(tmp_path, RATE)
    assert array_eye.main(["--rate", "1e9", "--folder", str(tmp_path)]) == 1


def test_garbled_record_fails(tmp_path, capsys):
    write_folder(tmp_path)
    (tmp_path / "array_eye.dat").write_text((CASES / "array_eye_garbled.dat").read_text())
    with pytest.raises(records.RecordError, match="not a row of numbers"):
        array_eye.judge(tmp_path, RATE)
    assert array_eye.main(["--rate", "1e9", "--folder", str(tmp_path)]) == 1
    assert printed(capsys) == {}


def test_record_without_the_reference_fails(tmp_path):
    write_folder(tmp_path)
    path = tmp_path / "array_eye.dat"
    path.write_text(path.read_text().replace("vout_reference", "vout_spare", 1))
    with pytest.raises(records.RecordError, match="lacks"):
        array_eye.judge(tmp_path, RATE)


def test_short_record_fails(tmp_path):
    write_folder(tmp_path, stop=250e-9)
    with pytest.raises(records.RecordError, match="short of its window"):
        array_eye.judge(tmp_path, RATE)


def test_log_without_delay_or_scale_fails(tmp_path):
    write_folder(tmp_path)
    log = tmp_path / "run.log"
    whole = log.read_text()
    log.write_text(whole.replace("aggressor_delay_ui", "delay"))
    with pytest.raises(records.RecordError, match="prints no aggressor_delay_ui"):
        array_eye.judge(tmp_path, RATE)
    log.write_text(whole.replace("can_scale_v_per_ua_ch2", "can_scale"))
    with pytest.raises(records.RecordError, match="prints no can_scale_v_per_ua_ch2"):
        array_eye.judge(tmp_path, RATE)


def test_drifting_channel_voids(tmp_path):
    write_folder(tmp_path, drifting=3)
    with pytest.raises(records.RecordError, match="channel 3 drifts"):
        array_eye.judge(tmp_path, RATE)


def test_transient_operating_point_voids(tmp_path):
    write_folder(tmp_path, log_extra="Note: Transient op started\n")
    with pytest.raises(records.RecordError, match="transient"):
        array_eye.judge(tmp_path, RATE)
