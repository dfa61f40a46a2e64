import re

import pytest

from bench import KIT, LIMITS, ROOT, corner_models, netlist_cell, run_spice
from reed_match import corners, design, servo_amp

DESIGN_PATH = ROOT / "designs/sky130/design.toml"
BIAS = design.load(DESIGN_PATH)["constant_gm"]
MIRROR = dict(BIAS["mp1"], current_ua=BIAS["current_ua"])
CORNERS = {corner.name: corner for corner in corners.read_limits(LIMITS).corners}
SETTINGS = servo_amp.Settings()


@pytest.fixture(scope="module")
def servo():
    return servo_amp.size(KIT, corners.read_limits(LIMITS), MIRROR)


@pytest.fixture(scope="module")
def netlist(servo, tmp_path_factory):
    """The cell rendered and netlisted as the Makefile's simnet rule does."""
    return netlist_cell("servo_amp", {"source": DESIGN_PATH.relative_to(ROOT), "servo": servo},
                        tmp_path_factory.mktemp("servo_amp"))


def mirror_line():
    fingers, width = MIRROR["fingers"], MIRROR["finger_w_um"] * MIRROR["fingers"]
    return (f"xmb pb pb vbias vbias {MIRROR['model']} L={MIRROR['l_um']} W={width:g} nf={fingers} "
            "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
            "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
            "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")


def run_corner(netlist, folder, name):
    # PB from the bias's own diode on an ideal reference. INN is servoed through a 1 G / 1 F low-pass so
    # that OUT sits at its level at DC while the loop is open from well under 1 Hz.
    vdd = CORNERS[name].vdd
    bottom, top = SETTINGS.common_modes
    deck = f"""* servo amplifier open loop
{corner_models(name)}.include {netlist}
xamp inp inn out pb vdd 0 servo_amp
vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
{mirror_line()}
ibias pb 0 {MIRROR['current_ua']}u
vcm cm 0 {bottom}
vinp inp cm dc 0 ac 1
vlevel level 0 {vdd / 2}
rhold out hold 1g
chold hold 0 1
binn inn 0 v = v(cm) + v(hold) - v(level)
cload out 0 {SETTINGS.load_pf}p
.control
op
let iq_ua = -1e6*i(vdd)
print iq_ua
ac dec 40 0.1 1g
let phase = 180/pi*cph(v(out))
meas ac gain_bottom_db find vdb(out) at=0.1
meas ac ugf_hz when vdb(out)=0
meas ac phase_unity find phase when vdb(out)=0
alter vcm dc={top}
ac dec 40 0.1 1g
meas ac gain_top_db find vdb(out) at=0.1
alter vcm dc={bottom}
alter vlevel dc={SETTINGS.swing}
op
let driver_gain = @m.xamp.xmn3.msky130_fd_pr__nfet_01v8[gm]/@m.xamp.xmn3.msky130_fd_pr__nfet_01v8[gds]
let low_v = v(out)
print driver_gain low_v
alter vlevel dc={vdd - SETTINGS.swing}
op
let load_gain = @m.xamp.xml.msky130_fd_pr__pfet_01v8[gm]/@m.xamp.xml.msky130_fd_pr__pfet_01v8[gds]
let high_v = v(out)
print load_gain high_v
.endc
.end
"""
    return run_spice(deck, folder, f"servo_amp at {name}")[0]


@pytest.fixture(scope="module")
def measured(netlist, tmp_path_factory):
    runs = {}

    def get(name):
        if name not in runs:
            runs[name] = run_corner(netlist, tmp_path_factory.mktemp(name), name)
        return runs[name]
    return get


def test_ports_in_order(netlist):
    assert re.search(r"(?m)^\.subckt servo_amp INP INN OUT PB VDD VSS$", netlist.read_text())


@pytest.mark.parametrize("corner", list(CORNERS))
def test_gain(servo, measured, corner):
    figures = measured(corner)
    gain = min(figures["gain_bottom_db"], figures["gain_top_db"])
    assert gain >= SETTINGS.gain_min_db
    assert gain == pytest.approx(servo["predicted"][corner]["gain_db"], abs=6)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_unity_gain_and_phase_margin(servo, measured, corner):
    figures, predicted = measured(corner), servo["predicted"][corner]
    unity = figures["ugf_hz"] * 1e-6
    margin = 180 + figures["phase_unity"]
    assert SETTINGS.unity_range_mhz[0] <= unity <= SETTINGS.unity_range_mhz[1]
    assert unity == pytest.approx(predicted["ugf_mhz"], rel=0.4)
    assert margin >= SETTINGS.phase_min_deg
    assert margin == pytest.approx(predicted["phase_deg"], abs=10)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_quiescent_current(servo, measured, corner):
    iq = measured(corner)["iq_ua"]
    assert iq <= SETTINGS.iq_max_ua
    assert iq == pytest.approx(servo["predicted"][corner]["iq_ua"], rel=0.15)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_second_stage_saturated_over_the_swing(measured, corner):
    figures, vdd = measured(corner), CORNERS[corner].vdd
    assert figures["low_v"] == pytest.approx(SETTINGS.swing, abs=0.01)
    assert figures["high_v"] == pytest.approx(vdd - SETTINGS.swing, abs=0.01)
    assert min(figures["driver_gain"], figures["load_gain"]) >= SETTINGS.saturation_gain


@pytest.mark.parametrize("change, message", [
    ({"current_ua": None}, "bias mirror has no current_ua"),
    ({"current_ua": "125.3"}, "current_ua must be a number above zero"),
    ({"fingers": 0}, "fingers must be a number above zero"),
    ({"model": "sky130_fd_pr__nfet_01v8"}, "PB must come from a sky130_fd_pr__pfet_01v8"),
    ({"l_um": 5.0}, "geometry is outside the kit table"),
])
def test_garbled_mirror_stops_the_sizing(change, message):
    mirror = {key: value for key, value in dict(MIRROR, **change).items() if value is not None}
    with pytest.raises(corners.SizingError, match=message):
        servo_amp.size(KIT, corners.read_limits(LIMITS), mirror)


def test_unmet_gain_names_the_figure_and_its_value():
    settings = servo_amp.Settings(gain_min_db=80)
    with pytest.raises(corners.SizingError, match=r"open-loop gain of \d+\.\d+ dB at \w+, under 80 dB"):
        servo_amp.size(KIT, corners.read_limits(LIMITS), MIRROR, settings)
