import numpy as np
import pytest

from misty_lens import crosstalk
from misty_lens.records import read_columns

FREQUENCY = np.logspace(6, np.log10(3e9), 141)
ZT_OHM = 1e5
BACKGROUND = 1e-5  # -100 dB between every pair
RESPONSIVITY = 80.4e-3


def resonance(peak, at_hz, quality=5.0, frequency=FREQUENCY):
    """A curve whose largest value is peak, exactly at at_hz."""
    detune = quality * (frequency / at_hz - at_hz / frequency)
    return peak / np.sqrt(1.0 + detune**2)


def parallel_rlc(resistance, at_hz, inductance=2e-9, frequency=FREQUENCY):
    omega = 2 * np.pi * frequency
    capacitance = 1.0 / ((2 * np.pi * at_hz) ** 2 * inductance)
    return np.abs(1.0 / (1.0 / resistance + 1.0 / (1j * omega * inductance) + 1j * omega * capacitance))


def rising_rail(frequency=FREQUENCY):
    return np.abs(0.9 + 2j * np.pi * frequency * 0.3e-9)


class Array:
    """Records as the array_crosstalk deck writes them, built from crosstalk ratios."""

    def __init__(self, frequency=FREQUENCY):
        self.frequency = frequency
        self.own = {channel: np.full_like(frequency, ZT_OHM) for channel in range(4)}
        self.ratio = {(v, a): np.full_like(frequency, BACKGROUND) for v in range(4) for a in range(4) if v != a}
        self.rails = [rising_rail(frequency) for _ in range(4)]
        self.log = "No. of Data Rows : 141\n"

    def write(self, folder):
        for lit in range(4):
            columns = []
            for victim in range(4):
                if victim == lit:
                    ohm = self.own[victim]
                else:
                    reference = np.interp(np.log10(20e6), np.log10(self.frequency), np.log10(self.own[victim]))
                    ohm = self.ratio[(victim, lit)] * 10**reference
                columns.append(ohm * RESPONSIVITY)
            write_record(folder / f"crosstalk_lit{lit}.dat", self.frequency, {f"out{k}": column for k, column in enumerate(columns)})
        for tile in range(4):
            write_record(folder / f"rail_tile{tile}.dat", self.frequency, {f"z{tile}": self.rails[tile]})
        (folder / "run.log").write_text(self.log)
        return folder


def write_record(path, frequency, columns):
    names = ["frequency", *columns]
    rows = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(frequency, *columns.values())]
    path.write_text("\n".join(rows) + "\n")


def judged(array, folder):
    return crosstalk.judge(array.write(folder))


def db(ratio):
    return 20 * np.log10(ratio)


def test_known_coupling_at_known_frequency(tmp_path):
    array = Array()
    array.ratio[(2, 1)] = np.maximum(BACKGROUND, resonance(10 ** (-45 / 20), FREQUENCY[110]))
    figures = judged(array, tmp_path)
    assert figures["crosstalk_db"] == pytest.approx(-45.0, abs=1e-3)
    assert figures["crosstalk_mhz"] == pytest.approx(FREQUENCY[110] / 1e6, rel=1e-6)
    assert (figures["crosstalk_victim"], figures["crosstalk_aggressor"]) == (2, 1)
    assert figures["crosstalk_adjacent_db"] == pytest.approx(-45.0, abs=1e-3)
    assert figures["crosstalk_far_db"] == pytest.approx(-100.0, abs=1e-3)


@pytest.mark.parametrize("larger, smaller", [((1, 0), (0, 1)), ((0, 1), (1, 0))])
def test_worst_pair_in_either_order(tmp_path, larger, smaller):
    array = Array()
    array.ratio[larger] = np.maximum(BACKGROUND, resonance(10 ** (-50 / 20), FREQUENCY[90]))
    array.ratio[smaller] = np.maximum(BACKGROUND, resonance(10 ** (-55 / 20), FREQUENCY[120]))
    figures = judged(array, tmp_path)
    assert figures["crosstalk_db"] == pytest.approx(-50.0, abs=1e-3)
    assert (figures["crosstalk_victim"], figures["crosstalk_aggressor"]) == larger
    assert figures["crosstalk_mhz"] == pytest.approx(FREQUENCY[90] / 1e6, rel=1e-6)


def test_adjacent_and_far_pairs_told_apart(tmp_path):
    array = Array()
    array.ratio[(3, 0)] = np.maximum(BACKGROUND, resonance(10 ** (-60 / 20), FREQUENCY[100]))
    array.ratio[(1, 2)] = np.maximum(BACKGROUND, resonance(10 ** (-70 / 20), FREQUENCY[80]))
    # two apart: neither adjacent nor the far pair
    array.ratio[(0, 2)] = np.maximum(BACKGROUND, resonance(10 ** (-65 / 20), FREQUENCY[60]))
    figures = judged(array, tmp_path)
    assert figures["crosstalk_db"] == pytest.approx(-60.0, abs=1e-3)
    assert (figures["crosstalk_victim"], figures["crosstalk_aggressor"]) == (3, 0)
    assert figures["crosstalk_adjacent_db"] == pytest.approx(-70.0, abs=1e-3)
    assert figures["crosstalk_far_db"] == pytest.approx(-60.0, abs=1e-3)


def test_referred_to_the_victims_own_transimpedance_at_20_mhz(tmp_path):
    array = Array()
    # the victim's own response peaks by 6 dB near 1 GHz, and the aggressor has twice the gain
    array.own[2] = ZT_OHM * resonance(1.0, 1e9, quality=0.7) / resonance(1.0, 1e9, quality=0.7, frequency=np.array([20e6]))
    array.own[1] = np.full_like(FREQUENCY, 2 * ZT_OHM)
    array.ratio[(2, 1)] = np.full_like(FREQUENCY, 10 ** (-60 / 20))
    figures = judged(array, tmp_path)
    assert figures["crosstalk_db"] == pytest.approx(-60.0, abs=0.01)

    # the same coupled volts on a victim of twice the transimpedance read 6 dB lower
    folder = tmp_path / "double"
    folder.mkdir()
    array.write(folder)
    for lit in range(4):
        path = folder / f"crosstalk_lit{lit}.dat"
        columns = read_columns(path, ["frequency", "out0", "out1", "out2", "out3"])
        if lit == 2:
            columns["out2"] = 2 * columns["out2"]
        write_record(path, columns.pop("frequency"), columns)
    assert crosstalk.judge(folder)["crosstalk_db"] == pytest.approx(-60.0 - db(2), abs=0.01)


@pytest.mark.parametrize("ringing, damped", [(0, 3), (3, 0)])
def test_rail_peak_and_impedance(tmp_path, ringing, damped):
    array = Array()
    array.rails[ringing] = parallel_rlc(20.0, FREQUENCY[120])
    array.rails[damped] = parallel_rlc(8.0, FREQUENCY[135])
    figures = judged(array, tmp_path)
    assert figures["rail_impedance_ohm"] == pytest.approx(20.0, rel=1e-6)
    assert figures["rail_impedance_mhz"] == pytest.approx(FREQUENCY[120] / 1e6, rel=1e-6)
    top = np.array([3e9])
    expected = db(20.0 / parallel_rlc(20.0, FREQUENCY[120], frequency=top)[0])
    smaller = db(8.0 / parallel_rlc(8.0, FREQUENCY[135], frequency=top)[0])
    assert figures["rail_peak_db"] == pytest.approx(expected, abs=1e-3)
    assert expected > smaller + 3


def test_rising_rail_has_no_peak(tmp_path):
    figures = judged(Array(), tmp_path)
    assert figures["rail_peak_db"] == 0.0
    assert figures["rail_impedance_ohm"] == pytest.approx(rising_rail(np.array([3e9]))[0], rel=1e-6)
    assert figures["rail_impedance_mhz"] == pytest.approx(3000.0)


def test_table_for_the_datasheet(tmp_path):
    array = Array()
    array.ratio[(1, 2)] = np.maximum(BACKGROUND, resonance(10 ** (-52 / 20), FREQUENCY[105]))
    array.ratio[(0, 3)] = np.maximum(BACKGROUND, resonance(10 ** (-75 / 20), FREQUENCY[95]))
    array.rails[1] = parallel_rlc(6.0, FREQUENCY[110])
    judged(array, tmp_path)
    table = read_columns(tmp_path / "crosstalk.dat", ["frequency", "adjacent_db", "far_db", "rail_ohm"])
    assert np.allclose(table["frequency"], FREQUENCY, rtol=1e-6)
    assert table["adjacent_db"].max() == pytest.approx(-52.0, abs=1e-3)
    assert table["adjacent_db"][105] == pytest.approx(-52.0, abs=1e-3)
    assert table["far_db"].max() == pytest.approx(-75.0, abs=1e-3)
    assert table["rail_ohm"].max() == pytest.approx(6.0, rel=1e-4)


def test_main_prints_figures(tmp_path, capsys):
    Array().write(tmp_path)
    assert crosstalk.main(["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["crosstalk_db"]) == pytest.approx(-100.0, abs=1e-3)
    assert set(printed) >= {"crosstalk_adjacent_db", "crosstalk_far_db", "rail_impedance_ohm", "rail_peak_db"}


def spoil_missing(folder):
    (folder / "rail_tile2.dat").unlink()


def spoil_garbled(folder):
    path = folder / "crosstalk_lit1.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def spoil_short_column(folder):
    path = folder / "crosstalk_lit3.dat"
    lines = path.read_text().splitlines()
    lines[10] = " ".join(lines[10].split()[:-1])
    path.write_text("\n".join(lines) + "\n")


def spoil_empty(folder):
    (folder / "rail_tile0.dat").write_text("")


def spoil_transient_op(folder):
    (folder / "run.log").write_text("Warning: Transient op converged\n")


def spoil_missing_log(folder):
    (folder / "run.log").unlink()


SPOILS = [spoil_missing, spoil_garbled, spoil_short_column, spoil_empty, spoil_transient_op, spoil_missing_log]


@pytest.mark.parametrize("spoil", SPOILS, ids=[spoil.__name__ for spoil in SPOILS])
def test_spoiled_records_void_the_run(tmp_path, capsys, spoil):
    Array().write(tmp_path)
    spoil(tmp_path)
    assert crosstalk.main(["--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "void" in captured.err


@pytest.mark.parametrize(
    "frequency, reason",
    [
        (np.logspace(6, 9, 121), "does not span"),
        (np.logspace(np.log10(2e6), np.log10(3e9), 130), "does not span"),
        (np.logspace(6, np.log10(3e9), 71), "too coarse"),
    ],
)
def test_sweeps_that_miss_the_band_or_the_resonance_fail(tmp_path, frequency, reason):
    Array(frequency).write(tmp_path)
    with pytest.raises(crosstalk.RecordError, match=reason):
        crosstalk.judge(tmp_path)


def test_records_on_different_grids_fail(tmp_path):
    Array().write(tmp_path)
    other = np.logspace(6, np.log10(3e9), 161)
    write_record(tmp_path / "rail_tile1.dat", other, {"z1": rising_rail(other)})
    with pytest.raises(crosstalk.RecordError, match="differ"):
        crosstalk.judge(tmp_path)


def test_victim_without_transimpedance_fails(tmp_path):
    array = Array()
    array.own[1] = np.full_like(FREQUENCY, 100.0)
    with pytest.raises(crosstalk.RecordError, match="channel 1 has no transimpedance"):
        judged(array, tmp_path)


def test_zero_output_fails(tmp_path):
    array = Array()
    array.ratio[(0, 3)] = np.zeros_like(FREQUENCY)
    with pytest.raises(crosstalk.RecordError, match="not positive"):
        judged(array, tmp_path)
