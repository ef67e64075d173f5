"""Guard ring check tests."""

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from piecewise_band_sizer.layout import guard_ring
from piecewise_band_sizer.layout.place import ACTIV, CONT, M1, PSD, Layout, draw_ring

ROOT = Path(__file__).resolve().parents[1]
RING_LAYERS = {ACTIV, PSD, CONT, M1}


def make_case(path, ring=True, gap=None):
    """Write a pair of stand-in HBT cells, with or without a ring around them."""
    library = gdstk.Library("case", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("embedded_amp")
    for name, x in (("Q1", 0.0), ("Q2", 10.0)):
        device = gdstk.Cell("dev_" + name)
        device.add(gdstk.rectangle((-3.0, -3.0), (3.0, 3.0), layer=1))
        device.add(gdstk.rectangle((-2.5, 1.0), (2.5, 1.5), layer=8))
        library.add(device)
        top.add(gdstk.Reference(device, (x, 0.0)))
    if ring:
        draw_ring(Layout(top), (-5.2, -5.2, 18.2, 5.2), (-4.6, -4.6, 17.6, 4.6))
    if gap is not None:
        cut = gdstk.rectangle(*gap)
        kept = []
        for polygon in top.polygons:
            if (polygon.layer, polygon.datatype) in RING_LAYERS:
                kept.extend(p for p in gdstk.boolean(polygon, cut, "not",
                                                     layer=polygon.layer, datatype=polygon.datatype))
            else:
                kept.append(polygon)
        top.remove(*top.polygons)
        top.add(*kept)
    library.add(top)
    library.write_gds(str(path))
    return path


def test_drawn_ring_passes(tmp_path):
    path = make_case(tmp_path / "ring.gds")
    found = guard_ring.check(str(path))
    print("ring found around", sorted(found))
    assert sorted(found) == ["Q1", "Q2"]


def test_removed_ring_fails(tmp_path):
    path = make_case(tmp_path / "bare.gds", ring=False)
    with pytest.raises(guard_ring.RingError, match="no closed contacted ptap ring"):
        guard_ring.check(str(path))
    print("missing ring reported")


def test_ring_with_gap_fails(tmp_path):
    path = make_case(tmp_path / "gap.gds", gap=((6.0, 4.0), (6.5, 6.0)))
    with pytest.raises(guard_ring.RingError, match="no closed contacted ptap ring"):
        guard_ring.check(str(path))
    print("ring gap reported")


def test_ring_without_contacts_fails(tmp_path):
    path = make_case(tmp_path / "nocont.gds")
    library = gdstk.read_gds(str(path))
    top = [c for c in library.cells if c.name == "embedded_amp"][0]
    top.remove(*[p for p in top.polygons if (p.layer, p.datatype) == CONT])
    library.write_gds(str(path))
    with pytest.raises(guard_ring.RingError):
        guard_ring.check(str(path))
    print("uncontacted ring reported")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(guard_ring.RingError, match="no GDS"):
        guard_ring.check(str(tmp_path / "absent.gds"))
    print("missing GDS reported")


def test_cli_exit_codes(tmp_path):
    good = make_case(tmp_path / "ring.gds")
    bad = make_case(tmp_path / "bare.gds", ring=False)
    command = [sys.executable, "-m", "piecewise_band_sizer.layout.guard_ring"]
    env = {"PYTHONPATH": str(ROOT / "src"), "PATH": "/usr/bin:/bin"}
    passed = subprocess.run(command + [str(good)], capture_output=True, text=True, env=env)
    failed = subprocess.run(command + [str(bad)], capture_output=True, text=True, env=env)
    missing = subprocess.run(command + [str(tmp_path / "absent.gds")], capture_output=True, text=True, env=env)
    print(passed.stdout, failed.stdout, missing.stdout)
    assert passed.returncode == 0
    assert failed.returncode != 0 and "FAIL" in failed.stdout
    assert missing.returncode != 0 and "no GDS" in missing.stdout
