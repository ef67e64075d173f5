"""Tests of the check of the space beside wide metal lines (kit rules M1.e, M1.f, Mn.e, Mn.f)."""

import json
import os
import re
import subprocess
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "src" / "piecewise_band_sizer" / "layout" / "wide_space.py"
KIT_RULES = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
             / "drc" / "rule_decks" / "sg13g2_tech_default.json")
LAYERS = {"M1": 8, "M2": 10, "M3": 30, "M4": 50, "M5": 67}


def write_gds(path, boxes, layer="M2", extra_top=False):
    """One top cell with the given rectangles ((x0, y0), (x1, y1)) in um on one metal."""
    library = gdstk.Library("case", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("embedded_amp")
    for corner, far in boxes:
        top.add(gdstk.rectangle(corner, far, layer=LAYERS[layer], datatype=0))
    library.add(top)
    if extra_top:
        library.add(gdstk.Cell("stray"))
    library.write_gds(str(path))
    return path


def run(gds, rules=KIT_RULES):
    result = subprocess.run(["klayout", "-zz", "-rd", "gds=%s" % gds, "-rd", "rules=%s" % rules, "-r", str(SCRIPT)],
                            capture_output=True, text=True, cwd=str(ROOT))
    print(result.stdout, result.stderr)
    return result


def table(stdout):
    """Rule -> (places, least space or None) from the check's table."""
    rows = {}
    for line in stdout.splitlines():
        match = re.match(r"^(M\d\.[ef])\s+M\d\s+\S+\s+\S+\s+\S+\s+(\d+)\s+(\S+)$", line)
        if match:
            rows[match.group(1)] = (int(match.group(2)), None if match.group(3) == "-" else float(match.group(3)))
    return rows


def pair(space, wide=1.0, narrow=0.3, run_length=3.0, wide_below=True):
    """A wide and a narrow horizontal line, one above the other, the given space apart."""
    low_width, high_width = (wide, narrow) if wide_below else (narrow, wide)
    low = ((0.0, 0.0), (run_length, low_width))
    high = ((0.0, low_width + space), (run_length, low_width + space + high_width))
    return [low, high]


def test_space_just_below_mn_e_fails_and_at_it_passes(tmp_path):
    failed = run(write_gds(tmp_path / "below.gds", pair(0.235)))
    passed = run(write_gds(tmp_path / "at.gds", pair(0.24)))
    assert failed.returncode == 1 and "wide_space: FAIL" in failed.stdout
    assert table(failed.stdout)["M2.e"] == (1, 0.235)
    assert passed.returncode == 0 and passed.stdout.rstrip().endswith("no place below its space")
    assert table(passed.stdout)["M2.e"] == (0, None)


def test_run_of_one_micron_passes_and_just_over_fails(tmp_path):
    passed = run(write_gds(tmp_path / "run_1.gds", pair(0.235, run_length=1.0)))
    failed = run(write_gds(tmp_path / "run_1005.gds", pair(0.235, run_length=1.005)))
    assert passed.returncode == 0
    assert failed.returncode == 1 and table(failed.stdout)["M2.e"] == (1, 0.235)


def test_line_of_0_39_is_not_wide_and_0_395_is(tmp_path):
    passed = run(write_gds(tmp_path / "w390.gds", pair(0.235, wide=0.39, narrow=0.39)))
    failed = run(write_gds(tmp_path / "w395.gds", pair(0.235, wide=0.395, narrow=0.39)))
    assert passed.returncode == 0
    assert failed.returncode == 1 and table(failed.stdout)["M2.e"] == (1, 0.235)


@pytest.mark.parametrize("wide_below", [True, False])
def test_wide_line_on_either_side_fails(tmp_path, wide_below):
    failed = run(write_gds(tmp_path / "side.gds", pair(0.235, wide_below=wide_below)))
    assert failed.returncode == 1 and table(failed.stdout)["M2.e"] == (1, 0.235)


def test_two_wide_lines_fail(tmp_path):
    # the kit deck's metaln table does not report this pair, the case of an HBT's base pad beside its emitter bar
    failed = run(write_gds(tmp_path / "both_wide.gds", pair(0.235, wide=1.0, narrow=1.0)))
    assert failed.returncode == 1 and table(failed.stdout)["M2.e"] == (1, 0.235)


def test_vertical_lines_fail(tmp_path):
    boxes = [((0.0, 0.0), (1.0, 3.0)), ((1.235, 0.0), (1.535, 3.0))]
    failed = run(write_gds(tmp_path / "vertical.gds", boxes))
    assert failed.returncode == 1 and table(failed.stdout)["M2.e"] == (1, 0.235)


@pytest.mark.parametrize("order", [(0.225, 0.235), (0.235, 0.225)])
def test_least_space_is_reported_in_either_drawing_order(tmp_path, order):
    # two pairs far apart, the first drawn with the first space
    boxes = []
    for index, space in enumerate(order):
        for (x0, y0), (x1, y1) in pair(space):
            boxes.append(((x0 + 20.0 * index, y0), (x1 + 20.0 * index, y1)))
    failed = run(write_gds(tmp_path / "two.gds", boxes))
    assert failed.returncode == 1 and table(failed.stdout)["M2.e"] == (2, 0.225)


def test_narrow_arm_of_a_wide_polygon_counts_only_the_wide_part(tmp_path):
    # a 2 um block with a 0.3 um arm whose top edge continues the block's; a 0.3 um line 0.235 um above
    # runs along the arm and along 1.0 um or 1.005 um of the block
    block = ((0.0, 0.0), (2.0, 2.0))
    arm = ((2.0, 1.7), (5.0, 2.0))
    passed = run(write_gds(tmp_path / "arm_1.gds", [block, arm, ((1.0, 2.235), (5.0, 2.535))]))
    failed = run(write_gds(tmp_path / "arm_1005.gds", [block, arm, ((0.995, 2.235), (5.0, 2.535))]))
    assert passed.returncode == 0
    assert failed.returncode == 1 and table(failed.stdout)["M2.e"] == (1, 0.235)


def test_metal1_keeps_its_own_rule(tmp_path):
    failed = run(write_gds(tmp_path / "m1_below.gds", pair(0.215, wide=0.305, narrow=0.2), layer="M1"))
    passed = run(write_gds(tmp_path / "m1_at.gds", pair(0.22, wide=0.305, narrow=0.2), layer="M1"))
    assert failed.returncode == 1 and table(failed.stdout)["M1.e"] == (1, 0.215)
    assert passed.returncode == 0


def test_line_wider_than_10_um_keeps_0_6_um(tmp_path):
    failed = run(write_gds(tmp_path / "f_below.gds", pair(0.595, wide=10.005, run_length=10.005), layer="M3"))
    passed = run(write_gds(tmp_path / "f_at.gds", pair(0.6, wide=10.005, run_length=10.005), layer="M3"))
    short = run(write_gds(tmp_path / "f_short.gds", pair(0.595, wide=10.005, run_length=10.0), layer="M3"))
    narrow = run(write_gds(tmp_path / "f_narrow.gds", pair(0.595, wide=10.0, run_length=10.005), layer="M3"))
    assert failed.returncode == 1 and table(failed.stdout)["M3.f"] == (1, 0.595)
    assert table(failed.stdout)["M3.e"] == (0, None)
    assert passed.returncode == 0
    assert short.returncode == 0
    assert narrow.returncode == 0


@pytest.mark.parametrize("layer", ["M3", "M4", "M5"])
def test_every_upper_metal_is_checked(tmp_path, layer):
    failed = run(write_gds(tmp_path / "metal.gds", pair(0.235), layer=layer))
    rows = table(failed.stdout)
    assert failed.returncode == 1 and rows["%s.e" % layer] == (1, 0.235)
    assert rows["M2.e"] == (0, None)


def test_kit_values_are_read():
    with open(KIT_RULES) as handle:
        values = json.load(handle)["drc_rules"]
    print({k: values[k] for k in ("Mn_e", "Mn_e_w", "Mn_e_cr", "M1_e", "M1_e_w", "M1_e_cr")})
    assert (values["Mn_e"], values["Mn_e_w"], values["Mn_e_cr"]) == (0.24, 0.39, 1.0)


def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 1 and "wide_space: FAIL: no GDS" in result.stdout


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a GDS stream\n")
    result = run(path)
    assert result.returncode == 1 and "wide_space: FAIL: can't read" in result.stdout


def test_two_top_cells_fail(tmp_path):
    result = run(write_gds(tmp_path / "two_tops.gds", pair(0.24), extra_top=True))
    assert result.returncode == 1 and "2 top cells" in result.stdout


def test_missing_rule_values_fail(tmp_path):
    gds = write_gds(tmp_path / "ok.gds", pair(0.24))
    absent = run(gds, tmp_path / "absent.json")
    assert absent.returncode == 1 and "no rule values file" in absent.stdout

    with open(KIT_RULES) as handle:
        values = json.load(handle)
    del values["drc_rules"]["Mn_e_cr"]
    lacking = tmp_path / "lacking.json"
    lacking.write_text(json.dumps(values))
    result = run(gds, lacking)
    assert result.returncode == 1 and "has no Mn_e_cr" in result.stdout


def test_garbled_rule_values_fail(tmp_path):
    gds = write_gds(tmp_path / "ok.gds", pair(0.24))
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    result = run(gds, garbled)
    assert result.returncode == 1 and "holds no drc_rules table" in result.stdout

    with open(KIT_RULES) as handle:
        values = json.load(handle)
    values["drc_rules"]["Mn_e"] = "wide"
    worded = tmp_path / "worded.json"
    worded.write_text(json.dumps(values))
    result = run(gds, worded)
    assert result.returncode == 1 and "not a number" in result.stdout
