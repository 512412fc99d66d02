from pathlib import Path

import numpy as np
import pytest

from misty_lens import prbs

STIMULUS = Path(__file__).resolve().parents[1] / "benches" / "stimulus"


def test_prbs7_period_and_balance():
    bits = prbs.prbs(7, 254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert list(bits[:8]) == [0, 0, 0, 0, 0, 0, 1, 0]


def test_prbs15_balance():
    assert prbs.prbs(15, 32767).sum() == 16384


def test_window_is_one_period_before_the_tail():
    judged = prbs.window()
    assert len(judged) == 127 and judged[-1] == prbs.PATTERN_BITS - 1


def test_stimulus_levels_and_edges():
    corners = prbs.optical_pwl(prbs.sent_bits(), 1e9)
    watts = np.array([watts for _, watts in corners])
    assert abs(watts[0] * prbs.RESPONSIVITY - 8e-6) < 1e-12
    assert abs(watts.min() * prbs.RESPONSIVITY - 6e-6) < 1e-12 and abs(watts.max() * prbs.RESPONSIVITY - 10e-6) < 1e-12
    times = np.array([time for time, _ in corners])
    assert np.all(np.diff(times) >= 0)
    steps = np.diff(times)[np.abs(np.diff(watts)) > 0]
    assert np.allclose(steps, 100e-12)


def test_committed_stimulus_is_regenerated_exactly():
    for name, (rate, order) in prbs.STIMULI.items():
        assert (STIMULUS / name).read_text() == prbs.stimulus_deck(rate, order)

    for name, rate in prbs.REPEATING.items():
        assert (STIMULUS / name).read_text() == prbs.repeating_deck(rate)


def test_repeating_stimulus_unrolls_to_the_pattern():
    rate = 1e9
    corners = prbs.repeating_pwl(rate)
    times = np.array([time for time, _ in corners])
    watts = np.array([watts for _, watts in corners])
    assert watts[0] == 0.0 and np.all(np.diff(times) >= 0)
    assert np.allclose(np.diff(times)[np.abs(np.diff(watts)) > 0], 100e-12)

    # unroll as ngspice does: the span from the repeat point to the last corner, again and again
    repeat = prbs.repeat_time(rate)
    assert repeat in times and watts[-1] == watts[times == repeat][0]
    span = times[-1] - repeat
    assert span == pytest.approx(127 / rate, rel=1e-12)
    middles = (np.arange(400) + 0.6) / rate
    folded = np.where(middles > times[-1], repeat + (middles - repeat) % span, middles)
    levels = np.interp(folded, times, watts) * prbs.RESPONSIVITY * 1e6
    assert np.allclose(levels, np.where(prbs.prbs(7, 400) == 1, prbs.HIGH_UA, prbs.LOW_UA))


def baseline_peak(tau_bits):
    """Period position where the PRBS15 bits, low-passed over tau_bits, stray furthest from balance."""
    period = (1 << 15) - 1
    signs = 2.0 * prbs.prbs(15, period) - 1.0
    decay = np.exp(-1.0 / tau_bits)
    level, levels = 0.0, np.empty(2 * period)
    for index, sign in enumerate(np.concatenate([signs, signs])):
        level = decay * level + (1 - decay) * sign
        levels[index] = level
    return int(np.argmax(np.abs(levels[period:])))


def test_long_window_holds_the_hardest_stretch():
    held = set(prbs.period_index(prbs.long_window()).tolist())
    period = (1 << 15) - 1
    bits = prbs.prbs(15, period)
    assert all(bits[32752 + k] == 1 for k in range(15)) and bits[32751] == 0
    assert set(range(32752, 32767)) <= held
    assert all(bits[k] == 0 for k in range(14)) and bits[14] == 1
    assert set(range(14)) <= held
    # the loop's time constant lies between about 100 and 1000 bits
    for tau_bits in (100, 300, 1000):
        assert baseline_peak(tau_bits) in held


def test_long_bits_follow_the_period():
    bits = prbs.long_bits()
    whole = prbs.prbs(15, (1 << 15) - 1)
    assert len(bits) == prbs.LONG_BITS + prbs.TAIL_BITS
    assert np.array_equal(bits[: prbs.LONG_BEFORE_WRAP], whole[-prbs.LONG_BEFORE_WRAP :])
    assert np.array_equal(bits[prbs.LONG_BEFORE_WRAP :], whole[: len(bits) - prbs.LONG_BEFORE_WRAP])
    assert prbs.stop_time(1e9, 15) * 1e9 >= prbs.LONG_BITS
