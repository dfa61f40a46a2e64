import math

import pytest

from bench import KIT, LIMITS, ROOT, run_deck
from reed_match import constant_gm, corners, design, termination

DESIGN = design.load(ROOT / "designs/sky130/design.toml")
SETTINGS = corners.Settings()
CELL = termination.cell_of(DESIGN)
CORNERS = {corner.name: corner for corner in corners.read_limits(LIMITS).corners}
SIM = ROOT / "build/sky130/sim"
IMOD = 40e-3
STATES = ("off", "on")


COMPARED = []


@pytest.fixture(scope="module", autouse=True)
def comparison_table():
    """Writes every comparison of the module to build/sizing_proof.txt, for doc/sizing.rst."""
    yield
    lines = [f"{'figure':34} {'corner':8} {'state':5} {'predicted':>10} {'ngspice':>10} {'error':>8}"]
    for figure, corner, state, guess, simulated in COMPARED:
        error = f"{guess - simulated:+.2f}" if figure.endswith(("_db", "_pct", "_v")) else f"{100 * (guess / simulated - 1):+.1f}%"
        lines.append(f"{figure:34} {corner:8} {state:5} {guess:10.4g} {simulated:10.4g} {error:>8}")
    (ROOT / "build").mkdir(exist_ok=True)
    (ROOT / "build/sizing_proof.txt").write_text("\n".join(lines) + "\n")


def compared(figure, corner, state, guess, simulated):
    COMPARED.append((figure, corner, state, float(guess), float(simulated)))
    return guess


def device_line(cell, name, nodes):
    """A device of an emitted simulation netlist, on other nodes."""
    text = (SIM / f"{cell}.spice").read_text().replace("\n+", "")
    line = next(line for line in text.splitlines() if line.startswith(f"{name} "))
    fields = line.split()
    return " ".join([fields[0], *nodes] + fields[1 + len(nodes):])


def run_text(folder, text, corner, name="deck.sp"):
    path = folder / name
    path.write_text(text)
    return run_deck(path, folder, corner=corner)


def run_cell(folder, corner, sink_ma, replace=None):
    change = {".include ../build/sky130/termination.spice": f".include {SIM / 'termination.spice'}",
              ".param sink_ma=0": f".param sink_ma={sink_ma}",
              "  print out_v vc_v vg_v vb_v\n": "  print out_v vc_v vg_v vb_v\n  let mid_v = v(xdut.mid)\n  print mid_v\n"}
    change.update(replace or {})
    return run_deck("termination_cell.sp", folder, change, corner=corner)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The termination_cell bench on the emitted netlist, each corner and state."""
    runs = {}
    for name in CORNERS:
        for state, sink_ma in enumerate((0, 40)):
            runs[name, state] = run_cell(tmp_path_factory.mktemp(f"{name}_{state}"), name, sink_ma)
    return runs


@pytest.fixture(scope="module")
def predicted():
    return {name: termination.predict_cell(KIT, corner, CELL, SETTINGS, CELL.rg_l) for name, corner in CORNERS.items()}


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
@pytest.mark.parametrize("state", [0, 1])
def test_gm_of_ma1(tmp_path, bench, predicted, corner, state):
    # Ma1 alone at the bench's operating point, gm by a 10 mV step of its gate
    figures = bench[corner, state]
    vg, out, mid = figures["vg_v"], figures["out_v"], figures["mid_v"]
    deck = (f"* Ma1 at the bench's operating point\n{device_line('termination', 'XMA1', ['d', 'g', 's', '0'])}\n"
            f"vd d 0 {out}\nvg g 0 {vg}\nvs s 0 {mid}\n"
            f".control\ndc vg {vg - 0.005} {vg + 0.005} 0.005\nlet current = -i(vd)\n"
            "let gm_ms = 1000*(current[2] - current[0])/0.01\nprint gm_ms\n.endc\n.end\n")
    simulated = run_text(tmp_path, deck, corner)["gm_ms"]
    guess = compared("gm of Ma1, mS", corner, STATES[state], predicted[corner].gm_ms[state], simulated)
    assert guess == pytest.approx(simulated, rel=0.15)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
@pytest.mark.parametrize("state", [0, 1])
def test_impedance_inside_the_package(bench, predicted, corner, state):
    figures = bench[corner, state]
    low = compared("|Zin| at 100 MHz, ohm", corner, STATES[state], predicted[corner].zin_100m_ohm[state],
                   figures["zin_100m_ohm"])
    top = compared("|Zin| at 2.5 GHz, ohm", corner, STATES[state], predicted[corner].zin_2g5_ohm[state],
                   figures["zin_2g5_ohm"])
    assert low == pytest.approx(figures["zin_100m_ohm"], rel=0.15)
    assert top == pytest.approx(figures["zin_2g5_ohm"], rel=0.15)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_least_return_loss(bench, predicted, corner):
    simulated = min(bench[corner, state]["rl_min_db"] for state in (0, 1))
    guess = compared("least return loss, rl_min_db", corner, "both", predicted[corner].rl_min_db, simulated)
    assert guess == pytest.approx(simulated, abs=1.0)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_rds_of_ma2_from_the_constant_gm_bias(tmp_path, corner):
    bias = DESIGN["constant_gm"]
    vb, _, _ = constant_gm.bias_point(KIT, CORNERS[corner], bias)
    fingers = DESIGN["termination"]["ma2"]["fingers"]
    rds = termination.ma2_rds(KIT, CORNERS[corner], SETTINGS, fingers, vb)

    # Ma2 on the bias's VB, with Ma1's current forced into its drain; RREF off-chip at 1%
    deck = (f"* Ma2 on the constant-gm bias\n.include {SIM / 'constant_gm.spice'}\n"
            f"xbias vdd vddh vb pb repd rref 0 constant_gm\nvrepd repd 0 1.2\nvddh vddh 0 3.3\n"
            f"rref rref 0 {bias['rref_ohm']}\nvdd vdd 0 {CORNERS[corner].vdd}\n"
            f"{device_line('termination', 'XMA2', ['d', 'vb', '0', '0'])}\n"
            f"ima2 0 d {SETTINGS.ma1_current}\n"
            f".control\nop\nlet rds_ohm = v(d)/{SETTINGS.ma1_current}\nlet vb_v = v(vb)\nprint rds_ohm vb_v\n.endc\n.end\n")
    figures = run_text(tmp_path, deck, corner)
    assert compared("VB from the bias, vb_v", corner, "-", vb, figures["vb_v"]) == pytest.approx(figures["vb_v"], abs=0.02)
    assert compared("Rds of Ma2, ohm", corner, "-", rds, figures["rds_ohm"]) == pytest.approx(figures["rds_ohm"], rel=0.10)


def test_zin_with_the_stage_load(tmp_path):
    # the loaded variant's capacitance at OUT and VC, which the bare analysis then carries
    load = (DESIGN["termination"]["loaded_out_pf"] * 1e-12, DESIGN["termination"]["loaded_vc_ff"] * 1e-15)
    figures = run_cell(tmp_path, "tt", 0, {"cout_added out 0 0": f"cout_added out 0 {load[0]}",
                                           "cvc_added vc 0 0": f"cvc_added vc 0 {load[1]}"})
    loaded = termination.predict_cell(KIT, CORNERS["tt"], CELL, SETTINGS, CELL.rg_l, c_out=load[0], c_vc=load[1])
    guess = compared("|Zin| at 2.5 GHz, stage load, ohm", "tt", "off", loaded.zin_2g5_ohm[0], figures["zin_2g5_ohm"])
    assert guess == pytest.approx(figures["zin_2g5_ohm"], rel=0.15)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_ma1_current_change_between_states(bench, predicted, corner):
    # review case DR6: with Cc open at DC, VG sits at VGB in both states
    guess = compared("Ma1 current change, ma1_step_pct", corner, "both", predicted[corner].ma1_step_pct,
                     bench[corner, 0]["ma1_step_pct"])
    assert guess == pytest.approx(bench[corner, 0]["ma1_step_pct"], rel=0.25)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_ac_share(bench, predicted, corner):
    # review case DR7: ss_hot has the resistors high and ff_cold low, with k following Rg; the
    # prediction is the mean over the two states
    simulated = (bench[corner, 0]["share_ac_pct"] + bench[corner, 1]["share_ac_pct"]) / 2
    guess = compared("AC share at 100 MHz, share_ac_pct", corner, "both", predicted[corner].share_pct, simulated)
    assert guess == pytest.approx(simulated, abs=1.0)


def test_k_nulls_the_swing_of_ma1(tmp_path, bench):
    # The tool's k holds Ma1's current at 100 MHz near still at tt: with k 10% either side the bench
    # reads a larger swing in each state.
    for state, sink_ma in enumerate((0, 40)):
        for factor in (0.9, 1.1):
            (tmp_path / f"{state}_{factor}").mkdir()
        swings = [run_cell(tmp_path / f"{state}_{factor}", "tt", sink_ma,
                           {".include ../build/sky130/termination_params.spice":
                            f".include {ROOT / 'build/sky130/termination_params.spice'}\n"
                            f".param kfac={CELL.kfac * factor}"})["ma1_ac_pct"] for factor in (0.9, 1.1)]
        assert min(swings) > bench["tt", state]["ma1_ac_pct"]


def test_coupling_corner_by_hand(predicted):
    # 1/(2 pi Rbias (Cc + Cgs)) with Rbias and Cc at their design values and Cgs as 2/3 Cox W L,
    # Cox about 8.3 fF/um2 for the kit's 4.1 nm of oxide
    ma1 = DESIGN["termination"]["ma1"]
    cgs = 2 / 3 * 8.3e-15 * ma1["finger_w_um"] * ma1["fingers"] * ma1["l_um"]
    by_hand = 1 / (2 * math.pi * SETTINGS.rbias * (SETTINGS.cc + cgs))
    guess = compared("coupling corner, Hz", "tt", "off", predicted["tt"].coupling_hz, by_hand)
    assert guess == pytest.approx(by_hand, rel=0.15)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_where_zout_passes_30_ohm(bench, predicted, corner):
    # where the coupling fades, the bench's sweep has 50 points a decade, so 5% is its own step
    simulated = max(bench[corner, state]["zout_30_hz"] for state in (0, 1))
    guess = compared("|Zout| over 30 ohm below, Hz", corner, "both", predicted[corner].zout_30_hz, simulated)
    assert guess == pytest.approx(simulated, rel=0.15)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_out_and_vc_levels(bench, predicted, corner):
    # OUT's low level with the gate AC-coupled, and VC under OUT's high level by Rg Imod/k (DR31)
    for state in (0, 1):
        figures = bench[corner, state]
        out = compared("OUT, out_v", corner, STATES[state], predicted[corner].vo_v[state], figures["out_v"])
        vc = compared("VC, vc_v", corner, STATES[state], predicted[corner].vc_v[state], figures["vc_v"])
        assert out == pytest.approx(figures["out_v"], abs=0.02)
        assert vc == pytest.approx(figures["vc_v"], abs=0.02)
