import importlib.util
import inspect
import re

import numpy as np
import pytest

from bench import ROOT, run_deck
from reed_match import corners, equations

LIB = ROOT / "benches/lib"
SPEC = importlib.util.spec_from_file_location("prbs7", LIB / "prbs7.py")
PRBS7 = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(PRBS7)


def run(tmp_path, body, includes):
    lines = ["* benches/lib under test"] + [f".include {LIB / name}" for name in includes] + [body, ".end", ""]
    path = tmp_path / "deck.sp"
    path.write_text("\n".join(lines))
    return run_deck(path, tmp_path)


def test_data_source_is_what_its_generator_writes():
    assert (LIB / "data.sp").read_text() == PRBS7.deck()


def test_prbs7_pattern():
    bits = PRBS7.prbs7(254)
    period = bits[:127]
    assert bits[127:] == period
    assert sum(period) == 64

    # x^7 + x^6 + 1: each bit is the sum of the bits seven and six before it
    assert all(bits[n + 7] == bits[n] ^ bits[n + 1] for n in range(247))
    runs = "".join(map(str, period + period[:7]))
    assert "1" * 7 in runs and "1" * 8 not in runs
    assert "0" * 6 in runs and "0" * 7 not in runs


def test_data_edges_and_levels(tmp_path):
    # The first bits are seven ones, so the first edge falls at 1.4 ns. A linear 50 ps ramp crosses
    # 80% and 20% 10 ps and 40 ps into it.
    body = """.param data_swing=0.6
vvihref vihref 0 1.5
xdata inp inn vihref data
rinp inp 0 1meg
rinn inn 0 1meg
.control
tran 1p 2n
meas tran p_high find v(inp) at=1n
meas tran n_low find v(inn) at=1n
meas tran fall_80 when v(inp)=1.38 fall=1
meas tran fall_20 when v(inp)=1.02 fall=1
meas tran rise_20 when v(inn)=1.02 rise=1
meas tran rise_80 when v(inn)=1.38 rise=1
.endc"""
    figures = run(tmp_path, body, ["data.sp"])
    scale = 1e6 / (1e6 + 50)
    assert figures["p_high"] == pytest.approx(1.5 * scale, abs=1e-3)
    assert figures["n_low"] == pytest.approx(0.9 * scale, abs=1e-3)
    assert figures["fall_80"] == pytest.approx(1385e-12, abs=1e-12)
    assert figures["fall_20"] - figures["fall_80"] == pytest.approx(30e-12, abs=1e-12)
    assert figures["rise_80"] - figures["rise_20"] == pytest.approx(30e-12, abs=1e-12)


def test_laser_load_by_hand(tmp_path):
    # DC: 3.3 V less 1.2 V behind 25 ohm into OUT held at 1 V. AC at 2.5 GHz: the bond wire in series
    # with 20 ohm and 5 ohm parallel 2 pF, the pin's 0.2 pF across the lot at OUT.
    body = """.param laser_supply=3.3
xlaser pkg laser
xpackage pkg out package
vout out 0 dc 1 ac 1
.control
op
let laser_ma = 1000*i(v.xlaser.vcurrent)
print laser_ma
ac lin 1 2.5g 2.5g
let z_real = real(-1/i(vout))
let z_imag = imag(-1/i(vout))
print z_real z_imag
.endc"""
    figures = run(tmp_path, body, ["laser.sp", "package.sp"])
    assert figures["laser_ma"] == pytest.approx(1e3 * (3.3 - 1.2 - 1.0) / 25, rel=1e-4)

    omega = 2 * np.pi * 2.5e9
    laser = 20 + 1 / (1 / 5 + 1j * omega * 2e-12) + 1j * omega * 0.5e-9
    expected = 1 / (1 / laser + 1j * omega * 0.2e-12)
    assert figures["z_real"] + 1j * figures["z_imag"] == pytest.approx(expected, rel=1e-4)


def test_dummy_load_by_hand(tmp_path):
    body = """vvdd vdd 0 1.8
voutb outb 0 1.3
xdummy outb vdd dummy
.control
op
let dummy_ma = -1000*i(vvdd)
print dummy_ma
.endc"""
    figures = run(tmp_path, body, ["package.sp", "dummy.sp"])
    assert figures["dummy_ma"] == pytest.approx(1e3 * 0.5 / 12.5, rel=1e-4)


@pytest.mark.parametrize("imod_ma", [10, 40])
def test_imset_and_rref(tmp_path, imod_ma):
    body = f""".param imod_ma={imod_ma}
.param rref_ohm=1020
vvdd vdd 0 1.8
vimset imset 0 0.7
xsource vdd imset imset_source
vrref rref 0 0.25
xrref rref 0 rref_load
.control
op
let imset_ua = 1e6*i(vimset)
let rref_ohm = -0.25/i(vrref)
print imset_ua rref_ohm
.endc"""
    figures = run(tmp_path, body, ["sources.sp"])
    assert figures["imset_ua"] == pytest.approx(1e3 * imod_ma / 200, rel=1e-6)
    assert figures["rref_ohm"] == pytest.approx(1020, rel=1e-6)


def spice_number(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def test_sizing_uses_the_bench_loads():
    # The sizing tool models the laser, bond wire and pin as the benches draw them. It keeps its own
    # copy of the figures, so the two must agree.
    params = dict(re.findall(r"(?m)^\.param (\w+)=(\S+)$", (LIB / "laser.sp").read_text()))
    elements = {line.split()[0]: line.split()[-1] for line in (LIB / "package.sp").read_text().splitlines()
                if line and line[0] in "lc"}
    assert corners.LASER_FORWARD == spice_number(params["laser_forward"])
    assert corners.LASER_OHM == spice_number(params["laser_ohm"]) + spice_number(params["damping_ohm"])
    defaults = inspect.signature(equations.package_plane).parameters
    assert defaults["bond_h"].default == spice_number(elements["lbond"])
    assert defaults["pin_f"].default == spice_number(elements["cpin"])
