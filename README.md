# viodemod

viodemod is a nanowatt ASK demodulator hard IP in SKY130 for the receiver of a millimetre-sized,
free-floating brain implant. It recovers bits from a 90 MHz carrier whose amplitude a
neighbour modulates by backscatter at 50 kb/s with a modulation index (MI) down to 1%, from a
1.6 to 1.98 V supply at 0 to 70 C, for under 150 nA.

A self-biased pseudo-differential envelope detector turns the carrier into the envelope
voltage venv. Its tail is biased from the averaged output vavg, so the detector sets its own
operating point and its current follows the Bessel law of the carrier amplitude. A MOS
pseudo-resistor and a MIM capacitor average venv into vavg. A clocked comparator decides
twice per bit whether venv lies below vavg, and the logic keeps one decision per bit.

```
  coil + tuning        +-------------------+  venv   +-------------+  q    +--------------+
  (bench) ---rfp/rfn-->| envelope_detector |--+----->| comparator  |------>| bit_recovery |--> data, valid
                       +-------------------+  |      | preamp+latch|       |   (RTL)      |
                            ^ vavg (tail)     |      +-------------+       +--------------+
                            |                 v          ^ vavg   ^ clk          ^ clk, rst_n
                            +------ averaging_filter ----+        |              |
                                    (pseudo-R + MIM)          100 kHz clock -----+
```

## Results

Schematic figures from the `signoff run` of .ci/run on a fresh clone of fc5dd8e (the
20-device latch and its notes), at reltol 1e-5 and trtol 70. That run ended in SIGNOFF OPEN
after 99 minutes on 8 cores. No row has been judged on an
extracted layout, because the core is not drawn yet. signoff/pending lists every open item.

| figure | specification | tt | ss_cold | ff_hot | bench, view |
|---|---|---|---|---|---|
| bit errors, 1% MI, 200 mV | 0 | 0 | 0 (stretch row) | 0 (stretch row) | pattern, schematic |
| bit errors, 3% MI, 200 mV | 0 | 0 | 0 | 0 | pattern, schematic |
| bit errors, 3% MI, 600 mV | 0 | 0 | 0 | 0 | pattern, schematic |
| eye at 1% MI, 200 mV (mV) | | 12.6 | 14.5 | 7.5 | pattern, schematic |
| noise of venv - vavg, 20 Hz to 1 MHz (mV rms) | at most 1.5 | 1.20 | 1.14 | 1.07 | noise, schematic, .noise estimate |
| bias network's share of that noise (mV rms) | | 0.125 | 0.125 | 0.100 | noise, schematic, .noise estimate |
| supply current, 1% MI, 200 mV (nA) | at most 150 at tt | 133.5 | 127.7 | 190.9 | pattern, schematic and kit cells |
| mismatch margin, 40 samples at 3% MI | 39 of 40 | | 40 of 40 | | margin, schematic |
| start-up error at 50 ms (mV) | at most 50 | 1.5 | 3.0 | 0.08 | startup, schematic |
| self-bias loop phase margin (deg) | at least 60 | 157 | 152 | 127 | stability, schematic |
| logic bench failures | 0 | 0 | | | logic, RTL |
| unknown outputs after reset | 0 | 0 | | | logic, RTL |
| detector and preamp current, no carrier (nA) | | 79.3 | 75.5 | 85.7 | operating, schematic (earlier run) |
| envelope bandwidth (kHz) | 25 to 100 | 33.9 | 30.5 | 50.4 | operating, schematic (earlier run) |

The 1% eye at tt is 10 times the noise at the comparator input, so a chip with the noise of
the .noise estimate errs far less often than the noiseless transient benches could show.
At tt the supply current is 111.3 nA of analog and 22.2 nA of logic (the synthesised
bit_recovery as kit cell transistors on the same clock and decisions). The 40 mismatch
samples at ss_cold all met the margin, with eyes of 45.4 to 55.5 mV and comparator offsets
of -1.6 to 5.5 mV, which carry about 2 mV of uncertainty from the trim (design notes). The
operating rows come from `signoff sim` of the operating bench before the latch was replaced;
it does not involve the latch. The whole-circuit records are converged to 1.7 mV only
(make tolerance, design notes), which is open.

Every figure comes from the schematic with junction areas and estimated wire loads. The core
is not drawn yet, so no figure is extracted. The design notes give the operating points,
the corner table, the tolerance and CPU figures and the failures met on the way.

## Ports

| signal | direction | domain | description |
|---|---|---|---|
| vdd | supply | 1.6 to 1.98 V | analog and logic supply |
| vss | supply | 0 V | ground |
| rfp, rfn | input | 200 to 600 mV peak, differential | tuned receiving coil, each pin loads the tank by at most 1 pF |
| clk | input | 0 to vdd, 100 kHz | decision clock, 50% duty |
| rst_n | input | 0 to vdd | active-low reset of bit_recovery, asserted asynchronously |
| data | output | 0 to vdd | recovered bit, 1 for the high-amplitude symbol |
| valid | output | 0 to vdd | high for one clock per bit while data holds it |
| locked | output | 0 to vdd | bit_recovery has found the decision phase |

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
make test                    # pytest, then signoff run on every configuration in signoff/
```

Other targets: `make size` (gm/ID and delay tables, sizes for the netlists), `make mc VDD=1.6
CORNER=ss TEMP=0` (the 40-sample mismatch bench), `make phase` (the data-to-clock phase sweep,
outside CI), `make tolerance` (two short margin records at the benches' reltol and at a tenth
of it), `make logic` (the logic's own benches), `make flow` (bit_recovery through the kit's
stock OpenROAD flow on sky130hd at its slow and fast corners with a 5% derate, printing setup
and hold slack and route violations).

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Yosys with read_slang,
Python 3.11, the sky130A PDK under $PDK_ROOT, and for `make flow` OpenROAD with
OpenROAD-flow-scripts under $FLOW_HOME (default /opt/orfs/flow), KLayout and jq. The flow's
own `make lvs` fails as installed, so flow/run.sh stops at `finish` and no LVS of the logic
is claimed. It is judged by `signoff`, the project's
sign-off command, which runs the benches at the typical, slow and fast corners and holds each
figure to the specification. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending with its reason.

## Layout

```
analog/    one subcircuit per block, and the demodulator top
rtl/       bit_recovery and its benches
flow/      OpenROAD flow configuration, constraints and run script for bit_recovery
benches/   whole-circuit benches and the co-simulation wrapper
viodemod/  measurement code and bench drivers (Python)
size/      gm/ID sweeps and the size report
signoff/   configuration, the locked limits and the open items
doc/       design review and design notes
tests/     pytest cases, their inputs and the planted faults
```
