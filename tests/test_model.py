import json
import math
from pathlib import Path

import numpy as np
import pytest

from misty_lens import model, prbs
from misty_lens.records import RecordError, read_run

CASES = Path(__file__).parent / "cases"
TT = json.loads((CASES / "model_tt.json").read_text())


def two_pole_3db_hz(f1, f2):
    # (1 + (f/f1)^2)(1 + (f/f2)^2) = 2, solved for f^2
    a, b = 1 / (f1 * f2) ** 2, 1 / f1**2 + 1 / f2**2
    return math.sqrt((-b + math.sqrt(b * b + 4 * a)) / (2 * a))


@pytest.mark.parametrize("f1, f2", [(900e6, 1.6e9), (400e6, 3e9)])
def test_bandwidth_follows_two_poles(tmp_path, f1, f2):
    params = dict(TT, f1=f1, f2=f2, flf=1e3)
    figures = model.run_model(params, tmp_path, 1.8, decks=["ac"])
    assert figures["bw_mhz"] * 1e6 == pytest.approx(two_pole_3db_hz(f1, f2), rel=0.01)


def test_output_follows_both_limiters(tmp_path):
    params = dict(TT, flf=1e-3)
    model.write_card(params, tmp_path, 1.8)
    model.compile_model(tmp_path)
    model.run_deck(CASES / "model_transfer.spice", tmp_path, ["transfer.dat"])
    _, record = read_run(tmp_path, "transfer.dat", ["vout"], log="model_transfer.log")

    # the end of each 20 ns step
    currents = np.array([-6, -2, -1, -0.5, -0.1, 0.1, 0.5, 1, 2, 6]) * 1e-6
    moments = (np.arange(len(currents)) + 1) * 20e-9 - 1e-9
    found = np.interp(moments, record["time"], record["vout"])
    rt, vs_sat, gd, vo_sat = (params[name] for name in ("rt", "vs_sat", "gd", "vo_sat"))
    expected = vo_sat * np.tanh(gd * vs_sat * np.tanh(rt * currents / vs_sat) / vo_sat)
    assert found == pytest.approx(expected, abs=1e-4)


def test_missing_openvaf_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RecordError, match="openvaf"):
        model.run_model(TT, tmp_path, 1.8, decks=["ac"])


def test_garbled_model_fails(tmp_path):
    garbled = tmp_path / "garbled.va"
    garbled.write_text(model.SOURCE.read_text().replace("analog begin", "analog bgin", 1))
    with pytest.raises(RecordError, match="openvaf failed"):
        model.compile_model(tmp_path, garbled)
    assert not (tmp_path / "receiver.osdi").exists()


def test_card_needs_every_parameter(tmp_path):
    params = dict(TT)
    del params["flf"]
    with pytest.raises(RecordError, match="flf"):
        model.write_card(params, tmp_path, 1.8)
    with pytest.raises(RecordError, match="gain"):
        model.write_card(dict(TT, gain=2), tmp_path, 1.8)


def test_prbs15_window_is_one_whole_period():
    judged = model.prbs15_window()
    period = (1 << prbs.LONG_ORDER) - 1
    assert len(judged) == period
    assert np.array_equal(np.sort(judged % period), np.arange(period))


def test_prbs15_light_unrolls_to_the_judged_bits(tmp_path):
    model.write_prbs15_light(tmp_path)
    text = (tmp_path / "prbs15_light.spice").read_text()
    corners = np.array([[float(word[:-1]) for word in line.split()[1:3]] for line in text.splitlines() if line[:2] == "+ " and line[2] != ")"])
    times, watts = corners[:, 0] * 1e-12, corners[:, 1] * 1e-6
    repeat = float(text.split("r=")[1].split("p")[0]) * 1e-12
    assert watts[0] * prbs.RESPONSIVITY == pytest.approx(model.AVERAGE_UA * 1e-6)

    # unroll as ngspice does, over the judged bits
    judged = model.prbs15_window()
    middles = (judged + 0.6) / model.RATE
    span = times[-1] - repeat
    folded = np.where(middles > times[-1], repeat + (middles - repeat) % span, middles)
    levels = np.interp(folded, times, watts) * prbs.RESPONSIVITY * 1e6
    bits = prbs.prbs(prbs.LONG_ORDER, judged[-1] + 1)[judged]
    assert np.allclose(levels, np.where(bits == 1, prbs.HIGH_UA, prbs.LOW_UA))
