"""The sizing's checks of the whole stage, on the committed design and on small made-up inputs."""

import dataclasses
import math

import pytest

from bench import KIT, LIMITS, ROOT
from reed_match import constant_gm, corners, design, replica, stage, termination, vg_sink

DESIGN = design.load(ROOT / "designs/sky130/design.toml")
LIMITS_READ = corners.read_limits(LIMITS)
TT = corners.nominal(LIMITS_READ)
# the tt bias at every corner, so that the made-up cases see one bias current
FLAT_POINTS = {corner.name: {"vb_v": 0.995, "current_ua": 125.3} for corner in corners.crossings(KIT, LIMITS_READ)}


def stand_in_cells(monkeypatch, capacitance, carried):
    """stage.size's inputs with its cells and VG load stood in for, the VG load at capacitance against the
    figure carried."""
    load = {"parts": {}, "capacitance": capacitance, "conductance": 1e-6}
    monkeypatch.setattr(stage.vg_sink, "size", lambda *args, **kwargs: {})
    monkeypatch.setattr(stage.servo_amp, "size", lambda *args, **kwargs: {})
    monkeypatch.setattr(stage.bias_driver, "size", lambda *args, **kwargs: None)
    monkeypatch.setattr(stage.replica, "size", lambda *args, **kwargs: {"feed_ohm": 1000.0, "hold_pf": 20.0})
    monkeypatch.setattr(stage, "vg_load", lambda *args: load)
    return {"bias": DESIGN["constant_gm"], "switch_pair": DESIGN["switch_pair"], "k": DESIGN["termination"]["k"],
            "c_vg": carried, "drains": None, "cases": None, "switch_checks": {}, "bias_points": FLAT_POINTS}


def case(feed_ma, imod_ma=40.0, corner="tt", vg=1.0):
    return {"feed_ma": feed_ma, "imod_ma": imod_ma, "corner": corner, "vg_v": vg, "res": "nom", "supply": 3.3,
            "state": "on"}


def sink_check(cases, **changes):
    """vg_sink's checks of the committed cell at the made-up cases."""
    sizes = dict(DESIGN["vg_sink"], **changes)
    settings = vg_sink.Settings(sink_margin=1.0, gate_error=0.0)
    return vg_sink.check(KIT, LIMITS_READ, corners.Settings(), sizes, cases, DESIGN["constant_gm"], FLAT_POINTS,
                         DESIGN["switch_pair"], settings)


def pull_for(feed_ma, sizes=None):
    """The servo's pull at tt for a case, from the same sums as the check."""
    sizes = sizes or DESIGN["vg_sink"]
    finger = 125.3e-6 / DESIGN["constant_gm"]["mp2"]["fingers"]
    imod = 40e-3
    sink = sizes["source_share"] * imod - feed_ma * 1e-3
    k_copy = imod * sizes["imod_copy"]["fingers"] / DESIGN["switch_pair"]["tail"]["fingers"]
    return sizes["constant"]["fingers"] * finger - k_copy - sink / sizes["ratio"]


def tail_at_tt():
    return vg_sink.steering_tail(KIT, TT, DESIGN["vg_sink"], 0.995, vg_sink.Settings())


def feed_at_margin(margin):
    """The feed at tt that puts the servo's pull `margin` of its tail from the low end."""
    tail = tail_at_tt()
    sizes = DESIGN["vg_sink"]
    # pull rises with the feed by 1/ratio per ampere
    base = pull_for(0.0)
    return (margin * tail - base) * sizes["ratio"] * 1e3


@pytest.mark.parametrize("margin, stops", [(0.101, False), (0.099, True)])
def test_servo_margin_just_either_side(margin, stops):
    cases = [case(feed_at_margin(margin))]
    if stops:
        with pytest.raises(corners.SizingError, match="servo pulls"):
            sink_check(cases)
    else:
        assert sink_check(cases)["servo_margin"][0][0] == pytest.approx(margin, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_servo_margin_stays_with_its_case(order):
    # the check picks no worst; it returns each case's margin with the case's own description
    cases = [dict(case(feed_at_margin(0.3)), supply=3.135), dict(case(feed_at_margin(0.2)), supply=3.465)][::order]
    margins = sink_check(cases)["servo_margin"]
    assert len(margins) == 2
    for supply, expected in (("3.135", 0.3), ("3.465", 0.2)):
        found = [value for value, where in margins if f"laser supply {supply} V" in where]
        assert found == pytest.approx([expected], abs=1e-3)


def test_sink_that_would_have_to_source():
    with pytest.raises(corners.SizingError, match="would have to source"):
        sink_check([case(DESIGN["vg_sink"]["source_share"] * 40 + 0.5)])


def test_case_without_a_feed():
    with pytest.raises(KeyError, match="^'feed_ma'$"):
        sink_check([{"imod_ma": 40.0, "corner": "tt", "vg_v": 1.0}])


def test_replica_feed_by_hand():
    # the feed's pole, 1/(2 pi R C), and the drop of the replica's current that the PMOS copy leaves
    feed = DESIGN["replica"]
    pole = 1 / (2 * math.pi * feed["feed_ohm"] * feed["hold_pf"] * 1e-12)
    assert pole == pytest.approx(replica.Settings().pole_hz, rel=0.1)
    ratio = DESIGN["termination"]["replica_ratio"]
    help_share = feed["help_mirror"]["fingers"] / feed["cal_mirror"]["fingers"]
    assert help_share == pytest.approx(replica.Settings().help_share, abs=0.02)
    # at the corner of the largest bias, Ma1 carries ma1_current_ma
    drop = DESIGN["termination"]["ma1_current_ma"] * 1e-3 / ratio * (1 - replica.Settings().help_share)
    assert feed["drop_v"] == pytest.approx(drop * feed["feed_ohm"], rel=0.2)


@pytest.mark.parametrize("scale, stops", [(1.049, False), (1.051, True)])
def test_vg_capacitance_against_what_was_carried(monkeypatch, scale, stops):
    # The whole stage's VG load against the figure that the termination was sized with: 5% over
    # stops the tool, or is recorded with keep_going.
    carried = 100e-15
    result = stand_in_cells(monkeypatch, carried * scale, carried)
    monkeypatch.setattr(stage, "predict_cell", lambda *args, **kwargs: dataclasses.replace(
        PREDICTION, zout_ohm=[25.0, 25.0], rl_min_db=15.0))
    cell = termination.cell_of(DESIGN)
    settings = corners.Settings()
    if stops:
        with pytest.raises(corners.SizingError, match="fF at VG"):
            stage.size(KIT, LIMITS_READ, settings, cell, dict(result), report=lambda line: None)
        kept = dict(result)
        stage.size(KIT, LIMITS_READ, settings, cell, kept, report=lambda line: None, keep_going=True)
        assert "vg_capacitance" in kept["unmet"]
    else:
        kept = dict(result)
        stage.size(KIT, LIMITS_READ, settings, cell, kept, report=lambda line: None)
        assert kept["unmet"] == {}


PREDICTION = termination.Prediction("tt", 3.3, [25.0, 25.0], [25.0, 25.0], [25.0, 25.0], 15.0, 15.0, 85.0, [50.0, 50.0],
                               [1.0, 1.0], [1.7, 0.9], [12.0, 12.0], 1.0, 1.0, 150.0, 7.0)


def test_committed_stage_records_its_misses():
    # the committed design was written with --record-unmet, and says which rows of the stage miss
    assert "# generated by reed-match size --kit sky130 --record-unmet" in (ROOT / "designs/sky130/design.toml").read_text()
    assert set(DESIGN.get("unmet", {})) == {"vg_capacitance", "termination_impedance", "return_loss",
                                            "delivered_current"}


@pytest.mark.parametrize("help_share, stops", [(0.8, False), (0.0, True)])
def test_replica_saturated_with_out_low(help_share, stops):
    # Without the PMOS copy the whole replica current drops across 1 kohm, and with OUT low the replica
    # leaves saturation, as the first stage on the dc bench did at ss_hot.
    settings = corners.stage_settings(corners.Settings(), POINTS)
    cell = termination.cell_of(DESIGN)
    top = max(POINTS, key=lambda name: POINTS[name]["current_ua"])
    levels = DESIGN["predicted"][top]["stage_out_v"]
    run = lambda: replica.size(KIT, LIMITS_READ, settings, cell, DESIGN["constant_gm"], POINTS, levels,
                               replica.Settings(help_share=help_share), report=lambda line: None)
    if stops:
        with pytest.raises(corners.SizingError, match="out of saturation"):
            run()
    else:
        assert run()["cal_mirror"] == DESIGN["replica"]["cal_mirror"]


POINTS = constant_gm.check_bias(KIT, LIMITS_READ, corners.Settings(), DESIGN["constant_gm"],
                           DESIGN["termination"]["ma1"]["fingers"])


def test_sink_mirror_loss_just_either_side():
    # the sink under its cascode against its reference times the ratio, at the checks' own figure
    cases = [case(feed_at_margin(0.3))]
    loss = sink_check(cases)["sink_loss"][0]
    for limit, stops in ((loss + 0.001, False), (loss - 0.001, True)):
        settings = vg_sink.Settings(sink_margin=1.0, gate_error=0.0, mirror_loss=limit)
        run = lambda: vg_sink.check(KIT, LIMITS_READ, corners.Settings(), DESIGN["vg_sink"], cases,
                                    DESIGN["constant_gm"], FLAT_POINTS, DESIGN["switch_pair"], settings)
        if stops:
            with pytest.raises(vg_sink.Unsaturated, match="the sink carries"):
                run()
        else:
            run()


def test_source_saturation_just_either_side():
    cases = [case(feed_at_margin(0.3))]
    gain = sink_check(cases)["source_gain"][0]
    for limit, stops in ((gain - 0.01, False), (gain + 0.01, True)):
        run = lambda: vg_sink.check(KIT, LIMITS_READ, corners.Settings(drain_gain=limit), DESIGN["vg_sink"], cases,
                                    DESIGN["constant_gm"], FLAT_POINTS, DESIGN["switch_pair"],
                                    vg_sink.Settings(sink_margin=1.0, gate_error=0.0))
        if stops:
            with pytest.raises(corners.SizingError, match="source is out of saturation"):
                run()
        else:
            run()


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("values, worst", [([24.0, 31.5, 19.0], "31.5"), ([24.0, 30.2, 18.9], "18.9")])
def test_zout_worst_is_the_farthest_from_the_window_centre(monkeypatch, order, values, worst):
    # |Zout| with the extraction allowance of 1.0 ohm: the reported figure is the farther end
    result = stand_in_cells(monkeypatch, 90e-15, 100e-15)
    given = dict(zip([corner.name for corner in LIMITS_READ.corners], [value - 1.0 for value in values[::order]]))
    monkeypatch.setattr(stage, "predict_cell", lambda kit, corner, *args, **kwargs: dataclasses.replace(
        PREDICTION, zout_ohm=[given[corner.name], given[corner.name]], rl_min_db=15.0))
    with pytest.raises(corners.SizingError, match=f"reaches {worst} ohm"):
        stage.size(KIT, LIMITS_READ, corners.Settings(), termination.cell_of(DESIGN), dict(result),
                   report=lambda line: None)
