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


def held_levels(text, source):
    """Times and expressions of one settled-level source's PWL."""
    body = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", text, re.MULTILINE).group(1)
    pairs = re.findall(r"(\S+) (\{[^}]*\})", body)
    return [float(time) for time, _ in pairs], [value for _, value in pairs]


def test_held_level_steps_at_each_trim():
    text = spice.settle_sources("a", "b", trims=((0.0, "-20"), (12e-6, "trim_r"), (17e-6, "trim_f")))
    times, values = held_levels(text, "vsettle_avg")
    assert times == pytest.approx([0, 12e-6, 12.01e-6, 17e-6, 17.01e-6])
    assert ["(-20)" in values[0], "(trim_r)" in values[2], "(trim_f)" in values[4]] == [True] * 3
    assert values[1] == values[0] and values[3] == values[2]
    _, env = held_levels(text, "vsettle_env")
    assert "- (trim_r)" in env[2] and "+ (trim_r)" in values[2]


def test_held_level_must_start_at_zero():
    with pytest.raises(ValueError):
        spice.settle_sources("a", "b", trims=((1e-6, "0"),))


def test_trim_trials_follow_their_forced_decisions():
    steps, reads = wholecircuit.trim_schedule()
    starts = dict((value, time) for time, value in steps)
    for trial, read in reads.items():
        # each trial's level is held from 2 us after the edge before it to 4 us after its own
        assert read - starts[f"trim_{trial}"] == pytest.approx(7e-6)
    assert starts["trim_r_zero"] < starts["trim_f_zero"] < starts["20 * trim_on"] < starts["trim_r_one"]
    assert steps[0] == (0.0, "-20 * trim_on")
