"""Transimpedance figures of an AC record: the lowest value over a band and the upper -3 dB frequency."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from misty_lens.records import RecordError, print_figures, read_columns

REFERENCE_HZ = 20e6
BAND_HZ = (2e6, 200e6)


def db(magnitude):
    return 20.0 * np.log10(magnitude)


def at(frequency, magnitude_db, hz):
    if not frequency[0] <= hz <= frequency[-1]:
        raise RecordError(f"the sweep from {frequency[0]:g} Hz to {frequency[-1]:g} Hz does not reach {hz:g} Hz")
    return float(np.interp(np.log10(hz), np.log10(frequency), magnitude_db))


def lowest_db(frequency, magnitude_db, band=BAND_HZ):
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if frequency[0] > band[0] or frequency[-1] < band[1] or not inside.any():
        raise RecordError(f"the sweep does not cover {band[0]:g} Hz to {band[1]:g} Hz")
    return float(min(magnitude_db[inside].min(), at(frequency, magnitude_db, band[0]), at(frequency, magnitude_db, band[1])))


def upper_3db_hz(frequency, magnitude_db, reference_hz=REFERENCE_HZ):
    """Lowest frequency above the reference at which the response is 3 dB below its value there."""
    target = at(frequency, magnitude_db, reference_hz) - 3.0
    above = np.nonzero(frequency > reference_hz)[0]
    for index in above:
        if magnitude_db[index] < target:
            before = index - 1
            share = (magnitude_db[before] - target) / (magnitude_db[before] - magnitude_db[index])
            return float(10 ** (np.log10(frequency[before]) + share * (np.log10(frequency[index]) - np.log10(frequency[before]))))
    raise RecordError(f"the response stays within 3 dB up to {frequency[-1]:g} Hz")


def lower_3db_hz(frequency, magnitude_db, reference_hz=REFERENCE_HZ):
    """Highest frequency below the reference at which the response is 3 dB below its value there."""
    target = at(frequency, magnitude_db, reference_hz) - 3.0
    below = np.nonzero(frequency < reference_hz)[0]
    for index in below[::-1]:
        if magnitude_db[index] < target:
            after = index + 1
            share = (magnitude_db[after] - target) / (magnitude_db[after] - magnitude_db[index])
            return float(10 ** (np.log10(frequency[after]) + share * (np.log10(frequency[index]) - np.log10(frequency[after]))))
    raise RecordError(f"the response stays within 3 dB down to {frequency[0]:g} Hz")


def judge(path):
    record = read_columns(path, ["frequency", "zt"])
    frequency, magnitude = record["frequency"], record["zt"]
    if np.any(magnitude <= 0):
        raise RecordError(f"{path}: a transimpedance magnitude is not positive")
    magnitude_db = db(magnitude)
    return {
        "zt_min_dbohm": lowest_db(frequency, magnitude_db),
        "bw_mhz": upper_3db_hz(frequency, magnitude_db) / 1e6,
        "zt_20m_dbohm": at(frequency, magnitude_db, REFERENCE_HZ),
        "zt_2m_drop_db": at(frequency, magnitude_db, REFERENCE_HZ) - at(frequency, magnitude_db, 2e6),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge the transimpedance record of the ac bench (its post script).")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    folder = Path(parser.parse_args(argv).folder)
    return print_figures("ac", lambda: judge(folder / "zt.dat"))


if __name__ == "__main__":
    sys.exit(main())
