"""Eye of every channel of the array, one of them possibly powered down, and the penalty against the single receiver."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from misty_lens import prbs
from misty_lens.eye import DRIFT_LIMIT_UA, EDGE_UI, Eye, bit_means, drift_ua
from misty_lens.records import RecordError, logged_value, print_figures, read_columns, read_log

CHANNELS = len(prbs.ARRAY_SHIFTS)
RECORD = "array_eye.dat"
QUIET_V = 0.01
# The toggled channel must stay quiet over the last half of its judged window, from 64 bits after PD rose to the
# end of the record. Its tails and output loads take a few bits to settle (about 6 ns at ss_hot), which the first
# half leaves out.
QUIET_FROM_BIT = 64


def columns(reference=True):
    names = [f"vout{channel}" for channel in range(CHANNELS)] + [f"vcan{channel}" for channel in range(CHANNELS)]
    if reference:
        names += ["vout_reference", "vcan_reference"]
    return names + ["isupply"]


def channel_start(channel, rate, delay_ui):
    """Start of a channel's first bit: the aggressors are delay_ui late, the victim never."""
    late = 0.0 if channel == prbs.ARRAY_VICTIM else delay_ui
    return prbs.start_time(rate) + late / rate


def before_toggle(judged):
    """The pattern period whose drift is judged in a toggle run; both of its end averages close before PD rises."""
    period = len(judged)
    return np.arange(judged[0] - EDGE_UI - period, judged[0] - EDGE_UI)


def judged_eye(time, volts, state, scale, bits, rate, start, label, judged=None, drift_bits=None):
    """One output judged against its own bits, void if its loop state drifts over drift_bits; (Eye, drift in uA)."""
    judged = prbs.window() if judged is None else judged
    drift_bits = judged if drift_bits is None else drift_bits
    eye = Eye(time, volts, bits, rate, start, judged)
    drift = drift_ua(time, state, scale, rate, start, drift_bits)
    if drift > DRIFT_LIMIT_UA:
        raise RecordError(f"the loop state of {label} drifts {drift:.4f} uA across the window, more than {DRIFT_LIMIT_UA} uA")
    return eye, drift


def channel_eyes(time, record, scales, rate, delay_ui, channels=range(CHANNELS), judged=None, drift_bits=None, bits_total=prbs.PATTERN_BITS):
    """Each channel judged as a victim of the others, against the bits it sent."""
    eyes, drifts = [], []
    for channel in channels:
        eye, drift = judged_eye(
            time,
            record[f"vout{channel}"],
            record[f"vcan{channel}"],
            scales[channel],
            prbs.array_bits(channel, bits_total=bits_total),
            rate,
            channel_start(channel, rate, delay_ui),
            f"channel {channel}",
            judged,
            drift_bits,
        )
        eyes.append(eye)
        drifts.append(drift)
    return eyes, drifts


def lowest(widths):
    """Index of the narrowest eye; the first of equals."""
    return int(np.argmin(widths))


def toggled_channel(text):
    """The channel whose PD the run raises, or None."""
    value = logged_value(text, prbs.ARRAY_TOGGLE_PARAMETER)
    if value == -1:
        return None
    if not np.isfinite(value) or value != int(value) or not 0 <= value < CHANNELS:
        raise RecordError(f"the log's {prbs.ARRAY_TOGGLE_PARAMETER} is {value:g}, not -1 or a channel")
    return int(value)


def has_reference(text):
    value = logged_value(text, "reference_receiver")
    if value not in (0, 1):
        raise RecordError(f"the log's reference_receiver is {value:g}, not 0 or 1")
    return value == 1


def loop_shift_ua(time, state, scale, rate, start, judged):
    """Largest change of the bit-averaged loop state against the same bit one pattern period earlier, in uA."""
    after = bit_means(time, state, rate, start, judged)
    before = bit_means(time, state, rate, start, judged - len(judged))
    return float(np.max(np.abs(after - before)) / abs(scale))


def quiet_output_mv(time, volts, rate, toggle_time):
    """Largest |OUTP - OUTN| of the toggled channel over the quiet part of the record, in mV."""
    inside = time >= toggle_time + QUIET_FROM_BIT / rate
    if np.count_nonzero(inside) < 10:
        raise RecordError("the record ends before the toggled channel's quiet part")
    return float(np.max(np.abs(volts[inside])) * 1e3)


def toggle_figures(time, record, scales, rate, delay_ui, toggled, judged, bits_total):
    """The toggled channel's own checks, and how far each live channel's loop state moves after the toggle."""
    toggle_time = channel_start(prbs.ARRAY_VICTIM, rate, delay_ui) + judged[0] / rate
    figures = {prbs.ARRAY_TOGGLE_PARAMETER: toggled}

    # the toggled channel carried data before PD rose
    before = before_toggle(judged)
    bits = prbs.array_bits(toggled, bits_total=bits_total)
    running = Eye(time, record[f"vout{toggled}"], bits, rate, channel_start(toggled, rate, delay_ui), before)
    figures["toggled_eye_width_before_ui"] = running.width_ui()
    if figures["toggled_eye_width_before_ui"] <= 0:
        raise RecordError(f"channel {toggled} shows no open eye before its PD rises, so it was no aggressor")

    quiet = quiet_output_mv(time, record[f"vout{toggled}"], rate, toggle_time)
    figures["toggled_output_mv"] = quiet
    if quiet > QUIET_V * 1e3:
        raise RecordError(f"channel {toggled} still shows {quiet:.1f} mV at its output after its PD rose, more than {QUIET_V * 1e3:g} mV")

    shifts = {}
    for channel in range(CHANNELS):
        if channel != toggled:
            start = channel_start(channel, rate, delay_ui)
            shifts[channel] = loop_shift_ua(time, record[f"vcan{channel}"], scales[channel], rate, start, judged)
    figures.update({f"loop_shift_ch{channel}_ua": shift for channel, shift in shifts.items()})
    figures["loop_shift_ua"] = max(shifts.values())
    return figures


def judge(folder, rate):
    """The figures of one array eye run, from its folder. Raises RecordError where the run can't carry them."""
    folder = Path(folder)
    text = read_log(folder / "run.log")
    # The log says which columns the record holds, but a missing record is the plainer fault to report.
    if not (folder / RECORD).is_file():
        raise RecordError(f"{folder / RECORD} is missing")
    delay_ui = logged_value(text, prbs.ARRAY_DELAY_PARAMETER)
    toggled = toggled_channel(text)
    reference = has_reference(text)
    record = read_columns(folder / RECORD, ["time", *columns(reference)])
    time = record["time"]
    scales = [logged_value(text, f"can_scale_v_per_ua_ch{channel}") for channel in range(CHANNELS)]

    bits_total = prbs.PATTERN_BITS if toggled is None else prbs.ARRAY_TOGGLE_BITS
    judged = prbs.window(bits_total)
    live = [channel for channel in range(CHANNELS) if channel != toggled]
    drift_bits = None
    if toggled is not None:
        drift_bits = before_toggle(judged)
        expected_ns = (prbs.start_time(rate) + judged[0] / rate) * 1e9
        logged_ns = logged_value(text, "toggle_time_ns")
        if abs(logged_ns - expected_ns) > 1e-3:
            raise RecordError(f"the deck raises PD at {logged_ns:g} ns, not at the start of the judged window ({expected_ns:g} ns)")

    eyes, drifts = channel_eyes(time, record, scales, rate, delay_ui, live, judged, drift_bits, bits_total)
    widths = [eye.width_ui() for eye in eyes]
    worst = lowest(widths)
    figures = {"eye_width_ui": widths[worst]}
    figures.update({f"eye_width_ch{channel}_ui": width for channel, width in zip(live, widths)})

    if reference:
        reference_eye, reference_drift = judged_eye(
            time,
            record["vout_reference"],
            record["vcan_reference"],
            logged_value(text, "can_scale_v_per_ua_reference"),
            prbs.array_bits(prbs.ARRAY_VICTIM, bits_total=bits_total),
            rate,
            prbs.start_time(rate),
            "the reference receiver",
            judged,
        )
        drifts.append(reference_drift)
        figures["reference_eye_width_ui"] = reference_eye.width_ui()
        figures["penalty_ui"] = figures["reference_eye_width_ui"] - widths[worst]

    figures["worst_channel"] = live[worst]
    figures["crossing_skew_ui"] = eyes[worst].crossing_skew_ui()
    if reference:
        figures["reference_crossing_skew_ui"] = reference_eye.crossing_skew_ui()
    figures["loop_drift_ua"] = max(drifts)
    if toggled is not None:
        figures.update(toggle_figures(time, record, scales, rate, delay_ui, toggled, judged, bits_total))

    begin, end = prbs.start_time(rate) + np.array([judged[0], judged[-1] + 1]) / rate
    inside = (time >= begin) & (time <= end)
    figures["supply_ma"] = abs(record["isupply"][inside].mean()) * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge an array eye run (the post script of the array_eye bench).")
    parser.add_argument("--rate", type=float, required=True, help="bit rate, b/s")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    return print_figures("array_eye", lambda: judge(arguments.folder, arguments.rate))


if __name__ == "__main__":
    sys.exit(main())
