"""Eye width, height and crossing skew of a differential PRBS record."""

import argparse
import math
import os
import sys

import numpy as np

from misty_lens import prbs
from misty_lens.records import RecordError, logged_value, print_figures, read_run

SLICE_V = 0.125  # half of the 250 mV eye
PHASES = 200  # sampling phases per unit interval
EDGE_UI = 3  # unit intervals averaged at each end of the window for the drift
DRIFT_LIMIT_UA = 0.02


class Eye:
    """One record judged against the bits that were sent.

    time and volts are the record; bits the whole sent sequence, bit k starting at start + k / rate;
    judged the indices of the bits that count.
    """

    def __init__(self, time, volts, bits, rate, start, judged, max_latency_ui=2.0):
        self.time, self.volts = np.asarray(time, float), np.asarray(volts, float)
        self.bits, self.unit, self.start = np.asarray(bits), 1.0 / rate, start
        self.judged = np.asarray(judged)
        needed = self.start + (self.judged[-1] + 2 + max_latency_ui) * self.unit
        if self.time[0] > self.start + self.judged[0] * self.unit or self.time[-1] < needed:
            raise RecordError(f"the record ends at {self.time[-1] * 1e9:.3f} ns, short of its window, which needs {needed * 1e9:.3f} ns")
        if np.count_nonzero((self.time >= self.start + self.judged[0] * self.unit) & (self.time <= needed)) < 10 * (len(self.judged) + max_latency_ui):
            raise RecordError("the record has fewer than 10 points a bit over its window")
        self.latency = self._latency(max_latency_ui)

    def samples(self, offset):
        """The record at one offset (seconds) into every judged bit, or a column for each of several offsets."""
        moments = self.start + self.judged * self.unit
        return np.interp(np.add.outer(moments, offset), self.time, self.volts)

    def _latency(self, max_latency_ui):
        # Only a positive correlation with the sent bits counts, so an inverted record reads as closed.
        signs = 2.0 * self.bits[self.judged] - 1.0
        offsets = np.arange(0, int(max_latency_ui * PHASES)) * self.unit / PHASES
        scores = signs @ self.samples(offsets)
        return offsets[int(np.argmax(scores))]

    def phases(self):
        """Sampling offsets from one unit interval before the best correlation to one after.

        The correlation is flat across an open eye, so its peak can sit at either edge of the opening.
        """
        steps = np.arange(-PHASES, PHASES) * self.unit / PHASES
        return self.latency + steps

    def openings(self):
        """Per phase: lowest 1 and highest 0, in volts."""
        ones = self.bits[self.judged] == 1
        values = self.samples(self.phases())
        return values[ones].min(axis=0), values[~ones].max(axis=0)

    def width_ui(self, slice_v=SLICE_V):
        lowest, highest = self.openings()
        open_phases = (lowest >= slice_v) & (highest <= -slice_v)
        longest = run = 0
        for flag in open_phases:
            run = run + 1 if flag else 0
            longest = max(longest, run)
        return min(longest, PHASES) / PHASES

    def height_v(self):
        lowest, highest = self.openings()
        return float(np.max(lowest - highest))

    def crossing_skew_ui(self):
        """Mean phase of rising zero crossings minus that of falling ones, in unit intervals."""
        begin = self.start + self.judged[0] * self.unit + self.latency
        end = self.start + (self.judged[-1] + 1) * self.unit + self.latency
        inside = (self.time >= begin) & (self.time <= end)
        time, volts = self.time[inside], self.volts[inside]
        change = np.nonzero(np.signbit(volts[:-1]) != np.signbit(volts[1:]))[0]
        if len(change) < 2:
            raise RecordError("the record does not cross zero in its window")
        fraction = volts[change] / (volts[change] - volts[change + 1])
        crossings = time[change] + fraction * (time[change + 1] - time[change])
        rising = volts[change + 1] > volts[change]
        # Crossings sit half a unit interval from the sampling point, so that is where the fold puts zero.
        phase = ((crossings - self.start - self.latency) / self.unit) % 1.0 - 0.5
        if not rising.any() or rising.all():
            raise RecordError("the record crosses zero in one direction only")
        return float(phase[rising].mean() - phase[~rising].mean())


def drift_ua(time, state_v, scale_v_per_ua, rate, start, judged):
    """Change of the loop state across the window, one pattern period apart, referred to the input."""
    if not math.isfinite(scale_v_per_ua) or scale_v_per_ua == 0:
        raise RecordError("the loop state has no usable scale")
    unit = 1.0 / rate

    def mean_over(first_bit):
        begin = start + first_bit * unit
        inside = (time >= begin) & (time <= begin + EDGE_UI * unit)
        if np.count_nonzero(inside) < 2:
            raise RecordError("the record is too short for the loop state")
        return state_v[inside].mean()

    return abs(mean_over(judged[-1] + 1) - mean_over(judged[0])) / abs(scale_v_per_ua)


def bit_means(time, state_v, rate, start, judged):
    """The loop state averaged over each judged bit."""
    unit = 1.0 / rate
    centres = start + (np.asarray(judged) + 0.5) * unit
    edges = np.concatenate([centres - unit / 2, centres[-1:] + unit / 2])
    if time[0] > edges[0] or time[-1] < edges[-1]:
        raise RecordError("the record does not cover the window for the loop state")
    # bit averages from the integral of the state, which keeps uneven time steps honest
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (state_v[1:] + state_v[:-1]))])
    return np.diff(np.interp(edges, time, area)) / unit


def wander_ua(time, state_v, scale_v_per_ua, rate, start, judged):
    """Peak-to-peak loop state over the window, averaged over a bit, referred to the input."""
    if not math.isfinite(scale_v_per_ua) or scale_v_per_ua == 0:
        raise RecordError("the loop state has no usable scale")
    means = bit_means(time, state_v, rate, start, judged)
    return float((means.max() - means.min()) / abs(scale_v_per_ua))


def judge(folder, rate, order=7):
    """The figures of one eye run, from its folder. Raises RecordError where the run can't carry them."""
    text, record = read_run(folder, "eye.dat", ["vout", "vcan", "isupply"])
    time = record["time"]
    bits = prbs.sent_bits(order)
    judged = prbs.window(order=order)
    start = prbs.start_time(rate)
    eye = Eye(time, record["vout"], bits, rate, start, judged)
    scale = logged_value(text, "can_scale_v_per_ua")
    figures = {
        "eye_width_ui": eye.width_ui(),
        "eye_height_mv": eye.height_v() * 1e3,
        "crossing_skew_ui": eye.crossing_skew_ui(),
    }
    if order == prbs.LONG_ORDER:
        # A PRBS15 window is no whole period, so the loop state is reported as wander rather than judged as drift.
        figures["loop_wander_ua"] = wander_ua(time, record["vcan"], scale, rate, start, judged)
    else:
        drift = drift_ua(time, record["vcan"], scale, rate, start, judged)
        if drift > DRIFT_LIMIT_UA:
            raise RecordError(f"the loop state drifts {drift:.4f} uA across the window, more than {DRIFT_LIMIT_UA} uA")
        figures["loop_drift_ua"] = drift
    begin = start + judged[0] / rate
    inside = time >= begin
    figures["latency_ps"] = eye.latency * 1e12
    figures["supply_ma"] = abs(record["isupply"][inside].mean()) * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge an eye run (the post script of the eye benches).")
    parser.add_argument("--rate", type=float, required=True, help="bit rate, b/s")
    parser.add_argument("--order", type=int, default=7, choices=sorted(prbs.TAPS), help="PRBS order of the stimulus")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    return print_figures("eye", lambda: judge(arguments.folder, arguments.rate, arguments.order))


if __name__ == "__main__":
    sys.exit(main())
