import numpy as np
import pytest
from scipy.optimize import brentq

from misty_lens import bandwidth, figures
from misty_lens.records import RecordError


def two_pole(frequency, first, second, gain=1e5):
    return gain / np.abs((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_two_pole_corner():
    frequency = np.logspace(6, 10, 161)
    magnitude = two_pole(frequency, 1.0e9, 2.5e9)
    reference = two_pole(20e6, 1.0e9, 2.5e9)
    expected = brentq(lambda hz: two_pole(hz, 1.0e9, 2.5e9) - reference / 10 ** (3 / 20), 20e6, 1e10)
    found = bandwidth.upper_3db_hz(frequency, bandwidth.db(magnitude))
    assert found == pytest.approx(expected, rel=0.01)
    assert 0.6e9 < expected < 0.9e9


def test_flat_response_fails():
    frequency = np.logspace(6, 9, 61)
    with pytest.raises(RecordError):
        bandwidth.upper_3db_hz(frequency, np.zeros_like(frequency))


def test_lowest_in_band_both_orders():
    frequency = np.logspace(6, 9, 121)
    rising = np.linspace(90.0, 100.0, frequency.size)
    assert bandwidth.lowest_db(frequency, rising) == pytest.approx(np.interp(np.log10(2e6), np.log10(frequency), rising), abs=1e-6)
    falling = rising[::-1]
    assert bandwidth.lowest_db(frequency, falling) == pytest.approx(np.interp(np.log10(200e6), np.log10(frequency), falling), abs=1e-6)


def test_worst_of_both_orders():
    assert figures.worst([0.4, 0.7]) == 0.7
    assert figures.worst([0.7, 0.4]) == 0.7
    assert figures.worst([52.0, 47.0], higher_is_worse=False) == 47.0
    assert figures.worst([47.0, 52.0], higher_is_worse=False) == 47.0
    with pytest.raises(RecordError):
        figures.worst([0.4, float("nan")])


def test_worst_of_logged_readings(tmp_path, capsys):
    (tmp_path / "run.log").write_text("ripple_dark_ua = 0.41\nripple_lit_ua = 0.63\n")
    assert figures.main(["ripple_ua", "ripple_dark_ua", "ripple_lit_ua", "--folder", str(tmp_path)]) == 0
    assert "ripple_ua = 0.63" in capsys.readouterr().out
    (tmp_path / "run.log").write_text("ripple_dark_ua = 0.41\n")
    assert figures.main(["ripple_ua", "ripple_dark_ua", "ripple_lit_ua", "--folder", str(tmp_path)]) == 1


def test_transient_operating_point_voids_the_reading(tmp_path, capsys):
    (tmp_path / "run.log").write_text("Note: Transient op finished successfully\nsupply_lit_ma = 24.8\n")
    assert figures.main(["supply_ma", "supply_lit_ma", "--folder", str(tmp_path)]) == 1
    assert "supply_ma =" not in capsys.readouterr().out


def test_missing_record_fails(tmp_path):
    assert bandwidth.main(["--folder", str(tmp_path)]) == 1
