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
    monkeypatch.setattr(stage.servo_amp, "size", lambda *args, **kwargs: {"predicted": {"tt": {"ugf_mhz": 1.0}}})
    monkeypatch.setattr(stage.bias_driver, "size", lambda *args, **kwargs: driver)
    monkeypatch.setattr(stage.replica, "size", lambda *args, **kwargs: {
        "divider_kohm": 1000.0, "divider_top": 4, "divider_bottom": 1, "filter_pf": 1.0,
        "common_mode_v": [0.2, 0.36]})
    monkeypatch.setattr(stage.replica, "path_gain", lambda *args: 5.0)
    monkeypatch.setattr(stage.switch_pair, "ramp", lambda *args, **kwargs: {"ramp_ohm": 1e5, "ramp_pf": 20.0,
                                                                            "ramp_us": 5.0})
    monkeypatch.setattr(termination, "vc_low", lambda *args: {name: 0.6 for name in CROSSINGS})
    monkeypatch.setattr(termination, "held_states", lambda *args: SimpleNamespace(vo=[1.7, 0.8]))
    monkeypatch.setattr(termination, "held_everywhere", lambda *args: [("tt", "low", SimpleNamespace(vo=[1.7, 0.8]))])
    monkeypatch.setattr(termination, "plates", lambda *args: (50e-15, 35e-15))
    monkeypatch.setattr(termination, "out_capacitance", lambda *args: (0.0, 12.0))
    monkeypatch.setattr(termination, "predict_cell", lambda kit, corner, *args, **kwargs: dataclasses.replace(
        PREDICTION, zout_ohm=[zout, zout], rl_min_db=rl, share_pct=share))
    return {"bias": DESIGN["constant_gm"], "switch_pair": dict(DESIGN["switch_pair"]), "k": DESIGN["termination"]["k"],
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
    assert set(DESIGN.get("unmet", {})) == {"bias_driver_headroom", "vc_capacitance", "delivered_current"}


def test_replica_feed_by_hand():
    # MP2's copy through the thick mirror feeds 1/r of Ma1's current at the corner of the largest bias
    feed = DESIGN["replica"]
    mp2 = DESIGN["constant_gm"]["mp2"]
    ratio = DESIGN["termination"]["replica_ratio"]
    chain = feed["bias_copy"]["fingers"] / mp2["fingers"] * feed["thick_out"]["fingers"] / feed["thick_diode"]["fingers"]
    assert feed["chain_ratio"] == pytest.approx(chain, rel=1e-5)
    assert feed["ma1_per_bias"] == pytest.approx(ratio * chain, rel=1e-4)
    top = POINTS[feed["at"]]["current_ua"] * 1e-6
    assert feed["ma1_per_bias"] * top == pytest.approx(DESIGN["termination"]["ma1_current_ma"] * 1e-3,
                                                       rel=replica.Settings().ratio_tolerance)

    # the divider's ratio, and its filter's pole from the Thevenin resistance of its two sides
    units = feed["divider_top"] + feed["divider_bottom"]
    assert feed["divider_ratio"] == pytest.approx(feed["divider_bottom"] / units, rel=1e-5)
    unit = feed["divider_kohm"] * 1e3 / units
    thevenin = unit * feed["divider_top"] * feed["divider_bottom"] / units
    pole = 1 / (2 * math.pi * thevenin * feed["filter_pf"] * 1e-12)
    assert pole == pytest.approx(replica.Settings().filter_hz, rel=0.1)


POINTS = constant_gm.check_bias(KIT, LIMITS_READ, corners.Settings(), DESIGN["constant_gm"],
                                DESIGN["termination"]["ma1"]["fingers"])
SETTINGS = corners.stage_settings(corners.Settings(), POINTS)
MEANS = (1.05, 1.8)


def feed(settings=None, means=MEANS, stage_settings=SETTINGS):
    return replica.size(KIT, LIMITS_READ, stage_settings, termination.cell_of(DESIGN), DESIGN["constant_gm"], POINTS,
                        means, settings, report=lambda line: None)


@pytest.fixture(scope="module")
def healthy():
    return feed()


@pytest.mark.parametrize("scale, stops", [(0.999, False), (1.001, True)])
def test_replica_saturation_at_the_lowest_mean(healthy, scale, stops):
    # the least gm/gds over the corners, against a saturation bar set just under and just over it
    bar = dataclasses.replace(SETTINGS, drain_gain=healthy["replica_gain_min"] * scale)
    if stops:
        with pytest.raises(corners.SizingError, match=r"replica at \S+: with REPD at OUT's lowest mean, 1.050 V"):
            feed(stage_settings=bar)
    else:
        assert feed(stage_settings=bar)["replica_gain_min"] == healthy["replica_gain_min"]


def test_replica_saturation_reads_the_lowest_mean(healthy):
    # a lower mean leaves the replica less drain, so less gain
    assert feed(means=(0.95, 1.8))["replica_gain_min"] < healthy["replica_gain_min"]


@pytest.mark.parametrize("means", [(1.8, 1.05), (0.0, 1.8), (1.2, 1.2), (-0.1, 1.0)])
def test_garbled_means_fail(means):
    with pytest.raises(corners.SizingError, match="OUT's mean must run from a lower to a higher level"):
        feed(means=means)


def test_divider_load_against_its_share(healthy):
    # REPD's highest level over the dividers' least resistance, against the replica's least current
    assert healthy["load_pct"] <= 100 * replica.Settings().load_share
    with pytest.raises(corners.SizingError, match="no divider of up to"):
        feed(replica.Settings(load_share=1e-5))


@pytest.mark.parametrize("ratio, tolerance, expected", [
    # 3.0 exactly at 4 diode fingers, the fewest
    (3.0, 0.005, (4, 12)),
    # 2.963: 4 to 13 diode fingers are 1.25% off, 19 -> 56 is 0.53% and 20 -> 59 is 0.44%
    (2.963, 0.0053, (19, 56)),
    (2.963, 0.0052, (20, 59)),
])
def test_mirror_fingers_fewest_within_tolerance(ratio, tolerance, expected):
    assert replica.mirror_fingers(ratio, (4, 32), tolerance) == expected


def test_mirror_fingers_stop_names_the_best():
    with pytest.raises(corners.SizingError, match=r"best 59/20, 0.44% off"):
        replica.mirror_fingers(2.963, (19, 20), 0.001)


@pytest.mark.parametrize("levels, expected", [
    ([0.62, 0.61], (0.61, "b", "high")),
    ([0.61, 0.62], (0.61, "a", "low")),
])
def test_out_low_picks_the_least_in_either_order(monkeypatch, levels, expected):
    cases = [("a", "low", SimpleNamespace(vo=[1.7, levels[0]])), ("b", "high", SimpleNamespace(vo=[1.7, levels[1]]))]
    monkeypatch.setattr(termination, "held_everywhere", lambda *args: cases)
    assert termination.out_low(KIT, LIMITS_READ, SETTINGS, None, 3.135, 0.04) == expected


@pytest.mark.parametrize("levels", [[math.nan, 0.6], [0.6, math.nan], [0.6, None]])
def test_out_low_refuses_a_level_it_cannot_judge(monkeypatch, levels):
    cases = [("a", "low", SimpleNamespace(vo=[1.7, levels[0]])), ("b", "high", SimpleNamespace(vo=[1.7, levels[1]]))]
    monkeypatch.setattr(termination, "held_everywhere", lambda *args: cases)
    with pytest.raises(corners.SizingError, match="is no level to size the switches on"):
        termination.out_low(KIT, LIMITS_READ, SETTINGS, None, 3.135, 0.04)
