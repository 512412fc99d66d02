from pathlib import Path

import pytest

from misty_lens import headroom
from misty_lens.records import RecordError

CASES = Path(__file__).parent / "cases"


def test_smallest_margin_of_conducting_devices():
    devices = headroom.read_devices(CASES / "show_table.txt")
    assert len(devices) == 10
    device, margin = headroom.tightest(devices)
    # the start-up devices carry under 2 uA and the diode-connected load is saturated by construction, so both are
    # passed over, where they would read -0.164 V and 0.055 V. x21 conducts from its netlist drain to its source
    # (0.392 - 0.192 = 0.200 V), and x30 is a diode whose gate sits on its netlist source.
    assert margin == pytest.approx(0.145, abs=1e-6)
    assert device["model"] == "xcore.xtia.xamplifier"


def test_worst_found_in_either_order(tmp_path):
    text = (CASES / "show_table.txt").read_text()
    blocks = text.split("\n\n")
    (tmp_path / "reversed.txt").write_text("\n\n".join(reversed(blocks)))
    _, margin = headroom.tightest(headroom.read_devices(tmp_path / "reversed.txt"))
    assert margin == pytest.approx(0.145, abs=1e-6)


def test_whole_folder(tmp_path, capsys):
    (tmp_path / "dark.txt").write_text((CASES / "show_table.txt").read_text())
    lit = (CASES / "show_table.txt").read_text().replace("0.335000", "0.300000")
    (tmp_path / "lit.txt").write_text(lit)
    assert headroom.main(["dark=dark.txt", "lit=lit.txt", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["headroom_dark_v"]) == pytest.approx(0.145, abs=1e-6)
    assert float(printed["headroom_lit_v"]) == pytest.approx(0.110, abs=1e-6)
    assert float(printed["headroom_v"]) == pytest.approx(0.110, abs=1e-6)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        headroom.read_devices(tmp_path / "none.txt")
    garbled = (CASES / "show_table.txt").read_text().replace("0.442000", "0.44x")
    (tmp_path / "garbled.txt").write_text(garbled)
    with pytest.raises(RecordError, match="not a row of numbers"):
        headroom.read_devices(tmp_path / "garbled.txt")
    cut = "\n".join((CASES / "show_table.txt").read_text().splitlines()[:-1])
    (tmp_path / "cut.txt").write_text(cut)
    with pytest.raises(RecordError, match="has no id"):
        headroom.read_devices(tmp_path / "cut.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(RecordError, match="no device"):
        headroom.read_devices(tmp_path / "empty.txt")
    assert headroom.main(["dark=none.txt", "--folder", str(tmp_path)]) == 1
