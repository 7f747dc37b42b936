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


TRIM_STEPS = 12
TRIM_SPAN_MV = 40.0
TRIM_DECISION = 9e-6  # q read 4 us after the first rising edge
# The latch regenerates in about 10 ns. With 50 ns steps it could settle on the wrong side and
# the trim moved by up to 3 mV; at 2 ns it agrees with 0.5 ns steps within 0.05 mV.
TRIM_MAX_STEP = 2e-9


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
    """Comparator offset (vavg - venv at the flip) by bisection, carrier off, levels held."""
    return f"""
* COMPARATOR TRIM
alterparam search_on = 1
alterparam emf_mean = 0
alterparam clock_on = 1
alterparam settle_hold = 1
alterparam settle_release = 1
set lo = -{TRIM_SPAN_MV / 2:g}
set hi = {TRIM_SPAN_MV / 2:g}
repeat {TRIM_STEPS}
let middle = ($lo + $hi) / 2
set middle = "$&middle"
alterparam trim = $middle
reset
tran 10n {TRIM_DECISION + 1e-6:.4g} 0 {TRIM_MAX_STEP:g}
meas tran q_trim find v(q) at={TRIM_DECISION:.4g}
let high = q_trim gt {vdd / 2:g}
if high
set hi = $middle
else
set lo = $middle
end
end
let offset = ($lo + $hi) / 2
set offset = "$&offset"
echo comparator_offset_mv = $offset
echo trim_span_mv = {TRIM_SPAN_MV:g}
"""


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
    logic_lines = (f'.param bit_recovery_vvp="{logic}"\nxlogic clk rst_n q data valid locked bit_recovery_cosim'
                   if logic else "")
    given = found or dict.fromkeys(SEARCH_RESULTS, 0.0)
    control = [search_control(amplitude) if found is None else ""]
    if stop is not None:
        level = None if found is None else found["settle_base_v"] + found["settle_offset_mv"] * 1e-3
        control += [record_control(stop, vectors, level), "set wr_singlescale", "set wr_vecnames", wrdata]
    if trim:
        control.append(trim_control(float(env["vdd"])))
    return f"""* {title}
{spice.includes(env['header'], env['netlist'], extra)}
.param emf_mean={given['emf_mean_v']:.9g} search_on=1 clock_on=0 trim=0
{clock_and_supply()}
* DUT
xdut vdd 0 rfp rfn clk q demodulator
{logic_lines}
{carrier(envelope_points)}
{spice.settle_sources('xdut.venv', 'xdut.vavg', given['settle_base_v'], given['settle_offset_mv'], given['settle_gap_mv'], trim='trim')}
.ic v(q)=0
.options reltol={reltol():g} trtol={TRTOL:g}

.control
set num_threads=1
set xtrtol={TRTOL:g}
{chr(10).join(control)}
.endc
.end
"""
