import pytest

from bench import LIMITS, ROOT, DeckError, corner_models, run_deck, run_spice
from reed_match import corners, design

CASES = ROOT / "tests/cases"
STAGE = ".include ../build/sky130/output_stage.spice"
DESIGN = design.load(ROOT / "designs/sky130/design.toml")
CORNERS = {corner.name: corner for corner in corners.read_limits(LIMITS).corners}


def run_dc(tmp_path, corner="tt", stage=None, imod_ma=40, laser_supply=3.3, output=False):
    replace = {".param vdd=1.8\n": f".param vdd={CORNERS[corner].vdd}\n",
               ".param imod_ma=40\n": f".param imod_ma={imod_ma}\n",
               ".param laser_supply=3.3\n": f".param laser_supply={laser_supply}\n"}
    if stage:
        replace[STAGE] = f".include {CASES / stage}"
    return run_deck("dc.sp", tmp_path, replace, corner=corner, output_wanted=output)


def printed(output, name):
    """Every value printed under a name, in order."""
    return [float(line.split("=")[1]) for line in output.splitlines() if line.startswith(f"{name} =")]


def stand_in_switch_ma(folder, gate, drain):
    """The stand-in's switch device alone at its gate and drain, at tt."""
    deck = f"""* stand-in switch alone
{corner_models("tt")}vg g 0 {gate}
vd d 0 {drain}
xm d g 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2
.control
op
let id_ma = -1000*i(vd)
print id_ma
.endc
.end
"""
    return run_spice(deck, folder, "switch")[0]["id_ma"]


def test_figures_by_hand(tmp_path):
    # Imod is switch A's current with switch A on, from a second run of the stand-in's device at its
    # 0.9 V gate and 0.6 V drain, against 40 mA; the device carries well under a milliamp, so the
    # error sits near -100%. The stand-in sinks 1.05 Imod at OUTB with INN high: +5% from the dummy
    # side. With Imod at OUTB, VDD feeds 5 mA at
    # 1.8 V, VDDH 1 mA at 3.3 V, and OUT sinks 12 mA at 3.3 - 1.2 - 25 x 12 mA = 1.8 V: 9 + 3.3 + 21.6 mW.
    # OUT sits at 0.8 and 1.8 V, so the bench holds OUTF at the divided mean. Ma1 carries 10 mA against
    # ma1_per_bias times MP2's 100 uA.
    figures, output = run_dc(tmp_path, stage="dc_stage_stub.sp", output=True)
    ratio = DESIGN["replica"]["divider_ratio"]
    per_bias = DESIGN["replica"]["ma1_per_bias"]
    (tmp_path / "switch").mkdir()
    switch_ma = stand_in_switch_ma(tmp_path / "switch", 0.9, 0.6)
    assert 0.01 < switch_ma < 1
    assert figures["imod_error_pct"] == pytest.approx(100 * (switch_ma - 40) / 40, abs=1e-4)
    assert figures["imod_dummy_error_pct"] == pytest.approx(5.0, abs=1e-3)
    assert figures["power_mw"] == pytest.approx(33.9, abs=1e-3)
    assert printed(output, "vc_level_v") == pytest.approx([0.7, 0.7], abs=1e-6)
    assert printed(output, "vgb_v") == pytest.approx([1.1, 1.1], abs=1e-6)
    assert printed(output, "repd_v") == pytest.approx([2.0, 1.2], abs=1e-6)
    assert figures["outf_residual_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["ma1_mean_ma"] == pytest.approx(10.0, abs=1e-3)
    assert figures["ma1_design_ma"] == pytest.approx(per_bias * 0.1, rel=1e-4)
    assert figures["ma1_error_pct"] == pytest.approx(100 * (10.0 / (per_bias * 0.1) - 1), abs=1e-2)
    assert figures["replica_scaled_ma"] == pytest.approx(DESIGN["termination"]["replica_ratio"] * 0.4, abs=1e-3)
    assert figures["outf_v"] == pytest.approx(ratio * 1.3, abs=1e-5)


@pytest.mark.parametrize("repd, largest", [
    # REPD at 2.0 V with OUT low: REPD over the body is the largest, in the first state
    ("brepd REPD VSS v = 1.2 + 0.8*(v(INP) > v(INN) ? 1 : 0)", 2.0),
    # REPD flat at 1.2 V: OUT's high level, 1.8 V, over the body is, in the second state
    ("vrepd REPD VSS 1.2", 1.8),
])
def test_device_voltage_picks_the_largest_in_either_state(tmp_path, repd, largest):
    stub = (CASES / "dc_stage_stub.sp").read_text()
    stand_in = "brepd REPD VSS v = 1.2 + 0.8*(v(INP) > v(INN) ? 1 : 0)"
    assert stand_in in stub
    case = tmp_path / "stage.sp"
    case.write_text(stub.replace(stand_in, repd))
    assert run_dc(tmp_path, stage=case)["device_vmax_v"] == pytest.approx(largest, abs=1e-4)


def test_unsettled_outf_fails(tmp_path):
    # OUT made to fall 12.5 V for every volt on OUTF, so the hold overshoots 2.5 times each pass
    stub = (CASES / "dc_stage_stub.sp").read_text()
    good = "bout OUT VSS i = 12m + {imod_ma}*1m*(v(INP) > v(INN) ? 1 : 0)"
    assert good in stub
    case = tmp_path / "stage.sp"
    case.write_text(stub.replace(good, good + " + 0.5*v(OUTF)"))
    with pytest.raises(DeckError, match="OUTF did not settle"):
        run_dc(tmp_path, stage=case)


def test_margins_by_hand(tmp_path):
    # Switch A, switch B and the tail of the stand-in are one device on one gate voltage with their
    # drains at 0.60, 0.35 and 0.45 V, so each margin is its drain less one vdsat. The first state
    # has switch A on and the second switch B, so the switch margins are 0.25 V apart in that order,
    # and the tail sits 0.15 V under switch A and 0.10 V over switch B.
    _, output = run_dc(tmp_path, stage="dc_stage_stub.sp", output=True)
    switch = printed(output, "switch_margin_v")
    tail = printed(output, "tail_margin_v")
    assert len(switch) == len(tail) == 2
    assert switch[0] - switch[1] == pytest.approx(0.25, abs=1e-3)
    assert tail[0] == pytest.approx(switch[0] - 0.15, abs=1e-3)
    assert tail[1] == pytest.approx(switch[1] + 0.10, abs=1e-3)

    # vdsat itself sits a little under the overdrive, 0.9 V on a threshold near 0.59 V at L = 1 um
    vdsat = 0.60 - switch[0]
    assert 0.2 < vdsat < 0.31

    # the bias driver's side on VC is the same device with its drain at 0.5 V, read with switch A off
    assert printed(output, "driver_margin_v") == pytest.approx([switch[0] - 0.10], abs=1e-3)

    # the thick mirror's output, 1.5 V from source to drain and gate
    feed = printed(output, "feed_margin_v")
    assert len(feed) == 2 and feed[0] == pytest.approx(feed[1], abs=1e-9)
    assert 0 < feed[0] < 1.5


def test_garbled_stage_fails(tmp_path):
    # the stand-in with one source garbled, so that nothing else keeps the deck from running
    stub = (CASES / "dc_stage_stub.sp").read_text()
    good = "bdummy OUTB VSS i = 1.05*{imod_ma}"
    assert good in stub
    garbled = tmp_path / "garbled_stage.sp"
    garbled.write_text(stub.replace(good, "bdummy OUTB VSS i = 1.05 garbled(*{imod_ma}"))
    with pytest.raises(DeckError):
        run_dc(tmp_path, stage=garbled)


def test_missing_stage_fails(tmp_path):
    with pytest.raises(DeckError, match="no_such_stage"):
        run_dc(tmp_path, stage="no_such_stage.sp")


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_stage_against_the_tool(tmp_path, corner):
    # Ma1's mean current follows the replica's reference, which the tool sets from the constant-gm
    # current at each corner; 15% catches a reference copied from the wrong mirror or a lost factor
    predicted = DESIGN["predicted"][corner]
    figures = run_dc(tmp_path, corner)
    assert figures["ma1_mean_ma"] == pytest.approx(predicted["stage_ma1_ma"], rel=0.15)
    assert abs(figures["imod_error_pct"]) < 3
