#!/usr/bin/env python3
"""Whole demodulator with bit_recovery: a settled start, the preamble and the 16-bit pattern."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from viodemod import logic_current, measure, pattern, spice, waveform, wholecircuit  # noqa: E402

SETTLE_FROM = 2e-6  # the tank has built up; the residual is taken from here to the preamble
# The logic strobes a bit 5 us after its end, with the decision taken 5 us before the strobe.
LATENCY = 5e-6
DECISION_BEFORE_STROBE = 5e-6
RTL_VVP = spice.ROOT / "build" / "rtl" / "bit_recovery.vvp"
GATE_NETLIST = spice.ROOT / "build" / "rtl" / "bit_recovery_synth.spice"
VECTORS = ["v(rfp)", "v(rfn)", "v(xdut.venv)", "v(xdut.vavg)", "v(clk)", "v(q)", "v(valid)", "v(data)", "i(vdd)"]
WRDATA = """let rf = v(rfp) - v(rfn)
let venv = v(xdut.venv)
let vavg = v(xdut.vavg)
let supply = -i(vdd)
wrdata pattern.txt rf venv vavg v(clk) v(q) v(valid) v(data) supply"""
COLUMNS = ["rf", "venv", "vavg", "v(clk)", "v(q)", "v(valid)", "v(data)", "supply"]


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_AMP", "SIGNOFF_MI")
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise SystemExit(f"{Path(sys.argv[0]).name}: {', '.join(missing)} not set")
    return {name[8:].lower(): os.environ[name] for name in names}


def main():
    env = environment()
    folder = Path(env["dir"])
    vdd = float(env["vdd"])
    amplitude = float(env["amp"])
    mi = float(env["mi"])
    # d_cosim only warns about a missing vvp and then runs without the logic
    for built in (RTL_VVP, GATE_NETLIST):
        if not built.is_file():
            raise SystemExit(f"pattern: {built} is missing, run make rtl")

    # make phase moves the data edges against the clock; CI keeps the stated lead
    lead = float(os.environ.get("VIODEMOD_EDGE_LEAD_US", pattern.EDGE_LEAD * 1e6)) * 1e-6
    bits = pattern.record()
    starts = pattern.bit_starts(wholecircuit.FIRST_RISE, len(bits), lead=lead)
    counted = len(pattern.PREAMBLE)
    pattern_start = starts[counted]
    pattern_end = starts[-1] + pattern.BIT_PERIOD
    stop = pattern_end + LATENCY + pattern.BIT_PERIOD / 2 + 2e-6

    # SIMULATION
    high, low = pattern.levels(1.0, mi)
    envelope = pattern.envelope_pwl(bits, starts[0], high, low)
    search = wholecircuit.deck(env, "pattern bench, settled level", amplitude, envelope)
    found = waveform.parse_values(spice.run(search, "search", folder), wholecircuit.SEARCH_RESULTS)
    record = wholecircuit.deck(env, "pattern bench, whole circuit", amplitude, envelope, stop,
                               VECTORS, WRDATA, logic=RTL_VVP, found=found)
    spice.run(record, "pattern", folder)
    time, wave = waveform.read_wrdata(folder / "pattern.txt", COLUMNS)
    half = vdd / 2

    # BITS
    strobes, data = measure.strobed_data(time, wave["v(valid)"], wave["v(data)"], half)
    errors = measure.bit_errors(strobes, data, bits, starts, pattern.BIT_PERIOD, LATENCY, skip=counted)

    # EYE AT THE KEPT DECISIONS
    kept = strobes[measure.match_strobes(strobes, starts[counted:], pattern.BIT_PERIOD, LATENCY)]
    difference = measure.sample_at(time, wave["vavg"] - wave["venv"], kept - DECISION_BEFORE_STROBE)
    eye = measure.eye_opening(difference, bits[counted:])

    # CARRIER AT THE PINS
    carrier = measure.modulation(time, wave["rf"], bits[counted:], starts[counted:], pattern.BIT_PERIOD)

    # SETTLING AND CURRENT
    # measured from the leakage gap that the search holds, not from zero
    residual = (measure.settled_level(time, wave["venv"], wave["vavg"], SETTLE_FROM, starts[0])
                - found["settle_gap_mv"] * 1e-3)
    analog = measure.average_current(time, wave["supply"], pattern_start, pattern_end)
    q_edges = np.sort(np.concatenate([measure.crossings(time, wave["v(q)"], half, edge)
                                      for edge in ("rising", "falling")]))
    logic = logic_current.simulate_logic(
        GATE_NETLIST, pattern.CLOCK_PERIOD, q_edges, wholecircuit.RESET_RELEASE, pattern_end,
        vdd=vdd, header=env["header"], workdir=folder / "logic", first_rise=wholecircuit.FIRST_RISE,
        q_initial=int(wave["v(q)"][0] > half), measure_from=pattern_start)

    print(f"bit_errors = {errors}")
    print(f"analog_current_na = {analog * 1e9:.4f}")
    print(f"logic_current_na = {logic['current_na']:.4f}")
    print(f"supply_current_na = {analog * 1e9 + logic['current_na']:.4f}")
    print(f"amp_mv = {carrier.amplitude * 1e3:.3f}")
    print(f"mi_pct = {carrier.mi * 100:.4f}")
    print(f"eye_mv = {eye.eye * 1e3:.3f}")
    print(f"eye_center_mv = {eye.centre * 1e3:.3f}")
    print(f"gain_mv_per_pct = {measure.gain_per_pct(eye.eye, carrier.mi) * 1e3:.3f}")
    print(f"settle_residual_mv = {residual * 1e3:.3f}")
    print(f"start_level_v = {found['settle_base_v'] + found['settle_offset_mv'] * 1e-3:.6f}")
    print(f"reltol = {wholecircuit.reltol():g}")
    print(f"trtol = {wholecircuit.TRTOL:g}")


if __name__ == "__main__":
    main()
