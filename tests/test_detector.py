from pathlib import Path

import pytest

from misty_lens.records import logged_values
from misty_lens.spice import run_deck

DECK = Path(__file__).parent / "cases" / "detector_rails.spice"
LIGHT_UA = 99.5e-6 * 80.4e-3 * 1e6


def test_lifted_vss_reads_no_light(tmp_path):
    log = run_deck(DECK, tmp_path)
    currents = logged_values(log, ["upper_ground_ua", "lower_ground_ua", "upper_lifted_ua", "lower_lifted_ua"])

    # both detectors give the light's current, on the ground and with their VSS 10 mV up
    for name, value in currents.items():
        assert value == pytest.approx(LIGHT_UA, abs=1e-3), name
    assert currents["upper_lifted_ua"] == pytest.approx(currents["upper_ground_ua"], abs=1e-4)
    assert currents["lower_lifted_ua"] == pytest.approx(currents["lower_ground_ua"], abs=1e-4)
