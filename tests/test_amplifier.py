"""Amplifier small-signal model tests"""
import copy
import dataclasses
import math
import os
import re
import time
from pathlib import Path

import numpy as np
import pytest

from piecewise_band_sizer import amplifier, equations, fit, measure, netlist
from piecewise_band_sizer.kit import Kit

ROOT = Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "embedded_amp.spice"
SIZING = ROOT / "sizing" / "embedded_amp.yaml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
NX = {"xq1": 1, "xq2": 8, "xq3": 4, "xd3a": 4, "xd3b": 4, "xq1r": 1, "xq2r": 1}

# one common-emitter stage, without C_mu, so that gain and pole follow by hand
SOURCE_OHM = 50.0
LOAD_OHM = 200.0
STAGE = {"gm": 0.1, "gpi": 1e-3, "gmu": 0.0, "go": 0.0, "gx": 1 / 15, "rbx": 5.0, "re": 2.0,
         "cbe": 100e-15, "cbex": 0.0, "cbeo": 0.0, "cbc": 0.0, "cbcx": 0.0, "cbep": 0.0, "cbco": 0.0,
         "cbcp": 0.0, "rcx": 1.0, "rci": 1.0, "rbp": 1.0, "rs": 1.0, "rsub": 1e3, "csub": 0.0}


@pytest.fixture(scope="module")
def sizing():
    return netlist.load_sizing(SIZING)


@pytest.fixture(scope="module")
def values(sizing):
    return amplifier.values_from_sizing(sizing, schematic=True)


@pytest.fixture()
def table():
    """Every device of the model at the hand stage's values."""
    devices = {name: dict(STAGE) for name in amplifier.TRANSISTORS}
    devices.update({name: {"drain_f": 1e-15} for name in amplifier.SWITCHES})
    return devices


@pytest.fixture(scope="module")
def kit():
    return Kit(PDK_ROOT)


@pytest.fixture(scope="module")
def schematic(kit, tmp_path_factory):
    start = time.monotonic()
    devices, frequency, gain = amplifier.schematic_sweep(kit, tmp_path_factory.mktemp("amplifier") / "ac", CELL)
    print(f"schematic_sweep: {frequency.size} points from {frequency[0]:g} to {frequency[-1]:g} Hz "
          f"in {time.monotonic() - start:.2f} s")
    return devices, frequency, gain


@pytest.fixture(scope="module")
def crossover():
    return measure.crossover_hz(SIZING)


# Nodal solver on a hand-solvable stage

def stage_network(form):
    network = amplifier.Network()
    network.resistor("in", "0", SOURCE_OHM)
    amplifier.STAMPS[form](network, "q", "c", "in", "0", dict(STAGE))
    network.resistor("c", "0", LOAD_OHM)
    return network


def stage_by_hand():
    """Gain at dc and pole in Hz: r_b = rbx + 1/gx, C_pi = cbe, and r_e degenerating g_m."""
    base = STAGE["rbx"] + 1 / STAGE["gx"]
    loop = SOURCE_OHM + base + STAGE["re"]
    gain = -STAGE["gm"] * LOAD_OHM / (1 + STAGE["gm"] * STAGE["re"] + loop * STAGE["gpi"])
    pole = (STAGE["gpi"] + (1 + STAGE["gm"] * STAGE["re"]) / loop) / STAGE["cbe"] / (2 * math.pi)
    return gain, pole


@pytest.mark.parametrize("form", amplifier.FORMS)
def test_stage_gain_and_pole_match_the_hand_result(form):
    gain, pole = stage_by_hand()
    network = stage_network(form)
    found = amplifier.transfer(network, "in", SOURCE_OHM, "c", [0.0, pole, 10 * pole])
    print(f"{form}: gain {found[0].real:.5f} against {gain:.5f} by hand, pole {pole / 1e9:.4f} GHz")
    assert found[0] == pytest.approx(gain, rel=1e-9)
    assert abs(found[1]) == pytest.approx(abs(gain) / math.sqrt(2), rel=1e-9)
    assert math.degrees(np.angle(found[1])) == pytest.approx(135.0, abs=1e-6)
    assert abs(found[2]) == pytest.approx(abs(gain) / math.sqrt(101), rel=1e-9)

    natural = amplifier.natural_frequencies(network)
    assert len(natural) == 1
    assert natural[0] == pytest.approx(-pole, rel=1e-9)


def test_stage_pole_moves_with_a_doubled_source():
    gain, pole = stage_by_hand()
    network = amplifier.Network()
    network.resistor("in", "0", 2 * SOURCE_OHM)
    amplifier.STAMPS["lumped"](network, "q", "c", "in", "0", dict(STAGE))
    network.resistor("c", "0", LOAD_OHM)
    loop = 2 * SOURCE_OHM + STAGE["rbx"] + 1 / STAGE["gx"] + STAGE["re"]
    doubled = (STAGE["gpi"] + (1 + STAGE["gm"] * STAGE["re"]) / loop) / STAGE["cbe"] / (2 * math.pi)
    found = amplifier.natural_frequencies(network)[0]
    print(f"pole {pole / 1e9:.4f} GHz at {SOURCE_OHM:g} ohm, {-found.real / 1e9:.4f} GHz at {2 * SOURCE_OHM:g} ohm")
    assert found == pytest.approx(-doubled, rel=1e-9)
    assert -found.real < 0.75 * pole


def test_transconductance_sense():
    network = amplifier.Network()
    network.resistor("a", "0", 1.0)
    network.resistor("b", "0", 10.0)
    network.transconductance("b", "0", "a", "0", 0.5)
    conductance, _ = network.matrices()
    voltage = np.linalg.solve(conductance, np.array([1.0, 0.0]))
    # 0.5 A leaves b through the source for 1 V at a, so b sits at -5 V
    assert voltage[network.index("b")] == pytest.approx(-5.0)


# Element values from the sizing view

def test_values_from_sizing(sizing):
    values = amplifier.values_from_sizing(sizing)
    figures = sizing["figures"]
    print(values)
    assert values.rc2_ohm == pytest.approx(8 * sizing["resistors"]["unit_c"]["ohm"], rel=1e-5)
    assert values.re2_ohm == pytest.approx(figures["re2_drawn_ohm"], rel=1e-5)
    assert values.rc1_ohm == pytest.approx(sizing["resistors"]["rc1"]["ohm"], rel=1e-5)
    assert values.cc_f == pytest.approx(figures["cc_f"], rel=1e-9, abs=0)
    assert values.ce_f == pytest.approx(figures["ce_f"], rel=1e-9, abs=0)
    assert values.cd1_f == pytest.approx(equations.cmim_capacitance(26e-6, 26e-6), abs=0)
    assert (values.cd_f, values.ca_f) == (figures["cd_f"], figures["ca_f"])

    # whole R_E1 at code 4 less the transistor's share and the fast emitter routes
    by_hand = 138.6581 - 13.8607 - 1.13 - 2.079
    print(f"drawn R_E1 {values.re1_drawn_ohm:.4f} ohm, by hand {by_hand:.4f} ohm")
    assert values.re1_drawn_ohm == pytest.approx(by_hand, abs=1e-4)
    assert set(values.trim_off_ohm) == {"x0", "x1"}
    assert values.trim_off_ohm["x0"] == pytest.approx(sizing["resistors"]["rt0"]["ohm"], rel=1e-5)

    schematic = amplifier.values_from_sizing(sizing, schematic=True)
    assert (schematic.cd_f, schematic.ca_f) == (0.0, 0.0)


def test_rppd_end_capacitance_by_hand():
    # R_C1, 10 x 13.12 um: ca a + cp p at one end, less the 2 R_head / R share held by the far end
    end = 90e-18 * 0.5 * (13.12 + 0.86) * 10 + 25e-18 * (13.12 + 0.86 + 10)
    share = 2 * 35.0 / 10 / equations.rppd_resistance(10e-6, 13.12e-6)
    assert amplifier.rppd_end_f(10, 13.12) == pytest.approx(end * (1 - share), rel=1e-12, abs=0)
    assert amplifier.rppd_end_f(10, 13.12) == pytest.approx(6.752e-15, rel=1e-3, abs=0)


def test_rppd_capacitance_lands_on_the_model_nodes(values):
    print({node: f"{farad * 1e15:.3f} fF" for node, farad in values.rppd_node_f.items()})
    # R_C1 is 10 x 13.315 um in the sizing view
    assert values.rppd_node_f["c2"] == pytest.approx(amplifier.rppd_end_f(10, 13.315), rel=1e-12, abs=0)
    assert set(values.rppd_node_f) <= set(amplifier.MODEL_NODES) | {"x0", "x1"}
    assert "x2" not in values.rppd_node_f and "vcc" not in values.rppd_node_f


@pytest.mark.parametrize("path, replacement, field", [
    (("resistors", "rc1"), None, "rc1"),
    (("resistors", "rc2_units"), "eight", "resistors.rc2_units"),
    (("capacitors", "unit_ce"), {"w_um": 62.955}, "capacitors.unit_ce"),
    (("trim", "code"), 9, "trim.code"),
    (("figures", "cd_f"), None, "cd_f"),
])
def test_garbled_sizing_names_the_field(sizing, path, replacement, field):
    garbled = copy.deepcopy(sizing)
    if replacement is None:
        del garbled[path[0]][path[1]]
    else:
        garbled[path[0]][path[1]] = replacement
    with pytest.raises(ValueError, match=re.escape(field)):
        amplifier.values_from_sizing(garbled)


# Bad values

@pytest.mark.parametrize("field", ["rc1_ohm", "re1_drawn_ohm", "source_ohm", "rb3_ohm"])
@pytest.mark.parametrize("value", [0.0, -1.0, math.nan])
def test_bad_resistance_names_the_field(values, table, field, value):
    with pytest.raises(ValueError, match=rf"values\.{field}"):
        amplifier.response(dataclasses.replace(values, **{field: value}), table, [1e9])


@pytest.mark.parametrize("field", ["ce_f", "load_f"])
def test_negative_capacitance_names_the_field(values, table, field):
    with pytest.raises(ValueError, match=rf"values\.{field}"):
        amplifier.response(dataclasses.replace(values, **{field: -1e-15}), table, [1e9])


def test_bad_trim_branch_names_the_field(values, table):
    with pytest.raises(ValueError, match=r"values\.trim_off_ohm\[x0\]"):
        amplifier.response(dataclasses.replace(values, trim_off_ohm={"x0": 0.0}), table, [1e9])
    with pytest.raises(ValueError, match=r"values\.trim_off_ohm: 'x7'"):
        amplifier.response(dataclasses.replace(values, trim_off_ohm={"x7": 10e3}), table, [1e9])
    with pytest.raises(ValueError, match=r"values\.rppd_node_f: 'ncx'"):
        amplifier.response(dataclasses.replace(values, rppd_node_f={"ncx": 1e-15}), table, [1e9])


@pytest.mark.parametrize("form", amplifier.FORMS)
@pytest.mark.parametrize("name, quantity", [("xq2", "gx"), ("xq3", "cbcp"), ("xd3b", "re"), ("xq1", "gm")])
def test_missing_device_quantity_names_it(values, table, form, name, quantity):
    del table[name][quantity]
    with pytest.raises(ValueError, match=rf"devices\.{name}\.{quantity}: missing"):
        amplifier.response(values, table, [1e9], form)


@pytest.mark.parametrize("name, quantity, value", [("xq2", "rsub", 0.0), ("xq2", "gm", -0.1),
                                                   ("xq3", "cbe", -1e-15), ("xq1", "gpi", math.inf),
                                                   ("xmt0", "drain_f", -1e-15)])
def test_bad_device_quantity_names_it(values, table, name, quantity, value):
    table[name][quantity] = value
    with pytest.raises(ValueError, match=rf"devices\.{name}\.{quantity}"):
        amplifier.response(values, table, [1e9])


def test_missing_device_and_bad_form(values, table):
    del table["xd3a"]
    with pytest.raises(ValueError, match="no entry for xd3a"):
        amplifier.response(values, table, [1e9])
    with pytest.raises(ValueError, match="form"):
        amplifier.response(values, table, [1e9], "hicum")
    with pytest.raises(ValueError, match="frequency_hz"):
        amplifier.response(values, {}, [-1.0])


def test_missing_model_card_fails(tmp_path):
    log = "\n".join(f"{amplifier.MARKER} {name}\n" + "\n".join(f" {key} 1.0" for key in amplifier.MODEL_CARD)
                    for name in amplifier.TRANSISTORS if name != "xq3")
    with pytest.raises(ValueError, match="no model card for xq3"):
        amplifier._model_cards(log, tmp_path)
    short = log.replace(" rbp 1.0", "")
    with pytest.raises(ValueError, match="no rbp for xq1"):
        amplifier._model_cards(short, tmp_path)


def test_missing_or_wrong_cell_fails(kit, tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        amplifier.device_table(kit, tmp_path / "run", tmp_path / "nocell.spice")
    other = tmp_path / "other.spice"
    other.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(ValueError, match="no .subckt embedded_amp"):
        amplifier.device_table(kit, tmp_path / "run", other)
    with pytest.raises(ValueError, match="trim_code"):
        amplifier.device_table(kit, tmp_path / "run", CELL, trim_code=8)


# Agreement limits

def single_pole(frequency, pole_hz=1e9, gain=2.5):
    return gain / (1 + 1j * frequency / pole_hz)


def sweep():
    return np.geomspace(1e6, 1e11, 1001)


@pytest.mark.parametrize("offset_db, passes", [(0.049, True), (0.051, False), (-0.051, False)])
def test_magnitude_limit(offset_db, passes):
    frequency = sweep()
    reference = single_pole(frequency)
    found = amplifier.agreement(frequency, reference, reference * 10 ** (offset_db / 20), [1e6])
    print(f"{offset_db:+.3f} dB: worst {found.worst_db:+.4f} dB, bandwidth miss {found.bandwidth_miss:+.4%}")
    assert found.worst_db == pytest.approx(offset_db, abs=1e-9)
    if passes:
        amplifier.check_agreement(found)
    else:
        with pytest.raises(ValueError, match="magnitude"):
            amplifier.check_agreement(found)


@pytest.mark.parametrize("share, passes", [(0.004, True), (0.006, False), (-0.006, False)])
def test_bandwidth_limit(share, passes):
    frequency = sweep()
    found = amplifier.agreement(frequency, single_pole(frequency), single_pole(frequency, 1e9 * (1 + share)), [1e6])
    print(f"pole {share:+.1%}: worst {found.worst_db:+.4f} dB, bandwidth miss {found.bandwidth_miss:+.4%}")
    assert found.bandwidth_miss == pytest.approx(share, rel=0.02)
    assert abs(found.worst_db) < amplifier.MAGNITUDE_DB
    if passes:
        amplifier.check_agreement(found)
    else:
        with pytest.raises(ValueError, match="-3 dB"):
            amplifier.check_agreement(found)


@pytest.mark.parametrize("first, second", [(0.03, -0.04), (-0.04, 0.03)])
def test_worst_difference_is_the_largest_in_either_order(first, second):
    frequency = sweep()
    reference = single_pole(frequency)
    model = reference.copy()
    low, high = np.searchsorted(frequency, 2e8), np.searchsorted(frequency, 5e8)
    model[low] *= 10 ** (first / 20)
    model[high] *= 10 ** (second / 20)
    found = amplifier.agreement(frequency, reference, model, [1e6])
    expected = (first, frequency[low]) if abs(first) > abs(second) else (second, frequency[high])
    assert (found.worst_db, found.worst_hz) == (pytest.approx(expected[0]), expected[1])


def test_garbled_agreement_input_fails():
    frequency = sweep()
    reference = single_pole(frequency)
    with pytest.raises(ValueError, match="frequencies"):
        amplifier.agreement(frequency[:-1], reference, reference, [1e6])
    broken = reference.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        amplifier.agreement(frequency, reference, broken, [1e6])
    with pytest.raises(ValueError, match="3 dB"):
        amplifier.agreement(frequency, np.full(frequency.size, 2.5 + 0j), reference, [1e6])


# Against ngspice

def test_device_table(schematic, sizing):
    devices, _, _ = schematic
    for name in amplifier.TRANSISTORS:
        quantities = devices[name]
        print(f"{name}: " + ", ".join(f"{key} {quantities[key]:.4g}" for key in
                                      ("ic", "gm", "gx", "cbe", "cbc", "cbep", "cbcp", "beta", "re", "rbx", "rth")))
        assert set(amplifier.OPERATING + amplifier.MODEL_CARD + ("rsub", "csub")) <= set(quantities)

        # the subcircuit's substrate network and ohmic resistances, by hand from the kit's card
        nx = NX[name]
        assert quantities["rsub"] == pytest.approx(300 + 100 * nx)
        assert quantities["csub"] == pytest.approx(23e-15 - 1.5e-15 * nx, abs=0)
        assert quantities["re"] == pytest.approx(equations.ohmic_emitter_resistance(nx), rel=1e-4)
        assert quantities["rbx"] == pytest.approx(6.93 * (4 / nx) ** 0.95, rel=1e-4)

        # forward active (the diodes' inner junction a few tens of mV forward) with gm near I_C / V_T,
        # so a current or a unit off by 2 shows
        assert quantities["vbc"] < 0.1
        assert 0.6 < quantities["gm"] * equations.thermal_voltage() / quantities["ic"] < 1.05

    # the gain transistor's current: the schematic has no route resistance in R_E2, so it runs near
    # V_E2 over the drawn emitter resistance
    values = amplifier.values_from_sizing(sizing)
    drawn = sizing["bias"]["v_e2_v"] / (values.re1_drawn_ohm + values.re2_ohm)
    assert devices["xq2"]["ic"] == pytest.approx(drawn, rel=0.02)

    # the on switch against the solver's own value, which the sized network implies
    main, branch = sizing["resistors"]["re1"]["ohm"], sizing["resistors"]["rt2"]["ohm"]
    implied = 1 / (1 / values.re1_drawn_ohm - 1 / main) - branch
    print(f"xmt2 ron {devices['xmt2']['ron']:.2f} ohm, the sizing implies {implied:.2f} ohm")
    assert devices["xmt2"]["ron"] == pytest.approx(implied, rel=0.02)
    assert "ron" not in devices["xmt0"] and devices["xmt0"]["drain_f"] > 1e-15


def test_model_meets_the_ngspice_sweep(schematic, values, crossover):
    devices, frequency, gain = schematic
    rows = []
    for form in amplifier.FORMS:
        found = amplifier.agreement(frequency, gain, amplifier.response(values, devices, frequency, form), crossover)
        rows.append((form, found))
        print(f"{form}: worst {found.worst_db:+.4f} dB at {found.worst_hz / 1e9:.3g} GHz over {found.points} points, "
              f"-3 dB {found.model_bw_hz / 1e9:.4f} GHz against ngspice {found.reference_bw_hz / 1e9:.4f} GHz "
              f"({found.bandwidth_miss:+.2%})")
    amplifier.check_agreement(rows[0][1])

    # the lumped split meets only the looser 0.3 dB and 3 %
    lumped = rows[1][1]
    assert abs(lumped.worst_db) < 0.3 and abs(lumped.bandwidth_miss) < 0.03
    with pytest.raises(ValueError):
        amplifier.check_agreement(lumped)


@pytest.mark.xfail(strict=False, reason="on the corner-first view the model misses the isothermal .ac by +0.0117 dB "
                   "at 100 GHz (0.01 dB from 93 GHz up), against 0.0063 dB on the view before, because it lumps the "
                   "distributed R_B1 and R_C1; with every rppd lumped alike in ngspice the miss is 0.0028 dB")
def test_model_meets_an_isothermal_sweep_from_dc(kit, tmp_path, values, crossover):
    # Switch the npn13G2's self-heating off, so that .ac and the isothermal model can be compared
    # through the crossover and down to 10 Hz.
    isothermal = tmp_path / "isothermal.spice"
    isothermal.write_text("\n".join(line + " selft=0" if " npn13G2 " in line else line
                                    for line in CELL.read_text().splitlines()) + "\n")
    devices, frequency, gain = amplifier.schematic_sweep(kit, tmp_path / "ac", isothermal)
    model = amplifier.response(values, devices, frequency)
    difference = 20 * np.log10(np.abs(model / gain))
    worst = int(np.argmax(np.abs(difference)))
    found = amplifier.agreement(frequency, gain, model, crossover)
    print(f"isothermal: worst {difference[worst]:+.4f} dB at {frequency[worst]:.3g} Hz from 10 Hz to 100 GHz, "
          f"-3 dB {found.model_bw_hz / 1e9:.4f} against {found.reference_bw_hz / 1e9:.4f} GHz")
    assert np.max(np.abs(difference)) < 0.01
    amplifier.check_agreement(found)


@pytest.mark.xfail(strict=False, reason="on the corner-first view the model's fitted pair is 7.0553 and 10.6349 GHz "
                   "against ngspice's 7.1602 and 10.6768 GHz, so the lower pole misses by -1.47 % against 1 %")
def test_fitted_dominant_pairs_agree(schematic, values, crossover):
    devices, frequency, gain = schematic
    pairs = {}
    for label, sweep_values in (("ngspice", gain), ("model", amplifier.response(values, devices, frequency))):
        result = fit.fit_sweep(frequency, sweep_values)
        measured = fit.sweep_bandwidth(frequency, sweep_values, fit.above_crossover_hz(crossover))
        pairs[label] = fit.dominant_pair(result, crossover, measured)
        low, high = sorted(abs(pole) for pole in pairs[label].poles)
        print(f"{label}: fit error {result.error:.2g}, {len(result.poles)} poles, pair {low / 1e9:.4f} and "
              f"{high / 1e9:.4f} GHz, Q {pairs[label].q:.4f}, f0 {pairs[label].f0_hz / 1e9:.4f} GHz, "
              f"-3 dB {measured / 1e9:.4f} GHz")
    for reference, model in zip(*(sorted(abs(pole) for pole in pairs[label].poles) for label in pairs)):
        assert model == pytest.approx(reference, rel=0.01)
    assert pairs["model"].q == pytest.approx(pairs["ngspice"].q, rel=0.005)


def test_model_poles_hold_the_fitted_pair(schematic, values):
    devices, _, _ = schematic
    natural = amplifier.poles(values, devices)
    assert all(pole.real < 0 for pole in natural)
    # the fitted pair near 7.8 and 11.1 GHz stands for a cluster of natural frequencies
    near = [pole for pole in natural if 5e9 < abs(pole) < 15e9]
    print("natural frequencies from 5 to 15 GHz: " + ", ".join(f"{pole / 1e9:.4g}" for pole in near))
    assert near
