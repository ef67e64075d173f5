"""Solver tests"""

import copy
import dataclasses
import os
import re
from pathlib import Path

import pytest
import yaml
from scipy.optimize import brentq

from piecewise_band_sizer import equations as eq
from piecewise_band_sizer import files, secondpass, solver
from piecewise_band_sizer.kit import Kit
from piecewise_band_sizer.ngspice import run as ngspice_run
from piecewise_band_sizer.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "embedded_amp.yaml"
SIZING = ROOT / "sizing" / "embedded_amp.yaml"
CASES = Path(__file__).resolve().parent / "cases"
PARASITICS = {"c_d_f": 0.15e-12, "c_a_f": 0.25e-12, "r_e2_ohm": 1.1, "r_c2_ohm": 0.9, "r_e_hf_ohm": 2.0,
              "r_c_hf_ohm": 4.1, "r_e_dc_ohm": 17.9, "r_c_dc_ohm": 36.6}

# Rounded from a settled characterisation at the typical corner and 27 C, so that the gain window
# tests size without ngspice
TYPICAL_DEVICES = {
    "q1_beta": 766.943, "q1_gm": 0.0104628, "q1_gx": 0.0159008, "q1_ic": 0.000309706, "q1_re": 28.52,
    "q1_rbx": 25.8637, "q1_vbe": 0.825973,
    "q2_beta": 747.477, "q2_gm": 0.0989092, "q2_gx": 0.11727, "q2_ic": 0.00299599, "q2_re": 3.565,
    "q2_rbx": 3.58719, "q2_vbe": 0.832021,
    "q3_beta": 777.096, "q3_gm": 0.0343459, "q3_re": 7.13, "q3_vbe": 0.81819,
    "qr_ic": 0.000374504, "qr_vbe": 0.833413,
    "mirror_ratio": 1.0012, "ron": 191.471, "vsg": 0.996628,
    "q1_rth": 11352.0, "q1_cth": 1.0e-12, "q2_rth": 1746.99, "q2_cth": 3.091e-12, "qr_rth": 11352.0,
    "qr_cth": 1.0e-12, "q3_rth": 3260.0, "q3_cth": 1.6e-12, "qd_rth": 3260.0, "qd_cth": 1.6e-12,
}

# Corner table spreads of the shape the kit gives: VCE 0.1 V each way, the crossover 1/1.1 of typical at
# its least, and R_E1's fixed part moving with temperature and rppd
SHAPE = solver.Spreads(
    current_low=0.9, current_low_at="slow -40 C 3.3 V", vce_below_v=0.1, vce_below_at="fast 125 C 3.3 V",
    vce_above_v=0.1, vce_above_at="slow -40 C 3.3 V", tau_low=1 / 1.1, tau_low_at="fast 27 C 3.3 V",
    tau_high=1.1, tau_high_at="slow 27 C 3.3 V",
    trim_points=(solver.TrimPoint("typ 27 C 3.3 V", 1.0, 0.0, 0.0),
                 solver.TrimPoint("typ 125 C 3.135 V", 1.0, 3.2, 40.0),
                 solver.TrimPoint("typ -40 C 3.465 V", 1.0, -2.1, -30.0),
                 solver.TrimPoint("res_high_cap_low 27 C 3.3 V", 1.1, 0.3, 0.0),
                 solver.TrimPoint("res_low_cap_high 27 C 3.3 V", 0.9, -0.3, 0.0)))


def matching_current_low() -> float:
    """The least cell current whose compression budget puts R_E1 on the typical devices' R_s, so that a
    sizing of those devices meets the Butterworth invariant without settling the follower."""
    spec = load_spec(SPEC)

    def miss(share):
        spread = dataclasses.replace(SHAPE, current_low=share)
        figures = solver.size(spec, solver.Devices(dict(TYPICAL_DEVICES)), PARASITICS, spread)["figures"]
        return figures["whole_re1_ohm"] - figures["rs_ohm"]

    return brentq(miss, 0.8, 1.0, xtol=1e-9)


SPREAD = dataclasses.replace(SHAPE, current_low=matching_current_low())


@pytest.fixture(scope="module")
def kit():
    return Kit(os.environ.get("PDK_ROOT", "/opt/pdk"))


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


@pytest.fixture(scope="module")
def settled(kit, spec, tmp_path_factory):
    folder = tmp_path_factory.mktemp("characterise")
    print(f"characterising devices in {folder}")
    return solver.settle(spec, kit, PARASITICS, SPREAD, folder)


@pytest.fixture(scope="module")
def devices(settled):
    return settled[0]


@pytest.fixture(scope="module")
def sizing(settled):
    return settled[1]


# Device parameters

def test_gain_transistor_parameters_match_the_model_card(devices):
    # 1/gm lies above V_T/I_C, because high injection lowers gm at 3 mA in Nx = 8
    print({key: value for key, value in devices.values.items() if key.startswith("q2_")})
    assert devices["q2_ic"] == pytest.approx(3e-3, rel=0.01)
    ideal = eq.thermal_voltage() / devices["q2_ic"]
    print(f"1/gm {1 / devices['q2_gm']:.3f} ohm, V_T/I_C {ideal:.3f} ohm")
    assert ideal < 1 / devices["q2_gm"] < 1.3 * ideal
    assert devices["q2_re"] == pytest.approx(7.13 * 4 / 8, rel=0.01)
    assert devices["qr_ic"] == pytest.approx(0.375e-3, rel=0.01)


def test_missing_device_parameter_fails(spec, devices):
    broken = solver.Devices({key: value for key, value in devices.values.items() if key != "q2_gm"})
    with pytest.raises(solver.SolverError, match="q2_gm"):
        solver.size(spec, broken, PARASITICS, SPREAD)


# Sizing against hand calculation

def test_sizing_holds_the_relations(spec, sizing):
    figures = sizing["figures"]
    print(figures)
    assert figures["whole_rc1_ohm"] / figures["whole_re1_ohm"] == pytest.approx(
        figures["rc2_ohm"] / figures["re2_ohm"], rel=1e-3)
    assert figures["tau_c_s"] == pytest.approx(figures["tau_e_s"], rel=1e-3)
    assert figures["whole_re1_ohm"] == pytest.approx(figures["rs_ohm"], rel=2e-3)
    assert 10e-9 <= figures["tau_c_s"] <= 50e-9
    assert sizing["npn"]["q2"]["nx"] >= 8


def test_whole_re1_by_hand(sizing, devices):
    # main resistor parallel to the nominal code's branch and its switch, plus the transistor's own terms
    resistors, figures = sizing["resistors"], sizing["figures"]
    main = eq.rppd_resistance(resistors["re1"]["w_um"] * 1e-6, resistors["re1"]["l_um"] * 1e-6)
    branch = eq.rppd_resistance(resistors["rt2"]["w_um"] * 1e-6, resistors["rt2"]["l_um"] * 1e-6) + devices["ron"]
    own = 1 / devices["q2_gm"] + devices["q2_re"] + figures["rs_ohm"] / (devices["q2_beta"] + 1)
    own += PARASITICS["r_e2_ohm"] + PARASITICS["r_e_hf_ohm"]
    by_hand = main * branch / (main + branch) + own
    print(f"R_E1 by hand {by_hand:.3f} ohm, solver {figures['whole_re1_ohm']:.3f} ohm")
    assert by_hand == pytest.approx(figures["whole_re1_ohm"], rel=1e-4)
    assert sizing["trim"]["code"] == 4
    codes = sizing["trim"]["whole_re1_ohm"]
    assert codes == sorted(codes, reverse=True)
    assert codes[4] == pytest.approx(figures["whole_re1_ohm"], abs=1e-3)


def test_grid_rounding(sizing):
    for name, entry in sizing["resistors"].items():
        if isinstance(entry, dict):
            assert entry["l_um"] / solver.GRID_UM == pytest.approx(round(entry["l_um"] / solver.GRID_UM), abs=1e-6), name


# Refusals

def test_swing_the_bias_cannot_carry_is_refused(spec, devices):
    wide = dataclasses.replace(spec, output_swing_vpp=1.6)
    with pytest.raises(solver.SolverError, match="cannot carry"):
        solver.check(wide, solver.size(wide, devices, PARASITICS, SPREAD))


def test_swing_just_inside_passes(spec, sizing):
    solver.check(spec, sizing)


@pytest.mark.parametrize("change, message", [
    (lambda s: s["bias"].update(vce_gain_v=0.798), "VCE"),
    (lambda s: s["bias"].update(vce_gain_v=1.202), "VCE"),
    (lambda s: s["figures"].update(tau_c_s=9.9e-9, tau_e_s=9.9e-9), "tau_C"),
    (lambda s: s["figures"].update(tau_c_s=50.1e-9, tau_e_s=50.1e-9), "tau_C"),
    (lambda s: s["npn"]["q2"].update(nx=7), "Nx"),
])
def test_sizing_just_past_a_limit_is_refused(spec, sizing, change, message):
    broken = copy.deepcopy(sizing)
    change(broken)
    with pytest.raises(solver.SolverError, match=message):
        solver.check(spec, broken)


@pytest.mark.parametrize("kappa", [1.0, 0.967])
@pytest.mark.parametrize("share", [1.0015, 0.9985])
def test_broken_gain_equality_is_refused(spec, sizing, share, kappa):
    # the built R_C1 against kappa, not the relation's value
    broken = copy.deepcopy(sizing)
    broken["figures"]["whole_rc1_ohm"] *= kappa
    broken["figures"]["kappa"] = kappa
    solver.check(spec, broken)
    broken["figures"]["whole_rc1_ohm"] *= share
    with pytest.raises(solver.SolverError, match="^gain equality: "):
        solver.check(spec, broken)


@pytest.mark.parametrize("change, message", [
    (lambda f: f.update(ce_f=f["ce_f"] * 1.0015), "^flat crossover: "),
    (lambda f: f.update(rs_ohm=f["rs_ohm"] * 1.0015), "^Butterworth: "),
])
def test_broken_invariant_is_refused_by_name(spec, typical_sizing, change, message):
    broken = copy.deepcopy(typical_sizing)
    change(broken["figures"])
    with pytest.raises(solver.SolverError, match=message) as caught:
        solver.check(spec, broken)
    print(f"refused: {caught.value}")


# Gain window, sized from the typical devices without ngspice

@pytest.fixture(scope="module")
def typical_sizing(spec):
    return solver.size(spec, solver.Devices(dict(TYPICAL_DEVICES)), PARASITICS, SPREAD)


def test_typical_sizing_passes_the_check(spec, typical_sizing):
    gain_db = eq.db(typical_sizing["figures"]["gain_dc"])
    print(f"gain at dc {gain_db:.3f} dB")
    assert 7.0 <= gain_db <= 9.0
    solver.check(spec, typical_sizing)


@pytest.mark.parametrize("gain_db, tolerance_db", [(80.0, 1.0), (30.0, 1.0), (0.2, 0.1)])
def test_unreachable_gain_is_refused(spec, gain_db, tolerance_db):
    # 0.2 dB lies between a ratio of 1 and the next one, 5/4, with the followers' loss
    unreachable = dataclasses.replace(spec, gain_dc_db=gain_db, gain_dc_tolerance_db=tolerance_db)
    with pytest.raises(solver.SolverError) as caught:
        solver.size(unreachable, solver.Devices(dict(TYPICAL_DEVICES)), PARASITICS, SPREAD)
    message = str(caught.value)
    print(f"refused: {message}")
    assert message.startswith("gain_dc_db:")
    assert f"{gain_db:g} dB +/- {tolerance_db:g} dB" in message
    reached = float(re.search(r"gives (-?[0-9.]+) dB", message).group(1))
    assert abs(reached - gain_db) > tolerance_db


@pytest.mark.parametrize("gain_db, refused", [(6.999, True), (7.001, False), (8.999, False), (9.001, True)])
def test_gain_window_edges(spec, typical_sizing, gain_db, refused):
    trial = copy.deepcopy(typical_sizing)
    trial["figures"]["gain_dc"] = 10 ** (gain_db / 20)
    if not refused:
        solver.check(spec, trial)
        return
    with pytest.raises(solver.SolverError, match=r"^gain_dc_db: .* gives %.3f dB at dc, outside the "
                                                 r"specification's 8 dB \+/- 1 dB" % gain_db):
        solver.check(spec, trial)


@pytest.mark.parametrize("gain", [None, "2.47", True, 0.0, -2.47, float("nan"), float("inf")])
def test_garbled_gain_is_refused(spec, typical_sizing, gain):
    trial = copy.deepcopy(typical_sizing)
    if gain is None:
        del trial["figures"]["gain_dc"]
    else:
        trial["figures"]["gain_dc"] = gain
    with pytest.raises(solver.SolverError, match="^gain_dc_db: the sizing gives no positive gain"):
        solver.check(spec, trial)


# Writing the view

def test_write_replaces_the_view_whole(tmp_path, typical_sizing):
    path = tmp_path / "sizing" / "embedded_amp.yaml"
    solver.write(typical_sizing, path, "specs/embedded_amp.yaml", "parasitics", "corners")
    assert path.read_text().startswith("# generated by piecewise-band-sizer size")
    assert yaml.safe_load(path.read_text())["figures"]["gain_dc"] == typical_sizing["figures"]["gain_dc"]
    assert sorted(p.name for p in path.parent.iterdir()) == ["embedded_amp.yaml"]


def test_failed_write_keeps_the_old_view(tmp_path, typical_sizing, monkeypatch):
    path = tmp_path / "embedded_amp.yaml"
    path.write_text("old view\n")

    def full(*arguments):
        raise OSError(28, "No space left on device", str(arguments[-1]))

    monkeypatch.setattr(files.os, "replace", full)
    with pytest.raises(OSError, match="No space left"):
        solver.write(typical_sizing, path, "specs/embedded_amp.yaml", "parasitics", "corners")
    assert path.read_text() == "old view\n"
    assert [p.name for p in tmp_path.iterdir()] == ["embedded_amp.yaml"]
    print("the old view is whole and no temporary file is left")


# Unit ratio

@pytest.mark.parametrize("target_db, expected", [(8.0, (8, 3)), (8.4, (11, 4)), (7.4, (5, 2))])
def test_choose_ratio_takes_the_nearest(target_db, expected):
    chosen = solver.choose_ratio(10 ** (target_db / 20), 0.93)
    print(f"{target_db} dB -> {chosen}")
    assert chosen == expected


# Bias against a second simulation

def test_bias_matches_an_operating_point_of_the_cell(kit, tmp_path):
    sizing = yaml.safe_load((ROOT / "sizing" / "embedded_amp.yaml").read_text())
    deck = (ROOT / "benches" / "op.sp").read_text().replace("{vdd}", "3.3")
    title, rest = deck.split("\n", 1)
    # the solver places its bias with the layout's routes, so they are lumped into the cell here too
    cell = solver.with_routes((ROOT / "cells" / "embedded_amp.spice").read_text(), sizing["figures"])
    figures = ngspice_run("\n".join([title] + kit.lib_lines() + [cell, rest]), tmp_path, [], kit.root).figures
    print(figures)
    bias = sizing["bias"]
    assert figures["vce_xq2_v"] == pytest.approx(bias["vce_gain_v"], rel=0.03)
    assert figures["ic_xq2_ma"] * 1e-3 == pytest.approx(bias["i_gain_a"], rel=0.03)
    assert figures["ic_xq1_ma"] * 1e-3 == pytest.approx(bias["i_follower_a"], rel=0.03)
    assert figures["vce_xq1_v"] == pytest.approx(bias["vce_follower_v"], rel=0.05)


def test_routes_missing_or_out_of_order_are_refused():
    with pytest.raises(solver.SolverError, match="r_e2_ohm"):
        solver.routes_of({"c_d_f": 1e-13, "c_a_f": 1e-13})
    for side in ("e", "c"):
        swapped = dict(PARASITICS)
        swapped[f"r_{side}_dc_ohm"] = PARASITICS[f"r_{side}_hf_ohm"] - 0.01
        with pytest.raises(solver.SolverError, match=f"r_{side}_dc_ohm"):
            solver.routes_of(swapped)
    print("routes refused when missing or when a slow path carries less than its fast path")


def test_routes_lumped_into_the_working_cell():
    from piecewise_band_sizer import netlist
    sizing = netlist.load_sizing(SIZING)
    cell = netlist.render_cell(netlist.devices(sizing), "test")
    routed = solver.with_routes(cell, sizing["figures"])
    lines = {line.split()[0]: line.split() for line in routed.splitlines() if line.strip()}
    figures = sizing["figures"]
    print("\n".join(line for line in routed.splitlines() if line.startswith("Rroute")))
    assert lines["XQ2"][1:4] == ["c2_route", "e1", "e2_route"]
    assert float(lines["Rroute_e2"][3]) == pytest.approx(figures["r_e2_ohm"], rel=1e-5)
    assert float(lines["Rroute_vss"][3]) == pytest.approx(figures["r_e_dc_ohm"] - figures["r_e_hf_ohm"], rel=1e-5)
    assert float(lines["Rroute_vcc"][3]) == pytest.approx(figures["r_c_dc_ohm"] - figures["r_c_hf_ohm"], rel=1e-5)
    assert routed.rstrip().endswith(".ends embedded_amp")
    with pytest.raises(solver.SolverError, match="XRC1"):
        solver.with_routes(cell.replace("XRC1 ", "XRCX "), figures)


def test_gain_equality_with_routes_by_hand():
    # whole R_C1 / whole R_E1 = (R_C2 + slow collector routes) / (R_E2 + slow emitter routes)
    figures = yaml.safe_load(SIZING.read_text())["figures"]
    rc2 = figures["rc2_drawn_ohm"] + figures["r_c_dc_ohm"] - figures["r_c_hf_ohm"]
    re2 = figures["re2_drawn_ohm"] + figures["r_e_dc_ohm"] - figures["r_e_hf_ohm"]
    whole_rc1 = figures["rc1_relation_ohm"] + figures["r_c2_ohm"] + figures["r_c_hf_ohm"]
    print("R_C1/R_E1 %.5f, R_C2/R_E2 %.5f" % (whole_rc1 / figures["whole_re1_ohm"], rc2 / re2))
    assert figures["rc2_ohm"] == pytest.approx(rc2, abs=2e-4)
    assert figures["re2_ohm"] == pytest.approx(re2, abs=2e-4)
    assert whole_rc1 / figures["whole_re1_ohm"] == pytest.approx(rc2 / re2, rel=1e-3)


def test_whole_ladder_ratio_is_the_unit_ratio():
    sizing = yaml.safe_load(SIZING.read_text())
    figures, resistors = sizing["figures"], sizing["resistors"]
    whole = figures["rc2_ohm"] / figures["re2_ohm"]
    units = resistors["rc2_units"] / resistors["re2_units"]
    print(f"whole R_C2/R_E2 {whole:.5f}, unit ratio {units:.5f}")
    assert whole == pytest.approx(units, rel=5e-3)


@pytest.mark.parametrize("ohm", [20.0, 25.0, 60.0])
def test_ladder_unit_keeps_its_shortest_length(ohm):
    unit = solver.ladder_unit(ohm)
    print(ohm, unit)
    assert unit["l_um"] >= solver.UNIT_MIN_LENGTH_UM
    assert unit["ohm"] == pytest.approx(ohm, abs=0.1)
    assert unit["w_um"] == solver.WIDE_UM or solver.rppd(ohm, unit["w_um"] - 0.5)["l_um"] < solver.UNIT_MIN_LENGTH_UM


def test_ladder_unit_too_short_at_every_width_is_refused():
    with pytest.raises(solver.SolverError, match="shorter than"):
        solver.ladder_unit(9.0)


def test_source_resistance_counts_the_card_rbx(spec):
    # 1/gm + r_E of the follower, its base through beta + 1, then the gain transistor's rbx + 1/gx
    devices = solver.Devices(dict(TYPICAL_DEVICES))
    sizing = solver.size(spec, devices, PARASITICS, SPREAD)
    d = TYPICAL_DEVICES
    hand = (1 / d["q1_gm"] + d["q1_re"] + (50.0 + d["q1_rbx"] + 1 / d["q1_gx"]) / (d["q1_beta"] + 1)
            + d["q2_rbx"] + 1 / d["q2_gx"])
    assert sizing["figures"]["rs_ohm"] == pytest.approx(hand, abs=1e-3)
    assert hand == pytest.approx(136.39, abs=0.01)


def test_missing_rbx_is_refused(spec):
    values = dict(TYPICAL_DEVICES)
    del values["q2_rbx"]
    with pytest.raises(solver.SolverError, match="q2_rbx"):
        solver.size(spec, solver.Devices(values), PARASITICS, SPREAD)


# Gain the ladder's contact heads cannot reach

def test_twelve_db_is_refused_naming_the_gain():
    spec = load_spec(CASES / "spec_gain_12_db.yaml")
    with pytest.raises(solver.SolverError) as caught:
        solver.size(spec, solver.Devices(dict(TYPICAL_DEVICES)), PARASITICS, SPREAD)
    message = str(caught.value)
    print(f"refused: {message}")
    assert message.startswith("gain_dc_db: 12 dB needs 17 R_C2 units to 4 R_E2 units")
    assert "contact heads" in message


@pytest.mark.xfail(strict=False, reason="listed miss: at 11.5 dB R_E2 falls to 47.7 ohm, and C_E, C_C and the bypass "
                                        "capacitors need 192,878 um2 of MIM for the corner table's 11 ns, above the "
                                        "kit's 174,800 um2 (MIM.gR), so the sizing is refused before its ladder")
def test_nearest_gain_that_draws_is_sized(spec):
    # 11.5 dB takes 4 R_C2 units to 1 R_E2 unit, whose unit is long enough to draw
    near = dataclasses.replace(spec, gain_dc_db=11.5)
    sizing = solver.size(near, solver.Devices(dict(TYPICAL_DEVICES)), PARASITICS, SPREAD)
    print(f"11.5 dB: {sizing['resistors']['rc2_units']}/{sizing['resistors']['re2_units']} units, "
          f"unit_e {sizing['resistors']['unit_e']}")
    assert sizing["resistors"]["unit_e"]["l_um"] >= solver.UNIT_MIN_LENGTH_UM


@pytest.mark.parametrize("ohm, width_um", [(7.0, 10.0), (6.99, 10.0), (1.0, 0.5)])
def test_rppd_below_its_heads_is_a_solver_error(ohm, width_um):
    with pytest.raises(solver.SolverError, match="below the contact heads"):
        solver.rppd(ohm, width_um)


def test_rppd_just_above_its_heads_is_drawn():
    assert solver.rppd(7.2, 10.0)["l_um"] > 0


def test_ladder_unit_below_the_heads_is_refused():
    with pytest.raises(solver.SolverError, match="shorter than 0.6 um, or below the contact heads"):
        solver.ladder_unit(7.0)


# Supply current

TYPICAL_DRAW = (TYPICAL_DEVICES["q2_ic"] + TYPICAL_DEVICES["q1_ic"] + solver.OUTPUT_CURRENT_A
                + TYPICAL_DEVICES["qr_ic"] * (1 + 1 / TYPICAL_DEVICES["mirror_ratio"]))


def test_supply_current_by_hand(typical_sizing):
    draw = solver.supply_current(typical_sizing["bias"], TYPICAL_DEVICES["mirror_ratio"])
    print(f"static draw {draw * 1e3:.4f} mA, by hand {TYPICAL_DRAW * 1e3:.4f} mA")
    assert draw == pytest.approx(TYPICAL_DRAW, rel=1e-9)


@pytest.mark.parametrize("limit, refused", [(TYPICAL_DRAW * 1.0002, False), (TYPICAL_DRAW * 0.9998, True)])
def test_supply_limit_edges(spec, limit, refused):
    trial = dataclasses.replace(spec, supply=dataclasses.replace(spec.supply, current_max_a=limit))
    if not refused:
        solver.require_supply_current(trial, TYPICAL_DRAW)
        return
    with pytest.raises(solver.SolverError) as caught:
        solver.require_supply_current(trial, TYPICAL_DRAW)
    message = str(caught.value)
    print(f"refused: {message}")
    assert message.startswith(f"supply.current_max_a: the sizing draws {TYPICAL_DRAW * 1e3:.4f} mA")
    assert f"{limit * 1e3:g} mA" in message


@pytest.mark.parametrize("draw", [None, "5e-3", True, 0.0, -5e-3, float("nan"), float("inf")])
def test_garbled_supply_current_is_refused(spec, draw):
    with pytest.raises(solver.SolverError, match="^supply.current_max_a: the sizing gives no positive"):
        solver.require_supply_current(spec, draw)


def test_supply_current_matches_an_operating_point(kit, tmp_path):
    sizing = yaml.safe_load(SIZING.read_text())
    deck = (ROOT / "benches" / "op.sp").read_text().replace("{vdd}", "3.3")
    title, rest = deck.split("\n", 1)
    cell = solver.with_routes((ROOT / "cells" / "embedded_amp.spice").read_text(), sizing["figures"])
    measured = ngspice_run("\n".join([title] + kit.lib_lines() + [cell, rest]), tmp_path, ["isupply_ma"],
                           kit.root).figures["isupply_ma"] * 1e-3
    draw = solver.supply_current(sizing["bias"], TYPICAL_DEVICES["mirror_ratio"])
    print(f"operating point {measured * 1e3:.4f} mA, solver {draw * 1e3:.4f} mA")
    assert draw == pytest.approx(measured, rel=0.02)


# Step tail against the locked row

@pytest.mark.parametrize("tail, refused", [(2.0, False), (1.999, False), (2.001, True), (72.3, True)])
def test_step_tail_edges(tail, refused):
    if not refused:
        solver.require_step_tail(tail, 340.0)
        return
    with pytest.raises(solver.SolverError) as caught:
        solver.require_step_tail(tail, 340.0)
    message = str(caught.value)
    print(f"refused: {message}")
    assert message.startswith(f"step_tail: the centring leaves a worse-edge tail of {tail:.4g} %")
    assert "above the row's 2 % in signoff/embedded_amp.limits.toml" in message


@pytest.mark.parametrize("tail", [None, "0.41", True, -0.1, float("nan"), float("inf")])
def test_garbled_step_tail_is_refused(tail):
    with pytest.raises(solver.SolverError, match="^step_tail: the centring gives no tail"):
        solver.require_step_tail(tail, 340.0)


# Whole solve on the typical devices, with a tail that is a function of R_C1 and the corner

SECOND_PASS = {"rows": {}, "runs": 166, "notes": [], "misses": []}


@pytest.fixture
def typical_solve(monkeypatch, tmp_path):
    def solve(spec, tail_of_scale, second_pass=None):
        tails = []

        def step_tail(spec, kit, trial, corner, temp_c, folder):
            tail = tail_of_scale(trial["figures"]["rc1_ohm"] / relation[0], corner, temp_c)
            tails.append((trial["figures"]["rc1_ohm"], tail, f"{corner} {temp_c:g} C"))
            return tail

        def passed(*arguments):
            return dict(SECOND_PASS)

        relation = [solver.size(spec, solver.Devices(dict(TYPICAL_DEVICES)), PARASITICS, SPREAD)["figures"]["rc1_ohm"]]
        monkeypatch.setattr(solver, "characterise", lambda *arguments: solver.Devices(dict(TYPICAL_DEVICES)))
        monkeypatch.setattr(solver, "spreads", lambda table, spec: SPREAD)
        monkeypatch.setattr(solver, "step_tail", step_tail)
        monkeypatch.setattr(secondpass, "second_pass", second_pass or passed)
        try:
            return solver.solve(spec, None, PARASITICS, None, tmp_path), tails
        except solver.SolverError as error:
            return error, tails

    return solve


def corner_tail(floor, centre):
    """A V-shaped tail over R_C1 that is 0.05 % worse at slow, 125 C than at the other corners."""
    return lambda scale, corner, temp: floor + 20.0 * abs(scale - centre) + (0.05 if (corner, temp) == ("slow", 125)
                                                                            else 0.0)


@pytest.mark.parametrize("centre", [0.96, 1.04])
@pytest.mark.parametrize("floor, refused", [(0.4, False), (2.5, True)])
def test_centring_keeps_the_least_tail_in_both_orders(spec, typical_solve, centre, floor, refused):
    result, tails = typical_solve(spec, corner_tail(floor, centre))
    worst = {}
    for rc1, tail, _ in tails:
        worst[rc1] = max(worst.get(rc1, 0.0), tail)
    least = min(worst.items(), key=lambda run: run[1])
    print(f"{len(tails)} runs, least worst tail {least[1]:.4f} % at R_C1 {least[0]:.2f} ohm")
    assert len(tails) % 14 == 0 and len(set(worst.values())) > 1
    if refused:
        assert isinstance(result, solver.SolverError)
        print(f"refused: {result}")
        assert str(result).startswith(f"step_tail: the centring leaves a worse-edge tail of {least[1]:.4g} %")
        assert f"R_C1 of {least[0]:.1f} ohm" in str(result)
        return
    figures = result["figures"]
    assert figures["centred_tail_pct"] == round(least[1], 4)
    assert figures["centred_tail_at"] == "slow 125 C"
    assert figures["rc1_ohm"] == pytest.approx(least[0], abs=1e-4)

    # kappa is the built ratio, which the invariant then holds
    kappa = figures["whole_rc1_ohm"] / figures["whole_re1_ohm"] / (figures["rc2_ohm"] / figures["re2_ohm"])
    print(f"kappa {figures['kappa']}")
    assert figures["kappa"] == pytest.approx(kappa, abs=1e-6)
    assert abs(figures["kappa"] - centre) < 0.01
    # the runs count the characterisation passes too
    assert 1 <= result["runs"] - len(tails) - SECOND_PASS["runs"] <= solver.PASSES


@pytest.mark.parametrize("centre, refused", [(0.945, False), (0.9395, True), (1.0605, True), (1.055, False)])
def test_centring_at_a_bound_is_refused(spec, typical_solve, centre, refused):
    result, tails = typical_solve(spec, corner_tail(0.4, centre))
    if refused:
        print(f"refused: {result}")
        assert isinstance(result, solver.SolverError)
        assert str(result).startswith("the step tail centring: the least tail")
        assert "at the bound" in str(result)
        return
    assert isinstance(result, dict)
    print(f"centre {centre}: R_C1 {result['figures']['rc1_ohm']:.2f} ohm against the relation's "
          f"{result['figures']['rc1_relation_ohm']:.2f} ohm")
    assert result["figures"]["rc1_ohm"] == pytest.approx(result["figures"]["rc1_relation_ohm"] * centre,
                                                         rel=2 * solver.CENTRING_XATOL)


def test_second_pass_refusal_refuses_the_sizing(spec, typical_solve):
    def refused(*arguments):
        raise secondpass.SecondPassError("the sizing misses its sign-off margin:\nstep_tail: 1.75 % at slow 125 C, "
                                         "above the limit 2 % less its margin 0.3 %")

    result, _ = typical_solve(spec, corner_tail(0.4, 0.97), refused)
    print(f"refused: {result}")
    assert isinstance(result, solver.SolverError)
    assert str(result).startswith("second pass: the sizing misses its sign-off margin")
    assert "step_tail: 1.75 % at slow 125 C" in str(result)


@pytest.mark.parametrize("limit, refused", [(TYPICAL_DRAW * 1.0002, False), (TYPICAL_DRAW * 0.9998, True)])
def test_supply_limit_is_refused_before_the_centring(spec, typical_solve, limit, refused):
    trial = dataclasses.replace(spec, supply=dataclasses.replace(spec.supply, current_max_a=limit))
    result, tails = typical_solve(trial, lambda scale, corner, temp: 0.4 + abs(scale - 1.0))
    if refused:
        print(f"refused: {result}")
        assert isinstance(result, solver.SolverError)
        assert str(result).startswith(f"supply.current_max_a: the sizing draws {TYPICAL_DRAW * 1e3:.4f} mA")
        assert tails == []
        return
    assert isinstance(result, dict) and len(tails) > 1


# Choices over the corner table

class Table:
    def __init__(self, rows):
        self.rows = rows
        self.typical = next(row for row in rows if row["corner"] == "typ" and row["temp_c"] == 27
                            and row["vdd_v"] == 3.3)


def table_row(corner, temp_c, vdd_v=3.3, **changes):
    row = {"corner": corner, "temp_c": temp_c, "vdd_v": vdd_v, "q2_ic_a": 3.0e-3, "q2_vce_v": 1.0,
           "q2_gm_s": 0.0989, "q2_re_ohm": 3.565, "q2_rb_ohm": 12.1, "q2_beta": 747.0,
           "q1_gm_s": 0.01046, "q1_re_ohm": 28.5, "q1_rb_ohm": 88.8, "q1_beta": 767.0,
           "rppd_scale": 1.0, "cmim_scale": 1.0, "ron_ohm": 191.0}
    row.update(changes)
    return row


@pytest.mark.parametrize("order", [1, -1])
def test_spreads_take_each_extreme_in_both_orders(spec, order):
    rows = [table_row("typ", 27),
            table_row("slow", -40, q2_ic_a=2.7e-3, q2_vce_v=1.08, rppd_scale=1.1, cmim_scale=1.05),
            table_row("fast", 125, q2_ic_a=2.8e-3, q2_vce_v=0.91, rppd_scale=0.9, cmim_scale=0.95),
            table_row("fast", -40, vdd_v=3.135, q2_ic_a=2.0e-3, q2_vce_v=0.5)]
    found = solver.spreads(Table(rows[::order]), spec)
    print(found)

    # the supply's ends count for the trim only
    assert found.current_low == pytest.approx(0.9) and found.current_low_at == "slow -40 C 3.3 V"
    assert found.vce_below_v == pytest.approx(0.09) and found.vce_below_at == "fast 125 C 3.3 V"
    assert found.vce_above_v == pytest.approx(0.08) and found.vce_above_at == "slow -40 C 3.3 V"
    assert found.tau_low == pytest.approx(0.855) and found.tau_low_at == "fast 125 C 3.3 V"
    assert found.tau_high == pytest.approx(1.155) and found.tau_high_at == "slow -40 C 3.3 V"
    assert len(found.trim_points) == 4


def test_spreads_fixed_part_by_hand(spec):
    hot = table_row("typ", 125, q2_gm_s=0.0758, q2_re_ohm=3.2, ron_ohm=230.0, rppd_scale=1.05)
    found = solver.spreads(Table([table_row("typ", 27), hot]), spec)
    point = found.trim_points[1]

    # 1/gm, r_E and the base drive through beta + 1, at each point
    def fixed(gm2, re2):
        drive = 1 / 0.01046 + 28.5 + (50 + 88.8) / 768
        return 1 / gm2 + re2 + (drive + 12.1) / 748

    print(point)
    assert point.fixed_delta_ohm == pytest.approx(fixed(0.0758, 3.2) - fixed(0.0989, 3.565), rel=1e-9)
    assert point.fixed_delta_ohm == pytest.approx(3.0816 - 0.365, abs=1e-3)
    assert point.ron_delta_ohm == pytest.approx(39.0) and point.rppd_scale == pytest.approx(1.05)


def test_non_finite_table_figure_fails(spec):
    rows = [table_row("typ", 27), table_row("slow", -40, q2_ic_a=float("nan"))]
    with pytest.raises(solver.SolverError, match="slow -40 C 3.3 V"):
        solver.spreads(Table(rows), spec)


@pytest.mark.parametrize("below, above, target", [(0.1, 0.05, 1.025), (0.05, 0.1, 0.975), (0.19, 0.19, 1.0)])
def test_vce_target_centres_the_extremes(spec, below, above, target):
    spread = dataclasses.replace(SPREAD, vce_below_v=below, vce_above_v=above)
    found = solver.vce_target(spec, spread)
    print(f"{below} V below and {above} V above typical: target {found:.4f} V")
    assert found == pytest.approx(target, abs=1e-12)
    assert found - below - 0.8 == pytest.approx(1.2 - found - above, abs=1e-12)


@pytest.mark.parametrize("below, above, refused", [(0.2, 0.1999, False), (0.2, 0.2001, True), (0.2001, 0.2, True)])
def test_vce_spread_past_the_window_is_refused(spec, below, above, refused):
    spread = dataclasses.replace(SPREAD, vce_below_v=below, vce_above_v=above)
    if not refused:
        solver.vce_target(spec, spread)
        return
    with pytest.raises(solver.SolverError, match="^gain_transistor: the static VCE spreads over"):
        solver.vce_target(spec, spread)


@pytest.mark.parametrize("high, refused", [(4.999, False), (5.001, True)])
def test_crossover_tau_from_the_table(spec, high, refused):
    # tau at the least point is the specification's 10 ns; the greatest must stay within 50 ns
    spread = dataclasses.replace(SPREAD, tau_low=1.0, tau_high=high)
    if refused:
        with pytest.raises(solver.SolverError, match="^crossover: tau moves"):
            solver.crossover_tau(spec, spread)
        return
    assert solver.crossover_tau(spec, spread) == pytest.approx(10e-9)
    assert solver.crossover_tau(spec, SPREAD) == pytest.approx(11e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_least_tails_in_both_orders(order):
    tails, places = [0.4, 1.3, 0.9][::order], ["typ -40 C", "slow 125 C", "fast -40 C"][::order]
    assert solver.worst_tail(tails, places) == (1.3, "slow 125 C")
    tried = [(1.0, 0.9, "a"), (0.98, 0.5, "b"), (1.02, 0.7, "c")][::order]
    assert solver.least_tail(tried) == (0.98, 0.5, "b")


def test_trim_step_by_hand():
    # shifts of +9 and -7 ohm fill 4.5 steps up and 3.5 down: a 2 ohm step
    points = (solver.TrimPoint("a", 1.0, 0.0, 0.0), solver.TrimPoint("up", 1.0, -9.0, 0.0),
              solver.TrimPoint("down", 1.0, 7.0, 0.0))
    spread = dataclasses.replace(SPREAD, trim_points=points)
    slow = (5.0, 170.0, 31.0, 61.0, 15.6)
    step = solver.trim_step(spread, 136.0, 120.0, 16.0, 350.0, slow, 4, 3)
    assert step == pytest.approx(2.0, rel=1e-12)
    reversed_points = dataclasses.replace(spread, trim_points=points[::-1])
    assert solver.trim_step(reversed_points, 136.0, 120.0, 16.0, 350.0, slow, 4, 3) == pytest.approx(2.0, rel=1e-12)


def test_trim_coverage_by_hand():
    # main 130 ohm and branches 4160, 2080 and 1040 ohm with their switch: codes 4 and 5 by hand
    resistors = {"re1": solver.rppd(130.0, 10.0)}
    for bit, ohm in enumerate((4160.0, 2080.0, 1040.0)):
        resistors[f"rt{bit}"] = solver.rppd(ohm - 191.0, 0.5)
    main = solver.drawn(resistors["re1"])
    branches = [solver.drawn(resistors[f"rt{bit}"]) + 191.0 for bit in range(3)]
    code4 = 1 / (1 / main + 1 / branches[2])
    code5 = 1 / (1 / main + 1 / branches[2] + 1 / branches[0])
    fixed = 16.0
    slow = (0.0, 170.0, 0.0, 61.0, 0.0)

    # a point whose fixed part rises by 40 % of a code's width lies 0.4 steps from code 5
    width = code4 - code5
    points = (solver.TrimPoint("typ", 1.0, 0.0, 0.0), solver.TrimPoint("hot", 1.0, 0.6 * width, 0.0))
    spread = dataclasses.replace(SPREAD, trim_points=points)
    worst = solver.trim_coverage(spread, resistors, 191.0, width, 4, fixed, 350.0, slow, 3)
    print(f"code width {width:.4f} ohm, worst {worst}")
    assert worst[1] == "hot"
    assert worst[0] == pytest.approx(0.4, rel=1e-6)


@pytest.mark.parametrize("area, refused", [(174799.0, False), (174801.0, True)])
def test_mim_area_past_the_kit_rule_is_refused(area, refused):
    if not refused:
        solver.require_mim_area(area, 12.35e-9, 57.8, 154.0)
        return
    with pytest.raises(solver.SolverError, match=r"^crossover: C_E, C_C and the bypass capacitors take 174,801 um2"):
        solver.require_mim_area(area, 12.35e-9, 57.8, 154.0)


def test_committed_mim_area_by_hand():
    # every C_E and C_C unit and the two bypass capacitors of the sizing view
    sizing = yaml.safe_load(SIZING.read_text())
    capacitors = sizing["capacitors"]
    area = capacitors["ce_units"] * capacitors["unit_ce"]["w_um"] * capacitors["unit_ce"]["l_um"] \
        + capacitors["cc_units"] * capacitors["unit_cc"]["w_um"] * capacitors["unit_cc"]["l_um"] \
        + capacitors["cd1"]["w_um"] * capacitors["cd1"]["l_um"] + capacitors["cd3"]["w_um"] * capacitors["cd3"]["l_um"]
    print(f"MIM area {area:,.0f} um2")
    assert area <= solver.MIM_TOTAL_MAX_UM2
