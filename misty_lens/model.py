"""The receiver's Verilog-A model, run from one parameter set through its AC, PRBS15 and acquisition decks."""

import argparse
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from misty_lens import acquisition, bandwidth, eye, prbs
from misty_lens.records import RecordError, logged_value, print_figures, read_run
from misty_lens.spice import run_deck

MODEL = Path(__file__).resolve().parents[1] / "model"
SOURCE = MODEL / "receiver.va"
DECKS = ("ac", "prbs15", "eye_long", "acquire")

PARAMETERS = (
    "rt", "f1", "f2", "flf", "vs_sat", "gd", "vo_sat", "ztia",
    "ioff", "inoise", "gsup", "csup", "vdd0", "vin", "vocm", "idd", "rin",
)
OPTIONAL = {"rin"}  # the model's own default of 10 ohm stands when it is not given

RATE = 1e9
AVERAGE_UA = 0.5 * (prbs.LOW_UA + prbs.HIGH_UA)

# PRBS15: bits before the judged window, then one whole period, so the window holds the period's wrap wherever it falls
SETTLE_BITS = 8000
PERIOD_BITS = (1 << prbs.LONG_ORDER) - 1
RECORD_LEAD_BITS = 2
RECORD_TAIL_BITS = 5


def write_card(params, folder, vdd):
    """model_card.spice in folder: the supply and the .model card of the receiver."""
    missing = [name for name in PARAMETERS if name not in params and name not in OPTIONAL]
    unknown = sorted(set(params) - set(PARAMETERS))
    if missing or unknown:
        raise RecordError(f"model parameters missing: {', '.join(missing) or 'none'}; unknown: {', '.join(unknown) or 'none'}")
    values = {name: params[name] for name in PARAMETERS if name in params}
    values["vdd"] = vdd
    for name, value in values.items():
        try:
            values[name] = float(value)
        except (TypeError, ValueError):
            values[name] = math.nan
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise RecordError(f"model parameters that are not numbers: {', '.join(bad)}")
    lines = [
        "* receiver model card and supply of this run, written by misty_lens/model.py",
        f".param vdd={values.pop('vdd'):.9g}",
        ".model receiver misty_lens_receiver",
    ]
    lines += [f"+ {name}={value:.9g}" for name, value in values.items()]
    (Path(folder) / "model_card.spice").write_text("\n".join(lines) + "\n")


def compile_model(folder, source=SOURCE):
    """Compile the model into folder/receiver.osdi."""
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        raise RecordError("openvaf is not on PATH")
    target = Path(folder) / "receiver.osdi"
    target.unlink(missing_ok=True)
    result = subprocess.run([openvaf, str(source), "-o", str(target)], capture_output=True, text=True)
    (Path(folder) / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        said = (result.stderr or result.stdout).strip().splitlines()[-3:]
        raise RecordError(f"openvaf failed on {source}: {' / '.join(said) or 'no message'}")


def prbs15_window():
    return np.arange(SETTLE_BITS, SETTLE_BITS + PERIOD_BITS)


def write_prbs15_light(folder):
    judged = prbs15_window()
    start = (judged[0] - RECORD_LEAD_BITS) / RATE
    stop = (judged[-1] + 1 + RECORD_TAIL_BITS) / RATE
    corners = prbs.repeating_pwl(RATE, prbs.LONG_ORDER, initial_ua=AVERAGE_UA)
    lines = [
        f"* PRBS15 optical stimulus at {RATE / 1e9:g} Gb/s, {prbs.LOW_UA:g} uA to {prbs.HIGH_UA:g} uA per detector, repeated",
        "* Written by misty_lens/model.py for this run. The light starts at its average, and bit k starts at k ns.",
        f".param record_start={start * 1e9:.1f}n record_stop={stop * 1e9:.1f}n",
    ]
    (Path(folder) / "prbs15_light.spice").write_text("\n".join(lines + prbs.repeating_source(RATE, corners)) + "\n")


def write_prbs7_light(folder):
    lines = [
        f"* PRBS7 optical stimulus at {RATE / 1e9:g} Gb/s, {prbs.LOW_UA:g} uA to {prbs.HIGH_UA:g} uA per detector, repeated",
        "* Written by misty_lens/model.py for this run. Dark until the deck's light_on.",
    ]
    corners = prbs.repeating_pwl(RATE)
    (Path(folder) / "prbs7_light.spice").write_text("\n".join(lines + prbs.repeating_source(RATE, corners, "td={light_on}")) + "\n")


def ac_figures(folder):
    text = run_deck(MODEL / "ac.spice", folder, ["zt.dat"])
    return {
        "bw_mhz": bandwidth.judge(Path(folder) / "zt.dat")["bw_mhz"],
        "noise_na": logged_value(text, "noise_na"),
        "ripple_ua": logged_value(text, "ripple_dark_ua"),
    }


def prbs15_figures(folder, ztia):
    write_prbs15_light(folder)
    run_deck(MODEL / "prbs15.spice", folder, ["prbs15.dat"])
    text, record = read_run(folder, "prbs15.dat", ["vout", "loop"], log="prbs15.log")
    time, loop = record["time"], record["loop"]
    scale = logged_value(text, "loop_scale_v_per_ua")
    judged = prbs15_window()
    bits = prbs.prbs(prbs.LONG_ORDER, judged[-1] + 1 + RECORD_TAIL_BITS)
    judge = eye.Eye(time, record["vout"], bits, RATE, 0.0, judged)
    wander = eye.wander_ua(time, loop, scale, RATE, 0.0, judged)

    # baseline at the limiter input: the loop current's departure from its mean, through the TIA
    departure_ua = eye.bit_means(time, loop, RATE, 0.0, judged) / scale
    departure_ua -= departure_ua.mean()
    return {
        "eye_width_prbs15_ui": judge.width_ui(),
        "crossing_skew_ui": judge.crossing_skew_ui(),
        "loop_wander_ua": wander,
        "baseline_wander_mv": float(ztia * np.abs(departure_ua).max() * 1e-3),
    }


def eye_long_figures(folder):
    """The model on the bits of the transistor eye-long run, judged as that run is."""
    run_deck(MODEL / "eye_long.spice", folder, ["eye_long.dat"])
    text, record = read_run(folder, "eye_long.dat", ["vout", "loop"], log="eye_long.log")
    scale = logged_value(text, "loop_scale_v_per_ua")
    start, judged = prbs.start_time(RATE), prbs.long_window()
    judge = eye.Eye(record["time"], record["vout"], prbs.long_bits(), RATE, start, judged)
    return {
        "long_eye_width_ui": judge.width_ui(),
        "long_crossing_skew_ui": judge.crossing_skew_ui(),
        "long_loop_wander_ua": eye.wander_ua(record["time"], record["loop"], scale, RATE, start, judged),
    }


def acquire_figures(folder):
    write_prbs7_light(folder)
    run_deck(MODEL / "acquire.spice", folder, ["acquire.dat"])
    text, record = read_run(folder, "acquire.dat", ["vout", "loop"], log="acquire.log")
    scale = logged_value(text, "loop_scale_v_per_ua")
    light_on = logged_value(text, "light_on_us") * 1e-6
    figures = acquisition.acquisition_figures(record["time"], record["vout"], record["loop"], scale, RATE, light_on)
    return {
        "acquire_us": figures["acquire_us"],
        "acquire_skew_ui": figures["crossing_skew_ui"],
        "loop_tau_us": figures["loop_tau_us"],
    }


def run_model(params, folder, vdd, decks=DECKS):
    """Compile the model and run the chosen decks on params at vdd, in folder. Raises RecordError on any failure."""
    unknown = sorted(set(decks) - set(DECKS))
    if unknown:
        raise RecordError(f"no model deck named {', '.join(unknown)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_card(params, folder, vdd)
    compile_model(folder)
    figures = {}
    if "ac" in decks:
        figures.update(ac_figures(folder))
    if "prbs15" in decks:
        figures.update(prbs15_figures(folder, float(params["ztia"])))
    if "eye_long" in decks:
        figures.update(eye_long_figures(folder))
    if "acquire" in decks:
        figures.update(acquire_figures(folder))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the receiver model on a parameter set and print its figures.")
    parser.add_argument("params", type=Path, help="JSON file of the model parameters")
    parser.add_argument("--folder", type=Path, required=True, help="run folder")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--decks", nargs="+", default=list(DECKS), choices=DECKS)
    arguments = parser.parse_args(argv)

    def figures():
        try:
            params = json.loads(arguments.params.read_text())
        except (OSError, ValueError) as error:
            raise RecordError(f"{arguments.params}: {error}") from None
        return run_model(params, arguments.folder, arguments.vdd, arguments.decks)

    return print_figures("model", figures)


if __name__ == "__main__":
    sys.exit(main())
