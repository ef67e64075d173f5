"""Planted layout faults are caught."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# patch, check that must fail, text expected in its output
FAULTS = [
    ("rc1_shorted_layout.patch", "lvs", "FAIL  lvs"),
    ("follower_bias_open.patch", "lvs", "FAIL  lvs"),
    ("hbt_spacing_cut.patch", "drc", "FAIL  drc"),
    ("guard_ring_removed.patch", "ring", "guard_ring: FAIL"),
]


def planted_copy(tmp_path, patch_name):
    """Lay out a copy of the project with one fault patch applied."""
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "src", copy / "src", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "signoff", copy / "signoff")
    (copy / "cells").mkdir()
    shutil.copy(CASES / "embedded_amp.spice", copy / "cells" / "embedded_amp.spice")
    (copy / "build" / "layout").mkdir(parents=True)
    shutil.copy(CASES / "embedded_amp_devices.json", copy / "build" / "layout" / "embedded_amp_devices.json")
    if patch_name:
        with open(ROOT / "tests" / "faults" / patch_name) as handle:
            subprocess.run(["patch", "-p1"], cwd=copy, stdin=handle, check=True)
    env = {"PYTHONPATH": str(copy / "src"), "PATH": "/usr/local/bin:/usr/bin:/bin"}
    subprocess.run([sys.executable, "-m", "piecewise_band_sizer.layout.place",
                    "build/layout/embedded_amp_devices.json", "build/gds/embedded_amp.gds"],
                   cwd=copy, env=env, check=True)
    return copy, env


@pytest.mark.parametrize("patch_name, check, expected", FAULTS)
def test_fault_is_caught(tmp_path, patch_name, check, expected):
    copy, env = planted_copy(tmp_path, patch_name)
    if check == "ring":
        command = [sys.executable, "-m", "piecewise_band_sizer.layout.guard_ring",
                   "build/gds/embedded_amp.gds", "build/layout/embedded_amp_devices.json"]
    else:
        command = ["signoff", "run", "signoff/embedded_amp.toml", "--only", check]
    result = subprocess.run(command, cwd=copy, env=dict(env, HOME=str(tmp_path)), capture_output=True, text=True)
    print(patch_name, "->", result.stdout.strip().splitlines()[-3:])
    assert result.returncode != 0
    assert expected in result.stdout


def test_clean_copy_passes(tmp_path):
    copy, env = planted_copy(tmp_path, None)
    env = dict(env, HOME=str(tmp_path))
    ring = subprocess.run([sys.executable, "-m", "piecewise_band_sizer.layout.guard_ring",
                           "build/gds/embedded_amp.gds", "build/layout/embedded_amp_devices.json"],
                          cwd=copy, env=env, capture_output=True, text=True)
    decks = subprocess.run(["signoff", "run", "signoff/embedded_amp.toml", "--only", "drc,lvs"],
                           cwd=copy, env=env, capture_output=True, text=True)
    print(ring.stdout.strip().splitlines()[-1], "|", decks.stdout.strip().splitlines()[-1])
    assert ring.returncode == 0
    assert "PASS  drc" in decks.stdout and "PASS  lvs" in decks.stdout
