from pathlib import Path

import pytest

from misty_lens import headroom
from misty_lens.records import RecordError

CASES = Path(__file__).parent / "cases"
VDD = 1.71


def test_smallest_margin_of_conducting_devices():
    devices = headroom.read_devices(CASES / "show_table.txt")
    assert len(devices) == 12
    device, margin = headroom.tightest(devices, VDD)
    # the start-up devices carry under 2 uA and the diode-connected load is saturated by construction, so both are
    # passed over, where they would read -0.164 V and 0.055 V. x21 conducts from its netlist drain to its source
    # (0.392 - 0.192 = 0.200 V), and x30 is a diode whose gate sits on its netlist source. The two switches would
    # read -0.718 V and -0.293 V.
    assert margin == pytest.approx(0.145, abs=1e-6)
    assert device["model"] == "xcore.xtia.xamplifier"


def test_switches_found_by_their_voltages():
    devices = headroom.read_devices(CASES / "show_table.txt")
    found = headroom.switches(devices, VDD)
    assert [device["model"] for device in found] == ["xcore.xtia.xcommon_mo", "xch1.xbias.xm2:nshort"]
    # the cascode's gate is on VDD too, but it has 0.335 V across it
    assert not headroom.switch(devices[4], VDD)
    # at another supply neither switch's gate sits on the far rail, so both are judged as amplifying devices
    assert headroom.switches(devices, 1.89) == []
    _, margin = headroom.tightest(devices, 1.89)
    assert margin == pytest.approx(0.00134400 - 0.719600, abs=1e-6)


def test_starved_device_at_the_rail_is_no_switch(tmp_path):
    # gate on the far rail but 80 mV across it: a starved current source, judged as one
    starved = (CASES / "show_table.txt").read_text().replace("0.00812000", "0.0800000")
    (tmp_path / "starved.txt").write_text(starved)
    devices = headroom.read_devices(tmp_path / "starved.txt")
    device, margin = headroom.tightest(devices, VDD)
    assert device["model"] == "xch1.xbias.xm2:nshort"
    assert margin == pytest.approx(0.08 - 0.301, abs=1e-6)


def test_worst_found_in_either_order(tmp_path):
    text = (CASES / "show_table.txt").read_text()
    blocks = text.split("\n\n")
    (tmp_path / "reversed.txt").write_text("\n\n".join(reversed(blocks)))
    _, margin = headroom.tightest(headroom.read_devices(tmp_path / "reversed.txt"), VDD)
    assert margin == pytest.approx(0.145, abs=1e-6)


def test_whole_folder(tmp_path, capsys):
    (tmp_path / "dark.txt").write_text((CASES / "show_table.txt").read_text())
    lit = (CASES / "show_table.txt").read_text().replace("0.335000", "0.300000").replace("0.00812000", "0.00412000")
    (tmp_path / "lit.txt").write_text(lit)
    assert headroom.main(["dark=dark.txt", "lit=lit.txt", "--folder", str(tmp_path), "--vdd", str(VDD)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["headroom_dark_v"]) == pytest.approx(0.145, abs=1e-6)
    assert float(printed["headroom_lit_v"]) == pytest.approx(0.110, abs=1e-6)
    assert float(printed["headroom_v"]) == pytest.approx(0.110, abs=1e-6)
    assert float(printed["switch_drop_dark_mv"]) == pytest.approx(8.12, abs=1e-6)
    assert float(printed["switch_drop_lit_mv"]) == pytest.approx(4.12, abs=1e-6)
    assert float(printed["switch_drop_mv"]) == pytest.approx(8.12, abs=1e-6)


def test_supply_from_the_environment(tmp_path, capsys, monkeypatch):
    (tmp_path / "dark.txt").write_text((CASES / "show_table.txt").read_text())
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    assert headroom.main(["dark=dark.txt", "--folder", str(tmp_path)]) == 0
    monkeypatch.delenv("SIGNOFF_VDD")
    assert headroom.main(["dark=dark.txt", "--folder", str(tmp_path)]) == 1
    assert "no supply" in capsys.readouterr().err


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
    no_vbs = "\n".join(line for line in (CASES / "show_table.txt").read_text().splitlines() if "vbs" not in line)
    (tmp_path / "no_vbs.txt").write_text(no_vbs)
    with pytest.raises(RecordError, match="has no vbs"):
        headroom.read_devices(tmp_path / "no_vbs.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(RecordError, match="no device"):
        headroom.read_devices(tmp_path / "empty.txt")
    assert headroom.main(["dark=none.txt", "--folder", str(tmp_path), "--vdd", str(VDD)]) == 1


def test_passed_over_by_part_of_the_path():
    devices = headroom.read_devices(CASES / "show_table.txt")
    skipped = [device["device"] for device in devices if headroom.passed_over(device, ["xtia.xamplif"])]
    assert skipped == ["m.xcore.xtia.xamplif", "m.xcore.xtia.xamplif"]
    assert not headroom.passed_over(devices[0], [])

    # ngspice cuts the device names short, so a whole instance name can miss them
    assert not any(headroom.passed_over(device, ["xtia.xamplifier"]) for device in devices)


def test_tightest_leaves_out_passed_over_devices():
    devices = headroom.read_devices(CASES / "show_table.txt")
    device, margin = headroom.tightest(devices, VDD, ["xtia.xamplif"])
    assert device["model"] == "xcore.xtia.xcancellat"
    assert margin == pytest.approx(0.396 - 0.239, abs=1e-6)

    device, margin = headroom.tightest(devices, VDD, ["xtia.xamplif", "xtia.xcancel"])
    assert device["model"] == "xcore.xdriver.xm3:nsh"
    assert margin == pytest.approx(0.416 - 0.233, abs=1e-6)

    with pytest.raises(RecordError, match="no device carries current"):
        headroom.tightest(devices, VDD, ["xcore"])


def test_pass_over_on_the_command_line(tmp_path, capsys):
    (tmp_path / "dark.txt").write_text((CASES / "show_table.txt").read_text())
    common = ["dark=dark.txt", "--folder", str(tmp_path), "--vdd", str(VDD)]
    assert headroom.main(common + ["--pass-over", "xtia.xamplif", "--pass-over", "xtia.xcancel"]) == 0
    out = capsys.readouterr().out
    assert "passed over dark: 3 devices under xtia.xamplif, xtia.xcancel" in out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(printed["headroom_v"]) == pytest.approx(0.183, abs=1e-6)

    # a path that names no device is an error, not a silent pass
    assert headroom.main(common + ["--pass-over", "xlos.xq"]) == 1
    captured = capsys.readouterr()
    assert "passed over" not in captured.out
    assert "headroom void: no device lies under xlos.xq" in captured.err
