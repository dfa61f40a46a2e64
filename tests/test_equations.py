import re

import numpy as np
import pytest
import skrf
from scipy.optimize import brentq

from bench import run_spice
from reed_match import equations as eq


# zin

def equation_3_9(frequency, gm, cgs, rg):
    s = 2j * np.pi * frequency
    return (1 + s * cgs * rg) / (gm + s * cgs)


FREQUENCIES = np.array([1e6, 1e8, 1e9, 2.5e9, 1e10])


def test_zin_is_equation_3_9_without_parasitics():
    z = eq.zin(FREQUENCIES, gm=0.04, cgs=0.3e-12, rg=150)
    assert z == pytest.approx(equation_3_9(FREQUENCIES, 0.04, 0.3e-12, 150), rel=1e-12)
    assert z[0] == pytest.approx(25, rel=1e-3)


def test_zin_adds_the_stack_in_series():
    z = eq.zin(FREQUENCIES, gm=1 / 17.5, cgs=0.25e-12, rg=160, rds=7.5)
    assert z == pytest.approx(equation_3_9(FREQUENCIES, 1 / 17.5, 0.25e-12, 160) + 7.5, rel=1e-12)


def test_zin_at_low_frequency():
    parts = dict(gm=0.0457, cgs=0.25e-12, rg=160, rds=7.5, gds=2e-3, cgd=0.06e-12, c_out=0.5e-12,
                 c_vg=0.08e-12, c_mid=0.3e-12)
    dc = 7.5 + 1 / (0.0457 + 2e-3)
    assert eq.zin(0.0, **parts) == pytest.approx(dc, rel=1e-12)
    assert eq.zin(1e3, **parts) == pytest.approx(dc, rel=1e-6)
    assert eq.zin(0.0, r_shunt=1e3, c_shunt=40e-12, **parts) == pytest.approx(dc, rel=1e-12)

    # Ma1's body at ground: its source at 7.5 ohm times the current draws 8 mS more from it
    assert eq.zin(0.0, gmb=8e-3, **parts) == pytest.approx(7.5 + (1 + 8e-3 * 7.5) / (0.0457 + 2e-3), rel=1e-12)


def test_zin_by_hand_with_mid_grounded():
    # With rds at zero MID is ground, leaving OUT and VG. At w = 1e10 rad/s, in mS,
    # a = 1/rg + jw cgd = 10 + 1j and b = jw (cgs + c_vg) = 10j. VG = OUT a/(a + b), so
    # Yin = gds + a (gm + b)/(a + b) = 2 + (390 + 140j)/(10 + 11j) = (5882 - 2890j)/221 mS
    # and Zin = 221e3 (5882 + 2890j)/42950024 ohm, about 30.27 + 14.87j.
    z = eq.zin(1e10 / (2 * np.pi), gm=0.04, cgs=0.6e-12, rg=100, gds=2e-3, cgd=0.1e-12, c_vg=0.4e-12)
    assert z == pytest.approx(221e3 * (5882 + 2890j) / 42950024, rel=1e-9)


def test_zin_guard_at_zero_rds_is_continuous():
    parts = dict(gm=0.04, cgs=0.3e-12, rg=150, gds=1e-3, cgd=0.05e-12, c_mid=0.2e-12)
    assert eq.zin(FREQUENCIES, **parts) == pytest.approx(eq.zin(FREQUENCIES, rds=1e-9, **parts), rel=1e-6)


def test_zin_keeps_the_shape_of_frequency():
    assert isinstance(eq.zin(1e9, gm=0.04, cgs=0.3e-12, rg=150), complex)
    grid = FREQUENCIES[:4].reshape(2, 2)
    assert eq.zin(grid, gm=0.04, cgs=0.3e-12, rg=150).shape == (2, 2)


def ma1_lines(parts, drain="out"):
    """Ma1 over Ma2 and the capacitance at OUT and VG, as deck lines; drain is where Ma1's own current
    enters, so that a meter can sit between it and OUT."""
    return f"""cgd vg out {parts['cgd']}
cvg vg 0 {parts['c_vg']}
cout out 0 {parts['c_out']}
gma1 {drain} mid vg mid {parts['gm']}
gmb1 {drain} mid 0 mid {parts['gmb']}
rgds {drain} mid {1 / parts['gds']}
cgs vg mid {parts['cgs']}
rds mid 0 {parts['rds']}
cmid mid 0 {parts['c_mid']}
"""


def coupling_lines(parts):
    """Rg to VC, Cc, Rbias and the load at VC, as deck lines."""
    return f"""rg out vc {parts['rg']}
cc vc vg {parts['cc']}
rbias vg 0 {parts['rbias']}
cvc vc 0 {parts['c_vc']}
rvc vc 0 {1 / parts['g_vc']}
"""


def test_zin_against_ngspice(tmp_path):
    parts = dict(gm=0.0457, cgs=0.25e-12, rg=160, rds=7.5, gds=1 / 500, cgd=0.06e-12, c_out=0.5e-12,
                 c_vg=0.08e-12, c_mid=0.3e-12, r_shunt=1e3, c_shunt=40e-12, gmb=8e-3)
    deck = f"""termination cell small-signal network
iin 0 out dc 0 ac 1
rg out vg {parts['rg']}
{ma1_lines(parts)}rshunt out feed {parts['r_shunt']}
cshunt feed 0 {parts['c_shunt']}
.control
ac lin 1 1e9 1e9
let zin_real = real(v(out))
let zin_imag = imag(v(out))
print zin_real zin_imag
.endc
.end
"""
    figures = run_spice(deck, tmp_path)[0]
    simulated = figures["zin_real"] + 1j * figures["zin_imag"]
    assert eq.zin(1e9, **parts) == pytest.approx(simulated, rel=5e-3)


def test_zin_rejects_bad_input():
    with pytest.raises(ValueError):
        eq.zin(1e9, gm=0.04, cgs=0.3e-12, rg=-150)
    with pytest.raises(ValueError):
        eq.zin(1e9, gm=0.04, cgs=-0.3e-12, rg=150)
    with pytest.raises(ValueError):
        eq.zin(1e9, gm=0.04, cgs=0.3e-12, rg=150, r_shunt=1e3)
    with pytest.raises(ValueError):
        eq.zin(1e9, gm=0.04, cgs=0.3e-12, rg=150, c_shunt=40e-12)
    with pytest.raises(ValueError):
        eq.zin(-1e9, gm=0.04, cgs=0.3e-12, rg=150)


# the AC-coupled gate

COUPLED = dict(gm=0.0457, cgs=0.25e-12, rg=150, rds=7.5, gds=2e-3, cgd=0.06e-12, c_out=0.5e-12, c_vg=0.03e-12,
               c_mid=0.3e-12, gmb=8e-3, cc=5e-12, rbias=20e3, c_vc=0.11e-12, g_vc=0.1e-3)


def test_coupled_gate_at_dc_is_a_current_source():
    # Cc is open, so VG sits at VGB and Ma1 over Ma2 is a current source; Rg ends on VC, which has
    # only g_vc, so Rg and g_vc form a path of their own beside it
    stack = 7.5 + (1 + (0.0457 + 8e-3) * 7.5) / 2e-3
    side = 150 + 1 / 0.1e-3
    assert eq.zin(0.0, **COUPLED) == pytest.approx(1 / (1 / stack + 1 / side), rel=1e-9)


def test_coupled_gate_with_cc_short_is_the_plain_cell():
    # with Cc far larger and Rbias far higher, VC and VG are one node in the band
    plain = dict(COUPLED, c_vg=COUPLED["c_vg"] + COUPLED["c_vc"])
    for key in ("cc", "rbias", "c_vc", "g_vc"):
        plain.pop(key)
    short = dict(COUPLED, cc=1e-6, rbias=1e12, g_vc=0.0)
    assert eq.zin(FREQUENCIES[1:], **short) == pytest.approx(eq.zin(FREQUENCIES[1:], **plain), rel=1e-4)


def test_coupled_gate_against_ngspice(tmp_path):
    deck = f"""termination cell small-signal network with the gate AC-coupled
iin 0 out dc 0 ac 1
{coupling_lines(COUPLED)}{ma1_lines(COUPLED)}.control
ac lin 3 1e6 1e9
let zin_real = real(v(out))
let zin_imag = imag(v(out))
print zin_real[0] zin_imag[0] zin_real[2] zin_imag[2]
.endc
.end
"""
    output = run_spice(deck, tmp_path)[1]
    values = [float(value) for value in re.findall(r"= (\S+)", output)[-4:]]
    assert eq.zin(1e6, **COUPLED) == pytest.approx(values[0] + 1j * values[1], rel=5e-3)
    assert eq.zin(1e9, **COUPLED) == pytest.approx(values[2] + 1j * values[3], rel=5e-3)


def test_ac_share_by_hand():
    # Ma1 ideal (gm, gds, no capacitance, rds and the package left out), Cc a short and Rbias open:
    # VC = VG and Rg carries 1/k into OUT's node, so
    # v_out (1/z0 + gm + gds) = -1 + 1/k - gm rg/k, the load takes -v_out/z0 and Ma1 gm v_vc + gds v_out
    gm, gds, rg, k, z0 = 0.05, 2e-3, 150.0, 6.8, 25.0
    load, ma1 = eq.ac_share(1e8, gm=gm, cgs=0.0, rg=rg, k=k, z0=z0, gds=gds, cc=1e-3, rbias=1e15, bond_h=0.0,
                            pin_f=0.0)
    out = (-1 + 1 / k - gm * rg / k) / (1 / z0 + gm + gds)
    vc = out + rg / k
    assert load == pytest.approx(-out / z0, rel=1e-6)
    assert ma1 == pytest.approx(gm * vc + gds * out, rel=1e-6)

    # with k = 1 + rg/z0 and no gds VC stays still and the share is rg/(rg + z0)
    load, ma1 = eq.ac_share(1e8, gm=gm, cgs=0.0, rg=rg, k=1 + rg / z0, z0=z0, cc=1e-3, rbias=1e15, bond_h=0.0,
                            pin_f=0.0)
    assert load == pytest.approx(rg / (rg + z0), rel=1e-6)
    assert abs(ma1) < 1e-9


def test_ac_share_against_ngspice(tmp_path):
    k = 6.5
    deck = f"""termination cell driven by the switch and the bias driver in anti-phase into z0
isw out 0 dc 0 ac 1
idrv 0 vc dc 0 ac {1 / k}
{coupling_lines(COUPLED)}vma1 out d1 0
{ma1_lines(COUPLED, drain="d1")}cpin out 0 0.2p
lbond out pkg 0.5n
vload pkg load 0
rload load 0 25
.control
ac lin 1 1e8 1e8
let share = mag(i(vload))
let swing = mag(i(vma1))
print share swing
.endc
.end
"""
    figures = run_spice(deck, tmp_path)[0]
    load, ma1 = eq.ac_share(1e8, k=k, z0=25.0, **COUPLED)
    assert abs(load) == pytest.approx(figures["share"], rel=1e-3)
    assert abs(ma1) == pytest.approx(figures["swing"], rel=1e-3)


def test_coupled_gate_rejects_bad_input():
    with pytest.raises(ValueError, match="cc and rbias go together"):
        eq.zin(1e9, gm=0.04, cgs=0.3e-12, rg=150, cc=5e-12)
    with pytest.raises(ValueError, match="c_vc and g_vc need the coupled gate"):
        eq.zin(1e9, gm=0.04, cgs=0.3e-12, rg=150, c_vc=0.1e-12)
    with pytest.raises(ValueError, match="rbias must be positive"):
        eq.zin(1e9, gm=0.04, cgs=0.3e-12, rg=150, cc=5e-12, rbias=0.0)
    with pytest.raises(ValueError, match="k must be positive"):
        eq.ac_share(1e8, gm=0.04, cgs=0.3e-12, rg=150, k=-7.0, z0=25.0)


# package plane and reflection

def test_return_loss_of_20_ohm_at_25():
    assert eq.return_loss_db(20, 25) == pytest.approx(20 * np.log10(9))
    assert eq.reflection(20, 25) == pytest.approx(-1 / 9)
    assert eq.reflection(25, 20) == pytest.approx(1 / 9)


def test_package_plane_without_package_is_the_die():
    z = np.array([20, 25 + 5j, 30 - 12j])
    assert eq.package_plane(z, FREQUENCIES[:3], bond_h=0, pin_f=0) == pytest.approx(z)


def test_pin_sits_on_the_die_side_of_the_bond_wire():
    # An open die leaves the pin and bond wire in series, which short at their resonance.
    resonance = 1 / (2 * np.pi * np.sqrt(0.5e-9 * 0.2e-12))
    assert abs(eq.package_plane(1e15, resonance)) < 1e-3
    assert abs(eq.package_plane(20, 0.0)) == pytest.approx(20)


def test_reflection_rejects_bad_reference():
    with pytest.raises(ValueError):
        eq.reflection(20, -25)


# renormalisation

@pytest.fixture
def two_port():
    random = np.random.default_rng(7)
    raw = random.normal(size=(5, 2, 2)) + 1j * random.normal(size=(5, 2, 2))
    return 0.3 * (raw + raw.transpose(0, 2, 1)) / 2


@pytest.mark.parametrize("z_from, z_to", [(50, 25), (25, 75)])
def test_renormalise_matches_scikit_rf(two_port, z_from, z_to):
    expected = skrf.network.renormalize_s(two_port, z_from, z_to)
    assert eq.renormalise(two_port, z_from, z_to) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("z_from, z_to", [([50, 50], [50, 25]), ([25, 50], [75, 50]), ([50, 50], 25)])
def test_renormalise_port_by_port_matches_scikit_rf(two_port, z_from, z_to):
    expected = skrf.network.renormalize_s(two_port, z_from, z_to)
    assert eq.renormalise(two_port, z_from, z_to) == pytest.approx(expected, abs=1e-12)


def test_renormalise_one_port_of_two_by_hand():
    # with port 1 left at its 50 ohm, port 2's reflection moves as a one-port's does
    s = np.array([[0.2 + 0.1j, 0.05j], [0.05j, -1 / 9]])
    assert eq.renormalise(s, [50, 50], [50, 25])[1, 1] == pytest.approx(15 / 65 + 0j, abs=1e-12)


def test_renormalise_one_port_by_hand():
    # a 40 ohm load reads (40 - 50)/90 at 50 ohm and (40 - 25)/65 at 25 ohm
    assert eq.renormalise([[-1 / 9]], 50, 25)[0, 0] == pytest.approx(15 / 65)
    assert eq.renormalise([[15 / 65]], 25, 50)[0, 0] == pytest.approx(-1 / 9)


def test_renormalise_round_trip(two_port):
    there = eq.renormalise(two_port, 50, 25)
    assert np.abs(there - two_port).max() > 0.01
    assert eq.renormalise(there, 25, 50) == pytest.approx(two_port, abs=1e-12)


def test_renormalise_rejects_bad_input(two_port):
    with pytest.raises(ValueError):
        eq.renormalise(np.zeros((3, 2, 3)), 50, 25)
    with pytest.raises(ValueError):
        eq.renormalise(np.zeros(2), 50, 25)
    with pytest.raises(ValueError):
        eq.renormalise(two_port, 50, -25)
    with pytest.raises(ValueError, match="one for each of 2 ports"):
        eq.renormalise(two_port, [50, 50, 50], 25)
    with pytest.raises(ValueError, match="positive and real"):
        eq.renormalise(two_port, [50, 0], 25)


# constant-gm stack and k

def test_rds_constant_gm_by_hand():
    # sqrt(4) 2000 / (2 (sqrt(4) - 1) 400) = 4000/800
    assert eq.rds_constant_gm(4, 400, 2000) == pytest.approx(5)
    assert eq.rds_constant_gm(400, 4, 2000) == pytest.approx(20 * 2000 / (2 * 19 * 4))
    assert eq.b_for_rds(5, 4, 2000) == pytest.approx(400)
    assert eq.b_for_rds(eq.rds_constant_gm(2.5, 37, 1800), 2.5, 1800) == pytest.approx(37)


@pytest.mark.parametrize("a", [1, 0.5])
def test_constant_gm_needs_a_above_one(a):
    with pytest.raises(ValueError):
        eq.rds_constant_gm(a, 400, 2000)
    with pytest.raises(ValueError):
        eq.b_for_rds(5, a, 2000)


def test_k_for():
    assert eq.k_for(150, 25) == pytest.approx(7)
    assert eq.k_for(25, 150) == pytest.approx(1 + 1 / 6)
    with pytest.raises(ValueError):
        eq.k_for(-150, 25)


# delivered share

IDEAL_MA1 = dict(gm=1 / 17.5, gds=0.0, rds=7.5)


@pytest.mark.parametrize("rg", [150, 200])
def test_delivered_share_ideal(rg):
    assert eq.delivered_share(rg=rg, k=eq.k_for(rg, 25), z0=25, **IDEAL_MA1) == pytest.approx(rg / (rg + 25))


def test_larger_rg_delivers_more():
    low = eq.delivered_share(rg=150, k=7, z0=25, **IDEAL_MA1)
    high = eq.delivered_share(rg=200, k=9, z0=25, **IDEAL_MA1)
    assert low == pytest.approx(6 / 7)
    assert high == pytest.approx(8 / 9)


def test_delivered_share_with_rg_at_its_low_corner():
    # k stays 1 + 160/25 = 7.4 while rg falls 15% to 136. With G = H = 1/25 the share is
    # (1 - 1/7.4 + 5.44/7.4)/2 = (1 + 4.44/7.4)/2 = 0.8, against 136/161 with k following rg.
    assert eq.delivered_share(rg=136, k=7.4, z0=25, **IDEAL_MA1) == pytest.approx(0.8)
    assert eq.delivered_share(rg=136, k=eq.k_for(136, 25), z0=25, **IDEAL_MA1) == pytest.approx(136 / 161)


def test_delivered_share_against_ngspice(tmp_path):
    gm, gds, gmb, rds, rg, k, z0, imod = 0.0457, 1 / 500, 8e-3, 7.5, 136, 7.4, 25, 0.040
    deck = f"""two data states of the termination
vlaser supply 0 2.1
rlaser supply out {z0}
rg out vg {rg}
gma1 out mid vg mid {gm}
gmb1 out mid 0 mid {gmb}
rgds out mid {1 / gds}
rds mid 0 {rds}
iswitch out 0 dc {imod}
ibias vg 0 dc 0
.control
op
let laser_on = -i(vlaser)
print laser_on
alter iswitch dc = 0
alter ibias dc = {imod / k}
op
let laser_off = -i(vlaser)
print laser_off
.endc
.end
"""
    figures = run_spice(deck, tmp_path)[0]
    share = (figures["laser_on"] - figures["laser_off"]) / imod
    assert eq.delivered_share(gm, gds, rds, rg, k, z0, gmb) == pytest.approx(share, rel=1e-3)
    assert eq.delivered_share(gm, gds, rds, rg, k, z0) != pytest.approx(share, rel=1e-3)
    assert share < 136 / 161


def test_delivered_share_rejects_bad_input():
    with pytest.raises(ValueError):
        eq.delivered_share(rg=-150, k=7, z0=25, **IDEAL_MA1)
    with pytest.raises(ValueError):
        eq.delivered_share(rg=150, k=7, z0=0, **IDEAL_MA1)


# compensation current

def test_compensation_current_by_hand():
    # Rg = 6.4 x 25 = 160 ohm. At Vo = 0.85 V, -0.25/160 - 0.04/7.4 = -1.5625 mA - 5.4054 mA.
    ic = eq.compensation_current(vo=0.85, vg=1.1, k=7.4, z0=25, io=0.040)
    assert ic == pytest.approx(-1.5625e-3 - 0.04 / 7.4)
    assert ic < 0


def test_compensation_current_at_out_high_is_the_low_state_deficit():
    # OUT high is OUT low plus Io Rg/k, so Ic is the current that Rg takes from Vg at OUT low.
    high = 0.85 + 0.040 * 160 / 7.4
    assert eq.compensation_current(vo=high, vg=1.1, k=7.4, z0=25, io=0.040) == pytest.approx(-0.25 / 160)


def test_compensation_current_sign_both_ways():
    assert eq.compensation_current(vo=1.75, vg=1.1, k=7.4, z0=25, io=0.010) > 0
    assert eq.compensation_current(vo=1.1, vg=1.75, k=7.4, z0=25, io=0.010) < 0
    with pytest.raises(ValueError):
        eq.compensation_current(vo=1.75, vg=1.1, k=1, z0=25, io=0.010)


# shunt peaking

def test_shunt_peaking_at_dc_is_r():
    assert eq.shunt_peaking(0.0, 50, 2e-9, 0.3e-12) == pytest.approx(50)


def test_no_inductor_no_extension():
    assert eq.peaking_m(50, 0, 0.3e-12) == np.inf
    assert eq.bandwidth_ratio(np.inf) == 1
    assert eq.bandwidth_ratio(1e6) == pytest.approx(1, abs=1e-5)


def test_bandwidth_ratio_matches_table_3_2():
    assert eq.bandwidth_ratio(np.sqrt(2)) == pytest.approx(1.85, abs=0.005)
    assert eq.bandwidth_ratio(2.41) == pytest.approx(1.72, abs=0.005)


@pytest.mark.parametrize("m", [0.5, np.sqrt(2), 2.41, 3.1, 10])
def test_bandwidth_ratio_is_the_3_db_point_of_equation_3_13(m):
    r, c = 50, 0.3e-12
    l = r * r * c / m
    assert eq.peaking_m(r, l, c) == pytest.approx(m)
    corner = 1 / (2 * np.pi * r * c)

    def excess(ratio):
        return abs(eq.shunt_peaking(ratio * corner, r, l, c)) - r / np.sqrt(2)

    grid = np.linspace(0.01, 5, 5000)
    last_above = grid[np.nonzero([excess(x) > 0 for x in grid])[0][-1]]
    assert brentq(excess, last_above, 5) == pytest.approx(eq.bandwidth_ratio(m), rel=1e-6)
