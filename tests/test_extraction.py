from pathlib import Path

import pytest

from misty_lens import extraction
from misty_lens.records import RecordError

CASES = Path(__file__).parent / "cases"


def devices(text):
    found = {}
    for line in text.splitlines():
        device = extraction.transistor(line)
        if device:
            found[device[0]] = device
    return found


def test_fingers_merged_both_ways_round():
    text, before, after = extraction.merged((CASES / "extracted_fingers.spice").read_text())
    assert (before, after) == (6, 3)
    merged = devices(text)
    # X1 is drawn from TAIL to OUTN, so its drain and source geometry swap as it joins X0 and X2
    name, drain, gate, source, bulk, model, parameters = merged["X0"]
    assert (drain, gate, source, bulk) == ("OUTN", "INP", "TAIL", "VSS")
    assert parameters["w"] == pytest.approx(24) and parameters["nf"] == 3 and parameters["l"] == pytest.approx(0.15)
    assert parameters["ad"] == pytest.approx(3 * 1.32)
    assert parameters["as"] == pytest.approx(1.16 + 1.16 + 2.32)
    assert parameters["pd"] == pytest.approx(3 * 8.33)
    assert parameters["ps"] == pytest.approx(8.29 + 8.29 + 16.58)


def test_other_lengths_dummies_and_wiring():
    text, _, _ = extraction.merged((CASES / "extracted_fingers.spice").read_text())
    merged = devices(text)
    # the two tail fingers differ in length, so both stay; the dummy with every terminal on VSS is gone
    assert sorted(merged) == ["X0", "X4", "X5"]
    assert merged["X5"][6]["l"] == pytest.approx(2)
    for kept in ("X6 VDD OUTN VSS", "Cw0 OUTN VSS 1.5e-15", "Cw1 INP TAIL 2.5e-16", ".ends pair"):
        assert kept in text
    assert text.index(".subckt pair") < text.index("X0 ") < text.index("Cw0")


def test_command_writes_the_netlist(tmp_path, capsys):
    target = tmp_path / "merged.spice"
    assert extraction.main([str(CASES / "extracted_fingers.spice"), str(target)]) == 0
    assert "6 transistor instances, 3 after merging" in capsys.readouterr().out
    assert target.read_text().startswith("* extracted_fingers.spice with its parallel fingers merged")


def test_missing_and_garbled_netlists_fail(tmp_path):
    assert extraction.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    text = (CASES / "extracted_fingers.spice").read_text()
    with pytest.raises(RecordError, match="not a number"):
        extraction.merged(text.replace("w=8 l=1", "w=8u0 l=1"))
    with pytest.raises(RecordError, match="not KEY=VALUE"):
        extraction.merged(text.replace("ad=1.16 pd=8.29 as=1.16 ps=8.29 w=4", "ad=1.16 pd=8.29 as=1.16 8.29 w=4"))
    with pytest.raises(RecordError, match="has no ps"):
        extraction.merged(text.replace(" ps=8.29 w=4 l=2", " w=4 l=2"))
    with pytest.raises(RecordError, match="2 subcircuits"):
        extraction.merged(text + text)
    no_transistor = "\n".join(line for line in text.splitlines() if "fet" not in line and not line.startswith("+"))
    (tmp_path / "bare.spice").write_text(no_transistor)
    assert extraction.main([str(tmp_path / "bare.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
