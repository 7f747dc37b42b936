"""One ngspice deck per whole-circuit run: settled-level search, the record, and a trim search.

Everything runs in one simulator process so that a mismatch sample keeps its draw from the
search through the record to the comparator's trim.
"""

import os

from . import pattern, spice

FIRST_RISE = 5e-6
RESET_RELEASE = 3e-6
CLOCK_EDGE = 5e-9
MAX_STEP = 0.35e-9  # 32 points a carrier period
# The carrier drives microamperes through C_in into gates whose bias nanoamperes set, and the
# Newton residuals there pump a false current into the gate-bias filter. At 1e-4 the kept
# decisions move by 6 mV against 1e-6; at 1e-5 still by 2 mV over 125 us (make tolerance).
RELTOL = 1e-5
# The truncation test tightens with reltol. trtol 70 gives back the step that 1e-4 had;
# ngspice would force 1 in decks with d_cosim, so it is set there too.
TRTOL = 70


def reltol():
    """RELTOL, or a multiple of it that make tolerance sets."""
    return RELTOL * float(os.environ.get("VIODEMOD_RELTOL_SCALE", "1"))


TRIM_STEPS = 9  # 0.08 mV over the span
TRIM_SPAN_MV = 40.0
# The latch's SR state moves the next decision's threshold by 0.3 to 0.9 mV, so each side is
# trimmed after a decision of 0 and after one of 1, each forced by half the span. Each held
# level starts 2 us after the decision before it and is read 4 us after its own edge.
TRIM_TRIALS = {"r_zero": 2, "f_zero": 3, "r_one": 6, "f_one": 7}  # clock edge, counted from the first rise
TRIM_FORCED = {0: 0, 4: 1}  # first edge of two forced decisions, and their value
# The latch regenerates in about 10 ns. With 50 ns steps it could settle on the wrong side and
# the trim moved by up to 3 mV; at 2 ns it agrees with 0.5 ns steps within 0.05 mV.
TRIM_MAX_STEP = 2e-9
TRIM_SETTLE = 2e-6
TRIM_READ = 4e-6
# venv is held through 100 kOhm, and with the carrier off the detector's current differs from
# the tail's by tens of nA, so the held difference was about 4 mV and 10% off the command at
# ss_cold. The offset is therefore the difference measured at the nodes over the integration,
# from the last trial run.
TRIM_WINDOW = 0.5e-6


def trim_schedule():
    """(time, trim) steps of the held level for one trim run, and the read time of each trial."""
    half = pattern.CLOCK_PERIOD / 2
    steps = []
    for edge, value in TRIM_FORCED.items():
        level = f"{TRIM_SPAN_MV / 2 * (1 if value else -1):g} * trim_on"
        steps.append((0.0 if edge == 0 else FIRST_RISE + (edge - 1) * half + TRIM_SETTLE, level))
    reads = {}
    for trial, edge in TRIM_TRIALS.items():
        steps.append((FIRST_RISE + (edge - 1) * half + TRIM_SETTLE, f"trim_{trial}"))
        reads[trial] = FIRST_RISE + edge * half + TRIM_READ
    return sorted(steps), reads


def clock_and_supply():
    period = pattern.CLOCK_PERIOD
    return f"""
* SUPPLY, CLOCK AND RESET
vdd vdd 0 {{vdd}}
vclk_source clk_source 0 pulse(0 {{vdd*clock_on}} {FIRST_RISE - CLOCK_EDGE / 2:.9g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {period / 2 - CLOCK_EDGE:.9g} {period:g})
rclk clk_source clk 1k
vrst rst_n 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + CLOCK_EDGE:.9g} {{vdd}})
"""


def carrier(envelope_points):
    # The envelope is in units of emf_mean, which the search sets. search_on holds it at 1.
    emf = ("bemf emf_p emf_m v = {emf_mean} * ({search_on} + v(envelope)*(1-{search_on}))"
           " * sin(2*pi*90e6*time)\nvemf_ac emf_m rfn dc 0 ac 1")
    return f"""
* CARRIER
venvelope envelope 0 {pattern.pwl_text(envelope_points)}
{spice.tank(emf)}
"""


def search_control(amplitude, step=None):
    step = step or MAX_STEP
    return f"""
* TANK CALIBRATION
alterparam search_on = 1
alterparam clock_on = 0
alterparam settle_hold = 0
reset
op
ac lin 1 90meg 90meg
let tank_gain = mag(v(rfp) - v(rfn))
let emf = {amplitude} / tank_gain
set emf = "$&emf"
alterparam emf_mean = $emf
reset
* The fixed step detunes the tank slightly, so the EMF is trimmed once on a transient.
tran {step:g} 1.5u 0 {step:g}
let rf = v(rfp) - v(rfn)
meas tran rf_rms rms rf from=1u to=1.5u
let emf = $emf * {amplitude} / (sqrt(2) * rf_rms)
set emf = "$&emf"
alterparam emf_mean = $emf
echo emf_mean_v = $emf

{spice.settle_search('xdut.venv', 'xdut.vavg', step)}
"""


GUARD = 0.6  # V of venv from the settled level, beyond the 600 mV eye: the record stops and fails


def record_control(stop, vectors, level=None, step=None):
    """The record, from the settled level: a number, or None for the search's own result.

    A record whose venv runs past GUARD from the settled level stops early and reads as
    truncated, which saves the rest of its CPU time.
    """
    step = step or MAX_STEP
    if level is None:
        limits = ['let lowest = $base + $next * 1e-3 - {g}', 'let highest = $base + $next * 1e-3 + {g}']
    else:
        limits = [f'let lowest = {level:.9g} - {{g}}', f'let highest = {level:.9g} + {{g}}']
    limits = "\n".join(line.format(g=GUARD) for line in limits)
    return f"""
* RECORD
alterparam search_on = 0
alterparam clock_on = 1
alterparam settle_hold = 1
* let go once the tank has built up (about 19 of its time constants), not at the operating point
alterparam settle_release = 1e-6
reset
save {' '.join(vectors)}
{limits}
set lowest = "$&lowest"
set highest = "$&highest"
stop when v(xdut.venv) < $lowest
stop when v(xdut.venv) > $highest
tran {step:g} {stop:.9g} 0 {step:g}
"""


def trim_control(vdd):
    """Offset of each comparator side (vavg - venv at its flip) by bisection, carrier off, levels held.

    The offset printed is the measured vavg - venv, so it needs no correction for the leakage gap.
    A record before it must save qr, qf, vavg and venv, because its save list stays in force.
    """
    half = TRIM_SPAN_MV / 2
    _, reads = trim_schedule()
    lines = ["* COMPARATOR TRIM", "alterparam trim_on = 1", "alterparam search_on = 1", "alterparam emf_mean = 0",
             "alterparam clock_on = 1", "alterparam settle_hold = 1", "alterparam settle_release = 1"]
    for trial in TRIM_TRIALS:
        lines += [f"set lo_{trial} = -{half:g}", f"set hi_{trial} = {half:g}"]
    lines.append(f"repeat {TRIM_STEPS}")
    for trial in TRIM_TRIALS:
        lines += [f"let middle = ($lo_{trial} + $hi_{trial}) / 2", f'set middle_{trial} = "$&middle"',
                  f"alterparam trim_{trial} = $middle_{trial}"]
    lines += ["reset", f"tran 10n {max(reads.values()) + 1e-6:.4g} 0 {TRIM_MAX_STEP:g}",
              "let held = v(xdut.vavg) - v(xdut.venv)"]
    for trial, read in reads.items():
        edge = read - TRIM_READ
        lines += [f"meas tran q_trial find v(q{trial[0]}) at={read:.4g}",
                  f"meas tran held_trial avg held from={edge:.4g} to={edge + TRIM_WINDOW:.4g}",
                  f"let error = 1000 * held_trial - $middle_{trial}", f'set error_{trial} = "$&error"',
                  f"let high = q_trial gt {vdd / 2:g}",
                  "if high", f"set hi_{trial} = $middle_{trial}", "else", f"set lo_{trial} = $middle_{trial}", "end"]
    lines.append("end")
    for trial in TRIM_TRIALS:
        lines += [f"let offset = ($lo_{trial} + $hi_{trial}) / 2 + $error_{trial}", 'set offset = "$&offset"',
                  f"echo comparator_offset_{trial}_mv = $offset"]
    lines.append(f"echo trim_span_mv = {TRIM_SPAN_MV:g}")
    return "\n".join(lines) + "\n"


SEARCH_RESULTS = ("emf_mean_v", "settle_base_v", "settle_gap_mv", "settle_offset_mv")


def deck(env, title, amplitude, envelope_points, stop=None, vectors=(), wrdata="", logic=None,
         trim=False, found=None):
    """The deck text.

    Without found, the deck searches the settled level first and the record starts from it.
    found holds SEARCH_RESULTS from an earlier search of the same netlist, and the deck then
    starts from them. stop=None leaves the record out. logic is the compiled RTL's path, or
    None for a run without bit_recovery. d_cosim cannot be reset, so a deck with logic must
    be given found and no trim.
    """
    if logic and (found is None or trim):
        raise ValueError("a deck with bit_recovery runs the record alone")
    extra = ["analog/demodulator.spice"] + (["benches/cosim/bit_recovery.spice"] if logic else [])
    if logic:
        logic_lines = (f'.param bit_recovery_vvp="{logic}"\n'
                       "xlogic clk rst_n qr qf data valid locked hold_r hold_f bit_recovery_cosim")
    else:
        logic_lines = "* both sides decide\nvhold_r hold_r 0 0\nvhold_f hold_f 0 0"
    given = found or dict.fromkeys(SEARCH_RESULTS, 0.0)
    trims, _ = trim_schedule()
    control = [search_control(amplitude) if found is None else ""]
    if stop is not None:
        level = None if found is None else found["settle_base_v"] + found["settle_offset_mv"] * 1e-3
        control += [record_control(stop, vectors, level), "set wr_singlescale", "set wr_vecnames", wrdata]
    if trim:
        control.append(trim_control(float(env["vdd"])))
    return f"""* {title}
{spice.includes(env['header'], env['netlist'], extra)}
.param emf_mean={given['emf_mean_v']:.9g} search_on=1 clock_on=0 trim_on=0 {' '.join(f'trim_{trial}=0' for trial in TRIM_TRIALS)}
{clock_and_supply()}
* DUT
xdut vdd 0 rfp rfn clk hold_r hold_f qr qf demodulator
{logic_lines}
{carrier(envelope_points)}
{spice.settle_sources('xdut.venv', 'xdut.vavg', given['settle_base_v'], given['settle_offset_mv'], given['settle_gap_mv'],
                     trims if trim else ((0.0, "0"),))}
.ic v(qr)=0 v(qf)=0
.options reltol={reltol():g} trtol={TRTOL:g}

.control
set num_threads=1
set xtrtol={TRTOL:g}
{chr(10).join(control)}
.endc
.end
"""
