import re
from types import SimpleNamespace

import pytest

from bench import KIT, LIMITS, ROOT
from reed_match import corners, design, sizing, termination
from reed_match.cli import main

LIMITS_TEXT = LIMITS.read_text()


def limits_with(tmp_path, old, new):
    assert old in LIMITS_TEXT
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS_TEXT.replace(old, new, 1))
    return path


def test_committed_design_is_what_the_tool_writes(tmp_path):
    out = tmp_path / "design.toml"
    assert main(["size", "--kit", "sky130", "--limits", str(LIMITS), "--out", str(out), "--record-unmet"]) == 0
    assert out.read_text() == (ROOT / "designs/sky130/design.toml").read_text()


def test_unknown_kit(tmp_path, capsys):
    assert main(["size", "--kit", "nokit", "--limits", str(LIMITS), "--out", str(tmp_path / "design.toml")]) == 1
    assert "no kit named 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "design.toml").exists()


@pytest.mark.parametrize("change, message", [
    (lambda path: path.unlink(), "cannot be read"),
    (lambda path: path.write_text(LIMITS_TEXT.replace('min = 10\nunit = "dB"', 'min = = 10\nunit = "dB"')),
     "not valid TOML"),
    (lambda path: path.write_text(LIMITS_TEXT.replace('name = "return_loss"', 'name = "loss"')),
     "row return_loss is missing"),
    (lambda path: path.write_text(re.sub(r"(?s)\[\[corner\]\].*?(?=\[\[spec\]\])", "", LIMITS_TEXT)), "no corners"),
    (lambda path: path.write_text(LIMITS_TEXT.replace('min = 10\nunit = "dB"', 'unit = "dB"')),
     "row return_loss has no numeric min"),
    (lambda path: path.write_text(LIMITS_TEXT.replace("at = {temp = [0, 80], imod_ma = [10, 25, 40]}", "at = {temp = [0, 80]}")),
     "no Imod settings"),
])
def test_bad_limits_file(tmp_path, change, message):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS_TEXT)
    change(path)
    with pytest.raises(corners.SizingError, match=message):
        corners.read_limits(path)


def test_limits_are_read_not_typed(tmp_path):
    limits = corners.read_limits(limits_with(tmp_path, 'min = 80\nunit = "%"', 'min = 81.5\nunit = "%"'))
    assert limits.share_min == 81.5
    assert corners.read_limits(LIMITS).share_min == 80


@pytest.mark.parametrize("old, new, message", [
    ('min = 10\nunit = "dB"', 'min = 14\nunit = "dB"', r"row return_loss: .* best \d+\.\d+ dB"),
    ('min = 80\nunit = "%"', 'min = 95\nunit = "%"', r"row delivered_current: .* best \d+\.\d+%"),
])
def test_target_that_no_size_meets(tmp_path, old, new, message):
    # one length and a short Rg grid keep the run short; the stop is the same
    settings = corners.Settings(ma1_lengths=(0.18,), rg_grid=(140.0, 150.0, 160.0))
    with pytest.raises(corners.SizingError, match=message):
        sizing.size("sky130", limits_with(tmp_path, old, new), settings, report=lambda line: None)


# picks of the least and greatest, fed unequal values in both orders

@pytest.mark.parametrize("step_db, mim_pf", [(0.1001, 0.2), (0.0999, 0.3)])
def test_least_mim_at_out_that_holds_the_return_loss(monkeypatch, step_db, mim_pf):
    # 9.8 dB after the allowance with the switch drain alone, rising by step_db for each 0.1 pF more,
    # so two steps hold 10 dB when a step is just over 0.1 dB, and three when it is just under
    limits = corners.read_limits(LIMITS)
    settings = corners.Settings()
    drain = 0.8e-12

    def predict(kit, corner, cell, settings_, rg_l, supply, c_out, c_vc, c_vg):
        return SimpleNamespace(rl_min_db=9.8 + settings.extraction_rl_db + (c_out - drain) / 0.1e-12 * step_db)
    monkeypatch.setattr(termination, "predict_cell", predict)
    monkeypatch.setattr(termination, "plates", lambda *args: (0.0, 0.0))
    mim, rl = termination.out_capacitance(KIT, limits, settings, SimpleNamespace(rg_l=1.0), drain, 0.1e-12)
    assert mim * 1e12 == pytest.approx(mim_pf, abs=1e-6)
    assert rl >= 10


def test_capacitance_at_out_that_would_pass_its_limit(monkeypatch):
    limits = corners.read_limits(LIMITS)
    settings = corners.Settings()
    monkeypatch.setattr(termination, "predict_cell", lambda *args, **kwargs: SimpleNamespace(rl_min_db=9.0))
    monkeypatch.setattr(termination, "plates", lambda *args: (0.0, 0.0))
    with pytest.raises(corners.SizingError, match=r"row return_loss: 1\.50 pF at OUT leaves 8\.60 dB"):
        termination.out_capacitance(KIT, limits, settings, SimpleNamespace(rg_l=1.0), 0.8e-12, 0.1e-12)


@pytest.mark.parametrize("kfac, stops", [(0.801, False), (0.799, True), (1.199, False), (1.201, True)])
def test_k_that_nulls_the_swing_within_its_bounds(monkeypatch, kfac, stops):
    limits = corners.read_limits(LIMITS)
    cell = termination.cell_of(design.load(ROOT / "designs/sky130/design.toml"))
    rg = KIT.resistor(termination.RG).value(cell.rg_l, "nom", 27.0)
    monkeypatch.setattr(termination, "null_k", lambda elements: kfac * (1 + rg / 25.0))
    if stops:
        with pytest.raises(corners.SizingError, match="outside 0.8 to 1.2"):
            termination.kfac_for(KIT, limits, corners.Settings(), cell, cell.rg_l)
    else:
        assert termination.kfac_for(KIT, limits, corners.Settings(), cell, cell.rg_l) == pytest.approx(kfac, abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_impedance_window_takes_the_least_and_greatest(monkeypatch, order):
    limits = corners.read_limits(LIMITS)
    values = {corner.name: [24.0, 25.0] for corner in corners.crossings(KIT, limits)}
    values.update({"ss_hot": [27.9, 26.0], "ff_cold": [21.0, 22.0]})

    def predict(kit, corner, cell, settings, rg_l, supply, vb):
        return SimpleNamespace(zout_ohm=values[corner.name][::order])
    monkeypatch.setattr(termination, "predict_cell", predict)
    settings = corners.Settings()
    vb_of = {corner.name: 1.0 for corner in corners.crossings(KIT, limits)}
    low, high = termination.impedance_span(KIT, limits, settings, None, 1.0, vb_of)
    assert (low, high) == pytest.approx((21.0 + settings.extraction_zout_ohm, 27.9 + settings.extraction_zout_ohm))

    # just inside and just past the window's top, which leaves room for mismatch
    top = limits.zout_max - settings.mismatch_zout_ohm - settings.extraction_zout_ohm
    values["ss_hot"] = [top - 0.01, 26.0]
    termination.impedance_span(KIT, limits, settings, None, 1.0, vb_of)
    values["ss_hot"] = [top + 0.01, 26.0]
    with pytest.raises(corners.SizingError, match="row termination_impedance: .* at ss_hot"):
        termination.impedance_span(KIT, limits, settings, None, 1.0, vb_of)


@pytest.mark.parametrize("shares", [{120: 79.0, 125: 80.9, 130: 81.0}, {120: 80.99, 125: 81.2, 130: 79.0}])
def test_least_rg_that_holds_the_share(monkeypatch, shares):
    limits = corners.read_limits(LIMITS)
    resistor = KIT.resistor("res_high_po_5p73")
    lengths = {round(resistor.length_for(float(rg), "nom", 27), 6): rg for rg in range(120, 255, 5)}

    def predict(kit, corner, cell, settings, rg_l, supply, c_out=0.0, c_vc=0.0, c_vg=0.0):
        rg = lengths[round(rg_l, 6)]
        share = shares.get(rg, 90.0) + (0.5 if corner.name == "tt" else 0.0)
        return SimpleNamespace(share_pct=share, rl_min_db=12.0)
    monkeypatch.setattr(termination, "predict_cell", predict)
    monkeypatch.setattr(termination, "kfac_for", lambda *args: 0.95)
    cell = termination.Cell(0.18, 3.4, 50, 1.0, 150.0, 28.7, 3, 2.75)
    chosen, share, _ = termination.choose_rg(KIT, limits, corners.Settings(), cell)
    least = min(rg for rg, value in shares.items() if value >= 81.0)
    assert (chosen.rg, share, chosen.kfac) == (least, shares[least], 0.95)
