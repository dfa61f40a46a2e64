import gzip
import math
import re

import pytest

from bench import run_spice
from reed_match import kits

SS_HIGH_HIGH = """\
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
"""

# the xschem symbol's diffusion, in terms of W and nf
GEOMETRY = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
            "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
            "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0")
FINGERS = 4
STEP = 0.005


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130")


def ngspice(kit, folder, body):
    """Run a deck at tt, 27 C and return its printed 'name = value' figures."""
    return run_spice(f"* kit check\n{kit.model_lines('tt')}.temp 27\n{body}.end\n", folder)[0]


def device_deck(model, sense, l, wf, vgs, vds):
    width = FINGERS * wf
    return (f".param W={width:g} nf={FINGERS}\n"
            f"xm1 d g 0 b {model} l={l} w={{W}} nf={{nf}} {GEOMETRY}\n"
            f"vg g 0 {sense * vgs}\nvd d 0 {sense * vds}\nvb b 0 0\n")


def terminals(kit, folder, device, l, wf, vgs, vds):
    """id, gm, gds and gmb per um at the terminals, from an .op and three small .dc steps."""
    sense = 1 if device.polarity == "n" else -1
    body = device_deck(device.model, sense, l, wf, vgs, vds) + (
        ".control\nop\nlet id = -i(vd)\nprint id\n"
        f"dc vg {sense * (vgs - STEP)} {sense * (vgs + STEP)} {sense * STEP}\n"
        f"let current = -i(vd)\nlet gm = (current[2] - current[0]) / {sense * 2 * STEP}\nprint gm\n"
        f"dc vd {sense * (vds - STEP)} {sense * (vds + STEP)} {sense * STEP}\n"
        f"let current = -i(vd)\nlet gds = (current[2] - current[0]) / {sense * 2 * STEP}\nprint gds\n"
        f"dc vb {-sense * STEP} {sense * STEP} {sense * STEP}\n"
        f"let current = -i(vd)\nlet gmb = (current[2] - current[0]) / {sense * 2 * STEP}\nprint gmb\n"
        ".endc\n")
    figures = ngspice(kit, folder, body)
    width = FINGERS * wf
    return {name: sense * figures[name] / width if name == "id" else figures[name] / width
            for name in ("id", "gm", "gds", "gmb")}


# kit and corners

def test_unknown_kit():
    with pytest.raises(kits.KitError, match="no kit named 'nokit'.*sky130"):
        kits.load("nokit")


def test_kit_without_its_pdk_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kits.KitError, match=r"kit sky130: its PDK folder .*sky130A is not installed"):
        kits.load("sky130")


def test_kit_figures(kit):
    assert (kit.name, kit.pdk) == ("sky130", "sky130A")
    assert (kit.vdd_min, kit.vdd_nom, kit.vdd_max, kit.device_voltage_max, kit.lmin) == (1.62, 1.8, 1.98, 1.98, 0.15)
    assert kit.temps == (0, 27, 80) and kit.processes == ("tt", "ss", "ff")
    assert kit.finger_widths == (1.0, 3.0, 10.0) and kit.lengths == (0.15, 0.18, 0.25, 0.5, 1.0)
    assert kit.spiceinit == "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def test_model_lines_are_the_signoff_deck(kit):
    expected = SS_HIGH_HIGH.replace("/opt/pdk", str(kit.pdk_root))
    assert kit.model_lines("ss", "high", "high") == expected


def test_model_lines_at_nominal(kit):
    lines = kit.model_lines("tt").splitlines()
    folder = kit.pdk_root / "sky130A/libs.tech/combined"
    assert f".include {folder}/continuous/parameters_fet_tt.spice" in lines
    assert f".include {folder}/continuous/parameters_res_nom.spice" in lines
    assert f".include {folder}/continuous/parameters_cap_nom.spice" in lines
    assert f".include {folder}/rescap/res_typical__cap_typical.spice" in lines
    assert kit.model_lines("tt", "nom", "nom") == kit.model_lines("tt")


@pytest.mark.parametrize("corner, message", [
    (("sf",), "no process 'sf'"),
    (("tt", "typical"), "no res corner 'typical'"),
    (("ff", "low", "max"), "no cap corner 'max'"),
    (("tt", "nom", "high"), "res nom and cap high: .*res_typical__cap_high.spice is not there"),
])
def test_corner_the_kit_lacks(kit, corner, message):
    with pytest.raises(kits.KitError, match=message):
        kit.model_lines(*corner)


# device tables

def test_unknown_device(kit):
    with pytest.raises(kits.KitError, match="kit sky130 has no device 'nokit_fet'"):
        kit.device("nokit_fet")
    with pytest.raises(kits.KitError, match="kit sky130 has no resistor 'nokit_res'"):
        kit.resistor("nokit_res")


def test_device_names(kit):
    nfet, pfet = kit.device("nfet_01v8"), kit.device("pfet_01v8")
    assert (nfet.model, nfet.polarity) == ("sky130_fd_pr__nfet_01v8", "n")
    assert (pfet.model, pfet.polarity) == ("sky130_fd_pr__pfet_01v8", "p")


@pytest.mark.parametrize("name", ["nfet_01v8", "pfet_01v8"])
def test_lookup_on_the_grid_is_the_table(kit, name):
    device = kit.device(name)
    with gzip.open(device.path, "rt") as stream:
        rows = [line.split(",") for line in stream if line.startswith("ss,80,0.25,3,0.7,")]
    assert len(rows) == 13
    for row in rows:
        looked_up = device.lookup("ss", 80, 0.25, 3, 0.7, float(row[5]))
        for column, quantity in enumerate(("id", "gm", "gds", "gmb", "cgs", "cgd", "cgb", "cdb"), 6):
            assert looked_up[quantity] == pytest.approx(float(row[column]), rel=1e-9, abs=1e-24)


@pytest.mark.parametrize("change, message", [
    ({"process": "sf"}, "process 'sf' is not in the table"),
    ({"temp": 25}, "temp 25 is not in the table"),
    ({"vgs": 1.9}, "vgs = 1.9 is outside the table"),
    ({"vgs": -0.1}, "vgs = -0.1 is outside the table"),
    ({"vds": 0.01}, "vds = 0.01 is outside the table"),
    ({"vds": 2.0}, "vds = 2.0 is outside the table"),
    ({"l": 0.13}, "l = 0.13 is outside the table"),
    ({"l": 1.2}, "l = 1.2 is outside the table"),
    ({"wf": 0.5}, "finger width = 0.5 is outside the table"),
    ({"wf": 12}, "finger width = 12 is outside the table"),
])
def test_off_the_table(kit, change, message):
    bias = {"process": "tt", "temp": 27, "l": 0.18, "wf": 3, "vgs": 0.85, "vds": 1.0} | change
    with pytest.raises(kits.KitError, match=message):
        kit.device("nfet_01v8").lookup(**bias)


def test_pfet_takes_magnitudes(kit):
    pfet = kit.device("pfet_01v8")
    assert all(value > 0 for key, value in pfet.lookup("tt", 27, 0.5, 3, 1.2, 0.9).items() if key != "cgb")
    with pytest.raises(kits.KitError, match="as magnitudes"):
        pfet.lookup("tt", 27, 0.5, 3, -1.2, -0.9)


def test_vgs_for(kit):
    nfet = kit.device("nfet_01v8")
    current = nfet.lookup("ff", 0, 0.3, 5, 0.93, 0.6)["id"]
    assert nfet.vgs_for(current, "ff", 0, 0.3, 5, 0.6) == pytest.approx(0.93, abs=1e-5)
    with pytest.raises(kits.KitError, match="outside the table"):
        nfet.vgs_for(1.0, "ff", 0, 0.3, 5, 0.6)
    with pytest.raises(kits.KitError, match="above zero"):
        nfet.vgs_for(0, "ff", 0, 0.3, 5, 0.6)


def rewritten(kit, tmp_path, edit):
    source = kit.tables / "nfet_01v8.csv.gz"
    text = gzip.decompress(source.read_bytes()).decode()
    path = tmp_path / "nfet_01v8.csv.gz"
    path.write_bytes(gzip.compress(edit(text).encode(), compresslevel=1))
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("\ntt,27,0.18,3,0.8,0.5,", "\ntt,27,0.18,3,0.8,0.5,x", 1), "not a number"),
    (lambda text: text.replace("\ntt,27,0.18,3,0.8,0.5,", "\ntt,27,0.18,3,0.8,0.5,nan,", 1), "fields"),
    (lambda text: re.sub(r"\ntt,27,0.18,3,0.8,0.5,[^\n]*", "", text, count=1), "1 of the 33345 points .* missing"),
    (lambda text: text + text.splitlines()[5] + "\n", "is there twice"),
    (lambda text: text.split("\n", 1)[1], "first line is not the generator's"),
    (lambda text: text[:len(text) // 2], "last line is cut short"),
    (lambda text: re.sub(r"(?m)^(tt,27,0.18,3,0.8,0.5,)[^,]*", r"\1inf", text, count=1), "not a finite number"),
    (lambda text: text.replace(",cgb,", ",cgg,", 1), "column names"),
    (lambda text: "", "first line"),
])
def test_broken_table_is_an_error(kit, tmp_path, edit, message):
    with pytest.raises(kits.KitError, match=message):
        kit.device("nfet_01v8", path=rewritten(kit, tmp_path, edit))


def test_truncated_gzip_is_an_error(kit, tmp_path):
    data = (kit.tables / "nfet_01v8.csv.gz").read_bytes()
    path = tmp_path / "nfet_01v8.csv.gz"
    path.write_bytes(data[:len(data) // 3])
    with pytest.raises(kits.KitError, match="cannot be read"):
        kit.device("nfet_01v8", path=path)
    with pytest.raises(kits.KitError, match="cannot be read"):
        kit.device("nfet_01v8", path=tmp_path / "none.csv.gz")


def test_broken_resistor_table_is_an_error(kit, tmp_path):
    text = (kit.tables / "res_high_po_5p73.csv").read_text()
    path = tmp_path / "res_high_po_5p73.csv"
    path.write_text(text[:-8])
    with pytest.raises(kits.KitError, match="cut short"):
        kit.resistor("res_high_po_5p73", path=path)
    path.write_text(text.replace("\nhigh,80,", "\nhigh,80,y", 1))
    with pytest.raises(kits.KitError, match="not a number"):
        kit.resistor("res_high_po_5p73", path=path)


def test_committed_tables_are_small(kit):
    assert sum(path.stat().st_size for path in kit.tables.iterdir()) < 2e6


# against ngspice

@pytest.mark.parametrize("name, l, wf, vgs, vds, checked", [
    ("nfet_01v8", 0.18, 3, 0.85, 1.0, {"id": 0.03, "gm": 0.03, "gds": 0.15, "gmb": 0.1}),
    ("pfet_01v8", 0.25, 3, 1.15, 0.8, {"id": 0.03, "gm": 0.03, "gds": 0.15}),
    ("nfet_01v8", 0.15, 10, 1.0, 0.06, {"id": 0.03}),
])
def test_table_against_an_op(kit, tmp_path, name, l, wf, vgs, vds, checked):
    device = kit.device(name)
    simulated = terminals(kit, tmp_path, device, l, wf, vgs, vds)
    looked_up = device.lookup("tt", 27, l, wf, vgs, vds)
    for quantity, tolerance in checked.items():
        assert looked_up[quantity] == pytest.approx(simulated[quantity], rel=tolerance), quantity


@pytest.mark.parametrize("name, l, wf, vgs, vds", [
    ("nfet_01v8", 0.18, 3, 1.2, 1.0),
    ("pfet_01v8", 0.5, 3, 1.3, 1.2),
])
def test_capacitances_against_ac(kit, tmp_path, name, l, wf, vgs, vds):
    # Each terminal is driven in turn with the others held at AC ground; the imaginary part of its
    # current at 1 MHz is its capacitance to all of them.
    device = kit.device(name)
    sense = 1 if device.polarity == "n" else -1
    omega = 2 * math.pi * 1e6
    body = device_deck(device.model, sense, l, wf, vgs, vds).replace(
        f"vg g 0 {sense * vgs}", f"vg g 0 dc {sense * vgs} ac 1") + (
        ".control\nac lin 1 1meg 1meg\n"
        f"let gate = -imag(i(vg)) / {omega}\nprint gate\n"
        "alter vg acmag = 0\nalter vd acmag = 1\nac lin 1 1meg 1meg\n"
        f"let drain = -imag(i(vd)) / {omega}\nprint drain\n.endc\n")
    figures = ngspice(kit, tmp_path, body)
    per_um = {name: value / (FINGERS * wf) for name, value in figures.items()}
    table = device.lookup("tt", 27, l, wf, vgs, vds)
    assert table["cgs"] + table["cgd"] + table["cgb"] == pytest.approx(per_um["gate"], rel=0.10)
    assert table["cgd"] + table["cdb"] == pytest.approx(per_um["drain"], rel=0.10)


# resistor

def test_resistor_against_ngspice(kit, tmp_path):
    resistor = kit.resistor("res_high_po_5p73")
    assert (resistor.model, resistor.width) == ("sky130_fd_pr__res_high_po_5p73", 5.73)
    body = (f"xr r0 0 0 {resistor.model} l=1.54\nvsense r0 0 1\n"
            ".control\nop\nlet rg_ohm = -1/i(vsense)\nprint rg_ohm\n.endc\n")
    simulated = ngspice(kit, tmp_path, body)["rg_ohm"]
    assert simulated == pytest.approx(160, rel=0.02)
    assert resistor.value(1.54, "nom", 27) == pytest.approx(simulated, rel=0.005)
    assert resistor.length_for(simulated, "nom", 27) == pytest.approx(1.54, rel=0.005)


def test_resistor_corners(kit):
    resistor = kit.resistor("res_high_po_5p73")
    values = {res: resistor.value(1.54, res, 27) for res in ("low", "nom", "high")}
    assert values["low"] < values["nom"] < values["high"]
    with pytest.raises(kits.KitError, match="outside the table"):
        resistor.value(0.2, "nom", 27)
    with pytest.raises(kits.KitError, match="temp 25 is not in the table"):
        resistor.value(1.54, "nom", 25)
    with pytest.raises(kits.KitError, match="res 'typical' is not in the table"):
        resistor.length_for(160, "typical", 27)
