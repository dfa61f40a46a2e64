import tomllib

import numpy as np
import pytest

from bench import ROOT, DeckError, run_deck

BOND_WIRE = 0.5e-9
PIN = 0.2e-12
IMOD = 40e-3
FORWARD = 1.2
LASER_OHM = 25.0

DESIGN = tomllib.loads((ROOT / "designs/sky130/design.toml").read_text())["termination"]
KFAC = DESIGN["k"] / (1 + DESIGN["rg_ohm"] / DESIGN["z0_ohm"])
# every stub sinks 10 mS times VGB and 1 mS times OUT into VSS, beside its own load
GM = 10e-3
GOUT = 1e-3


def package_plane(load, frequency):
    """The load seen through the pin capacitance and bond wire."""
    omega = 2 * np.pi * frequency
    pad = 1 / (1 / load + 1j * omega * PIN)
    return pad + 1j * omega * BOND_WIRE


def expected(load_of):
    frequency = 10 ** np.linspace(7, np.log10(2.5e9), 1000)
    frequency = np.append(frequency, 1e8)
    z = package_plane(load_of(frequency), frequency)
    return_loss = -20 * np.log10(np.abs((z - 25) / (z + 25)))
    return abs(z[-1]), return_loss.min(), frequency[return_loss.argmin()]


def resistive(f):
    return 1 / (1 / 20 + GOUT + 0 * f)


def series_c(f):
    return 1 / (1 / (22 + 1 / (2j * np.pi * f * 400e-12)) + GOUT)


def run_stub(tmp_path, stub, sink_ma=0, supply=3.3, output_wanted=False):
    include = ".include ../build/sky130/termination.spice"
    replace = {include: f".include {ROOT / 'tests/cases' / stub}", ".param sink_ma=0": f".param sink_ma={sink_ma}",
               ".param laser_supply=3.3": f".param laser_supply={supply}"}
    return run_deck("termination_cell.sp", tmp_path, replace, output_wanted=output_wanted)


def held_by_hand(k, supply=3.3):
    """VGB and OUT in both states of a stub that sinks GM VGB + GOUT OUT into VSS, where the mean of
    that over the two states is the design current. OUT carries the laser's current less the stub's,
    the switch's and, with the switch off, Imod/k."""
    laser = supply - FORWARD
    pulls = (IMOD / k, IMOD)
    current = DESIGN["ma1_current_ma"] * 1e-3

    # OUT = (laser - 25 (GM VGB + pull)) / (1 + 25 GOUT), and the mean of GM VGB + GOUT OUT is current
    spread = 1 + LASER_OHM * GOUT
    vgb = (current - GOUT * np.mean([(laser - LASER_OHM * pull) / spread for pull in pulls])) \
        / (GM - GOUT * LASER_OHM * GM / spread)
    out = [(laser - LASER_OHM * (GM * vgb + pull)) / spread for pull in pulls]
    return vgb, out


def test_resistive_load_worst_at_top_of_band(tmp_path):
    zout, least, at = expected(resistive)
    assert at > 2e9
    figures = run_stub(tmp_path, "termination_stub_resistive.sp")
    assert figures["zout_100m_ohm"] == pytest.approx(zout, rel=1e-3)
    assert figures["rl_min_db"] == pytest.approx(least, abs=0.02)
    assert figures["rl_min_hz"] == pytest.approx(2.5e9)


def test_series_capacitor_worst_at_bottom_of_band(tmp_path):
    zout, least, at = expected(series_c)
    assert at < 1.1e7
    figures = run_stub(tmp_path, "termination_stub_series_c.sp")
    assert figures["zout_100m_ohm"] == pytest.approx(zout, rel=1e-3)
    assert figures["rl_min_db"] == pytest.approx(least, abs=0.02)
    assert figures["rl_min_hz"] == pytest.approx(1e7)


@pytest.mark.parametrize("stub, load_of", [("termination_stub_resistive.sp", resistive),
                                           ("termination_stub_series_c.sp", series_c)])
def test_impedance_inside_the_package(tmp_path, stub, load_of):
    figures = run_stub(tmp_path, stub)
    assert figures["zin_100m_ohm"] == pytest.approx(abs(load_of(1e8)), rel=1e-3)
    assert figures["zin_2g5_ohm"] == pytest.approx(abs(load_of(2.5e9)), rel=1e-3)
    assert figures["zout_1m_ohm"] == pytest.approx(abs(load_of(1e6)), rel=1e-3)


@pytest.mark.parametrize("stub, over_30", [("termination_stub_resistive.sp", None),
                                           ("termination_stub_series_c.sp", 18.62e6)])
def test_where_zout_passes_30_ohm(tmp_path, stub, over_30):
    # The series stub's 22 ohm and 400 pF beside 1 kohm pass 30 ohm under 18.62 MHz, where |Z| = 30;
    # the bench reads the highest point of its 50-a-decade sweep still over it.
    figures = run_stub(tmp_path, stub)
    if over_30 is None:
        assert figures["zout_30_hz"] == 0
    else:
        assert over_30 / 10 ** (1 / 50) < figures["zout_30_hz"] <= over_30


def test_loaded_variant_adds_the_stage_load(tmp_path):
    # The stub ties VC to OUT, so the capacitance of the loaded variant at VC adds to that at OUT.
    added = DESIGN["loaded_out_pf"] * 1e-12 + DESIGN["loaded_vc_ff"] * 1e-15
    _, least, _ = expected(lambda f: 1 / (1 / resistive(f) + 2j * np.pi * f * added))
    figures = run_stub(tmp_path, "termination_stub_resistive.sp")
    assert figures["rl_loaded_min_db"] == pytest.approx(least, abs=0.02)


@pytest.mark.parametrize("sink_ma", [0, 40])
def test_vgb_search_by_hand(tmp_path, sink_ma):
    figures = run_stub(tmp_path, "termination_stub_resistive.sp", sink_ma)
    k = figures["k"]
    assert figures["rg_ohm"] == pytest.approx(DESIGN["rg_ohm"], rel=0.05)
    assert k == pytest.approx(KFAC * (1 + figures["rg_ohm"] / DESIGN["z0_ohm"]), rel=1e-6)
    vgb, out = held_by_hand(k)
    assert figures["vgb_v"] == pytest.approx(vgb, abs=2e-4)
    assert figures["vg_v"] == pytest.approx(vgb, abs=2e-4)
    assert figures["out_v"] == pytest.approx(out[1] if sink_ma else out[0], abs=1e-3)
    assert figures["vc_v"] == pytest.approx(figures["out_v"], abs=1e-4)

    # Ma1's stand-in carries GM VGB + GOUT OUT in each state
    currents = [GM * vgb + GOUT * level for level in out]
    assert figures["ma1_high_ma"] == pytest.approx(1e3 * currents[0], abs=2e-3)
    assert figures["ma1_step_pct"] == pytest.approx(100 * (currents[0] - currents[1]) / currents[0], abs=0.02)


def test_laser_supply_moves_out(tmp_path):
    figures = run_stub(tmp_path, "termination_stub_resistive.sp", supply=3.135)
    _, out = held_by_hand(figures["k"], 3.135)
    assert figures["out_v"] == pytest.approx(out[0], abs=1e-3)


def test_ac_share_by_hand(tmp_path):
    # 1 A sunk at OUT and 1/k A less out of VC, which the stub ties to OUT, so 1 - 1/k A into the stub
    # in parallel with the Z0 load behind the pin and bond wire; the stub's own VSS carries its part.
    figures = run_stub(tmp_path, "termination_stub_resistive.sp")
    k = figures["k"]
    s = 2j * np.pi * 100e6
    line = 1 / (25 + s * BOND_WIRE)
    out = -(1 - 1 / k) / (1 / resistive(100e6) + s * PIN + line)
    assert figures["share_ac_pct"] == pytest.approx(100 * abs(out * line), rel=1e-3)
    assert figures["ma1_ac_pct"] == pytest.approx(100 * abs(out / resistive(100e6)), rel=1e-3)


def test_search_that_cannot_move_the_current_fails(tmp_path):
    figures, output = run_stub(tmp_path, "termination_stub_vgb_fixed.sp", output_wanted=True)
    assert "VGB search left" in output
    assert "zout_100m_ohm" not in figures
    assert "rl_min_db" not in figures


def test_renormalisation_by_hand(tmp_path):
    # With the package a plain connection, the 50 ohm port sees the stub's 19.6 ohm, which the deck
    # must renormalise against 25 ohm. The bias tee's 1 mH and 1 uF and the stub's 1 uF add under
    # 0.02 ohm of reactance at 10 MHz, which moves it by far less than 0.005 dB.
    replace = {".include ../build/sky130/termination.spice": f".include {ROOT / 'tests/cases/termination_stub_resistive.sp'}",
               ".include lib/package.sp": f".include {ROOT / 'tests/cases/package_through.sp'}"}
    figures = run_deck("termination_cell.sp", tmp_path, replace)
    load = resistive(0)
    assert figures["zout_100m_ohm"] == pytest.approx(load, rel=1e-3)
    assert figures["rl_min_db"] == pytest.approx(-20 * np.log10(abs((load - 25) / (load + 25))), abs=0.005)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(DeckError, match="Could not find include file .*no_such_stub.sp"):
        run_stub(tmp_path, "no_such_stub.sp")


def test_garbled_cell_fails(tmp_path):
    with pytest.raises(DeckError, match="not a valid resistor instance line"):
        run_stub(tmp_path, "termination_stub_garbled.sp")
