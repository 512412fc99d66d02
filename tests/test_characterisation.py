import math
import re

import numpy as np
import pytest

from misty_lens import characterisation
from misty_lens.records import RecordError

FREQUENCY = np.logspace(4, 10, 241)


def response(frequency, z0, first, second, low):
    s = 2j * np.pi * frequency
    return z0 * s / (s + 2 * np.pi * low) / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def tanh_transfer(volts, positive, negative, gain):
    return np.where(volts >= 0, positive * np.tanh(gain * volts / positive), negative * np.tanh(gain * volts / negative))


def write_records(folder, swing_scale=1.0, log_extra=""):
    """Records of the three decks for a receiver with known parameters, as the characterisation leaves them."""
    z0, first, second, low = 1.3e6, 0.9e9, 2.2e9, 0.6e6
    zt = response(FREQUENCY, z0, first, second, low)
    rows = ["frequency zt_re zt_im"] + [f"{f:.9e} {z.real:.9e} {z.imag:.9e}" for f, z in zip(FREQUENCY, zt)]
    (folder / "response.dat").write_text("\n".join(rows) + "\n")

    omega = 2 * math.pi * characterisation.SUPPLY_HZ
    ripple_zt = complex(1.17e6, -3.1e5)
    own = 3e-8 + 1j * omega * 2e-15
    supply = (own + 1j * omega * characterisation.UPPER_DETECTOR_F / 2) * ripple_zt
    closed = {
        "vin": 1.27, "vocm": 1.65, "idd": 6.5e-3, "gate_cm": 1.34, "la2_cm": 1.40, "sense_cm": 1.40,
        "can_dark": 0.012, "can_step": 0.112, "rt_re": 9.0e5, "rt_im": -9.5e4, "ztia_re": 1.36e4, "ztia_im": -1.2e3,
        "ripple_zt_re": ripple_zt.real, "ripple_zt_im": ripple_zt.imag, "supply_re": supply.real,
        "supply_im": supply.imag, "noise_na": 73.8,
    }
    (folder / "closed_loop.log").write_text("".join(f"{name} = {value:.10e}\n" for name, value in closed.items()) + log_extra)
    (folder / "open_loop.log").write_text(
        f"sense_high = {0.80 * swing_scale}\nout_high = 0.30\nsense_low = {-0.80 * swing_scale}\nout_low = -0.30\n")
    (folder / "blocks.log").write_text("No. of Data Rows : 161\n")

    volts = np.linspace(-0.8, 0.8, 161)
    for name, levels, gain in (("la3", (0.80, 0.82), 4.5), ("driver", (0.30, 0.31), 1.6)):
        output = tanh_transfer(volts, *levels, gain)
        rows = [f"v-sweep {name}"] + [f"{v:.9e} {y:.9e}" for v, y in zip(volts, output)]
        (folder / f"{name}.dat").write_text("\n".join(rows) + "\n")
    return {"z0": z0, "f1": first, "f2": second, "flf": low, "rt": math.hypot(9.0e5, -9.5e4)}


@pytest.mark.parametrize("first, second", [(0.8e9, 2.5e9), (2.5e9, 0.8e9), (1.1e9, 1.3e9)])
def test_two_poles_and_high_pass_recovered(first, second):
    magnitude = np.abs(response(FREQUENCY, 1.2e6, first, second, 0.5e6))
    fit = characterisation.fit_response(FREQUENCY, magnitude)
    assert fit["f1"] <= fit["f2"]
    assert fit["f1"] == pytest.approx(min(first, second), rel=0.01)
    assert fit["f2"] == pytest.approx(max(first, second), rel=0.01)
    assert fit["flf"] == pytest.approx(0.5e6, rel=0.01)
    assert fit["z0"] == pytest.approx(1.2e6, rel=0.01)
    assert fit["residual_db"] < 0.01


def test_high_pass_corner():
    magnitude = np.abs(response(FREQUENCY, 1e6, 3e9, 9e9, 0.7e6))
    fit = characterisation.fit_response(FREQUENCY, magnitude)
    assert fit["flf"] == pytest.approx(0.7e6, rel=0.01)


def test_response_without_upper_corner_fails():
    magnitude = np.abs(response(FREQUENCY, 1e6, 1e15, 1e15, 0.7e6))
    with pytest.raises(RecordError):
        characterisation.fit_response(FREQUENCY, magnitude)


def test_tanh_swing():
    volts = np.linspace(-0.8, 0.8, 161)
    fit = characterisation.fit_swing(volts, tanh_transfer(volts, 0.40, 0.40, 6.0))
    assert fit["swing"] == pytest.approx(0.40, rel=0.01)
    assert fit["gain"] == pytest.approx(6.0, rel=0.01)


def test_asymmetric_swing_takes_smaller_side_either_way():
    volts = np.linspace(-0.8, 0.8, 161)
    output = tanh_transfer(volts, 0.45, 0.38, 5.0)
    assert characterisation.fit_swing(volts, output)["swing"] == pytest.approx(0.38, rel=0.01)
    assert characterisation.fit_swing(volts, -output[::-1])["swing"] == pytest.approx(0.38, rel=0.01)
    assert characterisation.limited_swing(0.45, -0.38) == characterisation.limited_swing(0.38, -0.45) == 0.38


def test_unlimited_sweep_fails():
    volts = np.linspace(-0.1, 0.1, 161)
    with pytest.raises(RecordError):
        characterisation.fit_swing(volts, tanh_transfer(volts, 0.40, 0.40, 2.0))


def test_worst_error_either_order():
    assert characterisation.swing_error_pct(0.88, 0.80) == pytest.approx(10.0)
    assert characterisation.swing_error_pct(0.72, 0.80) == pytest.approx(10.0)
    assert characterisation.worst_error({"la3": 3.0, "driver": 12.0}) == ("driver", 12.0)
    assert characterisation.worst_error({"driver": 12.0, "la3": 3.0}) == ("driver", 12.0)
    with pytest.raises(RecordError):
        characterisation.worst_error({"la3": float("nan"), "driver": 1.0})


def test_parameters_from_records(tmp_path):
    known = write_records(tmp_path)
    parameters, figures = characterisation.parameters_from_records(tmp_path, 1.8)
    for name in ("f1", "f2", "flf"):
        assert parameters[name] == pytest.approx(known[name], rel=0.01)
    assert parameters["rt"] == pytest.approx(known["rt"])
    assert parameters["gd"] == pytest.approx(known["z0"] / known["rt"], rel=0.01)
    assert parameters["ioff"] == pytest.approx(0.012 / (0.1 / characterisation.STEP_A))
    assert parameters["inoise"] == pytest.approx(73.8e-9 / math.sqrt(999e6))
    assert parameters["gsup"] == pytest.approx(3e-8, rel=1e-6)
    assert parameters["csup"] == pytest.approx(2e-15, rel=1e-6)
    assert parameters["vs_sat"] == pytest.approx(0.80, rel=0.01)
    assert parameters["vo_sat"] == pytest.approx(0.30, rel=0.01)
    assert parameters["vdd0"] == 1.8
    assert figures["la3_swing_error_pct"] < 1.0


def test_swing_disagreement_fails(tmp_path):
    write_records(tmp_path, swing_scale=0.85)
    with pytest.raises(RecordError, match="la3_swing_error_pct"):
        characterisation.parameters_from_records(tmp_path, 1.8)


@pytest.mark.parametrize("record", ["response.dat", "la3.dat", "driver.dat", "closed_loop.log", "open_loop.log", "blocks.log"])
def test_missing_record(tmp_path, record):
    write_records(tmp_path)
    (tmp_path / record).unlink()
    with pytest.raises(RecordError):
        characterisation.parameters_from_records(tmp_path, 1.8)


def test_garbled_records(tmp_path):
    write_records(tmp_path)
    lines = (tmp_path / "response.dat").read_text().splitlines()
    lines[40] = "1.0e+06 1.2e+06"
    (tmp_path / "response.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        characterisation.parameters_from_records(tmp_path, 1.8)

    for garbled in ("7.38e+01e", "nan"):
        write_records(tmp_path)
        log = tmp_path / "closed_loop.log"
        log.write_text(re.sub(r"noise_na = \S+", f"noise_na = {garbled}", log.read_text()))
        with pytest.raises(RecordError):
            characterisation.parameters_from_records(tmp_path, 1.8)


@pytest.mark.parametrize("line", ["Note: Transient op started\n", "Error: no such vector noise_na\n"])
def test_failed_run_in_log(tmp_path, line):
    write_records(tmp_path, log_extra=line)
    with pytest.raises(RecordError):
        characterisation.parameters_from_records(tmp_path, 1.8)
