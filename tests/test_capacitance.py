import pytest

from misty_lens import capacitance
from misty_lens.records import RecordError

NETLIST = """* tia, extracted
.subckt tia VDD VSS INP INN OUTP OUTN
X0 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
C0 INP VSS 10f
C1 INN VSS 10.1f
C2 INP INN 0.5f
C3 OUTP VSS {outp}
C4 OUTN VSS 2e-14
.ends
"""


def test_known_answer():
    totals = capacitance.net_totals(NETLIST.format(outp="21f"))
    assert totals["INP"] == pytest.approx(10.5e-15)
    assert capacitance.mismatch_pct(totals, "INP", "INN") == pytest.approx(200 * 0.1 / 21.1)
    assert capacitance.mismatch_pct(totals, "OUTP", "OUTN") == pytest.approx(200 * 1 / 41)


def test_both_orders():
    totals = capacitance.net_totals(NETLIST.format(outp="19f"))
    assert capacitance.mismatch_pct(totals, "OUTP", "OUTN") == pytest.approx(capacitance.mismatch_pct(totals, "OUTN", "OUTP"))
    assert capacitance.mismatch_pct(totals, "OUTP", "OUTN") > 0


def test_prints_figures(tmp_path, capsys):
    path = tmp_path / "tia.spice"
    path.write_text(NETLIST.format(outp="21f"))
    assert capacitance.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["input_cap_mismatch_pct"]) == pytest.approx(0.9479, abs=1e-4)
    assert float(printed["output_cap_mismatch_pct"]) == pytest.approx(4.878, abs=1e-3)


def test_missing_netlist_fails(tmp_path):
    assert capacitance.main([str(tmp_path / "absent.spice")]) == 1


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "tia.spice"
    path.write_text(NETLIST.format(outp="lots"))
    assert capacitance.main([str(path)]) == 1
    path.write_text("* no capacitors\nX0 INP INN VSS sky130_fd_pr__res_high_po_0p69 l=14.5\n")
    assert capacitance.main([str(path)]) == 1
    with pytest.raises(RecordError):
        capacitance.mismatch_pct(capacitance.net_totals("C0 INP VSS 1f\n"), "INP", "INN")
