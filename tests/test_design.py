import re
import tomllib

import pytest

from bench import ROOT, run_deck
from reed_match import design, emit
from reed_match.cli import main

DESIGN = ROOT / "designs/sky130/design.toml"
SIZES = tomllib.loads(DESIGN.read_text())


def edited(tmp_path, old, new):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new))
    return path


def with_value(tmp_path, table, key, value):
    """The committed design with one value of one table written anew, or dropped for None."""
    text = DESIGN.read_text()
    start = text.index(f"[{table}]\n")
    end = text.find("\n[", start + 1)
    end = len(text) if end < 0 else end
    section, count = re.subn(rf"(?m)^{key} = .*\n", "" if value is None else f"{key} = {value}\n", text[start:end])
    assert count == 1, (table, key)
    path = tmp_path / "design.toml"
    path.write_text(text[:start] + section + text[end:])
    return path


def test_committed_design_loads():
    loaded = design.load(DESIGN)
    assert loaded["termination"]["ma1"]["fingers"] == 48
    assert loaded["termination"]["replica"]["fingers"] == 6


def test_missing_file(tmp_path):
    with pytest.raises(design.DesignError, match="cannot be read"):
        design.load(tmp_path / "design.toml")


TERMINATION = SIZES["termination"]
K_RG = 1 + TERMINATION["rg_ohm"] / TERMINATION["z0_ohm"]

BAD_VALUES = [
    ("missing value", "termination", "rg_ohm", None, "rg_ohm is missing"),
    ("wrong kind", "termination.ma1", "fingers", "'50'", "fingers = '50' is not an integer"),
    ("replica ratio", "termination", "replica_ratio", TERMINATION["replica_ratio"] - 1, "not the replica ratio"),
    ("length just under kit minimum", "termination.ma2", "l_um", 0.149, "under the kit"),
    ("Ma2 fingers just narrower than Ma1's", "termination.ma2", "finger_w_um",
     TERMINATION["ma1"]["finger_w_um"] - 0.05, "cannot be narrower"),
    ("k just over 20% above 1 + Rg/Z0", "termination", "k", round(K_RG * 1.201, 4), "more than 20% from 1 \\+ Rg/Z0"),
    ("k just over 20% below 1 + Rg/Z0", "termination", "k", round(K_RG * 0.799, 4), "more than 20% from 1 \\+ Rg/Z0"),
    ("MIM at OUT below nothing", "output_stage", "out_mim_pf", -0.1, "out_mim_pf = -0.1 is not a number of 0 or more"),
    ("MIM at OUT without its capacitor", "output_stage", "out_mim_pf", 0.3, "no table \\[output_stage.cout\\]"),
    ("Cc without units", "termination.cc", "multiplier", None, "multiplier is missing"),
    ("Rbias without a length", "termination.rbias", "l_um", None, "l_um is missing"),
    ("Ma2 finger count under Ma1's", "termination.ma2", "fingers", TERMINATION["ma1"]["fingers"] - 2,
     "equal finger counts"),
    ("Ma1 finger count under Ma2's", "termination.ma1", "fingers", TERMINATION["ma1"]["fingers"] - 2,
     "equal finger counts"),
    ("odd replica finger count", "termination.replica", "fingers", 1, "must be even"),
    ("zero current", "termination", "ma1_current_ma", 0.0, "ma1_current_ma = 0.0 must be positive"),
    ("negative length", "termination.rg", "l_um", -1.5, "l_um = -1.5 must be positive"),
    ("zero fingers", "termination.replica", "fingers", 0, "fingers = 0 must be positive"),
    ("bool for a number", "termination", "rds_ohm", "true", "rds_ohm = True is not a number"),
    ("bool for an integer", "termination", "replica_ratio", "true", "replica_ratio = True is not an integer"),
    ("constant-gm ratio of one", "constant_gm", "a", 1, "a = 1 must be over 1"),
    ("constant-gm device without fingers", "constant_gm.ms2", "fingers", None, "fingers is missing"),
    ("tail reference one finger short", "switch_pair.reference_tail", "fingers",
     SIZES["switch_pair"]["reference_tail"]["fingers"] - 1, "reference_tail\\] is not 1/200"),
    ("VIHREF switch replica of other fingers", "switch_pair.vihref_switch", "finger_w_um",
     SIZES["switch_pair"]["switch"]["finger_w_um"] + 0.05, "vihref_switch\\] is not 1/100"),
    ("switch pair without a level resistor length", "switch_pair.level", "l_um", None, "l_um is missing"),
]


@pytest.mark.parametrize("table, key, value, message", [case[1:] for case in BAD_VALUES],
                         ids=[case[0] for case in BAD_VALUES])
def test_bad_value(tmp_path, table, key, value, message):
    with pytest.raises(design.DesignError, match=message):
        design.load(with_value(tmp_path, table, key, value))


BAD_EDITS = [
    ("garbled", "\nk = ", "\nk = = ", "not valid TOML"),
    ("odd main finger count", f"fingers = {TERMINATION['ma1']['fingers']}\n",
     f"fingers = {TERMINATION['ma1']['fingers'] - 1}\n", "must be even"),
    ("missing device table", "[termination.ma2]", "[termination.ma3]", "table \\[termination.ma2\\] is missing"),
    ("missing termination table", "[termination", "[cell", "table \\[termination\\] is missing"),
    ("missing constant-gm table", "[constant_gm", "[bias", "table \\[constant_gm\\] is missing"),
    ("missing switch-pair table", "[switch_pair", "[pair", "table \\[switch_pair\\] is missing"),
]


@pytest.mark.parametrize("old, new, message", [case[1:] for case in BAD_EDITS], ids=[case[0] for case in BAD_EDITS])
def test_bad_design(tmp_path, old, new, message):
    with pytest.raises(design.DesignError, match=message):
        design.load(edited(tmp_path, old, new))


GOOD_VALUES = [
    ("length at kit minimum", "termination.ma1", "l_um", 0.15),
    ("Ma2 fingers as wide as Ma1's", "termination.ma2", "finger_w_um", TERMINATION["ma1"]["finger_w_um"]),
    ("k just under 20% above 1 + Rg/Z0", "termination", "k", round(K_RG * 1.199, 4)),
    ("k just under 20% below 1 + Rg/Z0", "termination", "k", round(K_RG * 0.801, 4)),
    ("constant-gm ratio just over one", "constant_gm", "a", 1.01),
]


@pytest.mark.parametrize("table, key, value", [case[1:] for case in GOOD_VALUES], ids=[case[0] for case in GOOD_VALUES])
def test_good_design(tmp_path, table, key, value):
    design.load(with_value(tmp_path, table, key, value))


def test_emitted_views(tmp_path):
    sizes = tmp_path / "sizes.tcl"
    params = tmp_path / "params.spice"
    assert main(["layout-sizes", str(DESIGN), str(sizes)]) == 0
    assert main(["bench-params", str(DESIGN), str(params)]) == 0
    cell = tomllib.loads(DESIGN.read_text())["termination"]
    assert f"set sizes(ma1_l) {cell['ma1']['l_um']}" in sizes.read_text()
    assert f"set sizes(ma2_finger_w) {cell['ma2']['finger_w_um']}" in sizes.read_text()
    assert f".param ma1_current={cell['ma1_current_ma'] / 1000:g}" in params.read_text()
    assert f".param replica_w={cell['ma2']['finger_w_um'] * cell['replica']['fingers']:g}" in params.read_text()
    assert f"xrg r0 r1 sub {cell['rg']['model']} l={cell['rg']['l_um']:g}" in params.read_text()


def test_views_name_the_design_they_came_from(tmp_path):
    source = tmp_path / "other.toml"
    source.write_text(DESIGN.read_text())
    for view, comment in (("layout-sizes", "#"), ("bench-params", "*")):
        out = tmp_path / view
        assert main([view, str(source), str(out)]) == 0
        assert out.read_text().startswith(f"{comment} generated by reed_match.emit from {source};")


def drawn_rg(folder, design_path):
    (folder / "rg_params.spice").write_text(emit.bench_params(design.load(design_path), design_path))
    replace = {".include rg_params.spice": f".include {folder / 'rg_params.spice'}"}
    return run_deck(ROOT / "tests/cases/rg_drawn.sp", folder, replace)["rg_ohm"]


def test_rg_ohm_is_the_drawn_resistor(tmp_path):
    # rg_ohm, and k through it, must be the resistor that the layout draws
    wanted = tomllib.loads(DESIGN.read_text())["termination"]["rg_ohm"]
    assert drawn_rg(tmp_path, DESIGN) == pytest.approx(wanted, rel=0.01)


def test_bad_design_is_an_error_on_the_command_line(tmp_path, capsys):
    assert main(["layout-sizes", str(tmp_path / "none.toml"), str(tmp_path / "out.tcl")]) == 1
    assert "cannot be read" in capsys.readouterr().err


def test_schematics_are_rendered_from_the_design(tmp_path):
    # the committed schematics and symbols are what emit writes from the committed design
    assert main(["emit", "designs/sky130/design.toml", "--xschem", str(tmp_path)]) == 0
    for path in sorted(tmp_path.iterdir()):
        assert path.read_text() == (ROOT / "xschem/sky130" / path.name).read_text(), path.name
    assert len(list(tmp_path.iterdir())) == 2 * len(emit.CELLS)
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(path.name for path in (ROOT / "xschem/sky130").glob("*.s[cy][hm]"))
