"""Stub resistance check tests."""

import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from piecewise_band_sizer.layout import stubs

ROOT = Path(__file__).resolve().parents[1]
M1, M2, M3 = (8, 0), (10, 0), (30, 0)
VIA2 = (29, 0)
NETS = {"c": "c2", "b": "e1", "e": "e2", "sub": "vss"}

# pin boxes in the wrapper: collector above base, emitter between them on Metal2
PINS = {
    "c": ((0.0, 1.5), (0.5, 2.0), 8),
    "b": ((0.0, -2.0), (0.5, -1.5), 8),
    "e": ((0.0, -0.5), (0.5, 0.5), 10),
}

# bounds of 4, 8 and 6 ohm: step 16, R_C1 twice R_E1, R_s 600
SIZING = "trim:\n  step_ohm: 16.0\nfigures:\n  whole_re1_ohm: 100.0\n  rc1_ohm: 200.0\n  rs_ohm: 600.0\n"
BOUNDS = {"c": 8.0, "b": 6.0, "e": 4.0}


def tech():
    return stubs.read_tech()


def strip(terminal, length, reflect=False):
    """Metal strip from the terminal's pin to the right, with the net label at its far end."""
    (x0, y0), (x1, y1), layer = PINS[terminal]
    if reflect:
        y0, y1 = -y1, -y0
    shape = (layer, 0.0, y0, x1 + length, y1)
    label = (NETS[terminal], layer, x1 + length, (y0 + y1) / 2)
    return [shape], [label]


def make_case(tmp_path, shapes, labels, reflect=False, name="case"):
    library = gdstk.Library("case", unit=1e-6, precision=1e-9)
    wrapper = gdstk.Cell("dev_Q2")
    for (low, high, layer) in PINS.values():
        wrapper.add(gdstk.rectangle(low, high, layer=layer, datatype=2))
        wrapper.add(gdstk.rectangle(low, high, layer=layer, datatype=0))
    library.add(wrapper)
    top = gdstk.Cell("embedded_amp")
    top.add(gdstk.Reference(wrapper, (0.0, 0.0), x_reflection=reflect))
    for layer, x0, y0, x1, y1 in shapes:
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0] if isinstance(layer, tuple) else layer))
    for text, layer, x, y in labels:
        top.add(gdstk.Label(text, (x, y), layer=layer, texttype=25))
    library.add(top)
    gds = tmp_path / (name + ".gds")
    library.write_gds(str(gds))

    devices = tmp_path / (name + "_devices.json")
    devices.write_text(json.dumps({"cell": "embedded_amp", "ports": [], "devices": [
        {"name": "Q2", "type": "npn13G2", "params": {"Nx": 1}, "nets": NETS}]}))
    sizing = tmp_path / (name + "_sizing.yaml")
    sizing.write_text(SIZING)
    return str(gds), str(devices), str(sizing)


def all_strips(lengths, reflect=False):
    shapes, labels = [], []
    for terminal, length in lengths.items():
        more_shapes, more_labels = strip(terminal, length, reflect)
        shapes += more_shapes
        labels += more_labels
    return shapes, labels


def run(paths):
    rows = stubs.check(*paths)
    for row in rows:
        print(stubs.format_row(row))
    return {row["terminal"]: row for row in rows}


def test_tech_values_match_the_typical_block():
    values = tech()
    print({name: values[name] for name in ("metal1", "metal2", "metal7", "via1", "via5", "via6")})
    # typical block of the kit file, milliohm per square and per cut
    assert values["metal1"] == pytest.approx(0.110)
    assert values["metal2"] == pytest.approx(0.088)
    assert values["metal6"] == pytest.approx(0.018)
    assert values["metal7"] == pytest.approx(0.011)
    assert values["via1"] == pytest.approx(9.0)
    assert values["via5"] == pytest.approx(2.2)
    assert values["via6"] == pytest.approx(1.1)


def test_bounds_by_hand():
    figures = stubs.read_figures(str(ROOT / "sizing" / "embedded_amp.yaml"))
    step, whole, rc1, rs = figures["step_ohm"], figures["whole_re1_ohm"], figures["rc1_ohm"], figures["rs_ohm"]
    print("step %.4f, whole R_E1 %.4f, R_C1 %.4f, R_s %.4f" % (step, whole, rc1, rs))
    assert stubs.bound_ohm("e", "e2", figures) == pytest.approx(step / 4)
    assert stubs.bound_ohm("c", "c2", figures) == pytest.approx(step / 4 * rc1 / whole)
    assert stubs.bound_ohm("b", "c2", figures) == pytest.approx(stubs.BIAS_BOUND_OHM)
    assert stubs.bound_ohm("c", "c3", figures) == pytest.approx(stubs.BIAS_BOUND_OHM)
    assert stubs.bound_ohm("b", "e1", figures) == pytest.approx(rs / 100)
    assert stubs.bound_ohm("e", "e1", figures) == pytest.approx(rs / 100)
    test_figures = {"step_ohm": 16.0, "whole_re1_ohm": 100.0, "rc1_ohm": 200.0, "rs_ohm": 600.0}
    assert [stubs.bound_ohm(t, NETS[t], test_figures) for t in "cbe"] == [8.0, 6.0, 4.0]


def test_metal1_strip_by_hand(tmp_path):
    # The label patch (0.25 um radius at the strip end) shortens the 20 um strip by at
    # most 0.25 um, so the grid result may sit up to 1.25 % under r L / W.
    shapes, labels = all_strips({"c": 20.0, "b": 5.0, "e": 5.0})
    rows = run(make_case(tmp_path, shapes, labels))
    expected = tech()["metal1"] * 20.0 / 0.5
    print("collector %.4f ohm, hand %.4f ohm" % (rows["c"]["ohm"], expected))
    assert rows["c"]["ohm"] == pytest.approx(expected, rel=0.015)
    assert rows["c"]["ohm"] <= expected


def test_multigrid_matches_direct_solve(tmp_path, monkeypatch):
    shapes, labels = all_strips({"c": 20.0, "b": 5.0, "e": 5.0})
    paths = make_case(tmp_path, shapes, labels)
    direct = run(paths)["c"]["ohm"]
    monkeypatch.setattr(stubs, "DIRECT_LIMIT", 50)
    iterative = run(paths)["c"]["ohm"]
    print("direct %.6f ohm, multigrid CG %.6f ohm" % (direct, iterative))
    assert iterative == pytest.approx(direct, rel=1e-6)


@pytest.mark.parametrize("cuts", [1, 4])
def test_via_array_by_hand(tmp_path, cuts):
    # Metal2 from the emitter pin (x 0.5) to x 11, Metal3 from x 10 to the label at x 21,
    # both 1 um wide, cuts in the 1 x 1 um overlap.
    shapes, labels = all_strips({"c": 5.0, "b": 5.0})
    shapes += [(M2, 0.0, -0.5, 11.0, 0.5), (M3, 10.0, -0.5, 21.0, 0.5)]
    labels += [("e2", M3[0], 21.0, 0.0)]
    corners = [(10.405, -0.095)] if cuts == 1 else [(10.2, -0.3), (10.2, 0.11), (10.61, -0.3), (10.61, 0.11)]
    shapes += [(VIA2, x, y, x + 0.19, y + 0.19) for x, y in corners]
    rows = run(make_case(tmp_path, shapes, labels))

    # The overlap square is counted as one more square of either metal; the current turns
    # there and the label patch trims up to 0.25 um, worth about 0.09 ohm together.
    values = tech()
    expected = values["metal2"] * 9.5 + values["metal3"] * 10.0 + values["metal2"] * 1.0 + values["via2"] / cuts
    print("%d cuts: emitter %.4f ohm, hand %.4f ohm" % (cuts, rows["e"]["ohm"], expected))
    assert rows["e"]["ohm"] == pytest.approx(expected, abs=0.1)


def test_missing_vias_leave_no_path(tmp_path):
    shapes, labels = all_strips({"c": 5.0, "b": 5.0})
    shapes += [(M2, 0.0, -0.5, 11.0, 0.5), (M3, 10.0, -0.5, 21.0, 0.5)]
    labels += [("e2", M3[0], 21.0, 0.0)]
    rows = run(make_case(tmp_path, shapes, labels))
    assert not rows["e"]["passed"] and rows["e"]["ohm"] is None
    assert "no metal path" in rows["e"]["note"]


@pytest.mark.parametrize("terminal", ["c", "b", "e"])
def test_bound_edges(tmp_path, terminal):
    values = tech()
    squares = {"c": BOUNDS["c"] / values["metal1"], "b": BOUNDS["b"] / values["metal1"],
               "e": BOUNDS["e"] / values["metal2"]}
    widths = {"c": 0.5, "b": 0.5, "e": 1.0}
    edge = {t: squares[t] * widths[t] for t in squares}

    # every terminal 3 % inside its bound, then only this one 3 % past
    inside = make_case(tmp_path, *all_strips({t: 0.97 * edge[t] for t in edge}), name="inside")
    lengths = {t: 0.97 * edge[t] for t in edge}
    lengths[terminal] = 1.03 * edge[terminal]
    past = make_case(tmp_path, *all_strips(lengths), name="past")

    rows = run(inside)
    assert all(row["passed"] for row in rows.values())
    assert stubs.summary(list(rows.values()))[-1] == "stubs: PASS"
    print("inside: %s %.4f of %.4f ohm" % (terminal, rows[terminal]["ohm"], rows[terminal]["bound"]))
    rows = run(past)
    print("past: %s %.4f of %.4f ohm" % (terminal, rows[terminal]["ohm"], rows[terminal]["bound"]))
    assert rows[terminal]["bound"] == BOUNDS[terminal]
    assert not rows[terminal]["passed"]
    assert all(row["passed"] for t, row in rows.items() if t != terminal)
    assert stubs.summary(list(rows.values()))[-1] == "stubs: FAIL (1 of 3 terminals)"


def test_reflected_device_keeps_collector_and_base(tmp_path):
    metal1 = tech()["metal1"]
    for reflect in (False, True):
        shapes, labels = all_strips({"c": 10.0, "b": 20.0, "e": 5.0}, reflect=reflect)
        rows = run(make_case(tmp_path, shapes, labels, reflect=reflect, name="reflect%d" % reflect))
        print("reflect %s: collector %.4f, base %.4f ohm" % (reflect, rows["c"]["ohm"], rows["b"]["ohm"]))
        assert rows["c"]["ohm"] == pytest.approx(metal1 * 10.0 / 0.5, rel=0.03)
        assert rows["b"]["ohm"] == pytest.approx(metal1 * 20.0 / 0.5, rel=0.03)


def test_label_on_wrong_net_fails(tmp_path):
    shapes, labels = all_strips({"c": 5.0, "b": 5.0, "e": 5.0})
    labels = [label for label in labels if label[0] != "c2"] + [("c2", 8, 4.0, -1.75)]
    rows = run(make_case(tmp_path, shapes, labels))
    assert not rows["c"]["passed"] and "no metal path" in rows["c"]["note"]
    assert rows["b"]["passed"]


def test_missing_label_fails(tmp_path):
    shapes, labels = all_strips({"c": 5.0, "b": 5.0, "e": 5.0})
    labels = [label for label in labels if label[0] != "c2"] + [("c1", 8, 5.5, 1.75)]
    rows = run(make_case(tmp_path, shapes, labels))
    assert not rows["c"]["passed"] and "has no label" in rows["c"]["note"]


def test_far_label_fails(tmp_path):
    shapes, labels = all_strips({"c": 5.0, "b": 5.0, "e": 170.0})
    rows = run(make_case(tmp_path, shapes, labels))
    assert not rows["e"]["passed"] and "too far" in rows["e"]["note"]


def test_nearest_label_is_used(tmp_path):
    shapes, labels = all_strips({"c": 20.0, "b": 5.0, "e": 5.0})
    labels.append(("c2", 8, 10.5, 1.75))
    rows = run(make_case(tmp_path, shapes, labels))
    assert rows["c"]["ohm"] == pytest.approx(tech()["metal1"] * 10.0 / 0.5, rel=0.03)


def test_missing_tech_file_fails(tmp_path):
    with pytest.raises(stubs.StubError, match="nokit"):
        stubs.read_tech(str(tmp_path / "nokit" / "extract.tech"))


def edited_tech(tmp_path, old, new):
    """Copy of the kit file with one line of the typical block changed."""
    lines = Path(stubs.default_tech_path()).read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.split() == ["variants", "(),(lvs)"])
    index = next(i for i in range(start, len(lines)) if lines[i].split()[:2] == old.split())
    lines[index] = new
    path = tmp_path / "edited.tech"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_tech_without_metal2_fails(tmp_path):
    path = edited_tech(tmp_path, "resist (allm2)/metal2", "")
    with pytest.raises(stubs.StubError, match="edited.tech.*metal2"):
        stubs.read_tech(path)
    print("missing metal2 reported")


def test_tech_with_garbled_value_fails(tmp_path):
    path = edited_tech(tmp_path, "contact via3", " contact via3 nine")
    with pytest.raises(stubs.StubError, match="edited.tech.*via3"):
        stubs.read_tech(path)


def test_missing_inputs_fail(tmp_path):
    shapes, labels = all_strips({"c": 5.0, "b": 5.0, "e": 5.0})
    gds, devices, sizing = make_case(tmp_path, shapes, labels)
    with pytest.raises(stubs.StubError, match="no GDS"):
        stubs.check(str(tmp_path / "absent.gds"), devices, sizing)
    with pytest.raises(stubs.StubError, match="no devices file"):
        stubs.check(gds, str(tmp_path / "absent.json"), sizing)
    with pytest.raises(stubs.StubError, match="no sizing file"):
        stubs.check(gds, devices, str(tmp_path / "absent.yaml"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a GDS\n")
    with pytest.raises(stubs.StubError, match="garbled.gds"):
        stubs.check(str(garbled), devices, sizing)
    short = tmp_path / "short.yaml"
    short.write_text(SIZING.replace("  rs_ohm: 600.0\n", ""))
    with pytest.raises(stubs.StubError, match="figures.rs_ohm"):
        stubs.check(gds, devices, str(short))


def test_worst_picks_the_greater_share():
    small = {"device": "Q1", "terminal": "e", "net": "e1", "ohm": 1.0, "bound": 4.0, "passed": True}
    large = {"device": "Q2", "terminal": "e", "net": "e2", "ohm": 3.0, "bound": 4.0, "passed": True}
    broken = {"device": "Q3", "terminal": "b", "net": "c2", "ohm": None, "bound": 4.0, "passed": False}
    assert stubs.worst([small, large]) is large
    assert stubs.worst([large, small]) is large
    assert stubs.worst([broken, large]) is broken
    assert stubs.worst([large, broken]) is broken
    assert stubs.summary([small, large])[0] == "worst: Q2 e (e2), 75 % of its bound"
    print("worst picked in both orders")


def test_cli_exit_codes(tmp_path):
    good = make_case(tmp_path, *all_strips({"c": 5.0, "b": 5.0, "e": 5.0}), name="good")
    bad = make_case(tmp_path, *all_strips({"c": 5.0, "b": 5.0, "e": 170.0}), name="bad")
    command = [sys.executable, "-m", "piecewise_band_sizer.layout.stubs"]
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    passed = subprocess.run(command + list(good), capture_output=True, text=True, env=env)
    failed = subprocess.run(command + list(bad), capture_output=True, text=True, env=env)
    missing = subprocess.run(command + [str(tmp_path / "absent.gds")] + list(good[1:]),
                             capture_output=True, text=True, env=env)
    print(passed.stdout, failed.stdout, missing.stderr)
    assert passed.returncode == 0 and passed.stdout.splitlines()[-1] == "stubs: PASS"
    assert failed.returncode == 1 and failed.stdout.splitlines()[-1] == "stubs: FAIL (1 of 3 terminals)"
    assert missing.returncode == 1 and "absent.gds" in missing.stderr


def test_bias_bound_edges(tmp_path, monkeypatch):
    # the collector on the output follower's c3 takes the bias bound
    monkeypatch.setitem(NETS, "c", "c3")
    edge = stubs.BIAS_BOUND_OHM / tech()["metal1"] * 0.5
    for scale, passed in ((0.97, True), (1.03, False)):
        rows = run(make_case(tmp_path, *all_strips({"c": scale * edge, "b": 1.0, "e": 1.0}), name="bias%g" % scale))
        print("bias bound at %.2f: %.4f of %.4f ohm" % (scale, rows["c"]["ohm"], rows["c"]["bound"]))
        assert rows["c"]["bound"] == stubs.BIAS_BOUND_OHM
        assert rows["c"]["passed"] is passed
