import math
import re
import tomllib

import numpy as np
import pytest

from bench import KIT, LIMITS, ROOT, corner_models, netlist_cell, run_spice
from reed_match import corners, emit, switch_pair

DESIGN = tomllib.loads((ROOT / "designs/sky130/design.toml").read_text())
PAIR = DESIGN["switch_pair"]
DRIVER_TAIL = DESIGN["bias_driver"]["tail"]
VIHREF = DESIGN["predicted"]["tt"]["switch_vihref_v"]
RESISTOR = KIT.resistor(switch_pair.RAMP)
TT = corners.nominal(corners.read_limits(LIMITS))

# nfet_01v8 by hand: 4.148 nm of oxide, 0.245 fF/um of overlap on each side
OXIDE_F_PER_UM2 = 3.9 * 8.854e-12 / 4.148e-9 * 1e-12
OVERLAP_F_PER_UM = 0.245e-15

GEOMETRY = ("ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' "
            "as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
            "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0")
TAIL_ID = "@m.xpair.xmt.msky130_fd_pr__nfet_01v8[id]"
STEP_AT = 1e-6


def limits():
    return corners.read_limits(LIMITS)


@pytest.fixture(scope="module")
def sized():
    return switch_pair.ramp(KIT, limits(), PAIR, [DRIVER_TAIL])


@pytest.fixture(scope="module")
def netlist(sized, tmp_path_factory):
    """The cell with its ramp resistor, rendered and netlisted as the Makefile's simnet rule does."""
    return netlist_cell("switch_pair", {"source": "designs/sky130/design.toml", "pair": dict(PAIR, **sized)},
                        tmp_path_factory.mktemp("switch_pair"))


# sizing against the hand figure

def test_ramp_is_ln9_rc_of_the_gates_on_imf(sized):
    ohm = RESISTOR.value(sized["ramp"]["l_um"], TT.res, TT.temp)
    assert sized["ramp_ohm"] == pytest.approx(ohm, rel=1e-3)
    assert sized["ramp_us"] == pytest.approx(5.0, rel=0.01)

    # saturated gates: two thirds of the channel plus both overlaps
    gates = [PAIR["tail"], PAIR["vihref_tail"], DRIVER_TAIL]
    farad = sum(device["finger_w_um"] * device["fingers"]
                * (2 / 3 * device["l_um"] * OXIDE_F_PER_UM2 + 2 * OVERLAP_F_PER_UM) for device in gates)
    assert sized["ramp_pf"] == pytest.approx(farad * 1e12, rel=0.15)
    assert sized["ramp_us"] == pytest.approx(math.log(9) * ohm * farad * 1e6, rel=0.15)


def test_symbol_puts_imf_after_vss(sized, netlist):
    pins = [name for name, _, _ in emit.symbol_pins((netlist.parent / "switch_pair.sym").read_text())]
    assert pins == ["OUT", "OUTB", "INP", "INN", "IMSET", "VIHREF", "VDD", "VSS", "IMF"]
    text = netlist.read_text()
    assert re.search(r"(?m)^\.subckt switch_pair OUT OUTB INP INN IMSET VIHREF VDD VSS IMF$", text)
    assert re.search(rf"(?m)^XRRAMP (IMF IMSET|IMSET IMF) VSS sky130_fd_pr__res_xhigh_po_0p35 "
                     rf"L={sized['ramp']['l_um']:g} ", text)
    assert re.search(r"(?m)^XMT TAIL IMF VSS VSS ", text)
    assert re.search(r"(?m)^XMVT PD IMF VSS VSS ", text)
    assert re.search(r"(?m)^XMRT TREF IMSET VSS VSS ", text)


# the ramp in ngspice

def crossing(time, values, level, after):
    """The first time after `after` at which values pass level, between samples."""
    index = np.nonzero((time > after) & (values >= level))[0][0]
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


@pytest.fixture(scope="module")
def simulated(netlist, tmp_path_factory):
    """The tail's drain current over a step of IMSET from 50 to 200 uA at tt, with OUT and OUTB held at
    1.2 V, A on at the predicted VIHREF and the bias driver's tail stood in on IMF."""
    folder = tmp_path_factory.mktemp("ramp")
    driver_w = DRIVER_TAIL["finger_w_um"] * DRIVER_TAIL["fingers"]
    deck = f"""* switch pair alone, IMSET stepped from 50 to 200 uA
{corner_models("tt")}.include {netlist}
xpair out outb inp inn imset vihref vdd 0 imf switch_pair
xdriver dtail imf 0 0 sky130_fd_pr__nfet_01v8 L={DRIVER_TAIL['l_um']} W={driver_w:g} nf={DRIVER_TAIL['fingers']}
+ {GEOMETRY}
vdtail dtail 0 {PAIR['tail_target_v']}
vdd vdd 0 1.8
vout out 0 1.2
voutb outb 0 1.2
vinp inp 0 {VIHREF}
vinn inn 0 {VIHREF - 0.6:.4f}
iimset vdd imset pwl(0 50u {STEP_AT:g} 50u {STEP_AT + 10e-9:g} 200u)
.control
save {TAIL_ID}
tran 20n 31u 0 20n
wrdata tail.txt {TAIL_ID}
.endc
.end
"""
    run_spice(deck, folder, "imset_ramp")
    data = np.loadtxt(folder / "tail.txt")
    return data[:, 0], data[:, 1]


def test_tail_current_ramps_as_predicted(sized, simulated):
    time, current = simulated
    start = np.interp(STEP_AT * 0.9, time, current)
    end = current[-1]
    # At 50 uA the reference tail sits in triode near 0.1 V while INP, held at the 40 mA VIHREF, puts the
    # tail node near 0.43 V, so the tail starts near 12 mA.
    assert start == pytest.approx(10e-3, rel=0.25)
    assert end == pytest.approx(40e-3, rel=0.05)
    assert abs(current[-1] - current[-20]) < 1e-3 * end

    rise = [crossing(time, current, start + share * (end - start), STEP_AT) for share in (0.1, 0.9)]
    assert (rise[1] - rise[0]) * 1e6 == pytest.approx(sized["ramp_us"], rel=0.25)


# the stop at the resistor's longest length

@pytest.mark.parametrize("share", [0.99, 1.01])
def test_stop_at_the_longest_resistor(sized, share):
    longest = RESISTOR.value(RESISTOR.lengths[-1], TT.res, TT.temp)
    ramp_time = share * math.log(9) * longest * sized["ramp_pf"] * 1e-12
    settings = switch_pair.Settings(ramp_time=ramp_time)
    if share < 1:
        result = switch_pair.ramp(KIT, limits(), PAIR, [DRIVER_TAIL], settings)
        # 1% under the longest value, whose heads make the length a little more than 1% shorter
        assert 0.98 * RESISTOR.lengths[-1] < result["ramp"]["l_um"] <= RESISTOR.lengths[-1]
        assert result["ramp_us"] == pytest.approx(ramp_time * 1e6, rel=0.01)
    else:
        with pytest.raises(corners.SizingError, match=rf"switch_pair ramp: a {ramp_time * 1e6:g} us IMSET ramp "
                                                      rf"on {sized['ramp_pf']:.2f} pF at IMF needs [0-9.]+ kohm of "
                                                      rf"res_xhigh_po_0p35, whose 0.5 to "
                                                      rf"{RESISTOR.lengths[-1]:g} um give"):
            switch_pair.ramp(KIT, limits(), PAIR, [DRIVER_TAIL], settings)


# garbled input

def without(table, key):
    return {name: value for name, value in table.items() if name != key}


@pytest.mark.parametrize("pair, extra, message", [
    (without(PAIR, "tail_target_v"), [DRIVER_TAIL], "switch_pair ramp: the switch pair has no tail_target_v"),
    (PAIR, [without(DRIVER_TAIL, "fingers")], "switch_pair ramp: extra gate 1 has no fingers"),
    (PAIR, [dict(DRIVER_TAIL, fingers=0)],
     "switch_pair ramp: extra gate 1 puts 0 pF on IMF; every gate there must add capacitance"),
    (dict(PAIR, vihref_tail=dict(PAIR["vihref_tail"], finger_w_um=-3.0)), [],
     "switch_pair ramp: vihref_tail: kit sky130: nfet_01v8 finger width = -3.0 is outside the table"),
    (dict(PAIR, vihref_tail=dict(PAIR["vihref_tail"], fingers=-16)), [],
     "switch_pair ramp: vihref_tail puts -"),
    (PAIR, [dict(DRIVER_TAIL, model="sky130_fd_pr__pfet_01v8")],
     "switch_pair ramp: extra gate 1 is a sky130_fd_pr__pfet_01v8, not an NMOS of kit sky130"),
])
def test_garbled_input_stops_the_ramp(pair, extra, message):
    with pytest.raises(corners.SizingError, match=re.escape(message)):
        switch_pair.ramp(KIT, limits(), pair, extra)
