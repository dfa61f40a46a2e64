import numpy as np
import pytest

from bench import ROOT, run_deck

BOND_WIRE = 0.5e-9
PIN = 0.2e-12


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


def run_stub(tmp_path, stub):
    include = ".include ../build/sky130/termination.spice"
    return run_deck("termination_cell.sp", tmp_path, {include: f".include {ROOT / 'tests/cases' / stub}"})


def test_resistive_load_worst_at_top_of_band(tmp_path):
    zout, least, at = expected(lambda f: 20 + 0 * f)
    assert at > 2e9
    figures = run_stub(tmp_path, "termination_stub_resistive.sp")
    assert figures["zout_100m_ohm"] == pytest.approx(zout, rel=1e-3)
    assert figures["rl_min_db"] == pytest.approx(least, abs=0.02)


def test_series_capacitor_worst_at_bottom_of_band(tmp_path):
    zout, least, at = expected(lambda f: 22 + 1 / (2j * np.pi * f * 400e-12))
    assert at < 1.1e7
    figures = run_stub(tmp_path, "termination_stub_series_c.sp")
    assert figures["zout_100m_ohm"] == pytest.approx(zout, rel=1e-3)
    assert figures["rl_min_db"] == pytest.approx(least, abs=0.02)


def test_renormalisation_by_hand():
    # 50 ohm port on a 40 ohm load: S11 = -1/9; against 25 ohm the reflection is 15/65
    s11 = (40 - 50) / (40 + 50)
    rho = (25 - 50) / (25 + 50)
    gamma = (s11 - rho) / (1 - rho * s11)
    assert gamma == pytest.approx(15 / 65)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(AssertionError):
        run_stub(tmp_path, "no_such_stub.sp")
