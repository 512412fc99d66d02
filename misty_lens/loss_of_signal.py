"""Loss-of-signal levels from the flag's ramps and waveforms.

The los_step bench runs the whole receiver through the light's and the data's steps with squelch on and reads how
long LOS takes to settle in each phase, whether it stays high while the light comes on without data, and how far
below OUTN the squelched OUTP sits.

The los_levels bench (one mismatch sample) holds the offset loop at its closed-loop state with 8 uA of light and
writes los_ramps.dat: a test current ramped to +1.5 uA and then to -1.5 uA, with the rectifier's node RECT (the
detector's transfer; its 150 ns average only delays it), then the amplitude comparator's input DETI ramped up and
down across its trip levels, with LOS. The phases follow the times in benches/los_ramps.spice.

The transfer is averaged over the two signs at each current, because la2 keeps la3's input offset and +i and -i
read differently. A DC level is not the data's reading either: the data's transitions and the supply ripple move
the average. The los_waveform bench (one run a corner, no mismatch) takes the rectifier's average over a whole
PRBS7 pattern with the ripple on, in the dark and at 0.5 uA and 2 uA peak-to-peak, and its difference from the
same corner's DC transfer at that amplitude is the correction, kept per corner in benches/los_correction.csv
(written by `make los-correction`). A sample's reading of data with ripple is its own DC transfer plus the
correction, interpolated in amplitude between those three points and held beyond 2 uA.

LOS asserts where that reading falls below the falling trip level and de-asserts where it rises above the rising
one; the amplitudes are peak-to-peak photocurrent per detector. The hysteresis is the ratio of the two trip levels'
amplitudes on the sample's DC transfer, the comparator's own hysteresis referred to the input: the corrections
scale both alike at the trips, and in the dark they would leave no assert amplitude to divide by where the
reading with ripple already lies above the falling trip (a failure of the assert level, not of the hysteresis).
"""

import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

from misty_lens.records import RecordError, print_figures, read_columns, read_log

RAMP_COLUMNS = ["time", "v(ramp)", "v(xcore.xlos.rect)", "v(deti)", "v(xcore.xlos.aok)"]
# Phases of benches/los_ramps.spice, seconds
RISE = (0.1e-6, 0.85e-6)
FALL = (0.95e-6, 1.7e-6)
TRIP_UP = (1.8e-6, 2.8e-6)
TRIP_DOWN = (2.8e-6, 3.8e-6)
# The transfer is read to 1.4 uA peak, inside the ramps' 1.5 uA.
PEAKS_UA = np.round(np.arange(0.0, 1.40001, 0.01), 6)
# Peak-to-peak light of the waveform bench's three transients, uA
WAVEFORM_POINTS = (0.0, 0.5, 2.0)
WAVEFORM_LABELS = {"dark": 0.0, "0.5": 0.5, "2": 2.0}
TABLE = Path(__file__).resolve().parent.parent / "benches" / "los_correction.csv"
# Rows of the design review's loss-of-signal table
HIGH_UA = 0.5
LOW_UA = 2.0
HYSTERESIS = 1.26


def phase(columns, span):
    mask = (columns["time"] >= span[0]) & (columns["time"] <= span[1])
    if np.count_nonzero(mask) < 10:
        raise RecordError(f"the record holds too few points between {span[0] * 1e6:g} us and {span[1] * 1e6:g} us")
    return {name: values[mask] for name, values in columns.items()}


def branch(part, peaks):
    """RECT against |test current| on one ramp, at the given peaks (uA)."""
    current = np.abs(part["v(ramp)"])
    order = np.argsort(current, kind="stable")
    current, rect = current[order], part["v(xcore.xlos.rect)"][order]
    if current[0] > peaks[0] + 1e-3 or current[-1] < peaks[-1] - 1e-3:
        raise RecordError(f"a ramp spans {current[0]:.3g} uA to {current[-1]:.3g} uA, short of the transfer's range")
    keep = np.concatenate(([True], np.diff(current) > 0))
    return np.interp(peaks, current[keep], rect[keep])


def transfer(columns):
    """The detector's DC transfer: peaks (uA) and the average of the two signs' RECT (V)."""
    rise = branch(phase(columns, RISE), PEAKS_UA)
    fall = branch(phase(columns, FALL), PEAKS_UA)
    return PEAKS_UA, (rise + fall) / 2


def crossing(part, vdd, rising):
    """DETI where the comparator's output AOK first crosses half the supply, upward on the rising ramp."""
    aok, deti = part["v(xcore.xlos.aok)"], part["v(deti)"]
    high = aok > vdd / 2
    if rising:
        if high[0]:
            raise RecordError("the comparator reads the amplitude as good at the start of the rising trip ramp")
        edges = np.nonzero(~high[:-1] & high[1:])[0]
    else:
        if not high[0]:
            raise RecordError("the comparator reads the amplitude as low at the start of the falling trip ramp")
        edges = np.nonzero(high[:-1] & ~high[1:])[0]
    if not len(edges):
        raise RecordError("the comparator does not toggle on a trip ramp")
    k = edges[0]
    share = (vdd / 2 - aok[k]) / (aok[k + 1] - aok[k])
    return float(deti[k] + share * (deti[k + 1] - deti[k]))


def trips(columns, vdd):
    """The de-assert (rising) and assert (falling) trip levels of the amplitude comparator, V."""
    rising = crossing(phase(columns, TRIP_UP), vdd, rising=True)
    falling = crossing(phase(columns, TRIP_DOWN), vdd, rising=False)
    return rising, falling


def read_table(path, corner):
    """Corrections (V) at WAVEFORM_POINTS for one corner."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    rows = {}
    for row in csv.reader(line for line in path.read_text().splitlines() if line and not line.startswith("#")):
        if row == ["corner", "peak_to_peak_ua", "correction_mv"]:
            continue
        if len(row) != 3:
            raise RecordError(f"{path}: {row!r} is not corner, peak_to_peak_ua, correction_mv")
        try:
            rows[(row[0], float(row[1]))] = float(row[2]) * 1e-3
        except ValueError:
            raise RecordError(f"{path}: {row!r} holds a value that is not a number") from None
    missing = [point for point in WAVEFORM_POINTS if (corner, point) not in rows]
    if missing:
        raise RecordError(f"{path} has no correction for {corner} at {', '.join(f'{p:g}' for p in missing)} uA")
    return np.array([rows[(corner, point)] for point in WAVEFORM_POINTS])


def reading(peaks, levels, corrections, pp):
    """The reading of data of pp uA peak-to-peak with ripple: DC transfer at pp/2 plus the interpolated correction."""
    return np.interp(np.asarray(pp) / 2, peaks, levels) + np.interp(pp, WAVEFORM_POINTS, corrections)


def amplitude(peaks, levels, corrections, level):
    """The smallest peak-to-peak amplitude (uA) whose corrected reading reaches level; 0 if the dark does."""
    pp = 2 * peaks
    values = reading(peaks, levels, corrections, pp)
    above = np.nonzero(values >= level)[0]
    if not len(above):
        raise RecordError(f"the reading stays under {level:.4f} V up to {pp[-1]:g} uA peak-to-peak")
    k = above[0]
    if k == 0:
        return 0.0
    share = (level - values[k - 1]) / (values[k] - values[k - 1])
    return float(pp[k - 1] + share * (pp[k] - pp[k - 1]))


def level_figures(folder, vdd, corner, table=TABLE):
    columns = read_columns(Path(folder) / "los_ramps.dat", RAMP_COLUMNS)
    peaks, levels = transfer(columns)
    rising, falling = trips(columns, vdd)
    corrections = read_table(table, corner)
    none = np.zeros(len(WAVEFORM_POINTS))
    asserted = amplitude(peaks, levels, corrections, falling)
    deasserted = amplitude(peaks, levels, corrections, rising)
    asserted_dc = amplitude(peaks, levels, none, falling)
    deasserted_dc = amplitude(peaks, levels, none, rising)
    hysteresis = deasserted_dc / asserted_dc if asserted_dc > 0 else 0.0
    return {
        "los_assert_ua": asserted,
        "los_deassert_ua": deasserted,
        "los_hysteresis": hysteresis,
        "los_high_margin_ua": asserted - HIGH_UA,
        "los_low_margin_ua": LOW_UA - deasserted,
        "los_hysteresis_margin": hysteresis - HYSTERESIS,
        "los_hysteresis_data": deasserted / asserted if asserted > 0 else 0.0,
        "los_assert_dc_ua": asserted_dc,
        "los_deassert_dc_ua": deasserted_dc,
        "los_trip_rising_mv": rising * 1e3,
        "los_trip_falling_mv": falling * 1e3,
        "los_dark_reading_mv": float(reading(peaks, levels, corrections, 0.0)) * 1e3,
    }


def read_waveform(path):
    """The waveform bench's averages (V) at WAVEFORM_POINTS."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2 or words[0] not in WAVEFORM_LABELS:
            raise RecordError(f"{path}: {line!r} is not a label and a reading")
        try:
            values[WAVEFORM_LABELS[words[0]]] = float(words[1])
        except ValueError:
            raise RecordError(f"{path}: {line!r} holds no number") from None
    if sorted(values) != sorted(WAVEFORM_POINTS):
        raise RecordError(f"{path} lacks a reading")
    return np.array([values[point] for point in WAVEFORM_POINTS])


def corrections_of(folder):
    """Corrections (V) of one waveform run: its averages less its own DC transfer at the same amplitudes."""
    folder = Path(folder)
    read_log(folder / "run.log")
    columns = read_columns(folder / "los_ramps.dat", RAMP_COLUMNS)
    peaks, levels = transfer(columns)
    averages = read_waveform(folder / "los_waveform.txt")
    return averages - np.interp(np.array(WAVEFORM_POINTS) / 2, peaks, levels)


def waveform_figures(folder, corner, table=TABLE):
    corrections = corrections_of(folder)
    committed = read_table(table, corner)
    figures = {f"los_correction_{name}_mv": value * 1e3 for name, value in zip(("dark", "low", "high"), corrections)}
    figures["los_correction_change_mv"] = float(np.max(np.abs(corrections - committed))) * 1e3
    return figures


def write_table(folders, out):
    lines = [
        "# Corrections of the loss-of-signal detector's DC transfer for data with supply ripple, per corner (mV).",
        "# Generated by make los-correction (python3 -m misty_lens.loss_of_signal table) from the los_waveform",
        "# bench; do not edit by hand. The los_waveform row los_correction_change checks it against a fresh run.",
        "corner,peak_to_peak_ua,correction_mv",
    ]
    for folder in folders:
        folder = Path(folder)
        for point, value in zip(WAVEFORM_POINTS, corrections_of(folder)):
            lines.append(f"{folder.name},{point:g},{value * 1e3:.4f}")
    Path(out).write_text("\n".join(lines) + "\n")


# Phases of benches/los_step.spice, seconds: (start, end, LOS wanted by the end)
STEP_PHASES = {
    "deassert_settled": (0.05e-6, 1.5e-6, False),
    "assert_pulled": (1.5e-6, 6.5e-6, True),
    "light_on": (6.5e-6, 11.5e-6, True),
    "deassert_return": (11.5e-6, 13.0e-6, False),
    "assert_stopped": (13.0e-6, 14.5e-6, True),
}
# The squelched output is judged once LOS has been high this long.
SQUELCH_SETTLE = 50e-9


def settle(time, high, start, end, want_high):
    """Time from start until LOS reaches the wanted level and holds it to the phase's end."""
    mask = (time > start) & (time <= end)
    if np.count_nonzero(mask) < 10:
        raise RecordError(f"the record holds too few points between {start * 1e6:g} us and {end * 1e6:g} us")
    times, state = time[mask], high[mask]
    if state[-1] != want_high:
        raise RecordError(f"LOS is not {'high' if want_high else 'low'} at {end * 1e6:g} us")
    wrong = np.nonzero(state != want_high)[0]
    return 0.0 if not len(wrong) else float(times[wrong[-1] + 1] - start)


def step_figures(folder, vdd):
    columns = read_columns(Path(folder) / "los_step.dat", ["time", "v(los)", "vout"])
    time, high, vout = columns["time"], columns["v(los)"] > vdd / 2, columns["vout"]
    times = {name: settle(time, high, start, end, want) for name, (start, end, want) in STEP_PHASES.items()}
    start, end, _ = STEP_PHASES["light_on"]
    mask = (time > start) & (time <= end)
    low_time = float(np.sum(np.diff(time[mask])[~high[mask][:-1]]))
    # time since LOS last rose, for the squelch
    since = np.full(len(time), -1.0)
    rose = None
    for k in range(len(time)):
        if high[k]:
            rose = time[k] if rose is None else rose
            since[k] = time[k] - rose
        else:
            rose = None
    judged = since >= SQUELCH_SETTLE
    if not np.any(judged):
        raise RecordError("LOS is never high for long enough to judge the squelched output")
    return {
        "los_deassert_us": max(times["deassert_settled"], times["deassert_return"]) * 1e6,
        "los_assert_us": max(times["assert_pulled"], times["assert_stopped"]) * 1e6,
        **{f"los_{name}_us": value * 1e6 for name, value in times.items() if name != "light_on"},
        "los_light_on_low_ns": low_time * 1e9,
        "los_squelch_depth_mv": -float(np.max(vout[judged])) * 1e3,
    }


def environment_vdd():
    if not os.environ.get("SIGNOFF_VDD"):
        raise RecordError("no supply given (SIGNOFF_VDD)")
    return float(os.environ["SIGNOFF_VDD"])


def environment_corner():
    if not os.environ.get("SIGNOFF_CORNER"):
        raise RecordError("no corner given (SIGNOFF_CORNER)")
    return os.environ["SIGNOFF_CORNER"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loss-of-signal levels and corrections.")
    parser.add_argument("mode", choices=("levels", "waveform", "step", "table"))
    parser.add_argument("folders", nargs="*", help="table: one waveform run folder a corner, named by the corner")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--out", default=str(TABLE))
    arguments = parser.parse_args(argv)
    if arguments.mode == "table":
        try:
            if not arguments.folders:
                raise RecordError("no waveform run folders given")
            write_table(arguments.folders, arguments.out)
        except RecordError as error:
            print(f"los table void: {error}", file=sys.stderr)
            return 1
        return 0
    if arguments.mode == "levels":
        return print_figures(
            "los_levels", lambda: level_figures(arguments.folder, environment_vdd(), environment_corner()))
    if arguments.mode == "step":
        return print_figures("los_step", lambda: step_figures(arguments.folder, environment_vdd()))
    return print_figures("los_waveform", lambda: waveform_figures(arguments.folder, environment_corner()))


if __name__ == "__main__":
    sys.exit(main())
