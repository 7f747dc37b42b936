import json
import os
import subprocess
from pathlib import Path

import pytest

from viodemod import logic_current

REPO = Path(__file__).resolve().parents[1]
PERIOD = 10e-6
RECORD = 150e-6
RESET_RELEASE = 13e-6
MEASURE_FROM = 50e-6
QUIET = {"qr": [], "qf": []}


@pytest.fixture(scope="module")
def gate_netlist(tmp_path_factory):
    build = tmp_path_factory.mktemp("synth")
    env = dict(os.environ, SYNTH_BUILD_DIR=str(build))
    subprocess.run([str(REPO / "rtl/synth.sh")], cwd=REPO, env=env, check=True,
                   capture_output=True, timeout=300)
    return build / "bit_recovery_synth.spice"


@pytest.fixture
def placeholder_netlist(tmp_path):
    path = tmp_path / "placeholder.spice"
    path.write_text(".subckt bit_recovery\n.ends\n")
    return path


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        logic_current.logic_current_na(tmp_path / "absent.spice", PERIOD, QUIET, RESET_RELEASE,
                                       RECORD, workdir=tmp_path)


@pytest.mark.parametrize("edges, initial", [
    ({"qr": []}, None),
    ({"qr": [], "qf": [], "q": []}, None),
    ([[], []], None),
    ({"qr": [40e-6, 30e-6], "qf": []}, None),
    ({"qr": [], "qf": [20e-6, 20.005e-6]}, None),
    ({"qr": [], "qf": [RECORD + 1e-6]}, None),
    ({"qr": [float("nan")], "qf": []}, None),
    (QUIET, {"qr": 2}),
    (QUIET, {"q": 0}),
])
def test_garbled_decisions_raise(placeholder_netlist, tmp_path, edges, initial):
    with pytest.raises(ValueError):
        logic_current.simulate_logic(placeholder_netlist, PERIOD, edges, RESET_RELEASE, RECORD,
                                     initial=initial, workdir=tmp_path)


def test_converter_orders_pins_like_the_kit(tmp_path):
    design = {"modules": {"bit_recovery": {
        "ports": {name: {"direction": "input", "bits": [index + 2]}
                  for index, name in enumerate(logic_current.TOP_PORTS)},
        "cells": {"inverter": {"type": "sky130_fd_sc_hd__inv_1",
                               "connections": {"A": [5], "Y": [6]}}},
        "netnames": {},
    }}}
    source = tmp_path / "design.json"
    source.write_text(json.dumps(design))
    target = tmp_path / "design.spice"
    counts = logic_current.write_gate_netlist(source, target)

    assert counts == {"sky130_fd_sc_hd__inv_1": 1}
    lines = target.read_text().splitlines()
    assert lines[0] == (".subckt bit_recovery clk rst_n qr qf data valid locked hold_r hold_f "
                        "vdd vss")
    assert lines[1] == "xinverter qf vss vss vdd vdd data sky130_fd_sc_hd__inv_1"


def test_nominal_stream_holds_the_unread_side():
    # Data edges 0.5 us before a rising edge and a 2.2 us crossing put both first new
    # decisions on side f, 5.5 us into the bit, so the kept one lies 15.5 us in. After
    # hold_from side r decides only 10.5 us into each bit, which with a symmetric envelope is
    # also its first decision after each crossing.
    bits = [1, 0, 1, 0, 1, 1, 0, 0]
    free, first_edge = logic_current.nominal_decision_edges(bits)
    hold_from = first_edge + 4 * 2 * PERIOD
    held, _ = logic_current.nominal_decision_edges(bits, hold_from=hold_from)

    assert first_edge == pytest.approx(54.5e-6)
    assert free["qf"][0] == pytest.approx(61e-6)
    assert free["qr"][0] == pytest.approx(66e-6)
    assert len(free["qr"]) == len(free["qf"]) == 6
    assert held == free
    late = [t for t in held["qr"] if t >= hold_from]
    assert late
    for edge in late:
        into_bit = (edge - 1e-6 - first_edge) % (2 * PERIOD)
        assert into_bit == pytest.approx(10.5e-6)


def test_nominal_stream_skips_the_held_decisions():
    # An envelope that crosses 0.3 us after the data edge puts both first new decisions on
    # side r, 0.5 us into the bit, so the kept one lies 10.5 us in and side f decides only
    # 5.5 us in, which is still its first decision after each crossing
    bits = [1, 0, 1, 0, 1, 0, 0, 1]
    free, first_edge = logic_current.nominal_decision_edges(bits, tau=0.4e-6)
    hold_from = first_edge + 4 * 2 * PERIOD
    held, _ = logic_current.nominal_decision_edges(bits, tau=0.4e-6, hold_from=hold_from)

    assert free["qr"][0] == pytest.approx(first_edge + 1.5e-6)
    assert held["qr"] == free["qr"]
    assert held["qf"] == free["qf"]
    assert [t for t in held["qf"] if t >= hold_from]


def test_unknown_corner_raises(gate_netlist, tmp_path):
    with pytest.raises(logic_current.LogicCurrentError):
        logic_current.logic_current_na(gate_netlist, PERIOD, QUIET, RESET_RELEASE, RECORD,
                                       corner="no_such_corner", workdir=tmp_path)


def test_idle_current_matches_hand_estimate(gate_netlist, tmp_path):
    # With both decisions constant the logic never locks, so all sixteen flops, the clock
    # gate and the two clock inverters switch every cycle. The liberty energies (about 46 fJ
    # a flop with its clock pin, 39 fJ for the gate) put it near 45 nA, and the kit
    # netlists carry no wiring, so they read lower.
    result = logic_current.simulate_logic(gate_netlist, PERIOD, QUIET, RESET_RELEASE, RECORD,
                                          measure_from=MEASURE_FROM, workdir=tmp_path)
    assert not result["locked"] and not result["hold_r"] and not result["hold_f"]
    assert 20.0 < result["current_na"] < 50.0


def test_nominal_record_locks_and_holds_side_r(gate_netlist, tmp_path):
    # Preamble and two bits: the gates lock within the preamble, keep side f and hold side r
    edges, first_edge = logic_current.nominal_decision_edges([1, 0, 1, 0, 1, 1])
    stop = first_edge + 6 * 2 * PERIOD
    result = logic_current.simulate_logic(gate_netlist, PERIOD, edges, RESET_RELEASE, stop,
                                          measure_from=stop - 2 * PERIOD, workdir=tmp_path)
    assert result["locked"] and result["hold_r"] and not result["hold_f"]
    assert 5.0 < result["current_na"] < 30.0
