"""Crosstalk between the array's channels and the rail impedance seen from each tile, from the AC records."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from misty_lens.records import RecordError, print_figures, read_columns, read_log

CHANNELS = 4
RESPONSIVITY_A_PER_W = 80.4e-3
REFERENCE_HZ = 20e6
BAND_HZ = (1e6, 3e9)
POINTS_PER_DECADE = 40
FAR_PAIR = (0, 3)

# A channel whose loop has railed still passes a little signal, and every ratio to it would be meaningless.
LEAST_TRANSIMPEDANCE_OHM = 1e3

OUTPUTS = [f"out{channel}" for channel in range(CHANNELS)]


def db(ratio):
    return 20.0 * np.log10(ratio)


def at(frequency, magnitude, hz):
    """A magnitude at one frequency, interpolated in dB over log frequency."""
    return float(10 ** (np.interp(np.log10(hz), np.log10(frequency), np.log10(magnitude))))


def check_sweep(path, frequency, columns):
    low, high = BAND_HZ
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise RecordError(f"{path}: the sweep from {frequency[0]:g} Hz to {frequency[-1]:g} Hz does not span {low:g} Hz to {high:g} Hz")
    if frequency[0] <= 0:
        raise RecordError(f"{path}: a frequency is not positive")
    step = np.max(np.diff(np.log10(frequency)))
    if step > 1.01 / POINTS_PER_DECADE:
        raise RecordError(f"{path}: {1 / step:.1f} points a decade, fewer than {POINTS_PER_DECADE}, too coarse to show a resonance")
    for name, magnitude in columns.items():
        if np.any(magnitude <= 0):
            raise RecordError(f"{path}: {name} has a magnitude that is not positive")


def read_sweep(path, names):
    """Frequency and the named magnitude columns of one wrdata record of an .ac sweep."""
    record = read_columns(path, ["frequency", *names])
    frequency = record.pop("frequency")
    check_sweep(path, frequency, record)
    return frequency, record


def same_grid(path, frequency, reference):
    if frequency.shape != reference.shape or not np.allclose(frequency, reference, rtol=1e-9, atol=0):
        raise RecordError(f"{path}: its frequencies differ from the first record's")


def read_records(folder):
    """Frequency, outputs[aggressor][victim] in volts per watt, and rails[tile] in ohms."""
    folder = Path(folder)
    read_log(folder / "run.log")
    frequency, outputs, rails = None, [], []
    for lit in range(CHANNELS):
        path = folder / f"crosstalk_lit{lit}.dat"
        grid, record = read_sweep(path, OUTPUTS)
        if frequency is None:
            frequency = grid
        same_grid(path, grid, frequency)
        outputs.append([record[name] for name in OUTPUTS])
    for tile in range(CHANNELS):
        path = folder / f"rail_tile{tile}.dat"
        grid, record = read_sweep(path, [f"z{tile}"])
        same_grid(path, grid, frequency)
        rails.append(record[f"z{tile}"])
    return frequency, outputs, rails


def transimpedances(frequency, outputs):
    """Each channel's own transimpedance at the reference frequency, from the sweep where it is lit."""
    values = []
    for channel in range(CHANNELS):
        value = at(frequency, outputs[channel][channel] / RESPONSIVITY_A_PER_W, REFERENCE_HZ)
        if not value >= LEAST_TRANSIMPEDANCE_OHM:
            raise RecordError(f"channel {channel} has no transimpedance ({value:.3g} ohm at {REFERENCE_HZ / 1e6:g} MHz)")
        values.append(value)
    return values


def coupling(frequency, outputs):
    """Crosstalk curves as ratios, keyed by (victim, aggressor)."""
    own = transimpedances(frequency, outputs)
    return {
        (victim, aggressor): outputs[aggressor][victim] / RESPONSIVITY_A_PER_W / own[victim]
        for victim in range(CHANNELS)
        for aggressor in range(CHANNELS)
        if victim != aggressor
    }


def worst(curves, pairs):
    """Largest ratio over the given pairs and every frequency, with its pair and grid index."""
    best = None
    for pair in pairs:
        index = int(np.argmax(curves[pair]))
        if best is None or curves[pair][index] > best[0]:
            best = (float(curves[pair][index]), pair, index)
    return best


def adjacent_pairs():
    return [(victim, aggressor) for victim in range(CHANNELS) for aggressor in range(CHANNELS) if abs(victim - aggressor) == 1]


def far_pairs():
    first, last = FAR_PAIR
    return [(first, last), (last, first)]


def rail_peak_db(impedance):
    """How far the impedance falls back after its largest value, in dB; 0 dB when it still rises at the band's top."""
    top = int(np.argmax(impedance))
    return float(db(impedance[top] / np.min(impedance[top:])))


def judge(folder):
    folder = Path(folder)
    frequency, outputs, rails = read_records(folder)
    inside = (frequency >= BAND_HZ[0] * (1 - 1e-6)) & (frequency <= BAND_HZ[1] * (1 + 1e-6))
    frequency = frequency[inside]
    outputs = [[curve[inside] for curve in row] for row in outputs]
    rails = [rail[inside] for rail in rails]

    curves = coupling(frequency, outputs)
    overall = worst(curves, list(curves))
    adjacent = worst(curves, adjacent_pairs())
    far = worst(curves, far_pairs())
    _, (victim, aggressor), index = overall

    rail = np.max(rails, axis=0)
    peaks = [rail_peak_db(impedance) for impedance in rails]

    adjacent_curve = np.max([curves[pair] for pair in adjacent_pairs()], axis=0)
    far_curve = np.max([curves[pair] for pair in far_pairs()], axis=0)
    rows = ["frequency adjacent_db far_db rail_ohm"]
    rows += [f"{hz:.6e} {a:.4f} {b:.4f} {z:.5e}" for hz, a, b, z in zip(frequency, db(adjacent_curve), db(far_curve), rail)]
    (folder / "crosstalk.dat").write_text("\n".join(rows) + "\n")

    return {
        "crosstalk_db": float(db(overall[0])),
        "crosstalk_mhz": float(frequency[index] / 1e6),
        "crosstalk_victim": victim,
        "crosstalk_aggressor": aggressor,
        "crosstalk_adjacent_db": float(db(adjacent[0])),
        "crosstalk_far_db": float(db(far[0])),
        "rail_impedance_ohm": float(np.max(rail)),
        "rail_impedance_mhz": float(frequency[int(np.argmax(rail))] / 1e6),
        "rail_peak_db": max(peaks),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge the array's crosstalk and rail impedance records (post script of array_crosstalk).")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    folder = Path(parser.parse_args(argv).folder)
    return print_figures("crosstalk", lambda: judge(folder))


if __name__ == "__main__":
    sys.exit(main())
