#!/usr/bin/env python3
"""Whole demodulator with bit_recovery: a settled start, the preamble and the 16-bit pattern."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from viodemod import logic_current, measure, pattern, spice, waveform, wholecircuit  # noqa: E402

SETTLE_FROM = 2e-6  # the tank has built up; the residual is taken from here to the preamble
# valid rises 5 us after a kept decision of side r and 10 us after one of side f, as the RTL
# states. The kept decision lies 10 to 20 us after its bit's start, so strobes are matched to
# bits by their decision, looked for 15 us after the bit's start.
DECISION_BEFORE_STROBE = {"r": 5e-6, "f": 10e-6}
DECISION_AFTER_START = 15e-6
HOLD_READ = 1e-6
RTL_VVP = spice.ROOT / "build" / "rtl" / "bit_recovery.vvp"
GATE_NETLIST = spice.ROOT / "build" / "rtl" / "bit_recovery_synth.spice"
VECTORS = ["v(rfp)", "v(rfn)", "v(xdut.venv)", "v(xdut.vavg)", "v(qr)", "v(qf)", "v(valid)", "v(data)",
           "v(hold_r)", "v(hold_f)", "i(vdd)"]
WRDATA = """let rf = v(rfp) - v(rfn)
let venv = v(xdut.venv)
let vavg = v(xdut.vavg)
let supply = -i(vdd)
wrdata pattern.txt rf venv vavg v(qr) v(qf) v(valid) v(data) v(hold_r) v(hold_f) supply"""
COLUMNS = ["rf", "venv", "vavg", "v(qr)", "v(qf)", "v(valid)", "v(data)", "v(hold_r)", "v(hold_f)", "supply"]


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
    stop = pattern_end + DECISION_AFTER_START + max(DECISION_BEFORE_STROBE.values()) + 6e-6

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
    # After lock the side that is not read is held for the clock after the kept decision, so a
    # strobe's side is the one whose hold is low just before the strobe.
    strobes, data = measure.strobed_data(time, wave["v(valid)"], wave["v(data)"], half)
    held_f = measure.sample_at(time, wave["v(hold_f)"], strobes - HOLD_READ) > half
    held_r = measure.sample_at(time, wave["v(hold_r)"], strobes - HOLD_READ) > half
    if np.any(held_f == held_r):
        raise SystemExit("pattern: a valid strobe with both sides held or neither")
    decisions = strobes - np.where(held_f, DECISION_BEFORE_STROBE["r"], DECISION_BEFORE_STROBE["f"])
    latency = DECISION_AFTER_START - pattern.BIT_PERIOD
    errors = measure.bit_errors(decisions, data, bits, starts, pattern.BIT_PERIOD, latency, skip=counted)

    # EYE AT THE KEPT DECISIONS
    kept = decisions[measure.match_strobes(decisions, starts[counted:], pattern.BIT_PERIOD, latency)]
    difference = measure.sample_at(time, wave["vavg"] - wave["venv"], kept)
    eye = measure.eye_opening(difference, bits[counted:])

    # CARRIER AT THE PINS
    carrier = measure.modulation(time, wave["rf"], bits[counted:], starts[counted:], pattern.BIT_PERIOD)

    # SETTLING AND CURRENT
    # measured from the leakage gap that the search holds, not from zero
    residual = (measure.settled_level(time, wave["venv"], wave["vavg"], SETTLE_FROM, starts[0])
                - found["settle_gap_mv"] * 1e-3)
    analog = measure.average_current(time, wave["supply"], pattern_start, pattern_end)
    # the gate netlist sees the same decisions, so it locks as the RTL did
    edges = {name: np.sort(np.concatenate([measure.crossings(time, wave[f"v({name})"], half, edge)
                                           for edge in ("rising", "falling")]))
             for name in logic_current.DECISIONS}
    initial = {name: int(wave[f"v({name})"][0] > half) for name in logic_current.DECISIONS}
    logic = logic_current.simulate_logic(
        GATE_NETLIST, pattern.CLOCK_PERIOD, edges, wholecircuit.RESET_RELEASE, pattern_end,
        vdd=vdd, header=env["header"], workdir=folder / "logic", first_rise=wholecircuit.FIRST_RISE,
        initial=initial, measure_from=pattern_start)
    if not logic["locked"]:
        raise SystemExit("pattern: the gate netlist did not end locked")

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
    print(f"kept_decision_us = {np.median(kept - starts[counted:]) * 1e6:.2f}")
    print(f"start_level_v = {found['settle_base_v'] + found['settle_offset_mv'] * 1e-3:.6f}")
    print(f"reltol = {wholecircuit.reltol():g}")
    print(f"trtol = {wholecircuit.TRTOL:g}")


if __name__ == "__main__":
    main()
