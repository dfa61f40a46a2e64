import os
import subprocess

import pytest

from bench import ROOT

CASE = ROOT / "tests/cases/guard_ring_case.tcl"
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")


def check_ring(folder, case):
    environment = dict(os.environ, RING_CASE=case)
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, str(CASE)], cwd=folder,
                          env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def test_closed_ring_passes(tmp_path):
    code, output = check_ring(tmp_path, "closed")
    assert code == 0, output
    assert "guard ring closed" in output


@pytest.mark.parametrize("case, message", [
    ("bottom_open", "open on the bottom side"),
    ("top_open", "open on the top side"),
    ("left_open", "open on the left side"),
    ("right_open", "open on the right side"),
    ("top_open_one_grid", "open on the top side"),
    ("top_open_at_corner", "open on the top side"),
    ("corner_removed", "open on the top side"),
    ("array_outside", "does not enclose the transistor array"),
    ("nfet_outside_too", "does not enclose the transistor array"),
    ("no_nfet", "no nfet diffusion in ringcase"),
])
def test_broken_ring_stops(tmp_path, case, message):
    # top_open_one_grid cuts a 5 nm slit, one step of the manufacturing grid
    code, output = check_ring(tmp_path, case)
    assert code == 1, output
    assert message in output
    assert "guard ring closed" not in output
