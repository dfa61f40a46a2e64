import dataclasses
import math
import re
from collections import namedtuple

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
    ({"model": None}, "bias mirror has no model"),
    ({"current_ua": "125.3"}, "current_ua must be a number above zero"),
    ({"current_ua": math.nan}, "current_ua must be a number above zero, not nan"),
    ({"current_ua": 0.0}, "current_ua must be a number above zero, not 0.0"),
    ({"fingers": 0}, "fingers must be a number above zero"),
    ({"fingers": True}, "fingers must be a number above zero, not True"),
    ({"fingers": 2.5}, "fingers must be whole, not 2.5"),
    ({"l_um": -1.0}, "l_um must be a number above zero, not -1.0"),
    ({"model": "sky130_fd_pr__nfet_01v8"}, "PB must come from a sky130_fd_pr__pfet_01v8"),
    ({"l_um": 5.0}, "geometry is outside the kit table"),
    ({"l_um": 1.001}, r"geometry is outside the kit table \(.*l = 1\.001 is outside"),
    ({"l_um": 0.149}, r"geometry is outside the kit table \(.*l = 0\.149 is outside"),
    ({"finger_w_um": 10.01}, r"geometry is outside the kit table \(.*finger width = 10\.01 is outside"),
    ({"finger_w_um": 0.999}, r"geometry is outside the kit table \(.*finger width = 0\.999 is outside"),
    pytest.param({"fingers": math.inf}, "fingers must be", id="fingers-inf"),
    pytest.param({"current_ua": math.inf}, "current_ua must be", id="current_ua-inf"),
])
def test_garbled_mirror_stops_the_sizing(change, message):
    mirror = {key: value for key, value in dict(MIRROR, **change).items() if value is not None}
    with pytest.raises(corners.SizingError, match=message):
        servo_amp.size(KIT, corners.read_limits(LIMITS), mirror)


def test_mirror_that_is_no_table_stops_the_sizing():
    with pytest.raises(corners.SizingError, match=r"bias mirror must be a table of model, .*, not list$"):
        servo_amp.size(KIT, corners.read_limits(LIMITS), list(MIRROR.items()))


@pytest.mark.parametrize("change", [
    {"l_um": 0.15}, {"l_um": 1.0}, {"finger_w_um": 1.0}, {"finger_w_um": 10.0}, {"current_ua": 1e-3},
    {"fingers": 76.0},
], ids=lambda change: "-".join(f"{key}={value:g}" for key, value in change.items()))
def test_mirror_at_the_edges_of_the_table_passes(change):
    servo_amp.check_mirror(KIT, dict(MIRROR, **change))


def test_unmet_gain_names_the_figure_and_its_value():
    settings = servo_amp.Settings(gain_min_db=80)
    with pytest.raises(corners.SizingError, match=r"open-loop gain of \d+\.\d+ dB at \w+, under 80 dB"):
        servo_amp.size(KIT, corners.read_limits(LIMITS), MIRROR, settings)


# the corner checks of size(), as its messages word them
Check = namedtuple("Check", "key figure side unit limit")
CHECKS = {
    "gain": Check("gain_db", "open-loop gain", "under", " dB", "gain_min_db"),
    "phase": Check("phase_deg", "phase margin", "under", " degrees", "phase_min_deg"),
    "iq": Check("iq_ua", "quiescent current", "over", " uA", "iq_max_ua"),
    "unity_low": Check("ugf_mhz", "unity-gain frequency", "under", " MHz", "unity_range_mhz"),
    "unity_high": Check("ugf_mhz", "unity-gain frequency", "over", " MHz", "unity_range_mhz"),
    "tail": Check("tail_gain", "tail gm/gds at the top input level", "under", "", "saturation_gain"),
    "pair": Check("pair_gain", "input pair gm/gds", "under", "", "saturation_gain"),
    "swing": Check("swing_gain", "second stage gm/gds at the ends of the swing", "under", "", "saturation_gain"),
}
CAPACITOR = Check("miller_pf", "the Miller capacitor", "over", " pF", "capacitor_max_pf")
GAINS = ("tail_gain", "pair_gain", "swing_gain")


def limit_of(check):
    value = getattr(SETTINGS, check.limit)
    if check.limit == "unity_range_mhz":
        return value[0] if check.side == "under" else value[1]
    return value


def limited(check, value):
    """The default settings with the check's limit at value."""
    if check.limit == "unity_range_mhz":
        low, high = SETTINGS.unity_range_mhz
        value = (value, high) if check.side == "under" else (low, value)
    return dataclasses.replace(SETTINGS, **{check.limit: value})


def stop(check, value, corner, limit):
    """The check's whole message, as a pattern."""
    return "^" + re.escape(f"servo_amp: {check.figure} of {value:g}{check.unit} at {corner}, "
                           f"{check.side} {limit:g}{check.unit}") + "$"


def size(settings=SETTINGS, limits=None):
    return servo_amp.size(KIT, limits or corners.read_limits(LIMITS), MIRROR, settings)


@pytest.fixture
def replay(servo, monkeypatch):
    """predict() handing back the sized amplifier's figures per corner, which a test may edit first."""
    figures = {name: dict(values) for name, values in servo["predicted"].items()}

    def predict(kit, corner, parts, mirror, settings):
        return dict(figures[corner.name])
    monkeypatch.setattr(servo_amp, "predict", predict)
    return figures


@pytest.mark.parametrize("step", ["past", "at", "inside"])
@pytest.mark.parametrize("name", list(CHECKS))
def test_limit_a_step_either_side_of_the_worst_corner(replay, name, step):
    check = CHECKS[name]

    # The three gm/gds share saturation_gain, so the two not under test are lifted clear of it.
    if check.key in GAINS:
        lift = 10 * max(figures[key] for figures in replay.values() for key in GAINS)
        for figures in replay.values():
            figures.update({key: lift for key in GAINS if key != check.key})

    values = {corner: figures[check.key] for corner, figures in replay.items()}
    worst = (min if check.side == "under" else max)(values, key=values.get)
    toward = 1 if check.side == "under" else -1
    limit = values[worst] * (1 + toward * {"past": 1e-3, "at": 0.0, "inside": -1e-3}[step])
    if step == "past":
        with pytest.raises(corners.SizingError, match=stop(check, values[worst], worst, limit)):
            size(limited(check, limit))
    else:
        size(limited(check, limit))


@pytest.mark.parametrize("order", ["listed", "reversed"])
@pytest.mark.parametrize("worst", list(CORNERS))
@pytest.mark.parametrize("name", list(CHECKS))
def test_stop_names_the_worst_corner(replay, name, worst, order):
    """Two corners past the limit and one inside it, so that a swapped min and max, or a corner picked by
    its place in the list, names the wrong corner or no stop at all."""
    check = CHECKS[name]
    limit = limit_of(check)
    step = limit / 100 * (-1 if check.side == "under" else 1)
    second, third = (corner for corner in CORNERS if corner != worst)
    for corner, value in ((worst, limit + 2 * step), (second, limit + step), (third, limit - step)):
        replay[corner][check.key] = value

    limits = corners.read_limits(LIMITS)
    if order == "reversed":
        limits = dataclasses.replace(limits, corners=limits.corners[::-1])
    with pytest.raises(corners.SizingError, match=stop(check, limit + 2 * step, worst, limit)):
        size(limits=limits)


@pytest.mark.parametrize("check", [pytest.param(CHECKS[name], id=CHECKS[name].key) for name in
                                   ("gain", "phase", "iq", "unity_high", "tail", "pair", "swing")])
def test_nan_figure_stops_the_sizing(replay, check):
    replay["ss_hot"][check.key] = math.nan
    with pytest.raises(corners.SizingError, match=rf"^servo_amp: {re.escape(check.figure)} .*\bss_hot\b"):
        size()


@pytest.mark.parametrize("value", [math.inf, -math.inf, None], ids=["inf", "-inf", "None"])
def test_figure_that_is_no_finite_number_stops_the_sizing(replay, value):
    replay["ff_cold"]["gain_db"] = value
    with pytest.raises(corners.SizingError, match=rf"^servo_amp: open-loop gain of {value} dB at ff_cold is not a "
                                                  "finite number$"):
        size()


def garbled_limit(name, kind):
    """A check with its limit garbled."""
    check = CAPACITOR if name == "capacitor" else CHECKS[name]
    value = {"none": None, "nan": math.nan, "text": "60"}[kind]
    kind = {"none": "None", "nan": "NaN", "text": "text"}[kind]
    return pytest.param(check, value, id=f"{name}-{kind}")


@pytest.mark.parametrize("check, value", [
    garbled_limit(name, kind) for name in ("gain", "phase", "iq", "unity_low", "unity_high", "tail", "capacitor")
    for kind in ("none", "nan", "text")])
def test_garbled_limit_stops_the_sizing(replay, check, value):
    with pytest.raises(corners.SizingError,
                       match=rf"^servo_amp: ({re.escape(check.figure)}|{check.limit})\b"):
        size(limited(check, value))


@pytest.mark.parametrize("step", ["past", "at", "inside"])
def test_capacitor_limit_a_step_either_side_of_the_sized_capacitor(servo, replay, step):
    tt = corners.nominal(corners.read_limits(LIMITS))
    needed = servo_amp.mim_farad(servo["miller"], tt.res) * 1e12
    limit = needed * (1 + {"past": -1e-3, "at": 0.0, "inside": 1e-3}[step])
    settings = dataclasses.replace(SETTINGS, capacitor_max_pf=limit)
    if step == "past":
        message = (f"servo_amp: the Miller capacitor needs {needed:.2f} pF for {SETTINGS.unity_mhz:g} MHz, "
                   f"over the {limit:g} pF allowed")
        with pytest.raises(corners.SizingError, match="^" + re.escape(message) + "$"):
            size(settings)
    else:
        assert size(settings)["miller"] == servo["miller"]


def test_nan_unity_gain_stops_the_capacitor(replay, monkeypatch):
    monkeypatch.setattr(servo_amp, "figures", lambda op, miller, load: (80.0, math.nan, 70.0))
    with pytest.raises(corners.SizingError, match="^servo_amp: the Miller capacitor"):
        size()


class Reached(Exception):
    pass


def test_driver_ratio_with_no_whole_driver_stops_the_sizing():
    settings = dataclasses.replace(SETTINGS, tail_fingers=3)
    with pytest.raises(corners.SizingError,
                       match="^servo_amp: 2 load fingers on a tail of 3 give no whole driver for 10 mirror fingers$"):
        size(settings)


@pytest.mark.parametrize("tail, load, mirror, driver", [
    (3, 7, 27.0, 126), (7, 3, 7, 6),
    (3, 2, 9, 12),
    (1, 2, 10, 40),
    (3, 7, 27, 126),
])
def test_whole_driver_passes_the_ratio_check(monkeypatch, tail, load, mirror, driver):
    def operating_point(kit, corner, parts, *rest):
        raise Reached(parts["driver"]["fingers"])
    monkeypatch.setattr(servo_amp, "operating_point", operating_point)
    settings = dataclasses.replace(SETTINGS, tail_fingers=tail, load_fingers=load, mirror_fingers=mirror)
    with pytest.raises(Reached) as reached:
        size(settings)
    assert reached.value.args == (driver,)


@pytest.mark.parametrize("change", [
    pytest.param({"mirror_fingers": math.nan}, id="nan"),
    pytest.param({"tail_fingers": 0}, id="zero"),
    pytest.param({"load_fingers": -2}, id="negative"),
    pytest.param({"tail_fingers": math.inf}, id="inf"),
    pytest.param({"mirror_fingers": "10"}, id="text"),
    pytest.param({"tail_fingers": None}, id="None"),
])
def test_garbled_fingers_stop_the_ratio_check(change):
    with pytest.raises(corners.SizingError, match="give no whole driver"):
        size(dataclasses.replace(SETTINGS, **change))


@pytest.mark.parametrize("name, value", [
    ("gain_min_db", math.inf), ("iq_max_ua", -math.inf), ("saturation_gain", True), ("swing", None),
    ("unity_range_mhz", (0.5,)), ("unity_range_mhz", (0.5, math.inf)), ("unity_range_mhz", "0.5 2"),
    ("unity_mhz", 0.0), ("unity_mhz", math.nan), ("load_pf", -0.1), ("load_pf", None),
    ("common_modes", ()), ("common_modes", (0.03, math.nan)), ("common_modes", "0.03"), ("common_modes", None),
], ids=lambda value: repr(value) if not isinstance(value, str) else value)
def test_garbled_setting_stops_before_any_sizing(monkeypatch, name, value):
    def operating_point(*args):
        raise Reached()
    monkeypatch.setattr(servo_amp, "operating_point", operating_point)
    with pytest.raises(corners.SizingError, match=rf"^servo_amp: {name} must be .*, not {re.escape(repr(value))}$"):
        size(dataclasses.replace(SETTINGS, **{name: value}))


def test_levels_in_either_order_size_the_same_amplifier(servo):
    assert size(dataclasses.replace(SETTINGS, common_modes=SETTINGS.common_modes[::-1])) == servo


# figures()' unity crossing, with the first stage's gm scaled
@pytest.fixture(scope="module")
def point_tt(servo):
    tt = corners.nominal(corners.read_limits(LIMITS))
    miller = servo_amp.mim_farad(servo["miller"], tt.res)
    load = SETTINGS.load_pf * 1e-12
    op = servo_amp.operating_point(KIT, tt, servo, MIRROR, SETTINGS.common_modes[0], tt.vdd / 2)
    return op, miller, load


@pytest.mark.parametrize("frequency", [1.0, 1e10], ids=["1 Hz", "10 GHz"])
@pytest.mark.parametrize("step", ["past", "inside"])
def test_unity_crossing_a_step_either_side_of_the_sweep_ends(point_tt, frequency, step):
    op, miller, load = point_tt
    magnitude = abs(servo_amp.response(op, miller, load, frequency))

    # below unity at 1 Hz, or still above it at 10 GHz, is past
    scale = {(1.0, "past"): 0.999, (1.0, "inside"): 1.001, (1e10, "past"): 1.001, (1e10, "inside"): 0.999}
    scaled = dict(op, pair_gm=op["pair_gm"] * scale[frequency, step] / magnitude)
    if step == "past":
        with pytest.raises(corners.SizingError, match="gain never crosses unity between 1 Hz and 10 GHz$"):
            servo_amp.figures(scaled, miller, load)
    else:
        assert frequency / 10 < servo_amp.figures(scaled, miller, load)[1] < frequency * 10


def test_nan_gm_stops_the_unity_crossing(point_tt):
    op, miller, load = point_tt
    with pytest.raises(corners.SizingError, match="gain never crosses unity between 1 Hz and 10 GHz$"):
        servo_amp.figures(dict(op, pair_gm=math.nan), miller, load)


# gate_for() on a made-up table of 1 uA/um per volt of gate
def linear_table(vgs, vds):
    return {"id": 1e-6 * vgs}


@pytest.mark.parametrize("gate", [1.8, 1.8 * 0.999], ids=["at", "inside"])
def test_current_the_gate_range_reaches(gate):
    assert servo_amp.gate_for(linear_table, gate * 1e-6, 0.5) == pytest.approx(gate, abs=1e-5)


def test_current_past_the_gate_range_stops():
    with pytest.raises(corners.SizingError, match=r"^servo_amp: no gate under 1\.8 V carries 1\.8 uA/um$"):
        servo_amp.gate_for(linear_table, 1.8e-6 * 1.001, 0.5)


def test_nan_current_stops_the_gate_search():
    with pytest.raises(corners.SizingError, match="^servo_amp: no gate under 1.8 V carries"):
        servo_amp.gate_for(linear_table, math.nan, 0.5)


@pytest.mark.parametrize("current", [0.05e-6 * 0.999, 0.0, -1e-6], ids=["inside", "zero", "negative"])
def test_current_under_the_gate_range_stops(current):
    with pytest.raises(corners.SizingError, match=r"^servo_amp: even a gate of 0\.05 V carries more than"):
        servo_amp.gate_for(linear_table, current, 0.5)


def test_current_at_the_foot_of_the_gate_range():
    assert servo_amp.gate_for(linear_table, 0.05e-6, 0.5) == pytest.approx(0.05, abs=1e-5)


# predict()'s least and top picks, on made-up operating points and tables
LEVELS = {"ascending": (0.03, 0.15), "descending": (0.15, 0.03)}
OTHER_LEVEL = {0.03: 0.15, 0.15: 0.03}
PARTS = {"driver": {"role": "driver"}, "load": {"role": "load"}, "miller": {"w_um": 10.0, "l_um": 10.0}}


@pytest.fixture
def made_up(monkeypatch):
    """Figures per input level, and gm/gds per end of the swing and device, that predict() reads."""
    values = {
        "gain_db": {0.03: 80.0, 0.15: 80.0},
        "pair_gain": {0.03: 300.0, 0.15: 300.0},
        "tail_gain": {0.03: 300.0, 0.15: 300.0},
        "iq": {0.03: 5e-6, 0.15: 5e-6},
        "ugf_hz": {0.03: 1e6, 0.15: 1e6},
        "phase_deg": {0.03: 70.0, 0.15: 70.0},
        "swing": {(end, role): 40.0 for end in ("low", "high") for role in ("driver", "load")},
    }

    def operating_point(kit, corner, parts, mirror, common_mode, out_v):
        return {"level": common_mode, "vsg": 1.0, "first_v": 0.5, "tail_v": 1.0 + common_mode,
                "iq": values["iq"][common_mode], "tail_gain": values["tail_gain"][common_mode],
                "pair_gain": values["pair_gain"][common_mode]}

    def figures(op, miller, load):
        level = op["level"]
        return values["gain_db"][level], values["ugf_hz"][level], values["phase_deg"][level]

    def table_of(kit, corner, part):
        def table(vgs, vds):
            out = vds if part["role"] == "driver" else corner.vdd - vds
            end = "low" if math.isclose(out, SETTINGS.swing) else "high"
            return {"gm": values["swing"][end, part["role"]], "gds": 1.0}
        return table

    for name, fake in (("operating_point", operating_point), ("figures", figures), ("table_of", table_of)):
        monkeypatch.setattr(servo_amp, name, fake)
    return values


def predict_made_up(order):
    settings = dataclasses.replace(SETTINGS, common_modes=LEVELS[order])
    return servo_amp.predict(KIT, CORNERS["tt"], PARTS, MIRROR, settings)


@pytest.mark.parametrize("order", list(LEVELS))
@pytest.mark.parametrize("lower", [0.03, 0.15])
def test_gain_and_pair_gain_are_the_lesser_over_the_input_levels(made_up, lower, order):
    higher = OTHER_LEVEL[lower]
    made_up["gain_db"].update({lower: 61.0, higher: 75.0})
    made_up["pair_gain"].update({lower: 6.0, higher: 300.0})
    figures = predict_made_up(order)
    assert (figures["gain_db"], figures["pair_gain"]) == (61.0, 6.0)


@pytest.mark.parametrize("order", list(LEVELS))
@pytest.mark.parametrize("lower", [0.03, 0.15])
def test_tail_gain_is_read_at_the_top_input_level(made_up, lower, order):
    made_up["tail_gain"].update({lower: 6.0, OTHER_LEVEL[lower]: 300.0})
    figures = predict_made_up(order)
    assert (figures["tail_gain"], figures["tail_v"]) == (made_up["tail_gain"][0.15], 1.15)


@pytest.mark.parametrize("order", list(LEVELS))
def test_iq_unity_and_phase_are_read_at_the_bottom_input_level(made_up, order):
    made_up["iq"].update({0.03: 4e-6, 0.15: 6e-6})
    made_up["ugf_hz"].update({0.03: 0.9e6, 0.15: 1.1e6})
    made_up["phase_deg"].update({0.03: 65.0, 0.15: 75.0})
    figures = predict_made_up(order)
    assert (figures["iq_ua"], figures["ugf_mhz"], figures["phase_deg"]) == (4.0, 0.9, 65.0)


@pytest.mark.parametrize("end, role", [(end, role) for end in ("low", "high") for role in ("driver", "load")])
def test_swing_gain_is_the_least_over_both_ends_and_both_devices(made_up, end, role):
    made_up["swing"][end, role] = 6.0
    assert predict_made_up("ascending")["swing_gain"] == 6.0
