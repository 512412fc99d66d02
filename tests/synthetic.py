"""Records of known answer for the measurement tests."""

import numpy as np

from misty_lens import prbs

STEP = 2e-12


def eye_record(rate, amplitude, rise_ui, latency, rising_delay_ui=0.0, stop=None):
    """A differential PRBS7 record with straight edges centred on the bit boundaries, shifted by latency."""
    unit = 1.0 / rate
    bits = prbs.sent_bits()
    stop = stop if stop is not None else prbs.stop_time(rate) + 2 * unit
    time = np.arange(0.0, stop, STEP)
    volts = np.full_like(time, -amplitude)
    for index in range(len(bits)):
        begin = prbs.start_time(rate) + index * unit + latency
        previous = bits[index - 1] if index else 0
        if bits[index] == previous:
            level = amplitude if bits[index] else -amplitude
            volts[(time >= begin) & (time < begin + unit)] = level
            continue
        centre = begin + (rising_delay_ui * unit if bits[index] else 0.0)
        sign = 1.0 if bits[index] else -1.0
        ramp = np.clip((time - centre) / (rise_ui * unit), -0.5, 0.5) * 2 * amplitude * sign
        inside = (time >= begin - unit / 2) & (time < begin + unit)
        volts[inside] = ramp[inside]
    return time, volts


def write_eye_folder(folder, rate, volts_of, drift_v=0.0, log_extra=""):
    """A run folder as the eye deck leaves it: run.log and eye.dat."""
    time, volts = volts_of
    state = 0.3 + drift_v * time / time[-1]
    current = np.full_like(time, -7.5e-3)
    rows = ["time vout vcan isupply"] + [f"{a:.6e} {b:.6e} {c:.6e} {d:.6e}" for a, b, c, d in zip(time, volts, state, current)]
    (folder / "eye.dat").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text(f"can_scale_v_per_ua = 5.0e-02\n{log_extra}")


def long_record(rate, count, start, amplitude, rise_ui, latency, stop, step=10e-12, rising_delay_ui=0.0):
    """count PRBS7 bits from start on, built from straight edges like eye_record but fast enough for thousands of bits."""
    unit = 1.0 / rate
    bits = prbs.prbs(7, count)
    levels = np.where(bits == 1, amplitude, -amplitude)
    half = rise_ui * unit / 2
    corners = [(start + latency - half, -amplitude)]
    previous = -amplitude
    for index, level in enumerate(levels):
        if level != previous:
            centre = start + index * unit + latency + (rising_delay_ui * unit if level > previous else 0.0)
            corners += [(centre - half, previous), (centre + half, level)]
            previous = level
    times, values = np.array(corners).T
    time = np.arange(0.0, stop, step)
    return time, np.interp(time, times, values)


def settling_state(time, begin, initial, change, tau):
    """A loop state that sits at initial until begin, then settles exponentially by change."""
    after = np.clip(time - begin, 0.0, None)
    return initial + change * (1.0 - np.exp(-after / tau))


def write_run(folder, record_name, columns, log_text):
    """A run folder as the acquisition decks leave it: run.log and one wrdata record."""
    names = list(columns)
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns.values())]
    (folder / record_name).write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text(log_text)
