import re
import tomllib

import pytest

from bench import KIT, LIMITS, ROOT, corner_models, netlist_cell, run_spice
from reed_match import bias_driver, corners

DESIGN = tomllib.loads((ROOT / "designs/sky130/design.toml").read_text())
PREDICTED = {name: values for name, values in DESIGN["predicted"].items() if isinstance(values, dict)}
CORNERS = {corner.name: corner for corner in corners.read_limits(LIMITS).corners}
VIHREF = {corner.process: PREDICTED[name]["switch_vihref_v"] for name, corner in CORNERS.items()}
SIM = ROOT / "build/sky130/sim"
K = DESIGN["termination"]["k"]


@pytest.fixture(scope="module")
def driver():
    limits = corners.read_limits(LIMITS)
    return bias_driver.size(KIT, limits, K, VIHREF, DESIGN["switch_pair"]["imset_ratio"], bias=DESIGN["constant_gm"])


@pytest.fixture(scope="module")
def netlist(driver, tmp_path_factory):
    """The cell rendered and netlisted as the Makefile's simnet rule does."""
    return netlist_cell("bias_driver", {"source": "designs/sky130/design.toml", "driver": driver},
                        tmp_path_factory.mktemp("bias_driver"))


def mos(name, drain, gate, source, body, device):
    l, finger_w, fingers = device["l_um"], device["finger_w_um"], device["fingers"]
    return (f"x{name} {drain} {gate} {source} {body} {device['model']} L={l} W={finger_w * fingers:g} nf={fingers} "
            "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
            "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
            "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0")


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
                          f"alter {high} dc = 0", f"alter {low} dc = -0.6", "op",
                          f"let share_{state}_{imod} = -100*i(vg)/@m.xdriver.xmt.msky130_fd_pr__nfet_01v8[id]",
                          f"let tail_{state}_{imod} = 1000*@m.xdriver.xmt.msky130_fd_pr__nfet_01v8[id]",
                          f"print share_{state}_{imod} tail_{state}_{imod}"]
        control = "\n".join(lines)
        deck = f"""* bias driver on the switch pair's IMSET reference, VG held
{corner_models(corner)}.include {SIM / 'switch_pair.spice'}
.include {netlist}
xpair out outb pinp pinn imset vihref vdd 0 switch_pair
xdriver vg inp inn imset pb vdd 0 bias_driver
vdd vdd 0 {CORNERS[corner].vdd}
vout out 0 {PREDICTED[corner]['switch_out_low_v']}
voutb outb 0 1.3
epair pinp 0 vihref 0 1
bpair pinn 0 v = v(vihref) - 0.6
iimset vdd imset 0.2m
vg vg 0 1.05
* the inputs take their high level from the switch pair's VIHREF, as the pre-driver will
einn inn inn_level vihref 0 1
vinn inn_level 0 0
einp inp inp_level vihref 0 1
vinp inp_level 0 -0.6
* PB from a copy of the constant-gm bias's diode-connected mirror at its current
{mos("mirror", "pb", "pb", "vdd", "vdd", DESIGN["constant_gm"]["mp1"])}
ipb pb 0 {PREDICTED[corner]['bias_current_ua']}u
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


# At 10 mA the switch pair's reference tail sits in triode near 0.1 V and this tail some 35 mV above it
# at ff_cold, which the 5% does not hold.
@pytest.mark.parametrize("imod, corner", [
    (40, "tt"), (40, "ss_hot"), (40, "ff_cold"), (10, "tt"), (10, "ss_hot"),
    pytest.param(10, "ff_cold", marks=pytest.mark.xfail(strict=True, reason="tail 1.512 mA against 1.429 mA, +5.9%")),
])
def test_tail_carries_imod_over_k(measured, corner, imod):
    assert measured(corner)[f"tail_on_{imod}"] == pytest.approx(imod / K, rel=0.05)


@pytest.mark.parametrize("k, vihref, message", [
    ("seven", VIHREF, "k must be a number above 1, not 'seven'"),
    (K, {"tt": 1.272, "ff": 1.174}, "no VIHREF for corner ss_hot or process ss"),
    (K, dict(VIHREF, ff="1.174"), "VIHREF at ff_cold must be a level"),
])
def test_garbled_input_stops_the_sizing(k, vihref, message):
    with pytest.raises(corners.SizingError, match=re.escape(message)):
        bias_driver.size(KIT, corners.read_limits(LIMITS), k, vihref)
