import re
from types import SimpleNamespace

import pytest

from bench import KIT, LIMITS, ROOT
from reed_match import corners, sizing, termination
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

def case(feed, vg=1.1, imod=40.0):
    return {"feed_ma": feed, "vg_v": vg, "imod_ma": imod}


@pytest.mark.parametrize("cases", [[case(-3.0, 1.0, 10.0), case(2.0, 1.15)], [case(2.0, 1.15), case(-3.0, 1.0, 10.0)]])
def test_vg_drains_take_both_ends_of_the_range(cases):
    # the source is a share of Imod: 2 mA at 40 mA with the margin, so 0.55 mA at 10 mA, where the
    # sink takes that and the 3 mA that VG sheds
    limits = corners.read_limits(LIMITS)
    drains, _, span = termination.vg_drains(KIT, limits, corners.Settings(), cases)
    assert span == pytest.approx((-3e-3, 2e-3))
    assert drains["source"]["share"] == pytest.approx(2 / 40 * 1.1)
    assert drains["source"]["current"] == pytest.approx(2e-3 * 1.1)
    assert drains["sink"]["current"] == pytest.approx(2e-3 * 1.1 / 4 + 3e-3)
    assert drains["source"]["vds"] == pytest.approx(KIT.vdd_min - 1.15 - 0.05)
    assert drains["sink"]["vds"] == pytest.approx(0.5)


def test_vg_without_headroom_for_its_source():
    limits = corners.read_limits(LIMITS)
    with pytest.raises(corners.SizingError, match="DR21"):
        termination.vg_drains(KIT, limits, corners.Settings(), [case(2.0, 1.45), case(-1.0, 1.0)])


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

    def predict(kit, corner, cell, settings, rg_l, supply, c_out=0.0, c_vg=0.0):
        rg = lengths[round(rg_l, 6)]
        share = shares.get(rg, 90.0) + (0.5 if corner.name == "tt" else 0.0)
        return SimpleNamespace(share_pct=share, rl_min_db=12.0)
    monkeypatch.setattr(termination, "predict_cell", predict)
    monkeypatch.setattr(termination, "vg_capacitance", lambda *args: (0.1e-12, {}, (0, 0), []))
    rg, _, share, _ = termination.choose_rg(KIT, limits, corners.Settings(), None)
    least = min(rg for rg, value in shares.items() if value >= 81.0)
    assert (rg, share) == (least, shares[least])
