"""Deck pieces shared by the whole-circuit benches, and a checked ngspice run."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# COIL MODEL
COIL_HENRY = 30e-9
COIL_Q = 15.0
CARRIER_HZ = 90e6
INPUT_LOAD_FARAD = 0.25e-12  # the detector's coupling capacitors in series with the gates, differential


def tank(emf_line, vss="0"):
    """Coil with its loss and a split tuning capacitor, tuned to the carrier with the detector on it.

    emf_line is the source element from node emf_p to rfn in series with the coil.
    """
    omega = 2 * math.pi * CARRIER_HZ
    loss = omega * COIL_HENRY / COIL_Q
    tuning = 1 / (omega ** 2 * COIL_HENRY) - INPUT_LOAD_FARAD
    # Each half of the split capacitor is twice the differential value, centred on vss.
    return f"""
* COIL AND TUNING
lcoil rfp coil_loss {COIL_HENRY:.6g}
rcoil coil_loss emf_p {loss:.6g}
{emf_line}
ctune_p rfp {vss} {2 * tuning:.6g}
ctune_n rfn {vss} {2 * tuning:.6g}
* centre bias only, far above the tank impedance
rbias_p rfp {vss} 10meg
rbias_n rfn {vss} 10meg
"""


SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def includes(header, netlist, extra=()):
    """Include lines for the header, the netlist and the project's own files.

    An extra file that defines a subcircuit the netlist already holds is left out, because
    once the top cell is drawn the netlist brings its extracted view in place of the schematic.
    """
    given = {name.lower() for name in SUBCIRCUIT.findall(Path(netlist).read_text())}
    lines = [f".include {header}", f".include {netlist}"]
    for name in extra:
        defined = {cell.lower() for cell in SUBCIRCUIT.findall((ROOT / name).read_text())}
        if not defined & given:
            lines.append(f".include {ROOT / name}")
    return "\n".join(lines)


ERROR_LINE = re.compile(r"^\s*(error|fatal)|could not find|no such vector|simulation interrupted"
                        r"|timestep too small|singular matrix", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def run(deck_text, name, folder, timeout=3600):
    """Write and run a deck in batch mode; return its log, raising on any simulator error."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: no result after {timeout} s") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exit {result.returncode}, see {log}")
    bad = [line for line in text.splitlines() if ERROR_LINE.search(line)]
    if bad:
        raise SimulationError(f"{deck}: {bad[0].strip()} (see {log})")
    return text


# SETTLED LEVEL
# The search holds venv and vavg at one voltage with the carrier at its mean amplitude and
# finds the voltage at which the tail supplies exactly the pair's carrier-averaged current.
# Voltages travel as millivolt offsets from the no-carrier level, because ngspice prints a
# substituted vector with six digits only.

SEARCH_STEPS = 10
SEARCH_WINDOW = (1.0e-6, 1.5e-6)  # whole carrier periods after the tank has built up


def settle_search(venv, vavg, step, below_mv=150.0, above_mv=5.0, steps=SEARCH_STEPS):
    """Deck lines for a false-position search of the settled vavg.

    The deck must hold the two nodes with settle_sources, whose switches settle_hold closes.
    It prints settle_base_v, settle_gap_mv and settle_offset_mv. venv is held settle_gap
    above vavg, the gap that leakage into vavg sets at the no-carrier operating point, so
    that the net charge into C_avg is zero. The time step must be the one of the run
    that starts from the result, because the rectified current carries a numerical bias
    that depends on it.
    """
    start, stop = SEARCH_WINDOW
    evaluate = """alterparam settle_offset = {offset}
reset
tran {step:g} {stop:.4g} 0 {step:g}
meas tran {name} avg i(vsettle_env) from={start:.4g} to={stop:.4g}
set {name} = "$&{name}"
"""
    lines = [
        "* settled level, no carrier",
        "alterparam settle_hold = 0",
        "reset",
        "op",
        f"let base = v({vavg})",
        f"let gap = 1000 * (v({venv}) - v({vavg}))",
        'set base = "$&base"',
        'set gap = "$&gap"',
        "echo settle_base_v = $base",
        "echo settle_gap_mv = $gap",
        "alterparam settle_base = $base",
        "alterparam settle_gap = $gap",
        "alterparam settle_hold = 1",
        "alterparam settle_release = 1",
        f"set lo = -{below_mv:g}",
        f"set hi = {above_mv:g}",
        evaluate.format(offset="$lo", name="ilo", start=start, stop=stop, step=step),
        evaluate.format(offset="$hi", name="ihi", start=start, stop=stop, step=step),
        f"repeat {steps}",
        "let next = $hi - $ihi * ($hi - $lo) / ($ihi - $ilo)",
        'set next = "$&next"',
        evaluate.format(offset="$next", name="inext", start=start, stop=stop, step=step),
        # keep the bracket, since the current falls as the level rises, and halve the
        # kept end's current so that the bracket closes from both sides
        "let below = $inext gt 0",
        "if below",
        "set lo = $next",
        "set ilo = $inext",
        "let half = $ihi / 2",
        'set ihi = "$&half"',
        "else",
        "set hi = $next",
        "set ihi = $inext",
        "let half = $ilo / 2",
        'set ilo = "$&half"',
        "end",
        "end",
        'echo settle_offset_mv = $next',
        'echo settle_current = $inext',
    ]
    return "\n".join(lines)


def settle_sources(venv, vavg, base=0.0, offset=0.0, gap=0.0, trims=((0.0, "0"),)):
    """Sources that hold venv and vavg, vavg above venv by a trim in millivolts less the gap.

    trims lists (time, trim) steps, the first at time zero, so that one run can hold each
    comparator decision at a trim of its own. Bench switches connect the sources until
    settle_release: the search never lets go, and a record lets go 1 us after its operating
    point, which therefore is the search's held state. venv is held through 100 kOhm, far
    below the node's impedance at the envelope's rates yet far above it at the carrier, so
    that venv keeps its carrier ripple as in the record.
    """
    level = "settle_base + settle_offset*1e-3"
    if not trims or trims[0][0] != 0:
        raise ValueError("the first trim must start at time zero")
    points = {"env": [], "avg": []}
    for index, (time, trim) in enumerate(trims):
        values = {"env": f"{{{level} + settle_gap*1e-3 - ({trim})*0.5e-3}}",
                  "avg": f"{{{level} + ({trim})*0.5e-3}}"}
        for name, value in values.items():
            if index:
                points[name].append(f"{time:.9g} {previous[name]}")
            points[name].append(f"{time + (10e-9 if index else 0):.9g} {value}")
        previous = values
    env, avg = (" ".join(points[name]) for name in ("env", "avg"))
    return f"""
* SETTLED-LEVEL HOLD
.param settle_base={base:.9g} settle_offset={offset:.9g} settle_gap={gap:.9g} settle_hold=1 settle_release=1
vsettle_env settle_env 0 pwl({env})
vsettle_avg settle_avg 0 pwl({avg})
vsettle_hold settle_gate 0 pwl(0 {{settle_hold}} {{settle_release}} {{settle_hold}} {{settle_release + 1e-9}} 0)
ssettle_env settle_env {venv} settle_gate 0 settle_env_switch
ssettle_avg settle_avg {vavg} settle_gate 0 settle_avg_switch
.model settle_env_switch sw vt=0.5 vh=0.2 ron=1e5 roff=1e16
.model settle_avg_switch sw vt=0.5 vh=0.2 ron=1e-3 roff=1e16
"""
