import math
import re

import numpy as np
import pytest
import skrf

from bench import LIMITS, ROOT, DeckError, run_deck
from reed_match import corners, design, equations
from reed_match.measure import touchstone

CASES = ROOT / "tests/cases"
STAGE = ".include ../build/sky130/output_stage.spice"
DESIGN = design.load(ROOT / "designs/sky130/design.toml")
CORNERS = {corner.name: corner for corner in corners.read_limits(LIMITS).corners}


def settings(corner="tt", imod_ma=40, laser_supply=3.3):
    return {".param vdd=1.8\n": f".param vdd={CORNERS[corner].vdd}\n",
            ".param imod_ma=40\n": f".param imod_ma={imod_ma}\n",
            ".param laser_supply=3.3\n": f".param laser_supply={laser_supply}\n"}


def run(deck, tmp_path, corner="tt", stage=None, extra="", **levels):
    replace = settings(corner, **levels)
    if stage:
        replace[STAGE] = f".include {stage}\n{extra}"
    return run_deck(deck, tmp_path, replace, corner=corner, output_wanted=True)


def printed(output, name):
    return [float(line.split("=")[1]) for line in output.splitlines() if re.match(rf"{name}\s+=", line)]


def by_hand(die_ohm, frequency):
    """The port's impedance through the bias tee and the package onto a resistor at the die, and its
    return loss against 25 ohm."""
    w = 2 * np.pi * frequency
    die = 1 / (1 / die_ohm + 1j * w * 0.2e-12)
    node = 1j * w * 0.5e-9 + die
    feed = 1j * w * 1e-3 + 25.0
    port = 1 / (1j * w * 1e-6) + node * feed / (node + feed)
    return port, -20 * np.log10(abs((port - 25) / (port + 25)))


# the bench's grid: 50 points a decade, its 120th on 2.5 GHz, the point under 10 MHz left out
GRID = 2.5e9 * 10 ** ((np.arange(121) - 120) / 50)
GRID = GRID[GRID > 9.99e6]


@pytest.mark.parametrize("stub, extra, least", [(30, 60, 1), (40, 60, 0)])
def test_figures_by_hand(tmp_path, stub, extra, least):
    # OUT holds stub ohms with switch A off and stub parallel extra with it on, so the least return loss
    # falls in the on state with 30 ohm and in the off state with 40 ohm
    figures, output = run("termination.sp", tmp_path, stage=CASES / "termination_stage_stub.sp",
                          extra=f".param stub_ohm={stub} extra_ohm={extra}")
    # the bench prints the off state (INP low, stub alone) first
    dies = [stub, stub * extra / (stub + extra)]
    zout = [abs(by_hand(die, 100e6)[0]) for die in dies]
    assert printed(output, "zout_100m_ohm") == pytest.approx(zout, abs=0.05)
    losses = [by_hand(die, GRID)[1] for die in dies]
    assert figures["rl_min_db"] == pytest.approx(losses[least].min(), abs=0.02)
    assert figures["rl_min_hz"] == pytest.approx(GRID[np.argmin(losses[least])], rel=1e-3)
    assert min(loss.min() for loss in losses) == pytest.approx(losses[least].min())
    assert figures["outf_residual_mv"] == pytest.approx(0.0, abs=1e-3)


def test_top_of_the_band_is_2g5(tmp_path):
    _, output = run("termination.sp", tmp_path, stage=CASES / "termination_stage_stub.sp",
                    extra=".param stub_ohm=30 extra_ohm=60")
    assert printed(output, "rl_top_hz") == pytest.approx([2.5e9, 2.5e9], rel=1e-4)


def test_missing_stage_fails(tmp_path):
    with pytest.raises(DeckError, match="no_such_stage"):
        run("termination.sp", tmp_path, stage=CASES / "no_such_stage.sp")


def test_garbled_stage_fails(tmp_path):
    stub = (CASES / "termination_stage_stub.sp").read_text()
    good = "rout OUT VSS {stub_ohm}"
    assert good in stub
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(stub.replace(good, "rout OUT VSS {stub_ohm garbled"))
    with pytest.raises(DeckError):
        run("termination.sp", tmp_path, stage=garbled, extra=".param stub_ohm=30 extra_ohm=60")


@pytest.fixture(scope="module")
def stage_runs(tmp_path_factory):
    """The real stage on both benches at tt and ss_hot, 40 mA and 3.3 V."""
    runs = {}
    for corner in ("tt", "ss_hot"):
        runs[corner] = {deck: run(deck, tmp_path_factory.mktemp(f"{corner}_{deck[:-3]}"), corner)
                        for deck in ("termination.sp", "dc.sp")}
    return runs


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_operating_point_as_on_the_dc_bench(stage_runs, corner):
    # DR5: the bias tee feeds OUT as the laser does, so both benches find the same levels in both states
    (_, termination), (_, dc) = stage_runs[corner]["termination.sp"], stage_runs[corner]["dc.sp"]
    # the dc bench runs switch A on first, the termination bench off first
    for name in ("out_level_v", "vgb_v"):
        assert printed(termination, name)[::-1] == pytest.approx(printed(dc, name), abs=1e-3), name


@pytest.mark.parametrize("corner", [
    pytest.param("tt", marks=pytest.mark.xfail(strict=True, reason="the tool reads switch A on at 27.01 ohm "
                                                "against the bench's 24.41 and 13.37 dB against 14.85 dB")),
    pytest.param("ss_hot", marks=pytest.mark.xfail(strict=True, reason="the tool reads 27.07 and 28.60 ohm against "
                                                    "the bench's 25.02 and 24.83, and 11.65 dB against 13.57 dB")),
])
def test_tool_against_the_bench(stage_runs, corner):
    # the tool's prediction of the stage, on the schematic and without the extraction allowance
    figures, output = stage_runs[corner]["termination.sp"]
    predicted = DESIGN["predicted"][corner]
    # both list the off state first
    assert printed(output, "zout_100m_ohm") == pytest.approx(predicted["stage_zout_100m_ohm"], abs=1.5)
    assert figures["rl_min_db"] == pytest.approx(predicted["stage_rl_min_db"], abs=1.0)


def test_touchstone_view_against_the_bench(stage_runs, tmp_path):
    # the committed view holds switch A off at tt, 40 mA and 3.3 V; renormalised to 25 ohm at port 2, by
    # the package's own formula and by scikit-rf, its S22 at 2.5 GHz is the bench's return loss there
    network = skrf.Network(str(ROOT / "views/sky130/output_stage.s2p"))
    assert network.f[-1] == pytest.approx(2.5e9, rel=1e-6)
    ours = equations.renormalise(network.s[-1], [50, 50], [50, 25])
    theirs = skrf.network.renormalize_s(network.s, [50, 50], [50, 25])[-1]
    assert ours == pytest.approx(theirs, abs=1e-9)
    _, output = stage_runs["tt"]["termination.sp"]
    off = printed(output, "rl_2g5_db")[0]
    assert -20 * math.log10(abs(ours[1, 1])) == pytest.approx(off, abs=0.01)


def test_touchstone_reader_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "sparams_off.txt"
    with pytest.raises(touchstone.TouchstoneError, match="cannot be read"):
        touchstone.read_sparams(path)
    path.write_text("frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_2_2\n1 2 3 4 5 6 7 8\n")
    with pytest.raises(touchstone.TouchstoneError, match="columns"):
        touchstone.read_sparams(path)
    header = "frequency " + " ".join(f"{name} {name}" for name in touchstone.COLUMNS) + "\n"
    path.write_text(header + "1e7 1 0 0 0 0 0 0.5 x\n2e7 1 0 0 0 0 0 0.5 0\n")
    with pytest.raises(touchstone.TouchstoneError):
        touchstone.read_sparams(path)
    path.write_text(header + "1e7 1 0 0 0 0 0 0.5 0\n")
    with pytest.raises(touchstone.TouchstoneError, match="rows"):
        touchstone.read_sparams(path)


def test_touchstone_orders_the_matrix(tmp_path):
    # wrdata lists S11, S21, S12, S22; unequal values in every place show that none is swapped
    path = tmp_path / "sparams_off.txt"
    header = "frequency " + " ".join(f"{name} {name}" for name in touchstone.COLUMNS) + "\n"
    path.write_text(header + "1e7 0.1 0.01 0.2 0.02 0.3 0.03 0.4 0.04\n2e7 0.1 0 0.2 0 0.3 0 0.4 0\n")
    frequency, s = touchstone.read_sparams(path)
    assert list(frequency) == [1e7, 2e7]
    assert s[0] == pytest.approx(np.array([[0.1 + 0.01j, 0.3 + 0.03j], [0.2 + 0.02j, 0.4 + 0.04j]]))
