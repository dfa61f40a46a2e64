import pytest

from bench import ROOT
from reed_match.measure import capacitance

CASE = ROOT / "tests/cases/extracted_termination.sp"


def test_sums_by_hand(tmp_path, capsys):
    # VC: 30 + 12 + 0.5 fF, VG: 7 + 2.5 fF, between them 200 + 22.5 fF; VCX is another net
    (tmp_path / "cells.spice").write_text(CASE.read_text())
    assert capacitance.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vc_cap_ff"]) == pytest.approx(42.5, abs=1e-3)
    assert float(printed["vg_cap_ff"]) == pytest.approx(9.5, abs=1e-3)
    assert float(printed["vc_vg_cap_ff"]) == pytest.approx(222.5, abs=1e-3)


def test_schematic_netlist_has_none(tmp_path):
    text = ".subckt termination OUT VC VGB VB REPD REPS VSS\nXRG VC OUT VSS sky130_fd_pr__res_high_po_5p73 L=1.19\n.ends\n"
    assert capacitance.capacitance(text) == {"vc": 0.0, "vg": 0.0, "vc_vg": 0.0}


@pytest.mark.parametrize("text, message", [
    (CASE.read_text().replace("Cw3 vg__label0xt1 VSS 7e-15", "Cw3 vg__label0xt1 VSS seven"), "'seven' is not a number"),
    (CASE.read_text().replace("Cw3 vg__label0xt1 VSS 7e-15", "Cw3 vg__label0xt1 VSS"), "capacitor line not understood"),
    (CASE.read_text().replace(".subckt termination", ".subckt other"), "no .subckt termination"),
])
def test_garbled_netlist_fails(tmp_path, capsys, text, message):
    (tmp_path / "cells.spice").write_text(text)
    assert capacitance.main([str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert capacitance.main([str(tmp_path)]) == 1
    assert "cannot be read" in capsys.readouterr().err
