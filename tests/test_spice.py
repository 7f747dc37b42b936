import math
import re

import pytest

from viodemod import spice, wholecircuit


def test_tank_resonates_at_the_carrier():
    text = spice.tank("bemf emf_p rfn v = 0")
    henry = float(re.search(r"^lcoil rfp coil_loss (\S+)", text, re.M).group(1))
    half = float(re.search(r"^ctune_p rfp 0 (\S+)", text, re.M).group(1))
    loss = float(re.search(r"^rcoil coil_loss emf_p (\S+)", text, re.M).group(1))
    # the halves are in series across the coil, with the detector's load beside them
    farad = half / 2 + spice.INPUT_LOAD_FARAD
    assert 1 / (2 * math.pi * math.sqrt(henry * farad)) == pytest.approx(90e6, rel=1e-4)
    assert 2 * math.pi * 90e6 * henry / loss == pytest.approx(15, rel=1e-4)


def test_run_returns_the_log(tmp_path):
    deck = "* ok\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n"
    assert "v(a) = 1.0" in spice.run(deck, "ok", tmp_path)


def test_run_fails_on_a_simulator_error(tmp_path):
    deck = "* bad\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nmeas op x find v(nowhere)\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, "bad", tmp_path)


def test_run_fails_on_an_unknown_model(tmp_path):
    deck = "* bad\nm1 d g 0 0 nosuchmodel w=1u l=1u\nv1 d 0 1\nv2 g 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, "model", tmp_path)


def test_deck_with_logic_needs_a_finished_search(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt averaging_filter vss venv vavg\n.ends\n")
    env = {"header": "h.spice", "netlist": str(netlist), "vdd": "1.8"}
    points = [(0.0, 1.0)]
    with pytest.raises(ValueError):
        wholecircuit.deck(env, "t", 0.2, points, 1e-3, logic="x.vvp")
    found = dict.fromkeys(wholecircuit.SEARCH_RESULTS, 0.0)
    with pytest.raises(ValueError):
        wholecircuit.deck(env, "t", 0.2, points, 1e-3, logic="x.vvp", found=found, trim=True)
    record = wholecircuit.deck(env, "t", 0.2, points, 1e-3, logic="x.vvp", found=found)
    assert "bit_recovery_cosim" in record and "TANK CALIBRATION" not in record
    search = wholecircuit.deck(env, "t", 0.2, points)
    assert "TANK CALIBRATION" in search and "bit_recovery_cosim" not in search


def test_includes_leave_out_a_cell_the_netlist_holds(tmp_path):
    leaves = tmp_path / "leaves.spice"
    leaves.write_text(".subckt averaging_filter vss venv vavg\n.ends\n")
    top = tmp_path / "top.spice"
    top.write_text("* extracted\n.SUBCKT demodulator vdd vss rfp rfn clk q\n.ends\n")
    with_schematic = spice.includes("header.spice", leaves, ["analog/demodulator.spice"])
    assert with_schematic.splitlines()[-1].endswith("analog/demodulator.spice")
    without = spice.includes("header.spice", top, ["analog/demodulator.spice"])
    assert "analog/demodulator.spice" not in without
    assert without.splitlines() == [".include header.spice", f".include {top}"]
