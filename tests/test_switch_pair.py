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


def run_pair(tmp_path, corner, imod_ma, out_v):
    # switch A on at VIHREF, B off 0.6 V under it, OUT held at out_v and OUTB at 1.3 V
    deck = f"""* switch pair with A on
.include {SIM / 'switch_pair.spice'}
xpair out outb inp inn imset vihref vdd 0 switch_pair
vdd vdd 0 {CORNERS[corner].vdd}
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
let vihref_v = v(vihref)
let gain = @m.xpair.xmsa.msky130_fd_pr__nfet_01v8[gm]/@m.xpair.xmsa.msky130_fd_pr__nfet_01v8[gds]
print imod_ma off_ma tail_v vihref_v gain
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
