"""Crossover parasitics tests"""

from pathlib import Path

import pytest

from piecewise_band_sizer import parasitics
from piecewise_band_sizer.parasitics import (ParasiticsError, net_routes, node_capacitance, parasitics_share_pct,
                                             route_resistances, route_share_pct, tail_share_pct)

CASES = Path(__file__).resolve().parent / "cases"
ROUTES_NETLIST = CASES / "extracted_routes.spice"
FIGURES = {"cc_f": 40e-12, "ce_f": 100e-12, "re2_ohm": 100.0, "whole_re1_ohm": 114.0,
           "rc1_ohm": 300.0, "rc2_ohm": 200.0}
COMMITTED = {"c_d_f": 0.2e-12, "c_a_f": 0.5e-12, "r_e2_ohm": 20.0, "r_c2_ohm": 15.0, "r_e_hf_ohm": 80.0,
             "r_c_hf_ohm": 60.0, "r_e_dc_ohm": 90.0, "r_c_dc_ohm": 70.0}
ROUTE_LINES = ("r_e2_ohm: 20.0\nr_c2_ohm: 15.0\nr_e_hf_ohm: 80.0\nr_c_hf_ohm: 60.0\n"
               "r_e_dc_ohm: 90.0\nr_c_dc_ohm: 70.0\n")


def test_node_sums_by_hand():
    totals = node_capacitance(CASES / "extracted_crossover.spice")
    print(totals)
    assert totals["c_d_f"] == pytest.approx(100e-15 + 0.2e-12 + 50e-15)
    assert totals["c_a_f"] == pytest.approx(50e-15 + 300e-15)


def test_node_sums_on_subnodes_by_hand():
    # capacitors within one net are left out, the ncc-nce one counts on both sides
    totals = node_capacitance(ROUTES_NETLIST)
    print(totals)
    assert totals["c_d_f"] == pytest.approx(8e-15 + 0.5e-15, rel=1e-9)
    assert totals["c_a_f"] == pytest.approx(12e-15 + 0.5e-15, rel=1e-9)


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
    ("source: estimate\nrun: none\nc_d_f: 1e-13\n" + ROUTE_LINES, "c_a_f"),
    ("source: estimate\nrun: none\nc_d_f: 1e-13\nc_a_f: 2e-11\n" + ROUTE_LINES, "from 0 to 10 pF"),
    ("source: estimate\nrun: none\nc_d_f: '1e-13'\nc_a_f: 1e-13\n" + ROUTE_LINES, "from 0 to 10 pF"),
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


# route resistance figures

def test_route_figures_by_hand():
    figures = route_resistances(ROUTES_NETLIST)
    print(figures)
    expected = {
        # e2 root, 2 ohm, then 3 || 6 to the R_E1 end
        "r_e2_ohm": 2 + 3 * 6 / (3 + 6),
        # c2 root to the R_C1 end, 10 || (4 + 6)
        "r_c2_ohm": 10 * 10 / (10 + 10),
        # 1 ohm to the spine, then unit 1 (2 + 6) || unit 2 (4 + 12); unit 3 hangs off unit 2
        "r_e_hf_ohm": 1 + 8 * 16 / (8 + 16),
        # unit 1 (3 + 9) || unit 2 (3 + 21)
        "r_c_hf_ohm": 12 * 24 / (12 + 24),
        # 1 + 5 on nce, 2 || 2 on ne1, 8 on vss
        "r_e_dc_ohm": (1 + 5) + 1 + 8,
        # 4 on ncc, single unit, 6 || 3 on vcc
        "r_c_dc_ohm": 4 + 6 * 3 / (6 + 3),
    }
    for key, value in expected.items():
        print(f"{key}: {figures[key]:.6f} against {value:.6f} by hand")
        assert figures[key] == pytest.approx(value, rel=1e-6)


def test_route_report_by_hand():
    row = net_routes(ROUTES_NETLIST, "e2")
    print(row)
    assert row["count"] == 3
    assert row["least_ohm"] == pytest.approx(0.0, abs=1e-9)
    assert row["least_at"].startswith("npn13g2 XQ2 e ")
    assert row["median_ohm"] == pytest.approx(4.0, rel=1e-6)
    assert row["greatest_ohm"] == pytest.approx(7.0, rel=1e-6)
    assert row["greatest_at"].startswith("rppd X2 2 ")


def report_netlist(tmp_path, devices):
    """Net out with no terminal at its root and three ends at 2, 5 and 9 ohm."""
    text = ("* route report order\n.subckt embedded_amp in out vref_in vcc vss t0 t1 t2\n" + devices
            + "Rw1 out out__a 2\nRw2 out out__b 5\nRw3 out out__c 9\n.ends embedded_amp\n")
    path = tmp_path / "order.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("order", [("XA", "XB", "XC"), ("XC", "XB", "XA")])
def test_route_report_picks_least_and_greatest_in_either_order(tmp_path, order):
    ends = {"XA": "out__a", "XB": "out__b", "XC": "out__c"}
    devices = "".join(f"{name} vss {ends[name]} vss rppd l=1u w=1u\n" for name in order)
    row = net_routes(report_netlist(tmp_path, devices), "out")
    print(order, row)
    assert row["least_ohm"] == pytest.approx(2.0, rel=1e-6)
    assert row["least_at"].startswith("rppd XA 2 ")
    assert row["greatest_ohm"] == pytest.approx(9.0, rel=1e-6)
    assert row["greatest_at"].startswith("rppd XC 2 ")
    assert row["median_ohm"] == pytest.approx(5.0, rel=1e-6)


def edited(tmp_path, old, new):
    text = ROUTES_NETLIST.read_text()
    assert old in text
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    # ne1 split in two
    ("Rw20 ne1__u1 ne1__u2 2\nRw21 ne1__u1 ne1__u2 2\n", "", "ne1.*no path"),
    # the R_C1 end cut off from c2
    ("Rw5 c2 c2__t1 10\nRw6 c2 c2__n1 4\nRw7 c2__n1 c2__t1 6\n", "Rw6 c2 c2__n1 4\n", "c2.*no path.*c2__t1"),
    ("Rw4 e2__n1 e2__t2 5\n", "Rw4 e2__n1 e2__t2\n", "fields"),
    ("Rw4 e2__n1 e2__t2 5\n", "Rw4 e2__n1 e2__t2 five\n", "not a number"),
    ("Rw4 e2__n1 e2__t2 5\n", "Rw4 e2__n1 e2__t2 -5\n", "negative"),
    ("X1 nce__a1 e2__t1 vss rppd l=4.66u w=10u b=0 postsim=1\n", "", "between e2 and nce"),
    ("X4 ncc__a1 c2__t1 vss rppd l=13.26u w=10u b=0 postsim=1\n", "", "between c2 and ncc"),
    (".ends embedded_amp\n", "", "no .ends"),
    ("Cw2 nce__a1 nce__s1 3f\n", "M1 nce vss vss vss nmos\n", "unparsed"),
])
def test_broken_route_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(ParasiticsError, match=message) as caught:
        route_resistances(edited(tmp_path, old, new))
    print(caught.value)


def test_missing_route_netlist_fails(tmp_path):
    with pytest.raises(ParasiticsError, match="does not exist"):
        route_resistances(tmp_path / "absent.spice")


def test_routes_command(tmp_path, capsys):
    assert parasitics.main(["routes", str(ROUTES_NETLIST)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "r_e_hf_ohm  6.333" in printed

    assert parasitics.main(["routes", str(tmp_path / "absent.spice")]) == 1
    message = capsys.readouterr().err
    print(message)
    assert message.count("\n") == 1 and message.startswith("error:")


# route share of the step tail

def route_share_with(**changes):
    fresh = dict(COMMITTED)
    for key, change in changes.items():
        fresh[key] += change
    return route_share_pct(COMMITTED, fresh, FIGURES)


@pytest.mark.parametrize("key, weight", [
    # E1 = 114, E = 214, C1 = 300, C = 500
    ("r_e2_ohm", -1 / 114 + 1 / 214),
    ("r_c2_ohm", 1 / 300 - 1 / 500),
    ("r_e_hf_ohm", -1 / 114),
    ("r_c_hf_ohm", 1 / 300),
    ("r_e_dc_ohm", 1 / 214),
    ("r_c_dc_ohm", -1 / 500),
])
def test_route_share_by_hand(key, weight):
    share = route_share_with(**{key: 1.0})
    print(f"{key} +1 ohm: {share:.6f} %")
    assert share == pytest.approx(100 * abs(weight), rel=1e-9)


def test_route_share_signs_by_hand():
    # the two high-frequency returns pull the gain in opposite senses
    both = route_share_with(r_e_hf_ohm=1.0, r_c_hf_ohm=1.0)
    assert both == pytest.approx(100 * (1 / 114 - 1 / 300), rel=1e-9)
    # the emitter's own return and dc route partly cancel
    emitter = route_share_with(r_e_hf_ohm=1.0, r_e_dc_ohm=1.0)
    assert emitter == pytest.approx(100 * (1 / 114 - 1 / 214), rel=1e-9)


@pytest.mark.parametrize("key, weight", [("r_e_hf_ohm", 1 / 114), ("r_c_dc_ohm", 1 / 500)])
def test_route_share_just_inside_and_past(key, weight):
    limit = parasitics.CROSSOVER_TAIL_SHARE_PCT
    step = limit / 100 / weight
    for scale, inside in ((0.99, True), (1.01, False)):
        for sign in (+1, -1):
            share = route_share_with(**{key: sign * scale * step})
            print(f"{key} {sign * scale:+.2f} of the limit: {share:.4f} %")
            assert (share <= limit) is inside


@pytest.mark.parametrize("capacitance_part", [0.15, 0.11])
def test_shares_add(capacitance_part):
    limit = parasitics.CROSSOVER_TAIL_SHARE_PCT
    route_part = 0.26 - capacitance_part
    fresh = dict(COMMITTED)
    fresh["c_d_f"] += capacitance_part / 100 / (100 / 214) * 40.2e-12
    fresh["r_c_hf_ohm"] += route_part / 100 * 300
    capacitance_share = tail_share_pct(COMMITTED, fresh, FIGURES)
    route_share = route_share_pct(COMMITTED, fresh, FIGURES)
    total = parasitics_share_pct(COMMITTED, fresh, FIGURES)
    print(f"capacitance {capacitance_share:.4f} % + route {route_share:.4f} % = {total:.4f} %")
    assert capacitance_share == pytest.approx(capacitance_part, rel=1e-9)
    assert route_share == pytest.approx(route_part, rel=1e-9)
    assert capacitance_share < limit and route_share < limit
    assert total == pytest.approx(0.26, rel=1e-9) and total > limit


# route keys in the committed file

BASE = "source: estimate\nrun: none\nc_d_f: 1.0e-13\nc_a_f: 1.0e-13\n"


@pytest.mark.parametrize("key", parasitics.ROUTES)
def test_missing_route_key_fails(tmp_path, key):
    path = tmp_path / "parasitics.yaml"
    path.write_text(BASE + "".join(line + "\n" for line in ROUTE_LINES.splitlines() if not line.startswith(key)))
    with pytest.raises(ParasiticsError, match=f"has no {key}"):
        parasitics.load(path)


@pytest.mark.parametrize("key", parasitics.ROUTES)
@pytest.mark.parametrize("value", ["'20'", "true", "-0.1", "1000.1", "null", ".nan"])
def test_garbled_route_key_fails(tmp_path, key, value):
    lines = [f"{key}: {value}" if line.startswith(key) else line for line in ROUTE_LINES.splitlines()]
    path = tmp_path / "parasitics.yaml"
    path.write_text(BASE + "\n".join(lines) + "\n")
    with pytest.raises(ParasiticsError, match=f"{key} must be a resistance from 0 to 1000 ohm"):
        parasitics.load(path)


def test_route_keys_at_the_edges_read(tmp_path):
    path = tmp_path / "parasitics.yaml"
    path.write_text(BASE + ROUTE_LINES.replace("20.0", "0").replace("15.0", "1000"))
    data = parasitics.load(path)
    assert data["r_e2_ohm"] == 0 and data["r_c2_ohm"] == 1000


def test_write_reads_back(tmp_path):
    path = tmp_path / "parasitics.yaml"
    values = dict(COMMITTED, r_e_hf_ohm=134.46564)
    parasitics.write(path, values, "route test")
    text = path.read_text()
    print(text)
    assert text.startswith("# generated by ") and "route resistance" in text.splitlines()[0]
    data = parasitics.load(path)
    assert data["r_e_hf_ohm"] == 134.5
    for key in (*parasitics.NODES, *parasitics.ROUTES):
        assert data[key] == pytest.approx(values[key], rel=1e-3)
