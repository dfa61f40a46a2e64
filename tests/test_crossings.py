import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches/crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

ROWS = {row.name: row for row in crossings.read_rows()}
CROSSING = crossings.Crossing("ss", 0.0, 1.62, "high", "made up")
STEP = 1e-6


def comfortable(row):
    """A made-up figure well inside a row's limits."""
    if row.low is not None and row.high is not None:
        return (row.low + row.high) / 2
    return row.low + 1 if row.low is not None else row.high - 1


def good_figures(bench):
    figures = {name: [1.0] * count for name, count in crossings.PRINTS[bench].items()}
    for row in ROWS.values():
        if row.bench == bench:
            figures[row.figure] = [comfortable(row)] * crossings.PRINTS[bench][row.figure]
    return figures


def made_run(bench, imod_ma=40, laser_supply=3.3, **figures):
    run = crossings.Run(CROSSING, bench, imod_ma, laser_supply, good_figures(bench))
    run.figures.update({name: list(values) for name, values in figures.items()})
    return run


def printout(bench, **changed):
    lines = []
    for name, values in good_figures(bench).items():
        lines += [f"{name} = {value:.6e}" for value in values]
    for name, text in changed.items():
        lines = [line for line in lines if not line.startswith(f"{name} =")] + text
    return "\n".join(["Circuit: made up", *lines, ""])


# limits from the files

def test_every_row_has_its_limits():
    assert set(ROWS) == set(crossings.PROJECT_ROWS) | set(crossings.LOCKED_ROWS)
    for row in ROWS.values():
        assert row.low is not None or row.high is not None
    assert {row.source for row in ROWS.values() if row.name in crossings.LOCKED_ROWS} == {crossings.LIMITS.name}


def test_a_row_missing_from_the_files_stops(tmp_path):
    limits = tmp_path / "limits.toml"
    text = crossings.LIMITS.read_text().replace('name = "return_loss"', 'name = "return_loss_renamed"')
    limits.write_text(text)
    with pytest.raises(crossings.CrossingError, match="return_loss is missing"):
        crossings.read_rows(limits=limits)


def test_crossings_take_the_locked_corners():
    locked = {corner.name: corner for corner in crossings.corners.read_limits(crossings.LIMITS).corners}
    slow, fast = locked["ss_hot"], locked["ff_cold"]
    found = {(c.process, c.temp, c.vdd, c.res) for c in crossings.crossings()}
    assert found == {("ss", fast.temp, slow.vdd, slow.res), ("ff", slow.temp, slow.vdd, fast.res),
                     ("ss", slow.temp, slow.vdd, fast.res), ("ff", fast.temp, fast.vdd, slow.res)}
    assert len({c.name for c in crossings.crossings()}) == 4


# each limit, just inside and just past

BOUNDS = [(name, bound) for name, row in sorted(ROWS.items()) for bound in ("low", "high")
          if getattr(row, bound) is not None]


@pytest.mark.parametrize("name, bound", BOUNDS)
def test_figure_just_inside_a_limit_is_met(name, bound):
    row = ROWS[name]
    inward = STEP if bound == "low" else -STEP
    value = getattr(row, bound) + inward
    count = crossings.PRINTS[row.bench][row.figure]
    verdict = crossings.judge(row, [made_run(row.bench, **{row.figure: [value] * count})])
    assert verdict.met
    assert verdict.worst == pytest.approx(value, abs=STEP / 10)


@pytest.mark.parametrize("name, bound", BOUNDS)
def test_figure_just_past_a_limit_is_missed(name, bound):
    row = ROWS[name]
    outward = -STEP if bound == "low" else STEP
    value = getattr(row, bound) + outward
    count = crossings.PRINTS[row.bench][row.figure]
    verdict = crossings.judge(row, [made_run(row.bench, **{row.figure: [value] * count})])
    assert not verdict.met
    assert verdict.worst == pytest.approx(value, abs=STEP / 10)


# the worst over unequal figures

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_margin_is_worst_over_runs(order):
    row = ROWS["dc_switch_margin"]
    values = [row.low + 0.2, row.low + 0.01]
    supplies = [3.135, 3.465]
    runs = [made_run("dc", laser_supply=supplies[index], switch_margin_v=[values[index]] * 2) for index in order]
    verdict = crossings.judge(row, runs)
    assert verdict.worst == values[1]
    assert verdict.where.startswith("40 mA, 3.465 V")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_state_is_named(order):
    row = ROWS["dc_tail_margin"]
    values = [row.low + 0.1, row.low - 0.02]
    verdict = crossings.judge(row, [made_run("dc", tail_margin_v=[values[index] for index in order])])
    assert verdict.worst == values[1]
    assert verdict.where.endswith(crossings.STATES[order.index(1)])
    assert not verdict.met


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("name", ["dc_ma1_current", "imod_accuracy", "termination_impedance"])
def test_window_takes_the_nearer_limit(name, order):
    # one figure near each limit, the one by the high limit nearer
    row = ROWS[name]
    span = row.high - row.low
    values = [row.low + 0.3 * span, row.high - 0.1 * span]
    count = crossings.PRINTS[row.bench][row.figure]
    runs = [made_run(row.bench, imod_ma=[10, 40][index], **{row.figure: [values[index]] * count})
            for index in order]
    assert crossings.judge(row, runs).worst == values[1]

    values = [row.low + 0.1 * span, row.high - 0.3 * span]
    runs = [made_run(row.bench, imod_ma=[10, 40][index], **{row.figure: [values[index]] * count})
            for index in order]
    assert crossings.judge(row, runs).worst == values[0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_device_voltage_is_worst(order):
    row = ROWS["dc_device_voltage"]
    values = [row.high - 0.3, row.high + 0.02]
    runs = [made_run("dc", imod_ma=[10, 40][index], device_vmax_v=[values[index]]) for index in order]
    verdict = crossings.judge(row, runs)
    assert verdict.worst == values[1]
    assert verdict.where.startswith("40 mA")


def test_return_loss_names_its_frequency():
    row = ROWS["return_loss"]
    verdict = crossings.judge(row, [made_run("termination", rl_min_db=[row.low + 2], rl_min_hz=[2.5e9])])
    assert verdict.where == "40 mA, 3.3 V, at 2.50 GHz"


# figures that a run printed

def test_good_printout_reads_back():
    figures = crossings.read_figures("dc", printout("dc"))
    assert figures.keys() == good_figures("dc").keys()
    for name, values in good_figures("dc").items():
        assert figures[name] == pytest.approx(values, rel=1e-6)


@pytest.mark.parametrize("bench, changed, message", [
    ("dc", {"driver_margin_v": []}, "driver_margin_v printed 0 times"),
    ("dc", {"switch_margin_v": ["switch_margin_v = 3.000000e-01"]}, "switch_margin_v printed 1 times"),
    ("termination", {"rl_min_db": []}, "rl_min_db printed 0 times"),
    ("dc", {"tail_margin_v": ["tail_margin_v = 1.2.3e-01", "tail_margin_v = 1.0e-01"]}, "not a number"),
    ("dc", {"ma1_error_pct": ["ma1_error_pct = nan"]}, "not a number"),
    ("termination", {"zout_100m_ohm": ["zout_100m_ohm = 2.5e+01", "zout_100m_ohm = failed"]}, "not a number"),
])
def test_missing_or_garbled_figure_fails(bench, changed, message):
    with pytest.raises(crossings.FigureError, match=message):
        crossings.read_figures(bench, printout(bench, **changed))


def test_failed_run_misses_every_row_of_its_bench():
    failed = made_run("dc", laser_supply=3.135)
    failed.figures, failed.error = {}, "tail_margin_v printed 1 times, 2 wanted"
    for row in ROWS.values():
        verdict = crossings.judge(row, [made_run(row.bench), failed] if row.bench == "dc" else [made_run(row.bench)])
        assert verdict.met is (row.bench != "dc")
        if row.bench == "dc":
            assert verdict.failures == [f"dc at 40 mA, 3.135 V failed: {failed.error}"]


def test_row_with_no_runs_is_missed():
    verdict = crossings.judge(ROWS["return_loss"], [made_run("dc")])
    assert not verdict.met and verdict.failures == ["no termination run"]


# the page

def test_page_lists_every_miss():
    row = ROWS["dc_tail_margin"]
    runs = [made_run("dc", tail_margin_v=[row.low - 0.01, row.low + 0.1]), made_run("termination")]
    broken = made_run("termination", imod_ma=10)
    broken.figures, broken.error = {}, "ngspice exit 1"
    page = crossings.document([CROSSING], list(ROWS.values()), runs + [broken], "0000000", 2)
    assert page.startswith(".. Generated by make crossings")
    misses = page.split("\nMisses\n------\n", 1)[1]
    assert [line for line in misses.splitlines() if line.startswith("* ")] == [
        f"* ``{CROSSING.name}``: dc_tail_margin, {row.low - 0.01:.3f} V at 40 mA, 3.3 V, switch A on, "
        f"against at least {row.low:.3f} V",
        f"* ``{CROSSING.name}``: the termination run at 10 mA, 3.3 V failed: ngspice exit 1",
    ]
    for name in ("termination_impedance", "return_loss"):
        assert f"   * - {name}\n" in page
    assert page.count("     - missed\n") == 1
    assert page.count("     - missed, 1 run failed\n") == 2
