"""Layout generator tests."""

import copy
import json
from pathlib import Path

import gdstk
import pytest

from piecewise_band_sizer import netlist
from piecewise_band_sizer.layout import guard_ring, place

SIZING = Path(__file__).resolve().parents[1] / "sizing" / "embedded_amp.yaml"


def read_top(path):
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    assert len(tops) == 1
    return tops[0]


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    # write the device list of the committed sizing view
    path = tmp_path_factory.mktemp("devices") / "embedded_amp_devices.json"
    devices = netlist.devices(netlist.load_sizing(SIZING))
    path.write_text(json.dumps({"cell": netlist.CELL, "ports": netlist.PORTS, "devices": devices}))
    return path


@pytest.fixture(scope="module")
def built(tmp_path_factory, case):
    work = tmp_path_factory.mktemp("layout")
    out = work / "embedded_amp.gds"
    print("building", out)
    tracks = place.build(str(case), str(out), work_dir=str(work))
    return out, tracks, json.loads(case.read_text())


def test_gds_written_with_top_cell(built):
    out, _, design = built
    assert out.is_file()
    top = read_top(out)
    print("top cell", top.name)
    assert top.name == design["cell"]


def test_every_net_routed(built):
    _, tracks, design = built
    nets = {net for device in design["devices"] for terminal, net in device["nets"].items() if terminal != "sub"}
    missing = sorted(nets - set(tracks))
    print("routed nets:", len(tracks), "missing:", missing)
    assert not missing


def test_ports_and_hbt_nets_labelled(built):
    out, _, design = built
    top = read_top(out)
    labels = {label.text for label in top.labels if label.texttype == place.LABEL}
    wanted = set(design["ports"])
    for device in design["devices"]:
        if device["type"] == "npn13G2":
            wanted.update(device["nets"][t] for t in ("c", "b", "e"))
    print("labels:", sorted(labels))
    assert wanted <= labels


def test_ladder_keeps_json_order(built):
    out, _, design = built
    top = read_top(out)
    where = {ref.cell.name[4:]: ref.origin for ref in top.references if ref.cell.name.startswith("dev_")}
    ladder = [d["name"] for d in design["devices"] if d["group"] == "ladder"]
    xs = [where[name][0] for name in ladder]
    ys = {where[name][1] for name in ladder}
    print("ladder x:", xs)
    assert xs == sorted(xs) and len(ys) == 1


def test_guard_ring_around_core(built, case):
    out, _, _ = built
    found = guard_ring.check(str(out), str(case))
    print("guard ring:", found)
    assert set(found) == {"Q1", "Q2"}


def test_tripled_mim_units(tmp_path, case):
    design = json.loads(case.read_text())
    units = [d for d in design["devices"] if d["group"] == "mim" and d["name"].startswith("CE")]
    for index in range(len(units), 3 * len(units)):
        extra = copy.deepcopy(units[0])
        extra["name"] = "CE%d" % index
        design["devices"].append(extra)
    devices_json = tmp_path / "tripled.json"
    devices_json.write_text(json.dumps(design))
    out = tmp_path / "tripled.gds"
    place.build(str(devices_json), str(out), work_dir=str(tmp_path))
    caps = [ref for ref in read_top(out).references if ref.cell.name.startswith("dev_CE")]
    print("C_E units placed:", len(caps))
    assert len(caps) == 3 * len(units)


def test_missing_json_fails(tmp_path):
    with pytest.raises(SystemExit, match="no devices file"):
        place.build(str(tmp_path / "absent.json"), str(tmp_path / "out.gds"))
    assert not (tmp_path / "out.gds").exists()
    print("missing JSON reported")


def test_cli_usage():
    assert place.main([]) == 2


def test_klayout_gets_a_temporary_folder_of_its_own(tmp_path, monkeypatch):
    seen = []

    def fake_run(command, env, **options):
        seen.append(env["TMPDIR"])
        assert Path(env["TMPDIR"]).is_dir()
        (tmp_path / "pins.json").write_text("{}")
        return type("Result", (), {"returncode": 0, "stdout": "", "stderr": ""})()

    monkeypatch.setattr(place.subprocess, "run", fake_run)
    for _ in range(2):
        place.make_pcells(str(tmp_path / "devices.json"), str(tmp_path / "devices.gds"), str(tmp_path / "pins.json"))
    print(f"klayout temporary folders: {seen}")
    assert len(set(seen)) == 2 and not any(Path(folder).exists() for folder in seen)


def test_core_refuses_pins_without_a_base_pad_top():
    # the core draws its base pads up to the top that pcells.py reports, and has no top of its own
    assert place.base_pad_top({"Q1": {"base_pad_top": -1.025}}, "Q1") == -1.025
    with pytest.raises(SystemExit, match="no base pad top for Q2"):
        place.base_pad_top({"Q2": {"pins": []}}, "Q2")
