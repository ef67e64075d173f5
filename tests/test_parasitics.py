"""Crossover parasitics tests"""

from pathlib import Path

import pytest

from piecewise_band_sizer import parasitics
from piecewise_band_sizer.parasitics import ParasiticsError, node_capacitance, tail_share_pct

CASES = Path(__file__).resolve().parent / "cases"
FIGURES = {"cc_f": 40e-12, "ce_f": 100e-12, "re2_ohm": 100.0, "whole_re1_ohm": 114.0}
COMMITTED = {"c_d_f": 0.2e-12, "c_a_f": 0.5e-12}


def test_node_sums_by_hand():
    totals = node_capacitance(CASES / "extracted_crossover.spice")
    print(totals)
    assert totals["c_d_f"] == pytest.approx(100e-15 + 0.2e-12 + 50e-15)
    assert totals["c_a_f"] == pytest.approx(50e-15 + 300e-15)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ParasiticsError, match="does not exist"):
        node_capacitance(tmp_path / "absent.spice")


@pytest.mark.parametrize("text, message", [
    ("Cw0 ncc vss\nCw1 nce vss 1f\n", "fields"),
    ("Cw0 ncc vss 1x\nCw1 nce vss 1f\n", "not a capacitance"),
    ("Cw0 ncc vss -1f\nCw1 nce vss 1f\n", "not a capacitance|negative"),
    ("Cw0 ncc vss 1f\n", "node nce"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(ParasiticsError, match=message):
        node_capacitance(path)


def share_with(collector_f=0.0, emitter_f=0.0):
    fresh = {"c_d_f": COMMITTED["c_d_f"] + collector_f, "c_a_f": COMMITTED["c_a_f"] + emitter_f}
    return tail_share_pct(COMMITTED, fresh, FIGURES)


def test_tail_share_by_hand():
    # 0.2 pF more on 40.2 pF, weighted by R_E2 / (R_E1 + R_E2)
    expected = 100 * 0.2 / 40.2 * 100 / 214
    assert share_with(collector_f=0.2e-12) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("side", ["collector", "emitter"])
def test_tail_share_just_inside_and_past(side):
    limit = parasitics.CROSSOVER_TAIL_SHARE_PCT
    base = {"collector": 40.2e-12, "emitter": 100.5e-12}[side]
    step = limit / 100 / (100 / 214) * base
    for scale, inside in ((0.99, True), (1.01, False)):
        for sign in (+1, -1):
            share = share_with(**{f"{side}_f": sign * scale * step})
            print(f"{side} {sign * scale:+.2f} of the limit: {share:.4f} %")
            assert (share <= limit) is inside


def test_equal_relative_changes_cancel():
    assert share_with(collector_f=0.402e-12, emitter_f=1.005e-12) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("text, message", [
    ("source: estimate\nrun: none\nc_d_f: 1e-13\n", "c_a_f"),
    ("source: estimate\nrun: none\nc_d_f: 1e-13\nc_a_f: 2e-11\n", "from 0 to 10 pF"),
    ("source: estimate\nrun: none\nc_d_f: '1e-13'\nc_a_f: 1e-13\n", "from 0 to 10 pF"),
    ("[unclosed\n", "not YAML"),
])
def test_garbled_parasitics_file_fails(tmp_path, text, message):
    path = tmp_path / "parasitics.yaml"
    path.write_text(text)
    with pytest.raises(ParasiticsError, match=message):
        parasitics.load(path)


def test_committed_file_reads():
    data = parasitics.load(Path(__file__).resolve().parents[1] / "specs" / "embedded_amp_parasitics.yaml")
    print(data)
    assert data["source"] == "extraction"
