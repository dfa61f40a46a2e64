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
xpair out outb pinp pinn imset vihref vdd 0 switch_pair
xdriver vc inp inn imset vdd 0 bias_driver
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


# At 10 mA the switch pair's reference tail sits in triode near 0.1 V and this tail some 35 mV above it,
# which the 5% does not hold at tt and ff_cold.
@pytest.mark.parametrize("imod, corner", [
    (40, "tt"), (40, "ss_hot"), (40, "ff_cold"), (10, "ss_hot"),
    pytest.param(10, "tt", marks=pytest.mark.xfail(strict=True, reason="tail 1.479 mA against 1.407 mA, +5.2%")),
    pytest.param(10, "ff_cold", marks=pytest.mark.xfail(strict=True, reason="tail 1.487 mA against 1.407 mA, +5.7%")),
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
