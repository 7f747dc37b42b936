#!/usr/bin/env python3
"""One mismatch sample: settled start, the 12-bit pattern at 3% MI, and the comparator's trim."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pattern import environment  # noqa: E402  (benches/pattern.py)
from viodemod import measure, pattern, spice, tolerance, waveform, wholecircuit  # noqa: E402

FIRST_CLOCK = 2  # two decisions before the pattern, the second one for the kick
SETTLE_FROM = 2e-6
VECTORS = ["v(rfp)", "v(rfn)", "v(xdut.venv)", "v(xdut.vavg)", "v(qr)", "v(qf)"]
WRDATA = """let rf = v(rfp) - v(rfn)
let venv = v(xdut.venv)
let vavg = v(xdut.vavg)
wrdata margin.txt rf venv vavg v(qr) v(qf)"""
COLUMNS = ["rf", "venv", "vavg", "v(qr)", "v(qf)"]


def main():
    env = environment()
    folder = Path(env["dir"])
    vdd = float(env["vdd"])
    amplitude = float(env["amp"])
    mi = float(env["mi"])

    # No preamble here: the pattern's own edges find the decision phase. make tolerance
    # keeps only the first bits, a record of about 125 us.
    bits = pattern.MARGIN_PATTERN[:int(os.environ.get("VIODEMOD_MARGIN_BITS", len(pattern.MARGIN_PATTERN)))]
    starts = pattern.bit_starts(wholecircuit.FIRST_RISE, len(bits), first_clock=FIRST_CLOCK)
    lead = wholecircuit.FIRST_RISE + FIRST_CLOCK * pattern.CLOCK_PERIOD - starts[0]
    stop = starts[-1] + lead + 2 * pattern.CLOCK_PERIOD + 1e-6

    high, low = pattern.levels(1.0, mi)
    envelope = pattern.envelope_pwl(bits, starts[0], high, low)
    text = wholecircuit.deck(env, "margin bench, one mismatch sample", amplitude, envelope, stop,
                             VECTORS, WRDATA, trim=True)
    log = spice.run(text, "margin", folder)
    trials = [f"comparator_offset_{trial}_mv" for trial in wholecircuit.TRIM_TRIALS]
    found = waveform.parse_values(log, trials + ["trim_span_mv", "settle_gap_mv"])
    if max(abs(found[name]) for name in trials) >= found["trim_span_mv"] / 2 * 0.99:
        raise SystemExit("margin: comparator offset at the end of the trim span")
    time, wave = waveform.read_wrdata(folder / "margin.txt", COLUMNS)
    half = vdd / 2

    # EYE AT THE KEPT DECISIONS
    offset = measure.kept_decision_offset(time, wave["v(qr)"], wave["v(qf)"], bits, starts,
                                          wholecircuit.FIRST_RISE, pattern.CLOCK_PERIOD, half)
    decisions = np.asarray(starts) + offset
    differences = measure.sample_at(time, wave["vavg"] - wave["venv"], decisions)
    eye = measure.eye_opening(differences, bits)
    tolerance.write_decisions(folder / tolerance.DECISIONS, decisions, bits, differences)
    # The logic may keep either side, and either follows a 0 or a 1, so the largest offset is judged.
    offsets = {trial: found[f"comparator_offset_{trial}_mv"] * 1e-3 for trial in wholecircuit.TRIM_TRIALS}
    comparator = max(offsets.values(), key=abs)
    memory = max(abs(offsets[f"{side}_one"] - offsets[f"{side}_zero"]) for side in "rf")

    # KICK AND SETTLING
    second_edge = wholecircuit.FIRST_RISE + pattern.CLOCK_PERIOD
    kick_v = measure.kick(time, wave["venv"], second_edge)
    residual = (measure.settled_level(time, wave["venv"], wave["vavg"], SETTLE_FROM, starts[0])
                - found["settle_gap_mv"] * 1e-3)

    print(f"margin_ok = {measure.margin_ok(eye.eye, eye.centre, comparator)}")
    print(f"eye_mv = {eye.eye * 1e3:.3f}")
    print(f"eye_center_mv = {eye.centre * 1e3:.3f}")
    print(f"comparator_offset_mv = {comparator * 1e3:.3f}")
    for trial, value in offsets.items():
        print(f"comparator_offset_{trial}_mv = {value * 1e3:.3f}")
    print(f"comparator_memory_mv = {memory * 1e3:.3f}")
    print(f"kick_mv = {kick_v * 1e3:.3f}")
    print(f"settle_residual_mv = {residual * 1e3:.3f}")
    print(f"kept_decision_us = {offset * 1e6:.2f}")
    print(f"reltol = {wholecircuit.reltol():g}")
    print(f"trtol = {wholecircuit.TRTOL:g}")


if __name__ == "__main__":
    main()
