"""Model benches: the receiver's model parameters from its blocks at one corner, then the model's own runs."""

import argparse
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from misty_lens.characterisation import transistor_parameters  # noqa: E402
from misty_lens.model import run_model  # noqa: E402
from misty_lens.records import RecordError, print_figures  # noqa: E402

SETTINGS = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")


def parameters():
    missing = [name for name in SETTINGS if not os.environ.get(name)]
    if missing:
        raise RecordError(f"{', '.join(missing)} not set; the model benches run through signoff")
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    found, transistor = transistor_parameters(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)
    (folder / "parameters.json").write_text(json.dumps(found, indent=1) + "\n")
    return folder, vdd, found, transistor


def rows():
    folder, vdd, found, transistor = parameters()
    model = run_model(found, folder, vdd, decks=("ac", "prbs15"))
    return {
        "bw_error_pct": 100 * abs(model["bw_mhz"] - transistor["bw_mhz"]) / transistor["bw_mhz"],
        "eye_width_prbs15_ui": model["eye_width_prbs15_ui"],
        "baseline_wander_mv": model["baseline_wander_mv"],
        "model_bw_mhz": model["bw_mhz"],
        "transistor_bw_mhz": transistor["bw_mhz"],
        "model_noise_na": model["noise_na"],
        "transistor_noise_na": transistor["noise_na"],
        "model_ripple_ua": model["ripple_ua"],
        "transistor_ripple_ua": transistor["ripple_dark_ua"],
        "fit_residual_db": transistor["fit_residual_db"],
        "la3_swing_error_pct": transistor["la3_swing_error_pct"],
        "driver_swing_error_pct": transistor["driver_swing_error_pct"],
        "prbs15_crossing_skew_ui": model["crossing_skew_ui"],
        "prbs15_loop_wander_ua": model["loop_wander_ua"],
    }


def compare():
    folder, vdd, found, _ = parameters()
    return run_model(found, folder, vdd, decks=("eye_long", "acquire"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the blocks at this corner and run the model on them.")
    parser.add_argument("part", nargs="?", default="rows", choices=["rows", "compare"],
                        help="rows: the model bench; compare: the model_compare bench")
    part = parser.parse_args(argv).part
    return print_figures(f"model {part}", rows if part == "rows" else compare)


if __name__ == "__main__":
    sys.exit(main())
