import math

import pytest

from bench import LIMITS, ROOT, DeckError, run_deck
from reed_match import corners

CASES = ROOT / "tests/cases"
STAGE = ".include ../build/sky130/output_stage.spice"
CORNERS = {corner.name: corner for corner in corners.read_limits(LIMITS).corners}
PAIR = "@m.xservo.xmp1.msky130_fd_pr__pfet_01v8"
COPY = "@m.xservo.xmn2.msky130_fd_pr__nfet_01v8"
DRIVER = "@m.xservo.xmn3.msky130_fd_pr__nfet_01v8"
LOAD = "@m.xservo.xml.msky130_fd_pr__pfet_01v8"


def run(tmp_path, corner="tt", stub=None, **levels):
    replace = {".param vdd=1.8\n": f".param vdd={CORNERS[corner].vdd}\n"}
    if stub is not None:
        values = {"cm_low": 0.2, "cm_high": 1.0, "gain_high": 1e4, **levels}
        replace[STAGE] = (f".include {CASES / 'servo_stub.sp'}\n"
                          + "".join(f".param {name}={value}\n" for name, value in values.items()))
    return run_deck("servo.sp", tmp_path, replace, corner=corner)


def test_range_and_gain_by_hand(tmp_path):
    # the gain holds 80 dB from 0.20 V to just under 1.00 V, so the lowest level in the 10 mV sweep is
    # 0.20 V and the highest 0.99 V, 0.81 V under VDD; at 0.3 V it reads 20 log10(1e4)
    figures = run(tmp_path, stub=True)
    assert figures["cm_bottom_v"] == pytest.approx(0.20, abs=1e-6)
    assert figures["cm_top_gap_v"] == pytest.approx(1.8 - 0.99, abs=1e-6)
    assert figures["gain_db"] == pytest.approx(80.0, abs=1e-3)
    assert figures["iq_ua"] == pytest.approx(7.0, abs=1e-3)


@pytest.mark.parametrize("gain_high, holds", [(1000 * 1.001, True), (1000 / 1.001, False)])
def test_60_db_just_either_side(tmp_path, gain_high, holds):
    if holds:
        figures = run(tmp_path, stub=True, gain_high=gain_high)
        assert figures["cm_bottom_v"] == pytest.approx(0.20, abs=1e-6)
    else:
        with pytest.raises(DeckError, match="the gain holds 60 dB at no common mode"):
            run(tmp_path, stub=True, gain_high=gain_high)


def test_top_of_the_sweep(tmp_path):
    # with the gain high to the sweep's end, 0.3 V under VDD, the gap reads 0.3 V
    figures = run(tmp_path, stub=True, cm_low=0.0, cm_high=5.0)
    assert figures["cm_bottom_v"] == pytest.approx(0.0, abs=1e-6)
    assert figures["cm_top_gap_v"] == pytest.approx(0.3, abs=1e-6)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(DeckError):
        run_deck("servo.sp", tmp_path, {STAGE: f".include {CASES / 'no_such_servo.sp'}"})


def test_gain_by_hand_on_the_amplifier(tmp_path):
    # the two stages' gains from the operating point's own gm and gds at 0.3 V: the PMOS pair into its
    # drain and the mirror's copy, then the NMOS driver into itself and its PMOS load
    extra = "\n".join([f"let pair_gm = {PAIR}[gm]", f"let pair_gds = {PAIR}[gds]", f"let copy_gds = {COPY}[gds]",
                       f"let driver_gm = {DRIVER}[gm]", f"let driver_gds = {DRIVER}[gds]", f"let load_gds = {LOAD}[gds]",
                       "print pair_gm pair_gds copy_gds driver_gm driver_gds load_gds"])
    deck_replace = {".param vdd=1.8\n": f".param vdd={CORNERS['tt'].vdd}\n",
                    "let iq_ua = -1e6*i(vdd)\n": f"let iq_ua = -1e6*i(vdd)\n{extra}\n"}
    figures = run_deck("servo.sp", tmp_path, deck_replace, corner="tt")
    first = figures["pair_gm"] / (figures["pair_gds"] + figures["copy_gds"])
    second = figures["driver_gm"] / (figures["driver_gds"] + figures["load_gds"])
    assert figures["gain_db"] == pytest.approx(20 * math.log10(first * second), abs=1.5)
