from pathlib import Path

import numpy as np
import pytest

from misty_lens import input_range, prbs
from misty_lens.records import RecordError

STIMULUS = Path(__file__).resolve().parents[1] / "benches" / "stimulus"


def write_run(root, sweep_folder, corner, sweep, value, width=None, void=None, upper=0.52, lower=1.27, post=True):
    """A run folder as signoff sim leaves it for the input range bench."""
    ripple = "_ripple_mv_0.0" if sweep == "quiet" else ""
    name = f"{corner}{ripple}_{input_range.SWEEPS[sweep]}_{float(value)}"
    folder = root / sweep_folder / "spec" / "input_range" / name
    folder.mkdir(parents=True)
    average = value if sweep == "average" else 8.0
    swing = 4.0 if sweep == "average" else value
    (folder / "run.log").write_text(
        f"light_average_ua = {average}\nupper_bias_v = {upper}\nlower_bias_v = {lower}\n"
        f"dark_upper_bias_v = 0.51\ndark_lower_bias_v = 1.28\nsteered_fraction = {average / 22:.4f}\n"
        f"light_peak_to_peak_ua = {swing}\nzt_20m_kohm = 1250\nripple_ua = 0.36\n"
    )
    if not post:
        return folder
    lines = ["headroom_v = 0.15"]
    lines += [f"eye figures void: {void}"] if void else [f"eye_width_ui = {width}", "eye_height_mv = 600"]
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    return folder


def sweep_of(root, corner, sweep, widths, folder="coarse"):
    for value, width in widths.items():
        if isinstance(width, str):
            write_run(root, folder, corner, sweep, value, void=width)
        else:
            write_run(root, folder, corner, sweep, value, width=width)


def test_committed_stimulus_is_regenerated_exactly():
    assert (STIMULUS / input_range.STIMULUS).read_text() == input_range.stimulus_deck()


def test_unit_stimulus_keeps_the_eye_bench_timing():
    unit = input_range.unit_pwl()
    light = prbs.optical_pwl(prbs.sent_bits(), 1e9)
    assert [time for time, _ in unit] == [time for time, _ in light]
    levels = np.array([level for _, level in unit])
    assert levels[0] == levels[1] == 0 and set(levels[2:]) == {-1.0, 1.0}
    # scaled as the deck scales it, 4 uA peak-to-peak on 8 uA gives back the eye bench's 6 uA and 10 uA
    watts = np.array([watts for _, watts in light])
    assert np.allclose((8e-6 + 2e-6 * levels) / prbs.RESPONSIVITY, watts, rtol=1e-9)


def test_limits_and_fine_points(tmp_path):
    sweep_of(tmp_path, "tt", "average", {8: 0.88, 16: 0.87, 20: "the loop state drifts 3 uA", 24: 0.0})
    sweep_of(tmp_path, "tt", "swing", {4: 0.88, 1: 0.7, 0.5: 0.55, 0.25: 0.0})
    runs = input_range.collect(tmp_path)
    last, first_closed = input_range.edge(runs, "tt", "average")
    assert (last.value, first_closed.value) == (16.0, 20.0)
    assert first_closed.void.startswith("the loop state")
    last, first_closed = input_range.edge(runs, "tt", "swing")
    assert (last.value, first_closed.value) == (1.0, 0.5)
    # 4 uA above 16 uA in steps of at most 4.5 % of 16 uA: six intervals
    assert input_range.fine_points(runs, "tt", "average") == pytest.approx([16.667, 17.333, 18.0, 18.667, 19.333])
    # 0.5 uA below 1 uA in steps of at most 0.045 uA: twelve intervals
    points = input_range.fine_points(runs, "tt", "swing")
    assert len(points) == 11 and points[0] == pytest.approx(0.958, abs=1e-3) and points[-1] < 1.0


def test_limit_needs_a_fine_enough_sweep(tmp_path):
    sweep_of(tmp_path, "tt", "average", {8: 0.88, 16: 0.87, 20: 0.3})
    sweep_of(tmp_path, "tt", "swing", {4: 0.88, 0.5: 0.65, 0.49: 0.59})
    sweep_of(tmp_path, "tt", "quiet", {4: 0.88, 0.2: 0.65, 0.19: 0.5})
    with pytest.raises(RecordError, match="wider than 5 %"):
        input_range.limits(input_range.collect(tmp_path), ["tt"])
    sweep_of(tmp_path, "tt", "average", {16.5: 0.7, 17: 0.5}, folder="fine")
    found = input_range.limits(input_range.collect(tmp_path), ["tt"])
    assert found["tt"]["average"][0].value == 16.5 and found["tt"]["swing"][0].value == 0.5
    assert found["tt"]["quiet"][0].value == 0.2


def test_an_eye_open_again_beyond_the_edge_does_not_count(tmp_path):
    sweep_of(tmp_path, "tt", "average", {8: 0.88, 12: 0.5, 16: 0.8})
    assert input_range.edge(input_range.collect(tmp_path), "tt", "average")[0].value == 8.0


def test_worst_corner_in_either_order(tmp_path):
    sweep_of(tmp_path, "tt", "average", {8: 0.9, 20: 0.8, 21: 0.2})
    sweep_of(tmp_path, "tt", "swing", {4: 0.9, 0.4: 0.7, 0.39: 0.5})
    sweep_of(tmp_path, "ss_cold", "average", {8: 0.9, 15: 0.8, 15.5: 0.2})
    sweep_of(tmp_path, "ss_cold", "swing", {4: 0.9, 0.3: 0.7, 0.29: 0.5})
    sweep_of(tmp_path, "tt", "quiet", {4: 0.9, 0.2: 0.7, 0.19: 0.5})
    sweep_of(tmp_path, "ss_cold", "quiet", {4: 0.9, 0.25: 0.7, 0.24: 0.5})
    runs = input_range.collect(tmp_path)
    for corners in (["tt", "ss_cold"], ["ss_cold", "tt"]):
        chosen = input_range.worst(input_range.limits(runs, corners))
        assert chosen == {"average": "ss_cold", "swing": "tt", "quiet": "ss_cold"}


def test_report_tables(tmp_path):
    sweep_of(tmp_path, "tt", "average", {8: 0.885, 16: 0.87})
    write_run(tmp_path, "coarse", "tt", "average", 16.5, width=0.2, upper=0.6)
    write_run(tmp_path, "coarse", "tt", "average", 17, post=False)
    sweep_of(tmp_path, "tt", "swing", {4: 0.885, 1.2: 0.62, 1.15: 0.4})
    sweep_of(tmp_path, "tt", "quiet", {4: 0.885, 0.3: 0.62, 0.29: 0.4})
    with pytest.raises(RecordError, match="run.log is missing"):
        input_range.report(tmp_path, ["tt"])
    (tmp_path / "ac" / "spec" / "ac" / "tt").mkdir(parents=True)
    (tmp_path / "ac" / "spec" / "ac" / "tt" / "run.log").write_text("noise_na = 7.7e+01\n")
    text = input_range.report(tmp_path, ["tt"])
    assert "Largest average: 16 uA at tt." in text and "Smallest peak-to-peak: 1.2 uA at tt." in text
    assert "Smallest peak-to-peak without ripple: 0.3 uA at tt." in text
    # 250 mV over 1.25 MOhm is 0.2 uA
    assert "| tt | 1250 | 0.200 | 0.360 | 77.0 | 1.2 | 0.3 |" in text
    assert "| tt | 17 | 4 | void |" in text and "| tt | 8 | 0.29 | 0.400 | 600 | closed |" in text and "ngspice: the run stopped before its post script" in text
    assert "| tt | 0.510 | 0.520 | 0.520 | 1.280 | 1.270 | 1.270 |" in text


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(RecordError, match="holds no run"):
        input_range.collect(tmp_path)
    folder = write_run(tmp_path, "coarse", "tt", "average", 8, width=0.88)
    (folder / "post.log").write_text("headroom_v = 0.15\neye_width_ui = 0.8x8\n")
    with pytest.raises(RecordError, match="not a number"):
        input_range.collect(tmp_path)
    (folder / "post.log").write_text("headroom_v = 0.15\n")
    with pytest.raises(RecordError, match="no eye width"):
        input_range.collect(tmp_path)
    (folder / "run.log").unlink()
    with pytest.raises(RecordError, match="missing"):
        input_range.collect(tmp_path)
    folder.rename(folder.parent / "tt_average_8")
    with pytest.raises(RecordError, match="no corner and light"):
        input_range.collect(tmp_path)


def test_light_must_match_the_folder(tmp_path):
    folder = write_run(tmp_path, "coarse", "tt", "average", 12, width=0.88)
    (folder / "run.log").write_text((folder / "run.log").read_text().replace("light_average_ua = 12", "light_average_ua = 8"))
    with pytest.raises(RecordError, match="not the 12 uA"):
        input_range.collect(tmp_path)


def test_nominal_run_needed_and_open(tmp_path):
    sweep_of(tmp_path, "tt", "average", {12: 0.88, 16: 0.2})
    with pytest.raises(RecordError, match="no average run at the nominal"):
        input_range.edge(input_range.collect(tmp_path), "tt", "average")
    sweep_of(tmp_path, "tt", "average", {8: 0.5}, folder="fine")
    with pytest.raises(RecordError, match="closed at the nominal"):
        input_range.edge(input_range.collect(tmp_path), "tt", "average")


def test_command_fails_on_a_void_input(tmp_path, capsys):
    assert input_range.main(["table", str(tmp_path), "--corners", "tt"]) == 1
    assert "holds no run" in capsys.readouterr().err


def test_refine_prints_the_fine_sweep(tmp_path, capsys):
    sweep_of(tmp_path, "ss_hot", "quiet", {4: 0.88, 0.35: 0.7, 0.25: 0.0})
    sweep_of(tmp_path, "ss_hot", "average", {8: 0.88, 20: 0.87, 20.5: 0.0})
    assert input_range.main(["refine", str(tmp_path), "quiet", "ss_hot"]) == 0
    # 0.1 uA below 0.35 uA in steps of at most 0.01575 uA: seven intervals
    assert capsys.readouterr().out == "swing_ua=0.336,0.321,0.307,0.293,0.279,0.264 --at ripple_mv=0\n"
    assert input_range.main(["refine", str(tmp_path), "average", "ss_hot"]) == 0
    assert capsys.readouterr().out == ""


def test_a_ripple_of_no_sweep_fails(tmp_path):
    folder = write_run(tmp_path, "coarse", "tt", "swing", 2, width=0.8)
    folder.rename(folder.parent / "tt_ripple_mv_10.0_swing_ua_2.0")
    with pytest.raises(RecordError, match="fits no sweep"):
        input_range.collect(tmp_path)


def test_an_open_run_must_print_its_light(tmp_path):
    folder = write_run(tmp_path, "coarse", "tt", "swing", 2, width=0.8)
    (folder / "run.log").write_text("upper_bias_v = 0.52\n")
    with pytest.raises(RecordError, match="prints no light"):
        input_range.collect(tmp_path)
