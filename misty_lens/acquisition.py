"""Power-up, wake-up and acquisition times of the receiver under data, and the offset loop's settling."""

import argparse
import os
import sys

import numpy as np
from scipy.optimize import curve_fit

from misty_lens import prbs
from misty_lens.eye import DRIFT_LIMIT_UA, Eye, drift_ua
from misty_lens.records import RecordError, logged_value, print_figures, read_run

ORDER = 7
WINDOW_BITS = (1 << ORDER) - 1
OPEN_UI = 0.6
MAX_LATENCY_UI = 2.0
SKEW_BITS = 1000
POWERUP_OPEN_BITS = 4000  # bits the power-up record must hold after the opening, past the slowest loop time constant
FIT_FROM = 0.9  # share of the loop state's change made before its fitted part
FIT_SPAN = 2  # time constants that the record must hold after the fitted part begins
FIT_SPREAD = 0.1  # largest standard error of the time constant, relative
FIT_MISFIT = 0.02  # largest rms misfit, as a share of the loop state's whole change


def last_bit(time, rate, start):
    """Index of the last bit that an Eye can judge in this record, with room for its latency search."""
    return int(np.floor((time[-1] - start) * rate - 2 - MAX_LATENCY_UI)) - 1


def window_width_ui(time, volts, bits, rate, start, first):
    """Eye width of the 127-bit window that begins with bit first, judged on the part of the record around it."""
    unit = 1.0 / rate
    judged = np.arange(first, first + WINDOW_BITS)
    # Slice the record first, because interpolating into 12 us of samples for every window is slow.
    begin, end = np.searchsorted(time, [start + (first - 1) * unit, start + (judged[-1] + 4 + MAX_LATENCY_UI) * unit])
    part = slice(begin, end + 1)
    return Eye(time[part], volts[part], bits, rate, start, judged, MAX_LATENCY_UI).width_ui()


def opening_time(time, volts, rate, start):
    """Start of the first 127-bit window from which every window up to the end of the record is open.

    Windows are taken at every bit, bit 0 beginning at start. Raises RecordError if the last window is closed.
    """
    final = last_bit(time, rate, start) - WINDOW_BITS + 1
    if final < 0:
        raise RecordError("the record holds no whole window after the light comes on")
    bits = prbs.prbs(ORDER, final + WINDOW_BITS)
    first = final
    while first >= 0 and window_width_ui(time, volts, bits, rate, start, first) >= OPEN_UI:
        first -= 1
    if first == final:
        raise RecordError(f"the eye is still closed in the last window of the record, at {(start + final / rate) * 1e6:.3f} us")
    return start + (first + 1) / rate


def settled_skew_ui(time, volts, rate, start):
    """Crossing skew of the last SKEW_BITS bits of the record, and the first of those bits."""
    final = last_bit(time, rate, start)
    first = final - SKEW_BITS + 1
    if first < 0:
        raise RecordError(f"the record holds fewer than {SKEW_BITS} bits")
    bits = prbs.prbs(ORDER, final + 1)
    eye = Eye(time, volts, bits, rate, start, np.arange(first, final + 1), MAX_LATENCY_UI)
    return eye.crossing_skew_ui(), first


def settling(time, state, rate, begin):
    """Exponential fitted to the loop state after begin: (final value, whole change, time constant).

    The state is averaged over each pattern period, so the data's own ripple leaves the fit. The fit starts where
    the averaged state has made FIT_FROM of its change, because the integrator slews before that and its tail then
    slows down. A bad fit raises RecordError.
    """
    period = WINDOW_BITS / rate
    before = state[time < begin]
    edges = np.arange(begin, time[-1] - period, period)
    if len(before) == 0 or len(edges) < 8:
        raise RecordError("the record is too short for the loop state's fit")
    centres = edges + period / 2
    means = np.array([state[(time >= edge) & (time < edge + period)].mean() for edge in edges])
    initial = before[-1]
    change = means[-1] - initial
    if abs(change) < 1e-6:
        raise RecordError("the loop state does not move after the light comes on")
    first = int(np.argmax((means - initial) / change >= FIT_FROM))
    centres, means = centres[first:], means[first:]
    if len(means) < 8:
        raise RecordError("the loop state reaches its fitted part too late in the record")
    start = centres[0]

    def model(t, final, remaining, tau):
        return final - remaining * np.exp(-(t - start) / tau)

    guess = (means[-1], means[-1] - means[0], (centres[-1] - start) / 5)
    try:
        values, covariance = curve_fit(model, centres, means, p0=guess, maxfev=10000)
    except (RuntimeError, ValueError) as error:
        raise RecordError(f"the loop state's fit failed: {error}") from None
    final, _, tau = values
    if not 0 < tau < (centres[-1] - start) / FIT_SPAN:
        raise RecordError(f"the loop state's fit gives a time constant of {tau * 1e6:.3g} us, too long for the record")
    spread = np.sqrt(covariance[2, 2]) / tau if np.all(np.isfinite(covariance)) else np.inf
    misfit = np.sqrt(np.mean((model(centres, *values) - means) ** 2)) / abs(change)
    if spread > FIT_SPREAD or misfit > FIT_MISFIT:
        raise RecordError(f"the loop state's fit is poor: time constant within {spread:.1%}, misfit {misfit:.2%} of the change")
    return final, final - initial, tau


def powerup(folder, rate):
    return opening_after(folder, rate, "powerup.dat", "supply_1v71_us", "powerup")


def wake(folder, rate):
    return opening_after(folder, rate, "wake.dat", "release_us", "wake")


def opening_after(folder, rate, record_name, event, figure):
    """Time from an event (VDD reaching 1.71 V, PD falling) until every later window is open."""
    text, record = read_run(folder, record_name, ["vout"])
    light_on = logged_value(text, "light_on_us") * 1e-6
    happened = logged_value(text, event) * 1e-6
    time = record["time"]
    opened = opening_time(time, record["vout"], rate, light_on)

    # The record stops a fixed time after the event, so an eye that opens late is seen open only briefly.
    held = int((time[-1] - opened) * rate)
    if held < POWERUP_OPEN_BITS:
        raise RecordError(f"the eye is judged open for only {held} bits before the record ends, fewer than {POWERUP_OPEN_BITS}")

    # The eye can open before the event, which counts as no wait at all.
    return {f"{figure}_us": max(opened - happened, 0.0) * 1e6, f"{figure}_open_bits": held}


def acquire(folder, rate):
    text, record = read_run(folder, "acquire.dat", ["vout", "vcan"])
    light_on = logged_value(text, "light_on_us") * 1e-6
    scale = logged_value(text, "can_scale_v_per_ua")
    return acquisition_figures(record["time"], record["vout"], record["vcan"], scale, rate, light_on)


def acquisition_figures(time, volts, state, scale, rate, light_on):
    """Figures of a record in which the light steps on at light_on, for the transistors and the model alike.

    state is the offset loop's state, scale its change in volts per microampere at the input.
    """
    opened = opening_time(time, volts, rate, light_on)
    skew, first = settled_skew_ui(time, volts, rate, light_on)

    # The eye bench's drift rule, on the first pattern period of the skew's bits, where the state moves most.
    # Across all 1,000 bits the loop may still creep a few hundredths of a microampere at the slow corners.
    drift = drift_ua(time, state, scale, rate, light_on, np.arange(first, first + WINDOW_BITS))
    if drift > DRIFT_LIMIT_UA:
        raise RecordError(f"the loop state still moves {drift:.4f} uA in a pattern period at the start of the last {SKEW_BITS} bits")

    # distance still to go over the skew's bits, from the fit
    final, change, tau = settling(time, state, rate, light_on)
    inside = (time >= light_on + first / rate) & (time < light_on + (first + SKEW_BITS) / rate)
    remaining = abs(final - state[inside].mean()) / abs(scale)
    return {
        "acquire_us": (opened - light_on) * 1e6,
        "crossing_skew_ui": skew,
        "loop_tau_us": tau * 1e6,
        "loop_change_ua": change / scale,
        "loop_drift_ua": drift,
        "loop_remaining_ua": remaining,
    }


def slow_ramp(folder):
    text, record = read_run(folder, "slow_ramp.dat", ["vcan"])
    ramp_end = logged_value(text, "ramp_end_us") * 1e-6
    time = record["time"]
    if time[-1] <= ramp_end:
        raise RecordError(f"the record ends at {time[-1] * 1e6:.3f} us, before the ramp does")
    error = abs(record["vcan"][-1] - logged_value(text, "can_op_v"))
    scale = abs(logged_value(text, "can_scale_v_per_ua"))
    if not np.isfinite(scale) or scale == 0:
        raise RecordError("the loop state has no usable scale")
    return {"slow_ramp_error_ua": error / scale}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge a powerup, wake, acquire or slow_ramp run (their post script).")
    parser.add_argument("bench", choices=["powerup", "wake", "acquire", "slow-ramp"])
    parser.add_argument("--rate", type=float, default=1e9, help="bit rate, b/s")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    benches = {
        "powerup": lambda: powerup(arguments.folder, arguments.rate),
        "wake": lambda: wake(arguments.folder, arguments.rate),
        "acquire": lambda: acquire(arguments.folder, arguments.rate),
        "slow-ramp": lambda: slow_ramp(arguments.folder),
    }
    return print_figures(arguments.bench, benches[arguments.bench])


if __name__ == "__main__":
    sys.exit(main())
