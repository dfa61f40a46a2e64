"""The sizing's checks of the whole stage, on the committed design and on small made-up inputs."""

import dataclasses
import math
from types import SimpleNamespace

import pytest

from bench import KIT, LIMITS, ROOT
from reed_match import constant_gm, corners, design, replica, stage, termination

DESIGN = design.load(ROOT / "designs/sky130/design.toml")
LIMITS_READ = corners.read_limits(LIMITS)
CROSSINGS = [corner.name for corner in corners.crossings(KIT, LIMITS_READ)]
# the tt bias at every corner, so that the made-up cases see one bias current
FLAT_POINTS = {name: {"vb_v": 0.995, "current_ua": 125.3} for name in CROSSINGS}
PREDICTION = termination.Prediction("tt", 3.3, [25.0, 25.0], [25.0, 25.0], [25.0, 25.0], 15.0, 15.0, 85.0, 1.0,
                                    [50.0, 50.0], 1.05, [1.7, 0.8], [0.8, 0.8], [12.0, 12.0], 10.0, 140.0, 6.3,
                                    40.0, 2e6, 1.5e6)


def stand_in(monkeypatch, vc_load=100e-15, margin=0.05, zout=25.0, rl=15.0, share=85.0):
    """stage.size's inputs, with its cells and the termination's figures stood in for: the bias driver
    puts vc_load at VC and keeps margin over its edge, Cc's plates and wiring add 50 fF, and every
    corner reads zout, rl and share."""
    driver = {"tail": {"fingers": 225},
              "predicted": {"pair_margin_min_v": margin,
                            **{name: {"pair_margin_v": margin, "output_conductance_us": 10.0,
                                      "output_capacitance_ff": [(vc_load - 50e-15) * 1e15] * 2}
                               for name in CROSSINGS}}}
    monkeypatch.setattr(stage.servo_amp, "size", lambda *args, **kwargs: {})
    monkeypatch.setattr(stage.bias_driver, "size", lambda *args, **kwargs: driver)
    monkeypatch.setattr(stage.replica, "size", lambda *args, **kwargs: {"feed_ohm": 1000.0, "hold_pf": 20.0})
    monkeypatch.setattr(termination, "vc_low", lambda *args: {name: 0.6 for name in CROSSINGS})
    monkeypatch.setattr(termination, "held_states", lambda *args: SimpleNamespace(vo=[1.7, 0.8]))
    monkeypatch.setattr(termination, "plates", lambda *args: (50e-15, 35e-15))
    monkeypatch.setattr(termination, "out_capacitance", lambda *args: (0.0, 12.0))
    monkeypatch.setattr(termination, "predict_cell", lambda kit, corner, *args, **kwargs: dataclasses.replace(
        PREDICTION, zout_ohm=[zout, zout], rl_min_db=rl, share_pct=share))
    return {"bias": DESIGN["constant_gm"], "switch_pair": DESIGN["switch_pair"], "k": DESIGN["termination"]["k"],
            "switch_checks": {name: {"vihref_v": 1.2, "tail_v": 0.3} for name in CROSSINGS},
            "bias_points": FLAT_POINTS}


def sized(result, keep_going=False):
    kept = dict(result)
    kept.update(stage.size(KIT, LIMITS_READ, corners.Settings(), termination.cell_of(DESIGN), kept,
                           report=lambda line: None, keep_going=keep_going))
    return kept


@pytest.mark.parametrize("scale, stops", [(0.999, False), (1.001, True)])
def test_vc_load_against_its_budget(monkeypatch, scale, stops):
    result = stand_in(monkeypatch, vc_load=corners.Settings().vc_budget * scale)
    if stops:
        with pytest.raises(corners.SizingError, match="fF at VC, over the budget of 150 fF"):
            sized(result)
        assert "vc_capacitance" in sized(result, keep_going=True)["unmet"]
    else:
        assert sized(result)["unmet"] == {}


@pytest.mark.parametrize("margin, stops", [(0.001, False), (-0.001, True)])
def test_bias_driver_headroom_just_either_side(monkeypatch, margin, stops):
    result = stand_in(monkeypatch, margin=margin)
    if stops:
        with pytest.raises(corners.SizingError, match="bias driver's pair leaves saturation .* best margin -1 mV"):
            sized(result)
        assert "bias_driver_headroom" in sized(result, keep_going=True)["unmet"]
    else:
        assert sized(result)["unmet"] == {}


@pytest.mark.parametrize("figure, value, key", [
    ("rl", 10.0 + corners.Settings().extraction_rl_db + 0.01, None),
    ("rl", 10.0 + corners.Settings().extraction_rl_db - 0.01, "return_loss"),
    ("share", 81.01, None),
    ("share", 80.99, "delivered_current"),
    ("zout", 30.0 - corners.Settings().extraction_zout_ohm - 0.01, None),
    ("zout", 30.0 - corners.Settings().extraction_zout_ohm + 0.01, "termination_impedance"),
    ("zout", 20.0 - corners.Settings().extraction_zout_ohm + 0.01, None),
    ("zout", 20.0 - corners.Settings().extraction_zout_ohm - 0.01, "termination_impedance"),
])
def test_stage_rows_just_either_side(monkeypatch, figure, value, key):
    result = stand_in(monkeypatch, **{figure: value})
    unmet = sized(result, keep_going=True)["unmet"]
    assert set(unmet) == ({key} if key else set())


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("values, worst", [([24.0, 31.5, 19.0], "31.5"), ([24.0, 30.2, 18.9], "18.9")])
def test_zout_worst_is_the_farthest_from_the_window_centre(monkeypatch, order, values, worst):
    # |Zout| with the extraction allowance of 1.0 ohm: the reported figure is the farther end
    result = stand_in(monkeypatch)
    given = dict(zip([corner.name for corner in LIMITS_READ.corners], [value - 1.0 for value in values[::order]]))
    monkeypatch.setattr(termination, "predict_cell", lambda kit, corner, *args, **kwargs: dataclasses.replace(
        PREDICTION, zout_ohm=[given[corner.name], given[corner.name]], rl_min_db=15.0))
    with pytest.raises(corners.SizingError, match=f"reaches {worst} ohm"):
        sized(result)


def test_committed_stage_records_its_misses():
    # the committed design was written with --record-unmet, and says which rows of the stage miss
    assert "# generated by reed-match size --kit sky130 --record-unmet" in (ROOT / "designs/sky130/design.toml").read_text()
    assert set(DESIGN.get("unmet", {})) == {"bias_driver_headroom", "vc_capacitance", "termination_impedance",
                                            "return_loss", "delivered_current"}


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


POINTS = constant_gm.check_bias(KIT, LIMITS_READ, corners.Settings(), DESIGN["constant_gm"],
                                DESIGN["termination"]["ma1"]["fingers"])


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
