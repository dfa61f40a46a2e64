import dataclasses
import math
import re
from types import SimpleNamespace

import pytest

from bench import KIT, LIMITS, ROOT, run_deck
from reed_match import constant_gm, corners, design, switch_pair, termination

DESIGN = design.load(ROOT / "designs/sky130/design.toml")
PAIR = DESIGN["switch_pair"]
PREDICTED = {name: values for name, values in DESIGN["predicted"].items() if isinstance(values, dict)}
CORNERS = {corner.name: corner for corner in corners.read_limits(LIMITS).corners}
SIM = ROOT / "build/sky130/sim"


def stage():
    """The sizing's settings with Ma1's current as the stage runs it, from the committed bias."""
    limits = corners.read_limits(LIMITS)
    points = constant_gm.check_bias(KIT, limits, corners.Settings(), DESIGN["constant_gm"], DESIGN["termination"]["ma1"]["fingers"])
    return corners.stage_settings(corners.Settings(), points)


@pytest.fixture(scope="module")
def checks():
    """The sizing's checks of the committed switch pair at every corner it covers."""
    limits = corners.read_limits(LIMITS)
    return switch_pair.size(KIT, limits, stage(), termination.cell_of(DESIGN), report=lambda line: None)[1]


def run_pair(tmp_path, corner, imod_ma, out_v, vdd=None):
    # switch A on at VIHREF, B off 0.6 V under it, OUT held at out_v and OUTB at 1.3 V
    deck = f"""* switch pair with A on
.include {SIM / 'switch_pair.spice'}
xpair out outb inp inn imset vihref vdd 0 imf switch_pair
vdd vdd 0 {vdd or CORNERS[corner].vdd}
vout out 0 {out_v}
voutb outb 0 1.3
einp inp 0 vihref 0 1
binn inn 0 v = v(vihref) - 0.6
iimset vdd imset {imod_ma / PAIR['imset_ratio']}m
.control
op
let imod_ma = -1000*(i(vout) + i(voutb))
let off_ma = -1000*i(voutb)
let tail_v = v(xpair.tail)
let tref_v = v(xpair.tref)
let vihref_v = v(vihref)
let gain = @m.xpair.xmsa.msky130_fd_pr__nfet_01v8[gm]/@m.xpair.xmsa.msky130_fd_pr__nfet_01v8[gds]
print imod_ma off_ma tail_v tref_v vihref_v gain
.endc
.end
"""
    path = tmp_path / "pair.sp"
    path.write_text(deck)
    return run_deck(path, tmp_path, corner=corner)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_tail_node_and_vihref(tmp_path, corner):
    figures = run_pair(tmp_path, corner, 40, PREDICTED[corner]["switch_out_low_v"])
    assert figures["tail_v"] == pytest.approx(PREDICTED[corner]["switch_tail_v"], abs=0.03)
    assert figures["vihref_v"] == pytest.approx(PREDICTED[corner]["switch_vihref_v"], abs=0.03)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
@pytest.mark.parametrize("imod_ma", [10, 40])
def test_imod_follows_imset(tmp_path, corner, imod_ma):
    # the tail's reference sees the tail's own Vds through the on-switch replica, so the mirror holds
    # even where the tail node sits low at 10 mA
    figures = run_pair(tmp_path, corner, imod_ma, PREDICTED[corner]["switch_out_low_v"])
    assert figures["imod_ma"] == pytest.approx(imod_ma, rel=0.03)
    assert figures["off_ma"] < 0.01 * imod_ma


# ff at 80 C with the lowest VDD and the resistors low
HOT_FAST = (("ff", "low", 80), 1.62)


@pytest.mark.parametrize("corner, vdd", [("tt", None), ("ss_hot", None), ("ff_cold", None), HOT_FAST])
@pytest.mark.parametrize("out_v", [1.4, 1.8])
def test_imod_follows_imset_with_out_high(tmp_path, corner, vdd, out_v):
    # At 10 mA OUT's low level sits at 1.4 to 1.8 V over the laser supply's range, a volt over the
    # reference switch's drain, and switch A's lower threshold there lifts the tail node over TREF.
    figures = run_pair(tmp_path, corner, 10, out_v, vdd)
    assert figures["imod_ma"] == pytest.approx(10, rel=0.03)


@pytest.fixture(scope="module")
def least_out():
    """OUT's least level at 10 mA with the laser supply 5% low, where the tool takes the tail node."""
    limits = corners.read_limits(LIMITS)
    return switch_pair.out_low(KIT, limits, stage(), termination.cell_of(DESIGN), 3.135, 10e-3)[0]


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_tail_node_and_tref_at_the_least_imod(tmp_path, least_out, corner):
    figures = run_pair(tmp_path, corner, 10, least_out)
    assert figures["tail_v"] == pytest.approx(PREDICTED[corner]["switch_least_tail_v"], abs=0.03)
    assert figures["tref_v"] == pytest.approx(PREDICTED[corner]["switch_least_tref_v"], abs=0.03)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_switch_keeps_its_margin_at_out_low(tmp_path, corner):
    # 50 mV under OUT low the on switch must still be saturated by the sizing's own measure
    out_low = PREDICTED[corner]["switch_out_low_v"]
    assert run_pair(tmp_path, corner, 40, out_low - 0.05)["gain"] >= switch_pair.Settings().gain


def test_out_low_without_room_stops_the_sizing(monkeypatch):
    limits = corners.read_limits(LIMITS)
    monkeypatch.setattr(switch_pair, "out_low", lambda *args: (0.30, "tt", "nom"))
    with pytest.raises(corners.SizingError, match="switch_pair: OUT low of 0.300 V .* leaves no room"):
        switch_pair.size(KIT, limits, stage(), termination.cell_of(DESIGN), report=lambda line: None)


def width(device):
    return device["finger_w_um"] * device["fingers"]


@pytest.mark.parametrize("step, wider", [(-0.01, False), (0.01, True)])
def test_switch_grows_for_vihref_headroom(checks, step, wider):
    # a headroom just under what the committed switch leaves keeps it; just over, the switch grows
    limits = corners.read_limits(LIMITS)
    gap = min(corner.vdd - checks[corner.name]["vihref_v"] for corner in corners.crossings(KIT, limits))
    settings = switch_pair.Settings(vihref_headroom=gap + step)
    pair, _ = switch_pair.size(KIT, limits, stage(), termination.cell_of(DESIGN), settings, report=lambda line: None)
    assert (width(pair["switch"]) > width(PAIR["switch"])) == wider


def test_headroom_that_no_switch_gives_stops_the_sizing():
    limits = corners.read_limits(LIMITS)
    settings = switch_pair.Settings(vihref_headroom=0.6)
    with pytest.raises(corners.SizingError, match="VIHREF sits at .* best"):
        switch_pair.size(KIT, limits, stage(), termination.cell_of(DESIGN), settings, report=lambda line: None)


@pytest.mark.parametrize("level, pullup, expected", [(100.0, 900.0, 0.27), (900.0, 100.0, 1.71)])
def test_level_node_by_hand(level, pullup, expected):
    # 1 mA into the level node, with 1.8 V behind the pull-up: (1 mA + 1.8 V / pull-up) times the two in
    # parallel, 90 ohm either way
    assert switch_pair.level_node(1e-3, 1.8, level, pullup) == pytest.approx(expected)


# made-up kit and tables

class Resistor:
    """res_high_po_5p73 at 1 kohm per um, 25% up at the high corner and 20% down at the low."""

    model = "sky130_fd_pr__res_high_po_5p73"
    width = 5.73
    lengths = (1.0, 100.0)
    spread = {"low": 0.8, "nom": 1.0, "high": 1.25}

    def value(self, l, res, temp):
        return 1e3 * l * self.spread[res]


# no crossings of its own, so the sizing covers the locked corners and ff_80c_low_vdd at 1.62 V
STAND_IN_KIT = SimpleNamespace(processes=(), temps=(), vdd_nom=1.8, vdd_min=1.62,
                               device=lambda name: SimpleNamespace(model=f"sky130_fd_pr__{name}"),
                               resistor=lambda name: Resistor())
LIMITS_READ = corners.read_limits(LIMITS)
STAND_IN_CORNERS = corners.crossings(STAND_IN_KIT, LIMITS_READ)
SETTINGS = switch_pair.Settings()
KINDS = {SETTINGS.switch_l: "switch", SETTINGS.tail_l: "tail", SETTINGS.mirror_l: "mirror"}
IMOD = 40e-3 * corners.Settings().imod_high


class Table:
    """A table point that only says which device and corner it stands for."""

    def __init__(self, kind, corner):
        self.kind, self.corner = kind, corner

    def __call__(self, vgs, vds):
        return {"id": 1e-5}


def stand_in_point(device, corner, l, finger_w):
    return Table(KINDS[l], corner.name)


# out_low

HELD = [("ss_hot", "high", SimpleNamespace(vo=[1.64, 0.62]))]


@pytest.mark.parametrize("imod_ma", [[10, 40], [40, 10]])
def test_out_low_at_the_largest_imod(monkeypatch, imod_ma):
    taken = []
    monkeypatch.setattr(termination, "held_everywhere", lambda *args, **kwargs: taken.append(args) or iter(HELD))
    limits = dataclasses.replace(LIMITS_READ, imod_ma=imod_ma)
    settings = corners.Settings()
    assert switch_pair.out_low(STAND_IN_KIT, limits, settings, "cell", 3.135) == (0.62, "ss_hot", "high")
    assert taken[0][4:] == (3.135, pytest.approx(40e-3 * settings.imod_high))


@pytest.mark.parametrize("order", [1, -1])
def test_out_low_is_the_least_over_corners(monkeypatch, order):
    # OUT's low level 1 mV apart at two corners
    states = [("tt", "low", SimpleNamespace(vo=[1.62, 0.619])), ("ss_hot", "high", SimpleNamespace(vo=[1.64, 0.618]))]
    monkeypatch.setattr(termination, "held_everywhere", lambda *args, **kwargs: iter(states[::order]))
    assert switch_pair.out_low(STAND_IN_KIT, LIMITS_READ, corners.Settings(), "cell", 3.135) == (0.618, "ss_hot", "high")


# widths_for

def stand_in_densities(monkeypatch, densities=None, failing=None):
    """saturated_density reading a density by device and corner, and noting the vds it is asked at;
    a SizingError at the corner named failing."""
    asked = {}

    def saturated_density(table, vds, gain):
        if table.corner == failing:
            raise corners.SizingError(f"no bias saturates a device at {vds:.3f} V")
        asked[table.kind] = vds
        return (densities or {}).get((table.kind, table.corner), 1e-4)
    monkeypatch.setattr(switch_pair, "point", stand_in_point)
    monkeypatch.setattr(switch_pair, "saturated_density", saturated_density)
    return asked


SPREADS = [{"tt": 0.9, "ss_hot": 1.1}, {"tt": 1.1, "ss_hot": 0.9}]


@pytest.mark.parametrize("spread", SPREADS)
@pytest.mark.parametrize("vo_low, room", [(0.401, True), (0.399, False)])
def test_switch_room_just_either_side(monkeypatch, spread, vo_low, room):
    # the switch's Vds at OUT low with the tail node at 0.3 V at the highest spread, less the margin,
    # 1 mV either side of 20 mV
    asked = stand_in_densities(monkeypatch)
    widths = switch_pair.widths_for(STAND_IN_KIT, STAND_IN_CORNERS[:2], SETTINGS, IMOD, 0.3, vo_low, spread)
    assert (widths is not None) == room
    if room:
        assert asked["switch"] == pytest.approx(0.021)
        assert asked["tail"] == pytest.approx(0.3 * 0.9 - 0.05)


@pytest.mark.parametrize("spread", SPREADS)
@pytest.mark.parametrize("step, room", [(0.001, True), (-0.001, False)])
def test_tail_room_just_either_side(monkeypatch, spread, step, room):
    # the tail's Vds at the lowest spread, less the margin, 1 mV either side of 20 mV
    asked = stand_in_densities(monkeypatch)
    vt = (0.07 + step) / 0.9
    widths = switch_pair.widths_for(STAND_IN_KIT, STAND_IN_CORNERS[:2], SETTINGS, IMOD, vt, 1.0, spread)
    assert (widths is not None) == room
    if room:
        assert asked["tail"] == pytest.approx(0.021)


@pytest.mark.parametrize("order", [1, -1])
def test_widths_at_their_worst_corner(monkeypatch, order):
    switch, tail = [2e-5, 1e-5][::order], [4e-6, 8e-6][::order]
    stand_in_densities(monkeypatch, {("switch", "tt"): switch[0], ("switch", "ss_hot"): switch[1],
                                     ("tail", "tt"): tail[0], ("tail", "ss_hot"): tail[1]})
    widths = switch_pair.widths_for(STAND_IN_KIT, STAND_IN_CORNERS[:2], SETTINGS, IMOD, 0.3, 0.62, SPREADS[0])
    assert widths == (pytest.approx(IMOD / 1e-5), pytest.approx(IMOD / 4e-6))


@pytest.mark.parametrize("failing", ["tt", "ss_hot"])
def test_widths_without_a_saturating_bias(monkeypatch, failing):
    stand_in_densities(monkeypatch, failing=failing)
    assert switch_pair.widths_for(STAND_IN_KIT, STAND_IN_CORNERS[:2], SETTINGS, IMOD, 0.3, 0.62, SPREADS[0]) is None


def test_widths_for_nan_out_low(monkeypatch):
    stand_in_densities(monkeypatch)
    assert switch_pair.widths_for(STAND_IN_KIT, STAND_IN_CORNERS[:2], SETTINGS, IMOD, 0.3, math.nan, SPREADS[0]) is None


# finish

SWITCH = (3.0, 600)
TAIL_FINGERS = 1600
SWITCH_DENSITY = IMOD / (SWITCH[0] * SWITCH[1])
TAIL_DENSITY = IMOD / (TAIL_FINGERS * SETTINGS.tail_finger_w)


LEAST_IMOD = 10e-3


def stand_in_finish(monkeypatch, vt=0.3, level=lambda length: 0.1 + 0.004 * length, least=lambda corner, pullup: {},
                    corner_list=STAND_IN_CORNERS, pullup=None, level_by_pullup=None, **at_ss_hot):
    """finish on the made-up kit with OUT low at 0.62 V: at tt the tail node follows the level
    resistor's length by level, every other corner has the tail node at 0.3 V, VIHREF at 1.2 V, 0.1 mA
    in the off switch and room for twice the devices' current; at_ss_hot sets ss_hot's own. At the
    least Imod both tail nodes sit at 0.2 V unless least(corner name, pull-up length) gives them."""
    figures = dict(tail_v=0.3, vihref_v=1.2, off_a=0.1e-3, switch_density=2 * SWITCH_DENSITY,
                   tail_density=2 * TAIL_DENSITY)
    ss_hot = dict(figures, **at_ss_hot)

    def pair_point(kit, corner, sizes, imod, out_v):
        if imod == LEAST_IMOD:
            return dict({"tail_v": 0.2, "tref_v": 0.2, "vihref_v": 0.9}, **least(corner.name, sizes["pullup_l"]))
        if corner.name == "tt":
            if level_by_pullup:
                return {"tail_v": level_by_pullup(sizes["level_l"], sizes["pullup_l"]), "vihref_v": 1.2}
            return {"tail_v": level(sizes["level_l"]), "vihref_v": 1.2}
        own = ss_hot if corner.name == "ss_hot" else figures
        return {"tail_v": own["tail_v"], "vihref_v": own["vihref_v"]}

    def saturated_density(table, vds, gain):
        own = ss_hot if table.corner == "ss_hot" else figures
        return own[f"{table.kind}_density"]

    def drain_current(table, width, vgs, vds, vsb=0.0):
        return (ss_hot if table.corner == "ss_hot" else figures)["off_a"]
    monkeypatch.setattr(switch_pair, "point", stand_in_point)
    monkeypatch.setattr(switch_pair, "pair_point", pair_point)
    monkeypatch.setattr(switch_pair, "saturated_density", saturated_density)
    monkeypatch.setattr(switch_pair, "drain_current", drain_current)
    return switch_pair.finish(STAND_IN_KIT, LIMITS_READ, corner_list, SETTINGS, IMOD, 0.62, vt, SWITCH,
                              TAIL_FINGERS, (LEAST_IMOD, 1.4), pullup)


def finish_stops(monkeypatch, stop, message, **at_ss_hot):
    with pytest.raises(stop, match=re.escape(message)) as caught:
        stand_in_finish(monkeypatch, **at_ss_hot)
    return caught.value


@pytest.mark.parametrize("tail_v, stops", [(0.551, True), (0.549, False)])
def test_finish_switch_room_just_either_side(monkeypatch, tail_v, stops):
    # OUT low less the tail node less the margin, 1 mV either side of 20 mV
    if stops:
        finish_stops(monkeypatch, switch_pair.NarrowSwitch, "switch_pair at ss_hot: the switch is not saturated "
                     "50 mV above its edge at OUT low, with the tail node at 0.551 V", tail_v=tail_v)
    else:
        assert stand_in_finish(monkeypatch, tail_v=tail_v)[1]["ss_hot"]["tail_v"] == tail_v


@pytest.mark.parametrize("scale, stops", [(0.999, True), (1.001, False)])
def test_finish_switch_density_just_either_side(monkeypatch, scale, stops):
    if stops:
        finish_stops(monkeypatch, switch_pair.NarrowSwitch, "switch_pair at ss_hot: the switch is not saturated",
                     switch_density=SWITCH_DENSITY * scale)
    else:
        stand_in_finish(monkeypatch, switch_density=SWITCH_DENSITY * scale)


@pytest.mark.parametrize("tail_v, stops", [(0.069, True), (0.071, False)])
def test_finish_tail_room_just_either_side(monkeypatch, tail_v, stops):
    # a wider switch does not mend the tail, so its stop is no NarrowSwitch
    if stops:
        error = finish_stops(monkeypatch, corners.SizingError, "switch_pair at ss_hot: the tail is not saturated "
                             "50 mV above its edge at OUT low, with the tail node at 0.069 V", tail_v=tail_v)
        assert not isinstance(error, switch_pair.NarrowSwitch)
    else:
        stand_in_finish(monkeypatch, tail_v=tail_v)


@pytest.mark.parametrize("scale, stops", [(0.999, True), (1.001, False)])
def test_finish_tail_density_just_either_side(monkeypatch, scale, stops):
    if stops:
        error = finish_stops(monkeypatch, corners.SizingError, "switch_pair at ss_hot: the tail is not saturated",
                             tail_density=TAIL_DENSITY * scale)
        assert not isinstance(error, switch_pair.NarrowSwitch)
    else:
        stand_in_finish(monkeypatch, tail_density=TAIL_DENSITY * scale)


@pytest.mark.parametrize("vihref, stops", [(1.371, True), (1.369, False)])
def test_finish_vihref_headroom_just_either_side(monkeypatch, vihref, stops):
    # ss_hot's VDD of 1.62 V less VIHREF, 1 mV either side of 0.25 V
    if stops:
        finish_stops(monkeypatch, switch_pair.NarrowSwitch, "switch_pair at ss_hot: VIHREF sits at 1.371 V, 0.249 V "
                     "under VDD, where its mirror needs 0.25 V; best 0.249 V", vihref_v=vihref)
    else:
        stand_in_finish(monkeypatch, vihref_v=vihref)


@pytest.mark.parametrize("scale, stops", [(1.001, True), (0.999, False)])
def test_finish_off_switch_just_either_side(monkeypatch, scale, stops):
    if stops:
        error = finish_stops(monkeypatch, corners.SizingError, "switch_pair at ss_hot: the off switch still carries",
                             off_a=SETTINGS.off_share * IMOD * scale)
        assert not isinstance(error, switch_pair.NarrowSwitch)
    else:
        stand_in_finish(monkeypatch, off_a=SETTINGS.off_share * IMOD * scale)


@pytest.mark.parametrize("figure, message", [
    ("tail_v", "switch_pair at ss_hot: the switch is not saturated"),
    ("vihref_v", "switch_pair at ss_hot: VIHREF sits at nan V"),
    ("off_a", "switch_pair at ss_hot: the off switch still carries nan mA"),
])
def test_finish_nan_figure_stops_with_its_message(monkeypatch, figure, message):
    finish_stops(monkeypatch, corners.SizingError, message, **{figure: math.nan})


@pytest.mark.parametrize("figure", ["tail_v", "vihref_v", "off_a"])
def test_finish_nan_figure_is_not_retried_wider(monkeypatch, figure):
    # a wider switch mends no NaN, so its stop is no NarrowSwitch
    with pytest.raises(corners.SizingError) as caught:
        stand_in_finish(monkeypatch, **{figure: math.nan})
    assert not isinstance(caught.value, switch_pair.NarrowSwitch)


@pytest.mark.parametrize("level, vt, reach", [
    (lambda length: 0.1 + 0.004 * length, 0.501, "0.108 to 0.500"),
    (lambda length: 0.1 + 0.004 * length, 0.107, "0.108 to 0.500"),
    (lambda length: 0.6 - 0.004 * length, 0.199, "0.200 to 0.592"),
    (lambda length: 0.1 + 0.004 * length, math.nan, "nan to nan"),
])
def test_finish_without_a_level_resistor(monkeypatch, level, vt, reach):
    # the tail node at tt over 2 to 100 um of the level resistor, rising or falling with its length
    with pytest.raises(corners.SizingError, match=re.escape(
            f"switch_pair: no level resistor from 2 to 100 um puts the tail node at {vt:.3f} V at tt with a "
            f"pull-up of 100 um; it reaches {reach} V")):
        stand_in_finish(monkeypatch, vt=vt, level=level)


@pytest.mark.parametrize("vt", [0.109, 0.499])
def test_finish_level_resistor_just_inside_its_reach(monkeypatch, vt):
    sizes, _ = stand_in_finish(monkeypatch, vt=vt)
    assert sizes["level_l"] == pytest.approx((vt - 0.1) / 0.004, abs=0.01)


# the pull-up, from both tails' margin at the least Imod: a node passes above 50 mV of margin plus
# 20 mV, since the made-up tables saturate every device there

def rising(base, corner="ss_hot", node="tref_v"):
    """One node at one corner that sits at base with the longest pull-up and rises 2 mV for every um
    that the pull-up is shorter."""
    return lambda name, pullup: {node: base + 0.002 * (100.0 - pullup)} if name == corner else {}


@pytest.mark.parametrize("base, longest", [(0.0701, True), (0.0699, False)])
def test_pullup_at_its_longest_just_either_side(monkeypatch, base, longest):
    sizes, _ = stand_in_finish(monkeypatch, least=rising(base))
    if longest:
        assert sizes["pullup_l"] == 100.0
    else:
        # the node reaches 0.07 V at 99.95 um, and the search stops within 5% of it
        assert 95.0 <= sizes["pullup_l"] < 99.95


@pytest.mark.parametrize("node", ["tref_v", "tail_v"])
def test_pullup_shortens_for_either_tail(monkeypatch, node):
    # 49.9 mV short at 100 um, so the pull-up passes under 75.05 um
    sizes, _ = stand_in_finish(monkeypatch, least=rising(0.0201, node=node))
    assert 71.4 <= sizes["pullup_l"] < 75.05


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("low", ["tt", "ss_hot"])
def test_pullup_for_the_worst_corner_in_either_order(monkeypatch, order, low):
    # one corner 49.9 mV short at 100 um and the other 39.9 mV short; the pull-up serves the worse
    def least(name, pullup):
        base = 0.0201 if name == low else 0.0301
        return {"tref_v": base + 0.002 * (100.0 - pullup)} if name in ("tt", "ss_hot") else {}
    sizes, _ = stand_in_finish(monkeypatch, least=least, corner_list=STAND_IN_CORNERS[:2][::order])
    assert 71.4 <= sizes["pullup_l"] < 75.05


@pytest.mark.parametrize("level", [0.069, math.nan])
def test_no_pullup_keeps_the_margin(monkeypatch, level):
    # a node that no pull-up moves, short of 0.07 V or not a number, stops the sizing at the shortest
    with pytest.raises(corners.SizingError, match=re.escape(
            "switch_pair: no pull-up from 2 to 100 um keeps both tails 50 mV over their edge at 10 mA; best: "
            f"the reference tail at ss_hot sits at {level:.3f} V")) as caught:
        stand_in_finish(monkeypatch, least=lambda name, pullup: {"tref_v": level} if name == "ss_hot" else {})
    assert not isinstance(caught.value, switch_pair.NarrowSwitch)


@pytest.mark.parametrize("given, kept", [(72.0, True), (70.0, False), (76.0, False)])
def test_pullup_from_an_earlier_switch(monkeypatch, given, kept):
    # The node passes under 75.05 um. 72 um holds and 75.6 um does not, so it stays; 70 um holds but
    # so does 73.5 um, and 76 um does not hold, so both go to the search.
    sizes, _ = stand_in_finish(monkeypatch, least=rising(0.0201), pullup=given)
    if kept:
        assert sizes["pullup_l"] == given
    else:
        assert 71.4 <= sizes["pullup_l"] < 75.05 and sizes["pullup_l"] != given


def test_pullup_without_a_level_goes_to_the_search(monkeypatch):
    # no level resistor reaches the tail node's target with the given 72 um, so the search runs
    def level(length, pullup):
        return 0.9 if pullup == 72.0 else 0.1 + 0.004 * length
    sizes, _ = stand_in_finish(monkeypatch, least=rising(0.0201), pullup=72.0, level_by_pullup=level)
    assert 71.4 <= sizes["pullup_l"] < 75.05 and sizes["pullup_l"] != 72.0


def test_narrow_switch_carries_its_pullup(monkeypatch):
    with pytest.raises(switch_pair.NarrowSwitch) as caught:
        stand_in_finish(monkeypatch, least=rising(0.0201), pullup=72.0, vihref_v=1.371)
    assert caught.value.pullup_l == 72.0


def test_least_imod_figures_in_the_checks(monkeypatch):
    _, checks = stand_in_finish(monkeypatch, least=lambda name, pullup: {"tail_v": 0.25, "tref_v": 0.21})
    assert set(checks) == {corner.name for corner in STAND_IN_CORNERS}
    assert all(values["least_tail_v"] == 0.25 and values["least_tref_v"] == 0.21 for values in checks.values())


# size

def finished(calls):
    def finish(kit, limits, corners, settings, imod, vo_low, vt, switch, tail_fingers, least, pullup=None):
        calls.append(switch)
        return {"mirror": (1.0, 3.0, 4), "level_l": 50.0, "pullup_l": 80.0}, LEAST_CHECKS
    return finish


LEAST_CHECKS = {"ss_hot": {"least_tail_v": 0.2, "least_tref_v": 0.18}}


def stand_in_size(monkeypatch, widths, finish=None, stage=None, out_low=(0.62, "ss_hot", "high")):
    """switch_pair.size on the made-up kit with OUT low given, or left to termination, widths_for
    reading widths by the tail node's target, and finish as given or passing."""
    calls = []
    if out_low:
        monkeypatch.setattr(switch_pair, "out_low", lambda *args: out_low)
    monkeypatch.setattr(switch_pair, "widths_for", lambda kit, corners, settings, imod, vt, vo_low, spread:
                        widths(round(float(vt), 3)))
    monkeypatch.setattr(switch_pair, "point", stand_in_point)
    monkeypatch.setattr(switch_pair, "saturated_density", lambda table, vds, gain: 1.0)
    monkeypatch.setattr(switch_pair, "finish", finish or finished(calls))
    pair, _ = switch_pair.size(STAND_IN_KIT, LIMITS_READ, stage or corners.Settings(), "cell", report=lambda line: None)
    return pair, calls


NO_ROOM = ("switch_pair: OUT low of 0.620 V (ss_hot, resistors high, laser supply 3.135 V) leaves no room for 50 mV "
           "of margin on both the switch and a tail of at most 4800 um")


@pytest.mark.parametrize("scale, stops", [(1.001, True), (0.999, False)])
def test_tail_cap_just_either_side(monkeypatch, scale, stops):
    widths = lambda vt: (1600.0, SETTINGS.tail_max_width * scale)
    if stops:
        with pytest.raises(corners.SizingError, match=re.escape(NO_ROOM)):
            stand_in_size(monkeypatch, widths)
    else:
        assert stand_in_size(monkeypatch, widths)[0]["tail"]["fingers"] == SETTINGS.imset_ratio * 8


@pytest.mark.parametrize("switches, target", [((1600.0, 1700.0), 0.25), ((1700.0, 1600.0), 0.4)])
def test_tail_node_of_the_narrowest_switch(monkeypatch, switches, target):
    by_target = {0.25: (switches[0], 3000.0), 0.4: (switches[1], 3000.0)}
    pair, calls = stand_in_size(monkeypatch, by_target.get)
    assert pair["tail_target_v"] == target
    assert calls[0][0] * calls[0][1] == pytest.approx(1600.0)


def narrow_then_passing(failures, calls, stop=switch_pair.NarrowSwitch, pullups=None):
    """finish that stops the first failures tries, a NarrowSwitch with a pull-up of 60 um plus the try's
    number, and notes the pull-up that each try is given."""
    def finish(kit, limits, corners, settings, imod, vo_low, vt, switch, tail_fingers, least, pullup=None):
        calls.append(switch)
        if pullups is not None:
            pullups.append(pullup)
        if len(calls) <= failures:
            if stop is switch_pair.NarrowSwitch:
                raise stop(f"narrow at try {len(calls)}", 60.0 + len(calls))
            raise stop(f"narrow at try {len(calls)}")
        return {"mirror": (1.0, 3.0, 4), "level_l": 50.0, "pullup_l": 80.0}, LEAST_CHECKS
    return finish


def test_switch_grows_while_narrow(monkeypatch):
    calls, pullups = [], []
    pair, _ = stand_in_size(monkeypatch, lambda vt: (1600.0, 3000.0), narrow_then_passing(2, calls, pullups=pullups))
    widths = [finger_w * fingers for finger_w, fingers in calls]
    assert widths == sorted(set(widths)) and len(widths) == 3
    assert width(pair["switch"]) == pytest.approx(widths[-1])
    # each try starts from the pull-up that the narrower switch was found with
    assert pullups == [None, 61.0, 62.0]


def test_switch_never_wide_enough_stops_with_the_last_stop(monkeypatch):
    # the growth runs from 1.0 to 2.0 in steps of 0.1
    calls = []
    with pytest.raises(switch_pair.NarrowSwitch, match="^narrow at try 11$"):
        stand_in_size(monkeypatch, lambda vt: (1600.0, 3000.0), narrow_then_passing(11, calls))
    assert len(calls) == 11


def test_stop_no_wider_switch_mends_is_not_retried(monkeypatch):
    calls = []
    with pytest.raises(corners.SizingError, match="^narrow at try 1$"):
        stand_in_size(monkeypatch, lambda vt: (1600.0, 3000.0), narrow_then_passing(1, calls, corners.SizingError))
    assert len(calls) == 1


@pytest.mark.parametrize("supplies", [(3.135, 3.3, 3.465), (3.465, 3.3, 3.135)])
def test_out_low_at_the_lowest_laser_supply(monkeypatch, supplies):
    # OUT low at the largest Imod that the 40 mA setting delivers, then at the least Imod
    taken = []
    monkeypatch.setattr(termination, "held_everywhere",
                        lambda *args, **kwargs: taken.append(args[4:6]) or iter(HELD))
    stage = dataclasses.replace(corners.Settings(), laser_supplies=supplies)
    stand_in_size(monkeypatch, lambda vt: (1600.0, 3000.0), stage=stage, out_low=None)
    assert taken == [(3.135, pytest.approx(40e-3 * stage.imod_high)), (3.135, pytest.approx(10e-3))]


@pytest.mark.parametrize("order", [1, -1])
def test_nan_out_low_stops_the_sizing(monkeypatch, order):
    states = [("ss_hot", "high", SimpleNamespace(vo=[1.64, 0.62])), ("tt", "low", SimpleNamespace(vo=[1.62, math.nan]))]
    monkeypatch.setattr(termination, "held_everywhere", lambda *args, **kwargs: iter(states[::order]))
    with pytest.raises(corners.SizingError, match=r"^switch_pair: OUT low of nan V"):
        stand_in_size(monkeypatch, lambda vt: (1600.0, 3000.0), out_low=None)


@pytest.mark.parametrize("level, shown", [("0.62", "'0.62'"), (None, "None"), (math.inf, "inf")])
def test_out_low_not_a_level_names_its_corner(monkeypatch, level, shown):
    states = [("ss_hot", "high", SimpleNamespace(vo=[1.64, 0.62])), ("tt", "low", SimpleNamespace(vo=[1.62, level]))]
    monkeypatch.setattr(termination, "held_everywhere", lambda *args, **kwargs: iter(states))
    with pytest.raises(corners.SizingError, match=re.escape(
            f"switch_pair: OUT low of {shown} V (tt, resistors low, laser supply 3.135 V) is no level to size the "
            f"switches on")):
        switch_pair.out_low(STAND_IN_KIT, LIMITS_READ, corners.Settings(), "cell", 3.135)


def test_gate_capacitance_is_reported_by_hand():
    # switch A's gate when on at tt, from the kit table at the tt point of the checks: cgs + cgd + cgb
    # per um times its width, printed beside DR27's 2.1 pF
    lines = []
    limits = corners.read_limits(LIMITS)
    pair, checks = switch_pair.size(KIT, limits, stage(), termination.cell_of(DESIGN), report=lines.append)
    tt = corners.nominal(limits)
    switch = pair["switch"]
    table = corners.point(KIT.device("nfet_01v8"), tt, switch["l_um"], switch["finger_w_um"])
    on = checks[tt.name]
    figures = table(on["vihref_v"] - on["tail_v"], pair["out_low_v"] - on["tail_v"])
    width = switch["finger_w_um"] * switch["fingers"]
    expected = (figures["cgs"] + figures["cgd"] + figures["cgb"]) * width * 1e12
    # by hand, a gate in saturation: 2/3 W L Cox with 4.148 nm of oxide, and 0.245 fF/um of overlap on each side
    oxide_pf_per_um2 = 3.9 * 8.854e-12 / 4.148e-9
    by_hand = width * (2 / 3 * switch["l_um"] * oxide_pf_per_um2 + 2 * 0.245e-3)
    assert expected == pytest.approx(by_hand, rel=0.15)
    printed = [line for line in lines if "pF of gate on switch A" in line]
    assert len(printed) == 1 and f"{expected:.2f} pF of gate on switch A when on at tt" in printed[0]
