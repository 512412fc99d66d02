"""Eye of every channel of the array with the other three running, and its penalty against the single receiver."""

import argparse
import os
import sys

import numpy as np

from misty_lens import prbs
from misty_lens.eye import DRIFT_LIMIT_UA, Eye, drift_ua
from misty_lens.records import RecordError, logged_value, print_figures, read_run

CHANNELS = len(prbs.ARRAY_SHIFTS)
RECORD = "array_eye.dat"


def columns():
    names = [f"vout{channel}" for channel in range(CHANNELS)] + [f"vcan{channel}" for channel in range(CHANNELS)]
    return names + ["vout_reference", "vcan_reference", "isupply"]


def channel_start(channel, rate, delay_ui):
    """Start of a channel's first bit: the aggressors are delay_ui late, the victim never."""
    late = 0.0 if channel == prbs.ARRAY_VICTIM else delay_ui
    return prbs.start_time(rate) + late / rate


def judged_eye(time, volts, state, scale, bits, rate, start, label):
    """One output judged against its own bits, void if its loop state drifts; (Eye, drift in uA)."""
    judged = prbs.window()
    eye = Eye(time, volts, bits, rate, start, judged)
    drift = drift_ua(time, state, scale, rate, start, judged)
    if drift > DRIFT_LIMIT_UA:
        raise RecordError(f"the loop state of {label} drifts {drift:.4f} uA across the window, more than {DRIFT_LIMIT_UA} uA")
    return eye, drift


def channel_eyes(time, record, scales, rate, delay_ui):
    """Each channel judged as a victim of the others, against the bits it sent."""
    eyes, drifts = [], []
    for channel in range(CHANNELS):
        eye, drift = judged_eye(
            time,
            record[f"vout{channel}"],
            record[f"vcan{channel}"],
            scales[channel],
            prbs.array_bits(channel),
            rate,
            channel_start(channel, rate, delay_ui),
            f"channel {channel}",
        )
        eyes.append(eye)
        drifts.append(drift)
    return eyes, drifts


def lowest(widths):
    """Index of the narrowest eye; the first of equals."""
    return int(np.argmin(widths))


def judge(folder, rate):
    """The figures of one array eye run, from its folder. Raises RecordError where the run can't carry them."""
    text, record = read_run(folder, RECORD, columns())
    time = record["time"]
    delay_ui = logged_value(text, prbs.ARRAY_DELAY_PARAMETER)
    scales = [logged_value(text, f"can_scale_v_per_ua_ch{channel}") for channel in range(CHANNELS)]
    reference_scale = logged_value(text, "can_scale_v_per_ua_reference")

    eyes, drifts = channel_eyes(time, record, scales, rate, delay_ui)
    reference, reference_drift = judged_eye(
        time,
        record["vout_reference"],
        record["vcan_reference"],
        reference_scale,
        prbs.sent_bits(),
        rate,
        prbs.start_time(rate),
        "the reference receiver",
    )

    widths = [eye.width_ui() for eye in eyes]
    worst = lowest(widths)
    reference_width = reference.width_ui()
    judged = prbs.window()
    begin, end = prbs.start_time(rate) + np.array([judged[0], judged[-1] + 1]) / rate
    inside = (time >= begin) & (time <= end)
    figures = {"eye_width_ui": widths[worst]}
    figures.update({f"eye_width_ch{channel}_ui": width for channel, width in enumerate(widths)})
    figures["reference_eye_width_ui"] = reference_width
    figures["penalty_ui"] = reference_width - widths[worst]
    figures["worst_channel"] = worst
    figures["crossing_skew_ui"] = eyes[worst].crossing_skew_ui()
    figures["reference_crossing_skew_ui"] = reference.crossing_skew_ui()
    figures["loop_drift_ua"] = max(drifts + [reference_drift])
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
