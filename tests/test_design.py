import re
import tomllib

import pytest

from bench import ROOT
from reed_match import design, emit
from reed_match.cli import main

DESIGN = ROOT / "designs/sky130/design.toml"


def edited(tmp_path, old, new):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new))
    return path


def test_committed_design_loads():
    loaded = design.load(DESIGN)
    assert loaded["termination"]["ma1"]["fingers"] == 50


def test_missing_file(tmp_path):
    with pytest.raises(design.DesignError, match="cannot be read"):
        design.load(tmp_path / "design.toml")


BAD_EDITS = [
    ("garbled", "l_um = 0.18", "l_um = = 0.18", "not valid TOML"),
    ("missing value", "rg_ohm = 160.0", "", "rg_ohm is missing"),
    ("wrong kind", "fingers = 50\n\n#", "fingers = '50'\n\n#", "fingers = '50' is not an integer"),
    ("replica ratio", "replica_ratio = 25", "replica_ratio = 24", "not the replica ratio"),
    ("length just under kit minimum", "l_um = 0.15", "l_um = 0.149", "under the kit"),
    ("Ma2 fingers just narrower than Ma1's", "finger_w_um = 10.0", "finger_w_um = 3.19", "cannot be narrower"),
    ("k just over 1% above 1 + Rg/Z0", "k = 7.4", "k = 7.475", "is not 1 \\+ Rg/Z0"),
    ("k just over 1% below 1 + Rg/Z0", "k = 7.4", "k = 7.325", "is not 1 \\+ Rg/Z0"),
]


@pytest.mark.parametrize("old, new, message", [case[1:] for case in BAD_EDITS], ids=[case[0] for case in BAD_EDITS])
def test_bad_design(tmp_path, old, new, message):
    with pytest.raises(design.DesignError, match=message):
        design.load(edited(tmp_path, old, new))


GOOD_EDITS = [
    ("length at kit minimum", "l_um = 0.18", "l_um = 0.15"),
    ("Ma2 fingers as wide as Ma1's", "finger_w_um = 10.0", "finger_w_um = 3.2"),
    ("k just under 1% above 1 + Rg/Z0", "k = 7.4", "k = 7.47"),
    ("k just under 1% below 1 + Rg/Z0", "k = 7.4", "k = 7.33"),
]


@pytest.mark.parametrize("old, new", [case[1:] for case in GOOD_EDITS], ids=[case[0] for case in GOOD_EDITS])
def test_good_design(tmp_path, old, new):
    design.load(edited(tmp_path, old, new))


def test_emitted_views(tmp_path):
    sizes = tmp_path / "sizes.tcl"
    params = tmp_path / "params.spice"
    assert main(["layout-sizes", str(DESIGN), str(sizes)]) == 0
    assert main(["bench-params", str(DESIGN), str(params)]) == 0
    assert "set sizes(ma1_l) 0.18" in sizes.read_text()
    assert "set sizes(ma2_finger_w) 10.0" in sizes.read_text()
    assert ".param ma1_current=0.012" in params.read_text()
    assert ".param replica_w=20" in params.read_text()
    assert "xrg r0 r1 sub sky130_fd_pr__res_high_po_5p73 l=1.54" in params.read_text()


def test_bad_design_is_an_error_on_the_command_line(tmp_path, capsys):
    assert main(["layout-sizes", str(tmp_path / "none.toml"), str(tmp_path / "out.tcl")]) == 1
    assert "cannot be read" in capsys.readouterr().err


def test_schematic_holds_the_design():
    # the netlist that xschem wrote from the schematic carries the design's sizes
    sizes = tomllib.loads(DESIGN.read_text())["termination"]
    netlist = (ROOT / "build/sky130/termination.spice").read_text()
    devices = {line.split()[0]: dict(re.findall(r"(\w+)=(\S+)", line)) for line in netlist.splitlines() if line.startswith("X")}
    for name, key, fingers in (("XMA1", "ma1", "ma1"), ("XMA2", "ma2", "ma2"), ("XMR1", "ma1", "replica"), ("XMR2", "ma2", "replica")):
        count = sizes[fingers]["fingers"]
        assert float(devices[name]["L"]) == sizes[key]["l_um"], name
        assert float(devices[name]["W"]) == pytest.approx(sizes[key]["finger_w_um"] * count), name
        assert int(devices[name]["nf"]) == count, name
    assert float(devices["XRG"]["L"]) == sizes["rg"]["l_um"]
    assert sizes["rg"]["model"] in netlist
