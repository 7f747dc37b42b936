# viodemod

viodemod is a nanowatt ASK demodulator hard IP in SKY130 for the receiver of a millimetre-sized,
free-floating brain implant. It recovers bits from a 90 MHz carrier whose amplitude a
neighbour modulates by backscatter at 50 kb/s with a modulation index (MI) down to 1%, from a
1.6 to 1.98 V supply at 0 to 70 C, for under 150 nA.

A self-biased pseudo-differential envelope detector turns the carrier into the envelope
voltage venv. Its tail is biased from the averaged output vavg, so the detector sets its own
operating point and its current follows the Bessel law of the carrier amplitude. A MOS
pseudo-resistor and a MIM capacitor average venv into vavg. A clocked comparator decides at
both clock edges, four times a bit, whether venv lies below vavg. The logic keeps the decision
10 us after the first one that shows a change, and holds the comparator side that it does
not read idle.

```
  coil + tuning        +-------------------+  venv   +-------------+ qr,qf +--------------+
  (bench) ---rfp/rfn-->| envelope_detector |--+----->| comparator  |------>| bit_recovery |--> data, valid
                       +-------------------+  |      | preamp+latch|       |   (RTL)      |
                            ^ vavg (tail)     |      +-------------+ hold  +--------------+
                            |                 v          ^ vavg   ^ clk          ^ clk, rst_n
                            +------ averaging_filter ----+        |              |
                                    (pseudo-R + MIM)          100 kHz clock -----+
```

## Results

Schematic figures from the `signoff run` of .ci/run on a fresh clone of 87a3cbd (four
decisions a bit), with an empty HOME, at reltol 1e-5 and trtol 70. It took 94 minutes on
8 cores (the spec check 71 minutes, the planted faults 16) and ended in SIGNOFF OPEN: every
leaf configuration passed, and what stayed open in the top and models configurations is in
signoff/pending. No row has been judged on an extracted layout. The four leaves are drawn
and judged in their own configurations (table below), but the whole-circuit rows still run
on the schematics, because the drawn reference gives less current than the schematic and
the drawn comparator fails in place (below, and design notes, Layout).

| figure | specification | tt | ss_cold | ff_hot | bench, view |
|---|---|---|---|---|---|
| bit errors, 1% MI, 200 mV | 0 | 0 | 0 (stretch row) | 0 (stretch row) | pattern, schematic |
| bit errors, 3% MI, 200 mV | 0 | 0 | 0 | 0 | pattern, schematic |
| bit errors, 3% MI, 600 mV | 0 | 0 | 0 | 0 | pattern, schematic |
| eye at 1% MI, 200 mV (mV) | | 18.27 | 20.60 | 11.95 | pattern, schematic |
| eye at 3% MI, 200 mV (mV) | | 57.69 | 65.88 | 36.78 | pattern, schematic |
| noise of venv - vavg, 20 Hz to 1 MHz (mV rms) | at most 1.5 | 1.20 | 1.15 | 1.08 | noise, schematic, .noise estimate |
| 1% eye over that noise | | 15.2 | 18.0 | 11.1 | pattern and noise, schematic |
| bias network's share of that noise (mV rms) | | 0.128 | 0.130 | 0.107 | noise, schematic, .noise estimate |
| supply current, 1% MI, 200 mV (nA) | at most 150 at tt | 130.5 | 125.7 | 152.6 | pattern, schematic and kit cells |
| of it the logic (nA) | | 18.3 | 14.6 | 28.0 | pattern, kit cells |
| mismatch margin, 40 samples at 3% MI | 39 of 40 | | 40 of 40 | | margin, schematic |
| start-up error at 50 ms (mV) | at most 50 | 2.16 | 4.83 | 0.08 | startup, schematic |
| self-bias loop phase margin (deg) | at least 60 | 159.2 | 153.8 | 128.1 | stability, schematic |
| comparator and clock buffer current (nA) | plan: at most 25 at tt | 20.2 | 16.5 | 31.6 | comparator, schematic, unread side held |
| decision time, side r / side f (us) | plan: at most 2 | 0.98 / 0.98 | 1.45 / 1.45 | 0.58 / 0.56 | comparator, schematic |
| kickback at venv (mV) | plan: at most 1 | 0.30 | 0.25 | 0.36 | comparator, schematic |
| logic bench failures | 0 | 0 | | | logic, RTL |
| unknown outputs after reset | 0 | 0 | | | logic, RTL |
| setup / hold slack of bit_recovery (ns) | at least 0 | 1000.07 / 0.13 | | | flow, slow and fast kit corners |
| detailed-route violations of bit_recovery | 0 | 0 | | | flow |
| detector and preamp current, no carrier (nA) | | 79.3 | 75.5 | 85.7 | operating, schematic, b8c6a57, outside CI |
| envelope bandwidth (kHz) | 25 to 100 | 33.7 | 30.3 | 49.8 | operating, schematic, b8c6a57, outside CI |

vavg is within 50 mV of its final value by 50 ms, but venv - vavg, which the comparator
reads, settles far later at tt and ss_cold, and decisions made before then are wrong. The
pattern and margin benches start from the settled level with the carrier on. A carrier that
arrives or grows after vavg has settled holds venv below vavg, and every decision reads the
high-amplitude symbol until vavg has come down through the pseudo-resistor's slow direction.
Bits in that time are lost.

The comparator decides at both clock edges, four times a bit, and bit_recovery keeps one
decision 11 to 17 us after the data edge. Over the data-to-clock phase (make phase, leads
0 to 4.5 us, schematic, outside CI) no lead made a bit error at tt with 1% MI, at ss_cold
with 3% MI or at ff_hot with 600 mV and 3% MI, and the worst tt 1% eye was 17.61 mV, 14.7
times the noise at the comparator input (design notes, Data-to-clock phase). The 1% eye is
at least 11 times that noise at every corner, so a chip with the noise of the .noise estimate
errs far less often than the noiseless transient benches could show. The 40 mismatch samples
at ss_cold all met the margin, with eyes of 62.0 to 67.7 mV, largest comparator offsets of
the four trials of -3.4 to 3.4 mV and a comparator memory of 0.17 to 0.45 mV. At the
benches' 0.5 us lead the logic draws 18.3 nA at tt; at leads where a rising edge makes the
kept decision it draws 20.2 to 20.3 nA, over the plan's 20 (signoff/pending). The
whole-circuit records are converged to 1.23 mV over six bits (make tolerance, over the plan's
1 mV and listed), and the long-record walk is open. The operating rows come from `signoff
sim` of the operating bench on b8c6a57, which CI does not run.

The whole-circuit figures come from the schematic with junction areas and estimated wire
loads. The drawn leaves give these figures in their own configurations, each from the
extracted leaf (`signoff run signoff/LEAF.toml` in the same .ci/run), with DRC, LVS and
extraction passing:

| leaf | area (um2) | its own row | figure, over the three corners |
|---|---|---|---|
| averaging_filter | 3,008 | capacitance at vavg | 4.76 to 5.94 pF |
| envelope_detector | 22,364 | pair current, no carrier | 34.2 to 51.3 nA |
| comparator_preamp | 1,080 | supply current, diode leg included | 10.8 to 11.3 nA |
| comparator_latch | 986 | wrong decisions in four, inputs from ideal ramps | 0 |

Driven by the drawn preamp, the drawn latch makes no decision at ff_hot, because ckb
couples into its done node while that node floats and the preamp-return pfets then hold the
preamp outputs up. The drawn leaves also lose decisions at ss_cold. On the drawn leaves the
3% MI rows therefore fail at ff_hot, at 200 and at 600 mV, and at ss_cold at 200 mV.

The top cell is not assembled yet. The design notes give the operating points,
the corner table, the tolerance and CPU figures and the failures met on the way.

## Ports

| signal | direction | domain | description |
|---|---|---|---|
| vdd | supply | 1.6 to 1.98 V | analog and logic supply |
| vss | supply | 0 V | ground |
| rfp, rfn | input | 200 to 600 mV peak, differential | tuned receiving coil, each pin loads the tank by at most 1 pF |
| clk | input | 0 to vdd, 100 kHz | decision clock, 50% duty, twice the data rate |
| rst_n | input | 0 to vdd | active-low reset of bit_recovery, asserted asynchronously |
| data | output | 0 to vdd | recovered bit, 1 for the high-amplitude symbol |
| valid | output | 0 to vdd | high for one clock per bit while data holds it |
| locked | output | 0 to vdd | bit_recovery has found the decision phase |

The clock must be twice the data rate. bit_recovery holds its phase after lock, and a data
rate above half the clock rate fails over long packets.

## Key parameters

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| technology | | SKY130 (sky130A) | | |
| supply | 1.6 | 1.8 | 1.98 | V |
| temperature | 0 | 27 | 70 | C |
| carrier | | 90 | | MHz |
| carrier amplitude at rfp/rfn | 200 | | 600 | mV peak |
| data rate | | 50 | | kb/s |
| modulation index | 1 | | | % |
| clock | | 100 | | kHz |
| supply current, tt, 200 mV | | | 150 | nA |

## Use

```
make bench AMP=0.2 MI=0.01   # whole circuit with bit_recovery at the typical corner
make layout                  # GDS of the four leaves in build/gds
make test                    # pytest, then signoff run on every configuration in signoff/
```

Other targets: `make size` (gm/ID and delay tables, sizes for the netlists), `make mc VDD=1.6
CORNER=ss TEMP=0` (the 40-sample mismatch bench), `make phase` (the data-to-clock phase sweep,
outside CI, with `make phase_table` to print its errors and eyes again), `make tolerance`
(two short margin records at the benches' reltol and at a tenth
of it), `make logic` (the logic's own benches), `make flow` (bit_recovery through the kit's
stock OpenROAD flow on sky130hd at its slow and fast corners with a 5% derate, printing setup
and hold slack and route violations).

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Yosys with read_slang,
Python 3.11 with gdstk, Magic and netgen (the layout's device generators and its DRC, LVS
and extraction through signoff), the sky130A PDK under $PDK_ROOT, and for `make flow` OpenROAD with
OpenROAD-flow-scripts under $FLOW_HOME (default /opt/orfs/flow), KLayout and jq. The flow's
own `make lvs` fails as installed, so flow/run.sh stops at `finish` and no LVS of the logic
is claimed. It is judged by `signoff`, the project's
sign-off command, which runs the benches at the typical, slow and fast corners and holds each
figure to the specification. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending with its reason.

## Repository

```
analog/    one subcircuit per block, and the demodulator top
layout/    the gdstk script that draws the core
rtl/       bit_recovery and its benches
flow/      OpenROAD flow configuration, constraints and run script for bit_recovery
benches/   whole-circuit benches and the co-simulation wrapper
viodemod/  measurement code and bench drivers (Python)
size/      gm/ID sweeps and the size report
signoff/   configuration, the locked limits and the open items
doc/       design review and design notes
tests/     pytest cases, their inputs and the planted faults
```
