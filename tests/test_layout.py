import os
import re
import shutil
import subprocess

import pytest

from bench import ROOT

PARTS = ["designs", "reed_match", "layout", "xschem", "Makefile", "pyproject.toml"]
GDS = "build/sky130/termination.gds"


def copy_project(folder):
    for part in PARTS:
        source = ROOT / part
        if source.is_dir():
            shutil.copytree(source, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, folder / part)


def make_layout(folder):
    environment = dict(os.environ, PYTHONPATH=str(folder))
    done = subprocess.run(["make", "layout", "PYTHON=python3"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=600)
    return done.returncode, done.stdout + done.stderr


def test_layout_builds(tmp_path):
    copy_project(tmp_path)
    code, output = make_layout(tmp_path)
    assert code == 0, output
    assert (tmp_path / GDS).stat().st_size > 0


@pytest.mark.parametrize("patch_name, message", [
    ("guard_ring_removed.patch", "guard ring missing: termination has no P+ tap"),
    ("guard_ring_gap.patch", "guard ring missing: the P+ tap is open on the top side"),
])
def test_broken_guard_ring_stops_layout(tmp_path, patch_name, message):
    copy_project(tmp_path)
    with (ROOT / "tests/faults" / patch_name).open() as patch:
        applied = subprocess.run(["patch", "-p1"], cwd=tmp_path, stdin=patch, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    code, output = make_layout(tmp_path)
    assert code != 0
    assert message in output
    assert not (tmp_path / GDS).exists()


def test_ma2_narrower_than_ma1_stops_layout(tmp_path):
    # design.py refuses this first, so the sizes file is edited after make wrote it
    copy_project(tmp_path)
    environment = dict(os.environ, PYTHONPATH=str(tmp_path))
    sizes = tmp_path / "build/sky130/termination_sizes.tcl"
    done = subprocess.run(["make", str(sizes.relative_to(tmp_path)), "PYTHON=python3"], cwd=tmp_path,
                          env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    text = sizes.read_text()
    ma1 = float(re.search(r"set sizes\(ma1_finger_w\) (\S+)", text)[1])
    text, count = re.subn(r"set sizes\(ma2_finger_w\) \S+", f"set sizes(ma2_finger_w) {ma1 - 0.05:g}", text)
    assert count == 1
    sizes.write_text(text)

    code, output = make_layout(tmp_path)
    assert code != 0
    assert "the diffusion only steps up to Ma2" in output
    assert not (tmp_path / GDS).exists()
