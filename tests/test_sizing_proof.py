import re

import pytest

from bench import KIT, LIMITS, ROOT, run_deck
from reed_match import constant_gm, corners, design, equations, termination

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
              "  print out_v vg_v vb_v repg_v\n": "  print out_v vg_v vb_v repg_v\n  let mid_v = v(xdut.mid)\n  print mid_v\n"}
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


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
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
            f"xbias vdd vb pb cal repd rref 0 constant_gm\nvrepd repd 0 1.2\n"
            f"rref rref 0 {bias['rref_ohm']}\nvdd vdd 0 {CORNERS[corner].vdd}\n"
            f"{device_line('termination', 'XMA2', ['d', 'vb', '0', '0'])}\n"
            f"ima2 0 d {SETTINGS.ma1_current}\n"
            f".control\nop\nlet rds_ohm = v(d)/{SETTINGS.ma1_current}\nlet vb_v = v(vb)\nprint rds_ohm vb_v\n.endc\n.end\n")
    figures = run_text(tmp_path, deck, corner)
    assert compared("VB from the bias, vb_v", corner, "-", vb, figures["vb_v"]) == pytest.approx(figures["vb_v"], abs=0.02)
    assert compared("Rds of Ma2, ohm", corner, "-", rds, figures["rds_ohm"]) == pytest.approx(figures["rds_ohm"], rel=0.10)


def test_zin_with_capacitance_at_vg(tmp_path, predicted):
    # 0.1 pF more at VG, which the bare analysis then carries (review case DR2)
    figures = run_cell(tmp_path, "tt", 0, {"cvg_added vg 0 0": "cvg_added vg 0 0.1p"})
    loaded = termination.predict_cell(KIT, CORNERS["tt"], CELL, SETTINGS, CELL.rg_l, c_vg=0.1e-12)
    guess = compared("|Zin| at 2.5 GHz, 0.1 pF at VG, ohm", "tt", "off", loaded.zin_2g5_ohm[0], figures["zin_2g5_ohm"])
    assert guess == pytest.approx(figures["zin_2g5_ohm"], rel=0.15)
    assert loaded.zin_2g5_ohm[0] > predicted["tt"].zin_2g5_ohm[0]


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_ma1_current_change_between_states(bench, predicted, corner):
    # review case DR6, with VG and VB held as the bench holds them
    guess = compared("Ma1 current change, ma1_step_pct", corner, "both", predicted[corner].ma1_step_pct,
                     bench[corner, 0]["ma1_step_pct"])
    assert guess == pytest.approx(bench[corner, 0]["ma1_step_pct"], rel=0.25)


@pytest.mark.parametrize("corner", ["ss_hot", "ff_cold"])
def test_delivered_share_at_the_resistor_corners(bench, predicted, corner):
    # review case DR7: ss_hot has the resistors high and ff_cold low, with k following Rg
    guess = compared("delivered share, share_pct", corner, "both", predicted[corner].share_pct, bench[corner, 0]["share_pct"])
    assert guess == pytest.approx(bench[corner, 0]["share_pct"], abs=1.0)


def test_compensation_current_at_40_ma(bench, predicted):
    # review case DR15: equation 3-12 on the off state's levels is the current that must be fed into
    # VG, the bench's hold, with its sign; and Rg carries current out of VG in the on state
    off, on = bench["tt", 0], bench["tt", 1]
    ic = equations.compensation_current(off["out_v"], off["vg_v"], off["k"], corners.Z0, IMOD)
    assert ic < 0
    compared("Ic of equation 3-12 against the hold, mA", "tt", "off", ic * 1e3, -off["hold_ma"])
    assert ic == pytest.approx(-off["hold_ma"] * 1e-3, rel=0.02)

    simulated = (on["out_v"] - on["vg_v"]) / on["rg_ohm"]
    guess = predicted["tt"]
    assert simulated < 0
    rg_current = compared("Rg current out of VG at 40 mA, mA", "tt", "on",
                          1e3 * (guess.vo_v[1] - guess.vg_v[1]) / guess.rg_ohm, 1e3 * simulated)
    assert rg_current == pytest.approx(1e3 * simulated, rel=0.10)


@pytest.fixture(scope="module")
def vg_cases():
    cases = termination.vg_range(KIT, corners.read_limits(LIMITS), SETTINGS, CELL, CELL.rg_l)
    return min(cases, key=lambda case: case["feed_ma"]), max(cases, key=lambda case: case["feed_ma"])


@pytest.mark.parametrize("end", [0, 1])
def test_vg_range_ends(tmp_path, vg_cases, end):
    # review case DR20: the two ends of the net DC current at VG against operating points
    case = vg_cases[end]
    corner = CORNERS.get(case["corner"]) or corners.Corner("ss_cold", "ss", 0.0, KIT.vdd_min)
    params = DESIGN["termination"]
    values = {"laser_supply": case["supply"], "vg_level": case["vg_v"],
              "sink_ma": case["imod_ma"] if case["state"] == "on" else 0,
              "bias_ma": case["imod_ma"] / case["k"] if case["state"] == "off" else 0,
              "ma1_current": params["ma1_current_ma"] * 1e-3, "replica_ratio": params["replica_ratio"],
              "rds": params["rds_ohm"], "ma2_l": params["ma2"]["l_um"],
              "replica_w": params["ma2"]["finger_w_um"] * params["replica"]["fingers"],
              "replica_nf": params["replica"]["fingers"]}
    text = (ROOT / "tests/cases/vg_static_state.sp").read_text()
    replace = {}
    for name, value in values.items():
        line = re.search(rf"(?m)^\.param {name}=\S+$", text)[0]
        replace[line] = f".param {name}={value:.6g}"
    figures = run_deck(ROOT / "tests/cases/vg_static_state.sp", tmp_path, replace,
                       corner=(corner.process, case["res"], corner.temp))
    # The table's device is two fingers wide, and at ss and ff a wide device's threshold sits a
    # little apart from it, so VG at the predicted replica gate gives Ma1 within a few per cent.
    assert figures["ma1_ma"] == pytest.approx(params["ma1_current_ma"], rel=0.06)
    assert figures["out_v"] == pytest.approx(case["out_v"], abs=0.02)
    label = f"{case['corner']}/{case['res']}"
    compared(f"VG feed, {case['imod_ma']:.0f} mA, {case['supply']} V, mA", label, case["state"], case["feed_ma"],
             figures["feed_ma"])
    assert figures["feed_ma"] == pytest.approx(case["feed_ma"], rel=0.05)
