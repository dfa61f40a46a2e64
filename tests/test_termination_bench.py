import tomllib

import numpy as np
import pytest

from bench import ROOT, DeckError, run_deck

BOND_WIRE = 0.5e-9
PIN = 0.2e-12
IMOD = 40e-3
LASER = 3.3 - 1.2

# every stub's replica draws 1 mS times its gate voltage
DESIGN = tomllib.loads((ROOT / "designs/sky130/design.toml").read_text())["termination"]
REPLICA_GATE = DESIGN["ma1_current_ma"] / DESIGN["replica_ratio"]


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


def run_stub(tmp_path, stub, sink_ma=0, output_wanted=False):
    include = ".include ../build/sky130/termination.spice"
    replace = {include: f".include {ROOT / 'tests/cases' / stub}", ".param sink_ma=0": f".param sink_ma={sink_ma}"}
    return run_deck("termination_cell.sp", tmp_path, replace, output_wanted=output_wanted)


def test_resistive_load_worst_at_top_of_band(tmp_path):
    zout, least, at = expected(lambda f: 20 + 0 * f)
    assert at > 2e9
    figures = run_stub(tmp_path, "termination_stub_resistive.sp")
    assert figures["zout_100m_ohm"] == pytest.approx(zout, rel=1e-3)
    assert figures["rl_min_db"] == pytest.approx(least, abs=0.02)
    assert figures["rl_min_hz"] == pytest.approx(2.5e9)


def test_series_capacitor_worst_at_bottom_of_band(tmp_path):
    zout, least, at = expected(lambda f: 22 + 1 / (2j * np.pi * f * 400e-12))
    assert at < 1.1e7
    figures = run_stub(tmp_path, "termination_stub_series_c.sp")
    assert figures["zout_100m_ohm"] == pytest.approx(zout, rel=1e-3)
    assert figures["rl_min_db"] == pytest.approx(least, abs=0.02)
    assert figures["rl_min_hz"] == pytest.approx(1e7)


@pytest.mark.parametrize("stub, load_of", [
    ("termination_stub_resistive.sp", lambda f: 20 + 0 * f),
    ("termination_stub_series_c.sp", lambda f: 22 + 1 / (2j * np.pi * f * 400e-12)),
])
def test_impedance_inside_the_package(tmp_path, stub, load_of):
    figures = run_stub(tmp_path, stub)
    assert figures["zin_100m_ohm"] == pytest.approx(abs(load_of(1e8)), rel=1e-3)
    assert figures["zin_2g5_ohm"] == pytest.approx(abs(load_of(2.5e9)), rel=1e-3)


def test_loaded_variant_adds_half_a_picofarad_at_out(tmp_path):
    _, least, _ = expected(lambda f: 1 / (1 / 20 + 2j * np.pi * f * 0.5e-12))
    figures = run_stub(tmp_path, "termination_stub_resistive.sp")
    assert figures["rl_loaded_min_db"] == pytest.approx(least, abs=0.02)


@pytest.mark.parametrize("stub, farad", [("termination_stub_resistive.sp", 0), ("termination_stub_series_c.sp", 150e-15)])
def test_capacitance_at_vg(tmp_path, stub, farad):
    figures = run_stub(tmp_path, stub)
    assert figures["vg_cap_ff"] == pytest.approx(farad * 1e15, abs=0.5)


@pytest.mark.parametrize("sink_ma", [0, 40])
def test_hold_and_share_by_hand(tmp_path, sink_ma):
    # The stub's VG is 1 kohm to VSS and its replica gate settles at 0.48 V, so
    # the hold that centres Vg on it over both states is 0.48 mA plus half of
    # the bias-driver stand-in's Imod/k. OUT is 20 ohm behind the laser's 25 ohm.
    figures = run_stub(tmp_path, "termination_stub_resistive.sp", sink_ma)
    k = figures["k"]
    assert figures["rg_ohm"] == pytest.approx(DESIGN["rg_ohm"], rel=0.05)
    assert k == pytest.approx(1 + figures["rg_ohm"] / DESIGN["z0_ohm"], rel=1e-6)
    assert figures["hold_ma"] == pytest.approx(1e3 * (REPLICA_GATE / 1e3 + IMOD / (2 * k)), rel=1e-3)

    high = LASER * 20 / 45
    low = (LASER / 25 - IMOD) / (1 / 25 + 1 / 20)
    share = ((LASER - low) - (LASER - high)) / 25 / IMOD
    assert figures["share_pct"] == pytest.approx(100 * share, rel=1e-3)
    assert figures["out_v"] == pytest.approx(low if sink_ma else high, rel=1e-3)
    swing = 1e3 * IMOD / (2 * k)
    assert figures["vg_v"] == pytest.approx(REPLICA_GATE + swing if sink_ma else REPLICA_GATE - swing, rel=1e-3)

    # with Vg held at 0.48 V, VSS carries the OUT current and 0.48 mA through the stub's 1 kohm
    high_current = high / 20 + REPLICA_GATE / 1e3
    low_current = low / 20 + REPLICA_GATE / 1e3
    assert figures["ma1_high_ma"] == pytest.approx(1e3 * high_current, rel=1e-3)
    assert figures["ma1_step_pct"] == pytest.approx(100 * (high_current - low_current) / high_current, rel=1e-3)


def test_laser_supply_moves_out(tmp_path):
    include = ".include ../build/sky130/termination.spice"
    replace = {include: f".include {ROOT / 'tests/cases/termination_stub_resistive.sp'}",
               ".param laser_supply=3.3": ".param laser_supply=3.135"}
    figures = run_deck("termination_cell.sp", tmp_path, replace)
    assert figures["out_v"] == pytest.approx((3.135 - 1.2) * 20 / 45, rel=1e-3)


def test_hold_that_cannot_move_vg_fails(tmp_path):
    figures, output = run_stub(tmp_path, "termination_stub_vg_fixed.sp", output_wanted=True)
    assert "hold search left" in output
    assert "zout_100m_ohm" not in figures
    assert "rl_min_db" not in figures


def test_renormalisation_by_hand(tmp_path):
    # With the package a plain connection, the 50 ohm port sees the 20 ohm stub
    # with S11 = -30/70, which the deck must renormalise to (20 - 25)/45 = -1/9
    # against 25 ohm, a return loss of 20 log10(9). The bias tee's 1 mH and 1 uF
    # add under 0.02 ohm of reactance at 10 MHz, which moves it by far less than 0.005 dB.
    replace = {".include ../build/sky130/termination.spice": f".include {ROOT / 'tests/cases/termination_stub_resistive.sp'}",
               ".include lib/package.sp": f".include {ROOT / 'tests/cases/package_through.sp'}"}
    figures = run_deck("termination_cell.sp", tmp_path, replace)
    assert figures["zout_100m_ohm"] == pytest.approx(20, rel=1e-3)
    assert figures["rl_min_db"] == pytest.approx(20 * np.log10(9), abs=0.005)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(DeckError, match="Could not find include file .*no_such_stub.sp"):
        run_stub(tmp_path, "no_such_stub.sp")


def test_garbled_cell_fails(tmp_path):
    with pytest.raises(DeckError, match="not a valid resistor instance line"):
        run_stub(tmp_path, "termination_stub_garbled.sp")
