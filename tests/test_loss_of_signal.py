from pathlib import Path

import numpy as np
import pytest

from misty_lens import loss_of_signal as los
from misty_lens.records import RecordError
from synthetic import write_run

CASES = Path(__file__).parent / "cases"
TABLE = CASES / "los_correction.csv"
VDD = 1.8
# tt's corrections in the table, V
CORRECTIONS = np.array([0.0, -0.01, -0.01])


def ramps(base=0.5, offset=0.01, rising_trip=0.62, falling_trip=0.58):
    """Columns of los_ramps.dat for RECT = base + 0.2 V/uA * |i|, offset by +offset for +i and -offset for -i."""
    time = np.arange(381) * 10e-9
    current = np.interp(time, [0, 0.1e-6, 0.85e-6, 0.95e-6, 1.7e-6, 1.8e-6], [0, 0, 1.5, 0, -1.5, 0])
    rect = base + 0.2 * np.abs(current) + offset * np.sign(current)
    deti = np.interp(time, [0, 1.8e-6, 2.8e-6, 3.8e-6], [0.5, 0.5, 0.7, 0.5])

    # AOK crosses half the supply exactly at the trip, linearly over 10 mV of DETI
    trip = np.where(time <= 2.8e-6, rising_trip, falling_trip)
    good = VDD * np.clip((deti - trip) / 0.01 + 0.5, 0.0, 1.0)
    return {"time": time, "v(ramp)": current, "v(xcore.xlos.rect)": rect, "v(deti)": deti, "v(xcore.xlos.aok)": good}


def write_corner(folder, base, averages):
    folder.mkdir()
    write_run(folder, "los_ramps.dat", ramps(base=base), "")
    labels = ("dark", "0.5", "2")
    (folder / "los_waveform.txt").write_text("".join(f"{label} {value}\n" for label, value in zip(labels, averages)))


# LOS edges of the good step record: (ns, high after it)
STEP_EDGES = [(300, False), (3500, True), (9000, False), (9040, True), (11900, False), (13900, True)]


def write_step(path, edges=STEP_EDGES):
    """los_step.dat on a 5 ns grid, LOS high from the start and switched at the edges."""
    time = np.arange(2901) * 5e-9
    high = np.ones(len(time), dtype=bool)
    for ns, state in edges:
        high[ns // 5:] = state

    # OUTP follows the data until 40 ns after LOS rises, then sits 200 mV under OUTN
    vout = np.full(len(time), 0.3)
    rose = 0
    for k in range(len(time)):
        if high[k] and k and not high[k - 1]:
            rose = k
        if high[k]:
            vout[k] = 0.25 if k - rose < 8 else -0.2
    vout[1000] = -0.15

    columns = {"time": time, "v(los)": np.where(high, VDD, 0.0), "vout": vout}
    rows = [" ".join(columns)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(rows) + "\n")


def test_transfer_averages_the_signs():
    columns = ramps()
    peaks, levels = los.transfer(columns)
    assert np.array_equal(peaks, los.PEAKS_UA)
    assert levels == pytest.approx(0.5 + 0.2 * los.PEAKS_UA, abs=1e-9)

    # either ramp alone carries the offset
    rise = los.branch(los.phase(columns, los.RISE), np.array([1.0]))
    fall = los.branch(los.phase(columns, los.FALL), np.array([1.0]))
    assert rise == pytest.approx([0.71], abs=1e-9)
    assert fall == pytest.approx([0.69], abs=1e-9)


def test_trip_levels():
    rising, falling = los.trips(ramps(), VDD)
    assert rising == pytest.approx(0.62, abs=1e-6)
    assert falling == pytest.approx(0.58, abs=1e-6)


def test_trips_need_a_toggling_comparator():
    columns = ramps()
    columns["v(xcore.xlos.aok)"] = np.zeros(len(columns["time"]))
    with pytest.raises(RecordError, match="does not toggle"):
        los.trips(columns, VDD)

    columns["v(xcore.xlos.aok)"] = np.full(len(columns["time"]), VDD)
    with pytest.raises(RecordError, match="as good at the start"):
        los.trips(columns, VDD)


def test_table_of_one_corner():
    assert los.read_table(TABLE, "tt") == pytest.approx(CORRECTIONS, abs=1e-12)
    assert los.read_table(TABLE, "ss_hot") == pytest.approx([0.01, -0.01, -0.03], abs=1e-12)


def test_table_lacking_a_point(tmp_path):
    cut = tmp_path / "cut.csv"
    cut.write_text(TABLE.read_text().replace("ss_hot,0.5,-10.0000\n", ""))
    assert los.read_table(cut, "tt") == pytest.approx(CORRECTIONS, abs=1e-12)
    with pytest.raises(RecordError, match="no correction for ss_hot at 0.5 uA"):
        los.read_table(cut, "ss_hot")
    with pytest.raises(RecordError, match="no correction for ff_cold"):
        los.read_table(TABLE, "ff_cold")
    with pytest.raises(RecordError, match="missing"):
        los.read_table(tmp_path / "none.csv", "tt")


def test_garbled_table(tmp_path):
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(TABLE.read_text().replace("tt,0.5,-10.0000", "tt,0.5,-1O.0000"))
    with pytest.raises(RecordError, match="not a number"):
        los.read_table(garbled, "tt")

    short = tmp_path / "short.csv"
    short.write_text(TABLE.read_text().replace("tt,0.5,-10.0000", "tt,0.5"))
    with pytest.raises(RecordError, match="is not corner"):
        los.read_table(short, "tt")


def test_reading_and_amplitudes():
    peaks, levels = los.PEAKS_UA, 0.5 + 0.2 * los.PEAKS_UA

    # 0.5 + 0.08 V/uA up to 0.5 uA peak-to-peak, 0.49 + 0.1 V/uA beyond
    assert los.reading(peaks, levels, CORRECTIONS, 0.25) == pytest.approx(0.52, abs=1e-9)
    assert los.reading(peaks, levels, CORRECTIONS, 1.0) == pytest.approx(0.59, abs=1e-9)
    assert los.reading(peaks, levels, CORRECTIONS, 2.6) == pytest.approx(0.75, abs=1e-9)

    assert los.amplitude(peaks, levels, CORRECTIONS, 0.52) == pytest.approx(0.25, abs=1e-6)
    assert los.amplitude(peaks, levels, CORRECTIONS, 0.58) == pytest.approx(0.9, abs=1e-6)
    assert los.amplitude(peaks, levels, CORRECTIONS, 0.62) == pytest.approx(1.3, abs=1e-6)
    assert los.amplitude(peaks, levels, np.zeros(3), 0.58) == pytest.approx(0.8, abs=1e-6)


def test_dark_reading_above_the_level():
    peaks, levels = los.PEAKS_UA, 0.5 + 0.2 * los.PEAKS_UA
    assert los.amplitude(peaks, levels, CORRECTIONS, 0.45) == 0.0


def test_level_never_reached():
    peaks, levels = los.PEAKS_UA, 0.5 + 0.2 * los.PEAKS_UA
    # the reading ends at 0.77 V at 2.8 uA peak-to-peak
    with pytest.raises(RecordError, match="stays under"):
        los.amplitude(peaks, levels, CORRECTIONS, 0.8)


def test_level_figures(tmp_path):
    write_run(tmp_path, "los_ramps.dat", ramps(), "")
    figures = los.level_figures(tmp_path, VDD, "tt", table=TABLE)
    expected = {
        "los_assert_ua": 0.9,
        "los_deassert_ua": 1.3,
        "los_hysteresis": 1.2 / 0.8,
        "los_high_margin_ua": 0.4,
        "los_low_margin_ua": 0.7,
        "los_hysteresis_margin": 1.2 / 0.8 - 1.26,
        "los_hysteresis_data": 1.3 / 0.9,
        "los_assert_dc_ua": 0.8,
        "los_deassert_dc_ua": 1.2,
        "los_trip_rising_mv": 620.0,
        "los_trip_falling_mv": 580.0,
        "los_dark_reading_mv": 500.0,
    }
    assert figures.keys() == expected.keys()
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-4), name


def test_step_figures(tmp_path):
    write_step(tmp_path / "los_step.dat")
    figures = los.step_figures(tmp_path, VDD)
    assert figures["los_deassert_settled_us"] == pytest.approx(0.25, abs=1e-9)
    assert figures["los_assert_pulled_us"] == pytest.approx(2.0, abs=1e-9)
    assert figures["los_deassert_return_us"] == pytest.approx(0.4, abs=1e-9)
    assert figures["los_assert_stopped_us"] == pytest.approx(0.9, abs=1e-9)
    assert figures["los_deassert_us"] == pytest.approx(0.4, abs=1e-9)
    assert figures["los_assert_us"] == pytest.approx(2.0, abs=1e-9)
    assert figures["los_light_on_low_ns"] == pytest.approx(40.0, abs=1e-6)

    # OUTP at +0.25 V just after each rise and at +0.3 V while LOS is low is not judged
    assert figures["los_squelch_depth_mv"] == pytest.approx(150.0, abs=1e-9)


def test_step_flag_at_the_wrong_level(tmp_path):
    late = [(ns, state) if ns != 11900 else (13200, False) for ns, state in STEP_EDGES]
    write_step(tmp_path / "los_step.dat", late)
    with pytest.raises(RecordError, match="LOS is not low at 13 us"):
        los.step_figures(tmp_path, VDD)


def test_waveform_readings(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("dark 0.5\n0.5 0.54\n2 0.69\n")
    assert los.read_waveform(good) == pytest.approx([0.5, 0.54, 0.69], abs=1e-12)

    short = tmp_path / "short.txt"
    short.write_text("dark 0.5\n0.5 0.54\n")
    with pytest.raises(RecordError, match="lacks a reading"):
        los.read_waveform(short)


def test_table_written_and_read_back(tmp_path):
    # corrections of 0, -10 and -10 mV for tt, and 10, -10 and -30 mV for ss_hot
    write_corner(tmp_path / "tt", 0.5, (0.5, 0.54, 0.69))
    write_corner(tmp_path / "ss_hot", 0.45, (0.46, 0.49, 0.62))
    out = tmp_path / "los_correction.csv"
    los.write_table([tmp_path / "tt", tmp_path / "ss_hot"], out)

    assert out.read_text().startswith("#")
    assert los.read_table(out, "tt") == pytest.approx(CORRECTIONS, abs=1e-6)
    assert los.read_table(out, "ss_hot") == pytest.approx([0.01, -0.01, -0.03], abs=1e-6)


def test_waveform_figures_against_the_table(tmp_path):
    write_corner(tmp_path / "tt", 0.5, (0.5, 0.55, 0.69))
    figures = los.waveform_figures(tmp_path / "tt", "tt", table=TABLE)
    assert figures["los_correction_dark_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["los_correction_low_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["los_correction_high_mv"] == pytest.approx(-10.0, abs=1e-6)
    assert figures["los_correction_change_mv"] == pytest.approx(10.0, abs=1e-6)


def test_main_levels(tmp_path, capsys, monkeypatch):
    write_run(tmp_path, "los_ramps.dat", ramps(), "")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")

    # main reads the committed table, which is bound as level_figures' default
    monkeypatch.setattr(los.level_figures, "__defaults__", (TABLE,))

    assert los.main(["levels"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["los_assert_ua"]) == pytest.approx(0.9, abs=1e-4)
    assert float(printed["los_deassert_ua"]) == pytest.approx(1.3, abs=1e-4)
    assert float(printed["los_trip_rising_mv"]) == pytest.approx(620.0, abs=1e-3)


def test_main_without_a_record(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert los.main(["levels"]) == 1
    assert "los_levels figures void" in capsys.readouterr().err
