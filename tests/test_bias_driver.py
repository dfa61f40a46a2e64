import dataclasses
import math
import re
import tomllib
from types import SimpleNamespace

import pytest

from bench import KIT, LIMITS, ROOT, corner_models, netlist_cell, run_spice
from reed_match import bias_driver, corners

DESIGN = tomllib.loads((ROOT / "designs/sky130/design.toml").read_text())
PREDICTED = {name: values for name, values in DESIGN["predicted"].items() if isinstance(values, dict)}
CORNERS = {corner.name: corner for corner in corners.read_limits(LIMITS).corners}
VIHREF = {corner.process: PREDICTED[name]["switch_vihref_v"] for name, corner in CORNERS.items()}
SIM = ROOT / "build/sky130/sim"
K = DESIGN["bias_driver"]["k"]
SWITCH = DESIGN["switch_pair"]["switch"]
REFERENCE = DESIGN["switch_pair"]["reference_tail"]["fingers"]
IMOD_HIGH = 40e-3 * corners.Settings().imod_high
# VC held at one level for each Imod at every corner, near OUT's low level there
LEVELS = {10e-3: 1.3, 40e-3: 0.75, IMOD_HIGH: 0.7}


def vc_levels(limits):
    return {imod: {corner.name: level for corner in corners.crossings(KIT, limits)} for imod, level in LEVELS.items()}


@pytest.fixture(scope="module")
def driver():
    limits = corners.read_limits(LIMITS)
    return bias_driver.size(KIT, limits, K, VIHREF, vc_levels(limits), SWITCH, IMOD_HIGH,
                            DESIGN["switch_pair"]["imset_ratio"], bias_driver.Settings(reference_fingers=REFERENCE))


@pytest.fixture(scope="module")
def netlist(driver, tmp_path_factory):
    """The cell rendered and netlisted as the Makefile's simnet rule does."""
    return netlist_cell("bias_driver", {"source": "designs/sky130/design.toml", "driver": driver},
                        tmp_path_factory.mktemp("bias_driver"))


@pytest.fixture(scope="module")
def measured(netlist, tmp_path_factory):
    """Shares and tail current in both input states at 40 and 10 mA, one ngspice run per corner."""
    runs = {}

    def run(corner):
        if corner in runs:
            return runs[corner]
        folder = tmp_path_factory.mktemp(corner)
        lines = []
        for imod in (40, 10):
            for state, high, low in (("on", "vinn", "vinp"), ("off", "vinp", "vinn")):
                lines += [f"alter iimset dc = {imod / DESIGN['switch_pair']['imset_ratio']}m",
                          f"alter vvc dc = {LEVELS[imod * 1e-3]}",
                          f"alter {high} dc = 0", f"alter {low} dc = -0.6", "op",
                          f"let share_{state}_{imod} = -100*i(vvc)/@m.xdriver.xmt.msky130_fd_pr__nfet_01v8[id]",
                          f"let tail_{state}_{imod} = 1000*@m.xdriver.xmt.msky130_fd_pr__nfet_01v8[id]",
                          f"print share_{state}_{imod} tail_{state}_{imod}"]
        control = "\n".join(lines)
        deck = f"""* bias driver on the switch pair's IMSET reference, VC held
{corner_models(corner)}.include {SIM / 'switch_pair.spice'}
.include {netlist}
xpair out outb pinp pinn imset vihref vdd 0 imf switch_pair
xdriver vc inp inn imf vdd 0 bias_driver
vdd vdd 0 {CORNERS[corner].vdd}
vout out 0 {PREDICTED[corner]['switch_out_low_v']}
voutb outb 0 1.3
epair pinp 0 vihref 0 1
bpair pinn 0 v = v(vihref) - 0.6
iimset vdd imset 0.2m
vvc vc 0 1.0
* the inputs take their high level from the switch pair's VIHREF, as the pre-driver will
einn inn inn_level vihref 0 1
vinn inn_level 0 0
einp inp inp_level vihref 0 1
vinp inp_level 0 -0.6
.control
{control}
.endc
.end
"""
        runs[corner] = run_spice(deck, folder, "bias_driver")[0]
        return runs[corner]
    return run


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
@pytest.mark.parametrize("imod", [40, 10])
def test_switched_share(driver, measured, corner, imod):
    figures = measured(corner)
    predicted = driver["predicted"][corner]
    index = predicted["imod_ma"].index(imod)
    assert figures[f"share_on_{imod}"] >= 99.0
    assert figures[f"share_off_{imod}"] <= 1.0
    assert figures[f"share_on_{imod}"] == pytest.approx(predicted["share_pct"][index], abs=1.0)
    assert figures[f"share_off_{imod}"] == pytest.approx(predicted["off_share_pct"][index], abs=1.0)


@pytest.mark.parametrize("imod, corner", [
    (40, "tt"), (40, "ss_hot"), (40, "ff_cold"), (10, "tt"), (10, "ss_hot"), (10, "ff_cold"),
])
def test_tail_carries_imod_over_k(measured, corner, imod):
    assert measured(corner)[f"tail_on_{imod}"] == pytest.approx(imod / K, rel=0.05)


@pytest.mark.parametrize("k, vihref, message", [
    ("seven", VIHREF, "k must be a number above 1, not 'seven'"),
    (K, {"tt": 1.272, "ff": 1.174}, "no VIHREF for corner ss_hot or process ss"),
    (K, dict(VIHREF, ff="1.174"), "VIHREF at ff_cold must be a level"),
])
def test_garbled_input_stops_the_sizing(k, vihref, message):
    limits = corners.read_limits(LIMITS)
    with pytest.raises(corners.SizingError, match=re.escape(message)):
        bias_driver.size(KIT, limits, k, vihref, vc_levels(limits), SWITCH, IMOD_HIGH)


# made-up kit and figures

class Resistor:
    """res_high_po_5p73 at 1 kohm per um, 25% up at the high corner and 20% down at the low."""

    model = "sky130_fd_pr__res_high_po_5p73"
    width = 5.73
    spread = {"low": 0.8, "nom": 1.0, "high": 1.25}

    def value(self, l, res, temp):
        return 1e3 * l * self.spread[res]

    def length_for(self, ohm, res, temp):
        return ohm / (1e3 * self.spread[res])


# no crossings of its own, so the sizing covers the locked corners and ff_80c_low_vdd
STAND_IN_KIT = SimpleNamespace(processes=(), temps=(), vdd_nom=1.8, vdd_min=1.62,
                               device=lambda name: SimpleNamespace(model=f"sky130_fd_pr__{name}"),
                               resistor=lambda name: Resistor())
STAND_IN_LIMITS = corners.Limits(list(CORNERS.values()), 20.0, 30.0, 10.0, 80.0, [10, 40])
STAND_IN_NAMES = [corner.name for corner in corners.crossings(STAND_IN_KIT, STAND_IN_LIMITS)]
LIMITS_READ = corners.read_limits(LIMITS)


def figures(share=(99.5, 99.6), leak=(0.2, 0.3), tail_margin=0.1, pair_margin=0.05, capacitance=(40.0, 30.0)):
    return {"vc_low_v": 0.7, "share_pct": list(share), "off_share_pct": list(leak), "tail_margin_v": tail_margin,
            "pair_margin_v": pair_margin, "output_capacitance_ff": list(capacitance)}


def stand_in_levels(names):
    return {imod: {name: level for name in names} for imod, level in LEVELS.items()}


# hold: share, leak and tail margin

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("share, stops", [(99.0 - 0.01, True), (99.0 + 0.01, False)])
def test_switched_share_just_either_side(order, share, stops):
    # the worse Imod of the two is held, whichever comes first
    checks = {"tt": figures(), "ss_hot": figures(share=(share, 99.8)[::order])}
    if stops:
        with pytest.raises(corners.SizingError, match=re.escape(
                "bias_driver at ss_hot: the switched share is 98.99%, under 99%; best 98.99%")):
            bias_driver.hold(checks, bias_driver.Settings())
    else:
        bias_driver.hold(checks, bias_driver.Settings())


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("leak, stops", [(1.0 * 1.001, True), (1.0 * 0.999, False)])
def test_leak_to_vc_just_either_side(order, leak, stops):
    checks = {"tt": figures(), "ss_hot": figures(leak=(leak, 0.2)[::order])}
    if stops:
        with pytest.raises(corners.SizingError, match=re.escape(
                "bias_driver at ss_hot: 1.00% of the tail reaches VC with INP high, over 1%; best 1.00%")):
            bias_driver.hold(checks, bias_driver.Settings())
    else:
        bias_driver.hold(checks, bias_driver.Settings())


@pytest.mark.parametrize("margin, stops", [(-0.001, True), (0.001, False)])
def test_tail_margin_at_vc_low_just_either_side(margin, stops):
    checks = {"tt": figures(), "ss_hot": figures(tail_margin=margin)}
    if stops:
        with pytest.raises(corners.SizingError, match=re.escape(
                "bias_driver at ss_hot: the tail is not saturated with VC at its lowest, 0.700 V; "
                "best margin -0.001 V")):
            bias_driver.hold(checks, bias_driver.Settings())
    else:
        bias_driver.hold(checks, bias_driver.Settings())


HOLD_MESSAGES = {"share_pct": r"^bias_driver at ss_hot: the switched share is \S+%, under 99%",
                 "off_share_pct": r"^bias_driver at ss_hot: \S+% of the tail reaches VC with INP high, over 1%",
                 "tail_margin_v": r"^bias_driver at ss_hot: the tail is not saturated with VC at its lowest"}


def garbled(key, value):
    return pytest.param(key, value, id=f"{key}-{value!r}")


@pytest.mark.parametrize("key, value", [
    garbled("share_pct", [99.8, math.nan]),
    garbled("share_pct", ["99.8", "99.9"]),
    garbled("share_pct", None),
    garbled("off_share_pct", [0.2, math.nan]),
    garbled("off_share_pct", ["0.2", "0.3"]),
    garbled("off_share_pct", None),
    garbled("tail_margin_v", math.nan),
    garbled("tail_margin_v", "0.1"),
    garbled("tail_margin_v", None),
])
def test_garbled_figure_stops_hold_with_its_message(key, value):
    corrupt = figures()
    if value is None:
        del corrupt[key]
    else:
        corrupt[key] = value
    with pytest.raises(corners.SizingError, match=HOLD_MESSAGES[key]):
        bias_driver.hold({"tt": figures(), "ss_hot": corrupt}, bias_driver.Settings())


# check: Imod and VC of each figure

@pytest.mark.parametrize("order", [1, -1])
def test_check_takes_each_figure_at_its_imod_and_vc(monkeypatch, order):
    # shares at the least Imod and then the largest whatever the limits' order, margins at imod_high
    # with VC at its level there
    shares = {(10e-3, True): 99.2, (40e-3, True): 99.7, (10e-3, False): 0.3, (40e-3, False): 0.6,
              (IMOD_HIGH, True): 99.9}

    def operating_point(tables, corner, sizes, settings, vih, imod, vc, rs, inn_high=True):
        return dict(share_pct=shares[imod, inn_high], tail_a=imod / K, tail_v=0.3, source_v=0.3,
                    tail_margin_v=vc - 0.6, pair_gain=10.0, pair_margin_v=vc - 0.65)
    monkeypatch.setattr(bias_driver, "Tables", lambda kit, corner, sizes: SimpleNamespace(
        pair=lambda vgs, vds: {"cgd": 1e-16, "cdb": 2e-16, "gds": 1e-6}))
    monkeypatch.setattr(bias_driver, "operating_point", operating_point)
    monkeypatch.setattr(bias_driver, "output_conductance", lambda *args: 1e-6)
    limits = dataclasses.replace(STAND_IN_LIMITS, imod_ma=[10, 40][::order])
    sizes = {"pair": {"finger_w_um": 3.0, "fingers": 40}}
    checked = bias_driver.check(None, limits, sizes, VIHREF, stand_in_levels(["ss_hot"]), IMOD_HIGH,
                                corners=[CORNERS["ss_hot"]])["ss_hot"]
    assert checked["imod_ma"] == [10, 40]
    assert checked["share_pct"] == [99.2, 99.7]
    assert checked["off_share_pct"] == [0.3, 0.6]
    assert checked["vc_low_v"] == LEVELS[IMOD_HIGH]
    assert checked["tail_margin_v"] == pytest.approx(LEVELS[IMOD_HIGH] - 0.6)
    assert checked["pair_margin_v"] == pytest.approx(LEVELS[IMOD_HIGH] - 0.65)


def square_law(vgs, vds):
    # a made-up table point, flat in saturation, whose gm/gds is 100 vds, so its edge is 50 mV
    over = max(vgs - 0.4, 1e-6)
    gm = 2e-4 * over
    return {"id": 1e-4 * over ** 2 if vgs > 0.4 else 0.0, "gm": gm, "gds": gm / (100 * vds), "gmb": 0.0,
            "cgd": 1e-16, "cdb": 2e-16}


SQUARE_SIZES = {"k": 10.0, "imset_ratio": 200,
                "tail": bias_driver.device("nfet", 0.5, 3.0, 120), "pair": bias_driver.device("nfet", 0.15, 3.0, 40)}
# the pair's overdrive with the whole tail, Imod/10, through 120 um of side A
SQUARE_OVERDRIVE = math.sqrt(IMOD_HIGH / 10 / (1e-4 * 120))


def square_check(monkeypatch, vih, levels):
    monkeypatch.setattr(bias_driver, "Tables", lambda kit, corner, sizes: SimpleNamespace(pair=square_law,
                                                                                       tail=square_law))
    return bias_driver.check(None, STAND_IN_LIMITS, SQUARE_SIZES, {"tt": vih}, levels, IMOD_HIGH,
                             corners=[CORNERS["tt"]])


@pytest.mark.parametrize("step, stops", [(-0.001, True), (0.001, False)])
def test_tail_edge_through_the_operating_point(monkeypatch, step, stops):
    # the tail node sits at VIHREF less the threshold and the overdrive; 1 mV either side of the
    # tail's 50 mV edge at imod_high
    checks = square_check(monkeypatch, 0.4 + SQUARE_OVERDRIVE + 0.05 + step, stand_in_levels(["tt"]))
    assert checks["tt"]["tail_margin_v"] == pytest.approx(step, abs=1e-4)
    if stops:
        with pytest.raises(corners.SizingError, match=re.escape(
                "bias_driver at tt: the tail is not saturated with VC at its lowest, 0.700 V; best margin -0.001 V")):
            bias_driver.hold(checks, bias_driver.Settings())
    else:
        bias_driver.hold(checks, bias_driver.Settings())


@pytest.mark.parametrize("step", [-0.001, 0.001])
def test_pair_edge_at_vc_low(monkeypatch, step):
    # VC's level at imod_high 1 mV either side of the source plus the pair's edge
    source = 1.2 - 0.4 - SQUARE_OVERDRIVE
    levels = stand_in_levels(["tt"])
    levels[IMOD_HIGH]["tt"] = source + 0.05 + step
    checks = square_check(monkeypatch, 1.2, levels)
    assert checks["tt"]["pair_margin_v"] == pytest.approx(step, abs=1e-4)


# size: room for Rs, worst figures

def stand_in_size(monkeypatch, tail_margins, checks=None, imod_ma=(10, 40)):
    """bias_driver.size on the made-up kit: the step that bounds Rs reads tail_margins by corner with the
    tail carrying 40 mA over 2k, and check returns checks."""
    k = 10.0

    def operating_point(tables, corner, sizes, settings, vih, imod, vc, rs, inn_high=True):
        assert (imod, vc, rs) == (IMOD_HIGH, LEVELS[IMOD_HIGH], 0.0)
        return {"tail_margin_v": tail_margins.get(corner.name, 0.5), "tail_a": 40e-3 / (2 * k)}
    monkeypatch.setattr(bias_driver, "Tables", lambda kit, corner, sizes: None)
    monkeypatch.setattr(bias_driver, "operating_point", operating_point)
    checks = checks or {name: figures() for name in STAND_IN_NAMES}
    monkeypatch.setattr(bias_driver, "check", lambda *args, **kwargs: checks)
    limits = dataclasses.replace(STAND_IN_LIMITS, imod_ma=list(imod_ma))
    return bias_driver.size(STAND_IN_KIT, limits, k, VIHREF, stand_in_levels(STAND_IN_NAMES), SWITCH, IMOD_HIGH)


@pytest.mark.parametrize("imod_ma", [(10, 40), (40, 10)])
@pytest.mark.parametrize("margins, drop", [
    ({"tt": 0.1105, "ss_hot": 0.1505}, 0.060),
    ({"tt": 0.1505, "ss_hot": 0.1105}, 0.048),
])
def test_rs_takes_the_least_room_over_corners(monkeypatch, imod_ma, margins, drop):
    # room over the 50 mV margin, over the resistor's spread: 60.5 mV at tt, 100.5 mV / 1.25 at ss_hot,
    # or 100.5 mV and 60.5 mV / 1.25; the drop is taken at 40 mA whatever the limits' order
    sizes = stand_in_size(monkeypatch, margins, imod_ma=imod_ma)
    assert sizes["degeneration_v"] == drop


@pytest.mark.parametrize("margin, degenerated", [(0.0805, True), (0.0795, False)])
def test_least_degeneration_just_either_side(monkeypatch, margin, degenerated):
    # 30.5 mV of room floors to 30 mV of drop, Rs and Cs kept; 29.5 mV to 29 mV, the pair goes without
    sizes = stand_in_size(monkeypatch, {"tt": margin})
    assert ("rs" in sizes and "cs" in sizes) == degenerated
    assert sizes["degeneration_v"] == (0.030 if degenerated else 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_predicted_worst_figures_over_corners(monkeypatch, order):
    # a pair margin under its edge is the stage's to judge, so the sizing goes on and reports it
    sides = [figures(share=(99.6, 99.3), leak=(0.4, 0.7), tail_margin=0.08, pair_margin=0.012, capacitance=(41.0, 35.0)),
             figures(share=(99.1, 99.8), leak=(0.9, 0.2), tail_margin=0.03, pair_margin=-0.004, capacitance=(38.0, 47.0))]
    checks = {name: figures() for name in STAND_IN_NAMES}
    checks.update(zip(("tt", "ss_hot"), sides[::order]))
    predicted = stand_in_size(monkeypatch, {}, checks)["predicted"]
    assert predicted["share_min_pct"] == 99.1
    assert predicted["off_share_max_pct"] == 0.9
    assert predicted["tail_margin_min_v"] == 0.03
    assert predicted["pair_margin_min_v"] == -0.004
    assert predicted["output_capacitance_ff"] == 47.0
    assert [predicted[name] for name in bias_driver.LOCKED] == [checks[name] for name in bias_driver.LOCKED]


# inputs

@pytest.mark.parametrize("k, stops", [(1.001, False), (0.999, True), (1.0, True), (99.9, False), (100.1, True),
                                      (True, True), (None, True), (math.nan, True), (math.inf, True), ("7.1", True)])
def test_k_just_either_side_and_garbled(k, stops):
    if stops:
        with pytest.raises(corners.SizingError, match=re.escape(f"bias_driver: k must be a number above 1, not {k!r}")):
            bias_driver.checked_inputs(KIT, LIMITS_READ, k, VIHREF, 200)
    else:
        bias_driver.checked_inputs(KIT, LIMITS_READ, k, VIHREF, 200)


@pytest.mark.parametrize("ratio, stops", [(1, False), (0, True), (True, True), (200.0, True), ("200", True),
                                          (None, True), (math.nan, True)])
def test_imset_ratio_just_either_side_and_garbled(ratio, stops):
    message = f"bias_driver: imset_ratio must be a whole number of at least 1, not {ratio!r}"
    if stops:
        with pytest.raises(corners.SizingError, match=re.escape(message)):
            bias_driver.checked_inputs(KIT, LIMITS_READ, K, VIHREF, ratio)
    else:
        bias_driver.checked_inputs(KIT, LIMITS_READ, K, VIHREF, ratio)


@pytest.mark.parametrize("vihref", [[1.2, 1.1, 1.17], None, 1.2, "tt = 1.2"])
def test_vihref_not_a_mapping(vihref):
    with pytest.raises(corners.SizingError, match=re.escape(
            f"bias_driver: VIHREF must be given by process or corner, not {vihref!r}")):
        bias_driver.checked_inputs(KIT, LIMITS_READ, K, vihref, 200)


@pytest.mark.parametrize("process, value, where", [
    ("ss", 0.5 * 0.999, "ss_hot"), ("ss", 0.5 * 1.001, None),
    # ff's VDD is 1.98 V at ff_cold but 1.62 V at ff_80c_low_vdd, which bounds it
    ("ff", 1.621, "ff_80c_low_vdd"), ("ff", 1.619, None),
    ("ss", math.nan, "ss_hot"), ("ss", True, "ss_hot"), ("ss", None, "ss_hot"), ("ss", "1.1", "ss_hot"),
])
def test_vihref_level_just_either_side_and_garbled(process, value, where):
    vihref = dict(VIHREF, **{process: value})
    if where:
        vdd = {corner.name: corner.vdd for corner in corners.crossings(KIT, LIMITS_READ)}[where]
        with pytest.raises(corners.SizingError, match=re.escape(
                f"bias_driver: VIHREF at {where} must be a level from 0.5 V to VDD ({vdd} V), not {value!r}")):
            bias_driver.checked_inputs(KIT, LIMITS_READ, K, vihref, 200)
    else:
        bias_driver.checked_inputs(KIT, LIMITS_READ, K, vihref, 200)


@pytest.mark.parametrize("order", [1, -1])
def test_vihref_by_corner_name_before_process(order):
    vihref = dict([("ss", 1.1), ("ss_hot", 1.2)][::order])
    crossing = next(corner for corner in corners.crossings(KIT, LIMITS_READ) if corner.name == "ss_80c_res_high")
    assert bias_driver.vihref_at(vihref, CORNERS["ss_hot"]) == 1.2
    assert bias_driver.vihref_at(vihref, crossing) == 1.1


@pytest.mark.parametrize("vihref, message", [
    ({}, "no VIHREF for corner tt or process tt; given for nothing"),
    ({1: 1.2}, "no VIHREF for corner tt or process tt; given for 1"),
    # the locked corners' names alone leave the crossings of ss and ff without one
    ({"tt": 1.27, "ss_hot": 1.1, "ff_cold": 1.17},
     "no VIHREF for corner ss_0c_res_low or process ss; given for tt, ss_hot, ff_cold"),
])
def test_missing_vihref_names_the_corner(vihref, message):
    with pytest.raises(corners.SizingError, match=re.escape(f"bias_driver: {message}")):
        bias_driver.checked_inputs(KIT, LIMITS_READ, K, vihref, 200)


@pytest.mark.parametrize("value, message", [
    pytest.param(None, "no VC level at ss_hot for 10 mA", id="missing"),
    pytest.param(math.nan, "VC at ss_hot for 10 mA must be a level above 0 V, not nan", id="nan"),
    pytest.param("0.7", "VC at ss_hot for 10 mA must be a level above 0 V, not '0.7'", id="text"),
])
def test_garbled_vc_level_stops_the_sizing(value, message):
    # the least Imod is judged first
    levels = vc_levels(LIMITS_READ)
    for by_corner in levels.values():
        if value is None:
            del by_corner["ss_hot"]
        else:
            by_corner["ss_hot"] = value
    with pytest.raises(corners.SizingError, match=f"^{re.escape(f'bias_driver: {message}')}$"):
        bias_driver.size(KIT, LIMITS_READ, K, VIHREF, levels, SWITCH, IMOD_HIGH, DESIGN["switch_pair"]["imset_ratio"],
                         bias_driver.Settings(reference_fingers=REFERENCE))


@pytest.mark.parametrize("levels, message", [
    (None, "VC levels must be given by Imod and corner, not None"),
    ({IMOD_HIGH: {}}, "no VC levels for 10 mA"),
    ({10e-3: 0.7}, "VC levels for 10 mA must be given by corner, not 0.7"),
])
def test_vc_levels_not_by_imod_and_corner(levels, message):
    with pytest.raises(corners.SizingError, match=f"^{re.escape(f'bias_driver: {message}')}$"):
        bias_driver.checked_levels(KIT, LIMITS_READ, levels, IMOD_HIGH)


@pytest.mark.parametrize("value, stops", [(1e-6, False), (0.0, True), (-0.1, True), (math.inf, True), (True, True)])
def test_vc_level_just_above_zero_and_garbled(value, stops):
    levels = vc_levels(LIMITS_READ)
    levels[IMOD_HIGH]["ss_hot"] = value
    if stops:
        with pytest.raises(corners.SizingError, match=re.escape(
                f"bias_driver: VC at ss_hot for {IMOD_HIGH * 1e3:g} mA must be a level above 0 V, not {value!r}")):
            bias_driver.checked_levels(KIT, LIMITS_READ, levels, IMOD_HIGH)
    else:
        bias_driver.checked_levels(KIT, LIMITS_READ, levels, IMOD_HIGH)


def test_output_conductance_against_ngspice(driver, netlist, tmp_path):
    # the conductance into VC with side A conducting at 40 mA, VC at 0.75 V, against an AC run: side A's
    # source sits on the tail, so its gds is divided by 1 + (gm + gmb) over the tail node's conductance
    tt = CORNERS["tt"]
    settings = bias_driver.Settings(reference_fingers=REFERENCE)
    tables = bias_driver.Tables(KIT, tt, driver)
    vih = VIHREF["tt"]
    state = bias_driver.operating_point(tables, tt, driver, settings, vih, 40e-3, 0.75, 0.0)
    predicted = bias_driver.output_conductance(tables, driver, settings, tt, vih, 40e-3, 0.75, 0.0, state)
    deck = f"""* bias driver: conductance into VC
{corner_models("tt")}.include {SIM / 'switch_pair.spice'}
.include {netlist}
xpair out outb pinp pinn imset vihref vdd 0 imf switch_pair
xdriver vc inp inn imf vdd 0 bias_driver
vdd vdd 0 {tt.vdd}
vout out 0 {PREDICTED['tt']['switch_out_low_v']}
voutb outb 0 1.3
epair pinp 0 vihref 0 1
bpair pinn 0 v = v(vihref) - 0.6
iimset vdd imset {40 / DESIGN['switch_pair']['imset_ratio']}m
vvc vc 0 dc 0.75 ac 1
einn inn inn_level vihref 0 1
vinn inn_level 0 0
einp inp inp_level vihref 0 1
vinp inp_level 0 -0.6
.control
ac lin 1 1meg 1meg
let conductance_us = 1e6*mag(i(vvc))
print conductance_us
.endc
.end
"""
    measured = run_spice(deck, tmp_path, "bias_driver")[0]["conductance_us"]
    # without the tail's share the tables would give side A's whole gds, tens of times more
    assert predicted * 1e6 == pytest.approx(measured, rel=0.3)
