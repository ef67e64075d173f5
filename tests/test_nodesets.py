"""Bench nodeset tests"""

import json
from pathlib import Path

import pytest

from piecewise_band_sizer import netlist, nodesets

ROOT = Path(__file__).resolve().parents[1]


def committed_devices() -> list[dict]:
    return json.loads((ROOT / "build" / "layout" / "embedded_amp_devices.json").read_text())["devices"] \
        if (ROOT / "build" / "layout" / "embedded_amp_devices.json").is_file() \
        else netlist.devices(netlist.load_sizing(ROOT / "sizing" / "embedded_amp.yaml"))


def test_labelled_nodes_are_the_hbt_nets_and_the_crossover_nodes():
    nodes = nodesets.labelled_nodes(committed_devices(), netlist.PORTS)
    print(nodes)
    assert nodes == ["in", "out", "vref_in", "xdut.c1", "xdut.c2", "xdut.c3", "xdut.d3", "xdut.e1", "xdut.e2",
                     "xdut.er1", "xdut.er2", "xdut.ncc", "xdut.nce"]


def test_no_source_driven_net_gets_a_nodeset():
    devices = [{"type": "npn13G2", "nets": {"c": "vcc", "b": "in", "e": "vss"}}]
    assert nodesets.labelled_nodes(devices, netlist.PORTS) == ["in", "out", "vref_in", "xdut.ncc", "xdut.nce"]


def test_committed_benches_carry_the_schematic_nodesets_at_125_c(tmp_path):
    bench = (ROOT / "benches" / "op.sp").read_text()
    texts = {"op.sp": bench}
    cell = (ROOT / "cells" / "embedded_amp.spice").read_text()
    nodes = nodesets.labelled_nodes(committed_devices(), netlist.PORTS)
    found = nodesets.schematic_nodesets(texts, cell, nodes, tmp_path)["op"]
    lines = bench.splitlines()
    for node, value in found:
        print(node, value)
        assert f".nodeset v({node})={value}" in lines


def test_a_bench_without_analysis_fails(tmp_path):
    bench = "title\nvcc vcc 0 3.3\nxdut in out vref_in vcc vss t0 t1 t2 embedded_amp\n.control\necho none\n.endc\n.end\n"
    with pytest.raises(nodesets.NodesetError, match="runs no analysis"):
        nodesets.schematic_nodesets({"op.sp": bench}, "* empty\n", ["out"], tmp_path)
