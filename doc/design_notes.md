# Design notes

## Detector

The pair M1/M2 (nfet_01v8, 12/1 um) is a current source whose gates sit at the bias of a
replica of M1 on M3. The replica carries I_ref from the reference, so the no-carrier current
of each half is about thirteen times I_ref and does not depend on the thresholds of M5 or
on vdd. M5 (pfet_01v8_lvt, 12/2 um) is the tail, with its gate on vavg. The loop through the
averaging filter moves vavg until M5 carries exactly the pair's current, so with a carrier
vavg falls and venv stays in range.

The reference is a self-cascode beta multiplier with no resistor. A weak-inversion pair with
a ratio of 8 (4/8 um against 32/8 um) puts U_T ln 8 across the bottom device of a
self-cascode pair (6 x 20 um under 3 x 20 um, W = 1 um), which therefore runs in moderate
inversion, so the current follows mu Cox U_T^2 rather than the thresholds. The pfet mirrors
are 2/16 um. These sizes are four to sixteen times the areas of the first circuit, for
flicker noise. A 50 fF capacitor from vdd kicks the start-up node during the supply ramp,
and the off-state leakage of a wide pfet keeps a dead reference from staying dead. One more
mirror output feeds I_ref to the comparator's preamp (port ibias).

### Gate bias

The replica node vb reaches the pair's gates through a low-pass filter, vbf, and then
through 100 kOhm to each gate. The filter's capacitance is 31 pF on one 70 x 70 um
footprint: 10 pF of cap_mim_m3_1, 10 pF of cap_mim_m3_2 stacked on it, and a 200/20 um
thick-oxide pfet under both, held in accumulation with its gate on vbf and its well on vss
(about 11 pF). Its resistance is one nfet (1/20 um) held at V_DS = 0. That device's gate
sits on yn, one V_GS of a replica device (240/1 um) above vb, and that replica sits in the
replica branch itself, so it carries I_ref and costs no current. The filter device therefore
conducts I_ref / 4800 at the replica's V_GS, and its resistance follows U_T / I_ref rather
than leakage. Both devices sit in a p-well on vb inside deep n-well, so no junction from vbf
leaks to vss. With the first 10 pF the filter's corner (AC from vb to vbf, operating point,
schematic) was 0.83 Hz at tt, 0.66 Hz at ss_cold and 0.63 Hz at ff_hot, against loop
crossovers of 14, 3.8 and 274 Hz; with 31 pF it is about a third of that by the capacitance
ratio, which was not rerun. The capacitance was tripled for the tolerance (below): the
carrier's numerical pump into vbf moves it by charge over C.

A filter that slow would leave vbf tens of millivolts short 50 ms after power-up. A timer
therefore shorts it during start-up: the supply ramp kicks fs high through 5 pF, and while
fs is above vb an lvt nfet (4/0.5 um) connects vbf to vb, so I_ref charges the filter
through the replica. The timer's discharge is two 1/20 um nfets in series that mirror the
replica's bottom device, about I_ref / 12, so fs only starts to fall once the replica
carries I_ref, which is once the filter is charged. The short is lvt because at 1.6 V fs
rises only about 0.62 V above vb. In the ss_cold start-up record (a copy of the startup
bench's deck that also saved fs, schematic) fs stayed at 1.59 V for the first 10 ms, fell
to vb (0.98 V) near 35 ms and was at 0.51 V at 50 ms; the short is fully off at
V_GS = -vb once fs reaches vss. It draws no current in operation.

The averaging filter is one diode-connected pfet_01v8_lvt, drawn as four 16 um sections on
one gate, and 5 pF of cap_mim_m3_1. It conducts through its channel when venv is above vavg,
which is the start-up polarity, and through its drain-well junction the other way. Its well
sits on venv.

## Noise at the comparator input

From the noise bench (.noise of venv - vavg, 20 Hz to 1 MHz, loop closed, preamp on, no
carrier, schematic). The bias network is the reference, the replica, the gate-bias filter,
R_b and the comparator's bias mirror, summed from the device contributions that ngspice
lists (viodemod/noise.py).

| figure | tt | ss_cold | ff_hot | budget |
|---|---|---|---|---|
| total (mV rms) | 1.197 | 1.141 | 1.072 | 1.5 (row), 1 at tt (plan) |
| bias network (mV rms) | 0.125 | 0.125 | 0.100 | 0.5 |
| first circuit, total (mV rms) | 7.35 | 8.33 | 4.48 | |

The pair, its degeneration and the tail M5 now give almost all of the total, so the plan's
1 mV at tt is missed by 0.2 mV. That part is the shot noise of the detector on C_venv
(about 0.75 q V_A / C_venv), which only a larger C_venv lowers, at the cost of envelope
bandwidth. The 1% eye at tt (12.6 mV, pattern bench in the sign-off run) is 10.5 times the
total, above the 8 sigma of the plan. Integrated from 1 Hz instead of 20 Hz (same bench, outside CI) the bias network gives 0.30,
0.39 and 0.10 mV and the totals are 1.24, 1.22 and 1.08 mV, so the band below 20 Hz adds
little.

## Comparator

The comparator decides at both clock edges, four times a bit. The preamp's pair (nfet_01v8,
2/8 um) and its tail run continuously, as before, so its offset and current did not change.
Its drains x1 and x2 feed two integrating output pairs through two pairs of steering cascodes
(0.42/0.5 um): side r (cascode gates on steerr) integrates while clkr is high and side f
(steerf) while clkf is high, and each side's reset pfets hold its outputs at vdd while its
clock is low. Latch r on clkr gives qr and latch f on clkf gives qf. The latch is the
20-device latch of the two-decision design, placed twice and not changed.

| port | meaning |
|---|---|
| clkr, clkf | each side's reset and latch clock: clk and not hold_r, not clk and not hold_f |
| steerr, steerf | cascode gates: steerr = nor(clkf, hold_r), steerf = not steerr |
| outpr, outnr, outpf, outnf | the two output pairs, to latch r and latch f |

The plan gave the preamp the ports clk and clkb. The holds need the cascode gates apart from
the clocks: while side f is held, steerr stays high and steerf low, so side r is the
single-sided preamp of the earlier design with static cascode gates, and only its resets
switch. With cascode gates on the clocks, holding side f would have left the pair's current
no path for half of each clock.

The clock buffer (subcircuit clock_buffer in analog/demodulator.spice) is an inverter and
three NOR gates. The devices that the 5 ns clock edges drive are 0.42/0.5 um, because at
minimum length their crowbar current cost 0.7 nA at tt, and the other pfets are 0.42/0.25 um,
because a 0.42/0.15 um pfet that is off leaks 1.96 nA at ff_hot. A hold changes only while
its side already resets (hold_r at falling edges, hold_f at rising edges), so no gate makes a
short pulse. benches/clock_buffer.sp (outside CI, schematic) found no error in 22 samples of
the truth table at any corner, edges within 3.9 ns of clk, and 0.16 to 0.34 ns between steerr
falling and steerf rising.

Comparator timing bench (benches/comparator_timing.sp, `signoff sim signoff/viodemod.toml
comparator`, schematic): preamp, both latches, clock buffer and wire loads, clock from 1 kOhm
with 5 ns edges, bias from a pfet mirror at the detector's I_ref of each corner.

| figure | tt | ss_cold | ff_hot | budget |
|---|---|---|---|---|
| decision time for 0.5 mV, side r / side f (us) | 0.98 / 0.98 | 1.45 / 1.45 | 0.58 / 0.56 | 2 |
| current with side f held, as after lock (nA) | 20.2 | 16.5 | 31.6 | 25 at tt |
| current with both sides deciding (nA) | 30.8 | 24.5 | 47.7 | |
| kick at venv through 30 MOhm and 120 fF (mV) | 0.30 | 0.25 | 0.36 | 1 |

The kick is a spike of a few ns at each clock edge, when steerr falls about 0.2 ns before
steerf rises and x1 and x2 dip by about 80 mV; venv is back within microvolts 20 ns later.
With 1/1 um cascodes it was 0.61 mV at tt. After lock the unread side decides once a bit
(bit_recovery, below), so the comparator draws between the two current figures.

From benches/comparator_offset.sp and comparator_noise.sp at tt (outside CI, schematic), the
input noise is 0.415 mV rms on side r and 0.416 mV rms on side f (.noise estimate over
integration times of 0.96 and 0.95 us).

### Memory of the comparator

benches/comparator_memory.sp (outside CI, schematic) measures each side's offset after four
decisions of 1 and after four of 0, with venv behind 30 MOhm and 120 fF, by bisection to
31 uV.

| corner | side r, after 1 / after 0 (mV) | side f (mV) | largest difference (mV) |
|---|---|---|---|
| tt | +0.203 / -0.203 | +0.203 / -0.234 | 0.44 |
| ss_cold | +0.141 / -0.172 | +0.141 / -0.172 | 0.31 |
| ff_hot | +0.422 / -0.422 | +0.422 / -0.453 | 0.88 |

The comparator has a small memory, and it favours a change: after a 1 it needs about
+0.2 mV at tt to decide 1 again. Its node is the latch's SR state. The done device of the
previous winner has its source on q or qb at 0 V and loads that latch node during the next
regeneration: forcing q before a decision moves the flip by the same amount whatever the
history, and a copy of the latch with the done devices' sources on vss (a diagnosis, not a
design, because it changes the done function) cut the memory to under 0.05 mV. A dummy done
device on the opposite output would balance it; it was not tried, and the latch is unchanged.
The margin bench therefore trims each side after a 0 and after a 1 and judges the largest
offset (below). The margin runs of samples 1 and 2 at ss_cold print a memory of 0.25 and
0.27 mV, with mismatch.

### The trim of the margin bench

Each mismatch sample's comparator offset is found by bisection on the held difference
vavg - venv with the carrier off, both sides in one run: two forced decisions of 0, a trial
on each side, two forced decisions of 1, a trial on each side. The offset is the difference
measured at the nodes over the first 0.5 us of the trial's integration, and the largest of
the four is judged. Nine steps over 40 mV give 0.08 mV.

The two-decision trim depended on what ran before it (sample 2 at ss_cold: 1.19 mV after the
search and the record, 2.86 mV with the trim alone). Two things were found:

- The trim reported the commanded difference. venv is held through 100 kOhm, and with the
  carrier off the detector's current differs from the tail's by tens of nA at the settled
  level, so the node difference sat -3.8 and -4.0 mV from a command of 0 (ss_cold samples 2
  and 1) and moved 10% more than the command, because the held vavg also moves the tail's
  current. Every comparator offset that the margin bench printed before carried that error,
  about +3.5 mV. The trim now reports the measured difference.
- A deck run by hand with ngspice gives another circuit than the same deck under signoff,
  whose start-up file sets ngbehavior=hsa, with which the kit's models read differently.
  Sample 2's trim deck from the margin bench gave side r -1.05 mV under signoff's start-up
  file and 3.22 mV without it. How the earlier trim-alone deck was run is not recorded, so
  this is the likely cause of the 1.19 against 2.86 mV, not a proven one.

Under signoff's start-up file the trim of sample 2 reads -1.05, 0.95, -0.87 and 1.20 mV
(side r and f after 0 and after 1) in the margin bench, in a deck of its own, twice in one
deck, and after a record, to the last printed digit (schematic, the margin runs and copies
of their decks in build/runs, not committed).

## bit_recovery

bit_recovery reads, at each falling clock edge, qf (taken at the falling edge a clock before)
and then qr (taken at the rising edge between), so it sees a decision every 5 us. A slot is
the position of a decision in the bit, counted modulo four.

- Acquisition counts the changes in a row that fit the preamble 1010: the first after at
  least two unchanged decisions, each further one three to five decisions after the one
  before. Three in a row lock. A change three decisions after the one before lies a slot
  earlier in its bit, so the one before is the later polarity's first new decision; otherwise
  the last change is. The kept decision K is two slots after it, 10 us later on the same
  side. The first preamble bit rises from the idle level and can show no change, so the
  three changes are normally fall, rise, fall, and the lock comes at the fourth preamble bit.
- After reset or an unlock, a side's first decision only sets what the next is compared
  with. Before a packet both sides give a constant decision set by their offset, and an
  earlier cut took a constant 1 against its reset value of 0 as a rise; in the pattern bench
  at tt it locked on it and kept the decision 0.5 us after each data edge, on the next
  crossing.
- After lock the other side is held, except for K-1, the decision 5 us before K, which it
  takes once a bit. hold_f (kept side r) is low from the rising edge 10 us before K to K's
  rising edge; hold_r (kept side f) likewise on falling edges.
- When K and K-1 differ, the crossing lies within 5 us before K. A right lock never sees
  that, because its later polarity crosses at least 5 us before K even after a long run.
  The lock clears, but K has read the new bit, so delivery goes on from K while acquisition
  searches again with a head start of two changes, and it moves to the new K' without a
  strobe too many. Where the strobes of K and K' would fall 10 us apart, the earlier bit is
  dropped; no case of the logic bench does that.
- valid rises on the falling edge that reads K, 5 us after K's edge on side r and 10 us on
  side f, and stays high for one clock with data.

The plan compared K with the decision a clock before it on the same side (K-2). The logic
bench showed that this clears right locks: after a run of 1111 the envelope starts from a
settled level and crosses about 0.3 us later than in the preamble, so at phases near a slot
boundary the later polarity's first new decision moves from K-2 to K-1, and K-2 then reads
the old bit. With a slow symmetric envelope (6.4 us) 39 of 4,000 runs lost 239 bits that way.
The side that is not read cannot tell K-1 from the next decision unless it takes it, which is
why it decides once a bit.

A lock one slot late, with K 15 to 20 us after the crossing and 0 to 5 us before the next,
is never detected: for an envelope that falls a slot after it rises, the earlier polarity of
a right lock sits exactly there. Such locks come only from noise before the preamble or from
a lock left by an earlier packet, and they read right in the logic bench only because its
core model is noiseless. The bench prints them as misplaced bits (decisions under 9.5 us
after the last crossing or under 4.5 us before the next), and does not count them as
failures. Resetting bit_recovery between packets avoids them.

Logic bench (rtl/run_logic.sh, RTL in Icarus): 10,000 runs over the data-to-clock phase in
0.05 us steps across a whole bit, five envelopes (0.8, 3.2 and 6.4 us symmetric, 0.5 us rise
with 7.5 us fall and the reverse), five lead-ins (idle at 0, idle at 1, noise, noise up to the
first bit, and the first bit invisible), and a second packet at another phase after each first
one with no reset between. 0 failures and 0 unknown outputs after reset. Of the first packets
no run loses a bit, and 32 and 46 of the 2,000 runs of the two noise lead-ins carry misplaced
bits; of the second packets about 36% do.

Synthesised (rtl/synth.sh): 201 cells, 25 flops. Four flops run after lock (phase, locked and
data on the falling edge, hold_f on the rising edge) with the clock gate's latch, and the
rest sit behind the gate. The logic current (benches/logic/record_current.sh, synthesised
netlist as kit cell transistors on a nominal record after lock) is 18.1 nA at tt, 14.4 nA at
ss_cold and 38.4 nA at ff_hot. The two-decision logic drew 22.2 nA at tt and 31.7 nA at
ff_hot in the pattern bench.
Registered valid and hold_r took it to 22.9 nA, and synthesis then shared the phase logic with
the search so that the search toggled after lock (19.6 nA); both were mended.

## Corner table

From `signoff sim signoff/viodemod.toml operating` at each corner on b8c6a57 (31 pF
gate-bias filter), schematic, no carrier, loop closed, with the comparator's preamp on venv
and vavg. Headroom is the drain-source voltage above saturation. The bandwidth is the -3 dB
point of the venv impedance above the loop's corner. I_ref is the current of the
reference's pfet diode, and it and the filter's corner come from the earlier runs with the
10 pF filter. The start-up, phase margin, noise, eye and supply current rows come from the
sign-off run of .ci/run on 87a3cbd (four decisions a bit, schematic).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| I_ref (nA) | 2.22 | 2.00 | 2.46 |
| detector and preamp current (nA) | 79.3 | 75.5 | 85.7 |
| pair current, no carrier (nA) | 58.8 | 57.5 | 62.5 |
| vb = vbf (V) | 0.868 | 0.975 | 0.722 |
| vavg (V) | 1.443 | 1.104 | 1.791 |
| venv resistance (MOhm) | 28.0 | 28.4 | 20.4 |
| envelope bandwidth (kHz) | 33.7 | 30.3 | 49.8 |
| headroom M1 / M3 / M5 (mV) | 1009 / 349 / 310 | 626 / 400 / 454 | 1416 / 277 / 134 |
| gm/ID M1 / M5 (1/V) | 27.4 / 19.9 | 30.0 / 20.8 | 23.9 / 18.6 |
| venv - vavg from leakage (uV) | -0.11 | 0.00 | 0.00 |
| gate-bias filter corner with 10 pF (Hz) | 0.83 | 0.66 | 0.63 |
| loop phase margin (deg) | 159 | 154 | 128 |
| start-up error at 50 ms (mV) | 2.16 | 4.83 | 0.08 |
| noise at the comparator input (mV rms) | 1.20 | 1.15 | 1.08 |
| eye at 3% MI, 200 mV (mV) | 57.7 | 65.9 | 36.8 |
| eye at 1% MI, 200 mV (mV) / over the noise | 18.3 / 15.2 | 20.6 / 18.0 | 11.9 / 11.1 |
| supply current at 3% MI, 200 mV (nA) | 130.3 | 125.6 | 152.2 |

Against the plan's budgets, M5's headroom at ff_hot (134 mV) is under 150 mV, and the
comparator's current at ff_hot is over 25 nA, both left for the corners. The pair's current
stays within 0.98 and 1.06 times its tt value, well inside 0.6 to 1.6. The 1% figures at
ss_cold and ff_hot belong to the stretch row, which the sign-off run prints. At ff_hot the
supply current at 3% MI is 152.2 nA, of it 124.2 nA analog and 28.0 nA logic, where the
two-decision circuit of b8c6a57 drew 190.6 nA with the same detector; that difference was
not traced in the four-decision change.

vavg is within 50 mV of its final value by 50 ms, but venv - vavg, which the comparator
reads, settles far later at tt and ss_cold, and decisions made before then are wrong.

### Crossings

Each crossing ran once outside CI, on b08bc4a (schematic), with `signoff sim signoff/viodemod.toml
pattern --at amp=0.2 --at mi=0.03` and the noise bench at the same settings, the corner's
process, res and cap taken from the named corner and vdd or temp overridden by `--at`.

| crossing | bit errors | eye at 3% MI (mV) | supply current (nA) | of it logic (nA) | noise (mV rms) |
|---|---|---|---|---|---|
| ff, 1.6 V, 70 C (ff_hot at 1.6 V) | 0 | 24.6 | 137.7 | 20.1 | 1.05 |
| ss, 1.98 V, 0 C (ss_cold at 1.98 V) | 0 | 50.8 | 154.7 | 24.7 | 1.17 |
| tt, 1.8 V, 0 C | 0 | 49.2 | 127.7 | 22.7 | 1.15 |
| tt, 1.8 V, 70 C | 0 | 36.9 | 145.4 | 22.2 | 1.24 |

Every crossing demodulates the pattern without error. The eye follows the process and the
temperature, not the supply: ff at 1.6 V has the ff_hot eye and ss at 1.98 V the ss_cold
eye. The logic's current follows the supply, because its flops spend CV^2 a cycle.

### Budgets at ff_hot

The first circuit's review found four figures over budget at ff_hot. They were measured
again on b08bc4a (schematic).

| figure | budget | ff_hot | run |
|---|---|---|---|
| loop crossover (Hz) | 300 | 278 | stability bench |
| comparator input noise (mV rms) | 0.5 | 0.57 | comparator noise block bench, ff, 1.98 V, 70 C, 2.46 nA bias |
| comparator offset sigma, untrimmed (mV) | 2 | 2.09 | margin bench, 8 samples at ff_hot, 200 mV, 3% MI |
| logic current (nA) | 20 | 31.7 | pattern bench, sign-off run of b8c6a57 (22.2 at tt) |

The crossover is now met. The margin run kept margin_ok at 1 in all 8 samples, with eyes of
22.7 to 25.2 mV and eye centres under 1 mV, so the offset's sigma is at its budget rather
than over it, within the trim's uncertainty of about 2 mV. The comparator's noise rises at
ff_hot because its integration time falls to 0.55 us. The logic's six ungated flops take
CV^2 a cycle, and at 1.98 V that is 31.7 nA. Even at tt it is over the 20 nA share, which
the 150 nA row still absorbs (133.4 nA). The last three stay listed in signoff/pending.

## Tolerance

The whole-circuit decks run at reltol 1e-5 and trtol 70 with a 0.35 ns maximum step, and
print both. `make tolerance` runs the first five bits of the margin pattern (125 us, samples
1 and 2 at ss_cold, 3% MI, schematic) at that reltol and at 1e-6, and prints the largest
change of vavg - venv at the kept decisions.

With four decisions a bit (`make tolerance` on the working tree of the four-decision change,
schematic), the record holds the first six bits, because the kept decision needs a rise and a
fall, and the kept decisions lie 15.5 us into their bits rather than 10.5 us:

| record | change (mV) | change at each kept decision, 40 to 140 us (mV) |
|---|---|---|
| sample 1 | 1.23 | 0.33, 0.54, 0.74, 0.93, 1.03, 1.23 |
| sample 2 | 1.00 | 0.29, 0.44, 0.59, 0.75, 0.82, 1.00 |

That is over the 1 mV of the plan. The change grows by about 0.2 mV a bit along the record,
twice the rate of the two-decision circuit below, and is the same at the same time into the
record for 1 and 0 bits, so it is the pump into the gate-bias filter again, which the
long-record walk also shows. The tolerance is listed in signoff/pending.

With the 31 pF gate-bias filter (`make tolerance` on bed79a4, 27.7 CPU-minutes for the four
records, schematic):

| record | change (mV) | decisions at 1e-5 / 1e-6 (mV) |
|---|---|---|
| sample 1 | 0.69 | 35.98 / 35.70, 36.25 / 35.85, 36.50 / 35.97, 26.29 / 25.61, -32.93 / -33.62 |
| sample 2 | 0.61 | 35.97 / 35.73, 36.25 / 35.89, 36.48 / 36.01, 26.84 / 26.24, -33.13 / -33.74 |

Both changes are under 1 mV, so the check holds. The change still grows along the record,
from 0.28 mV at the first decision to 0.69 mV at the fifth, the same for 1 and 0 bits: the
pump into vbf is cut by the capacitance, not removed. Over the 286 to 430 us of a pattern
record the same rate would give about 1.5 to 2.2 mV, which was not run. Attempt 3 below also
found that a comparison with 1e-6 understates the error of the benches' setting.

With the 10 pF filter it replaced (20-device latch, 2 ns trim step, 31 CPU-minutes):

| record | change (mV) | decisions at 1e-5 / 1e-6 (mV) |
|---|---|---|
| sample 1 | 1.71 | 36.6 / 36.0, 37.3 / 36.3, 37.9 / 36.7, 28.4 / 26.8, -30.8 / -32.5 |
| sample 2 | 1.42 | 36.3 / 35.8, 36.9 / 36.1, 37.5 / 36.4, 28.4 / 27.0, -31.1 / -32.5 |

That change grew along the record the same way: the carrier's numerical pump charged the
gate-bias filter at 1e-5 and the filter, which has no DC path but its device of about
19 GOhm, integrated it. The same check with a 21-device latch that was not kept (below)
gave 2.00 and 1.72 mV.

Runs that led to these settings (first three bits of margin sample 1 at ss_cold without
mismatch, 60 us, schematic, vavg - venv at the three kept 1 decisions):

| reltol, trtol, maximum step | decisions (mV) | vbf moved (uV) | CPU (s) |
|---|---|---|---|
| 1e-4, 7, 0.35 ns | 37.5 / 39.7 / 40.6 | 292 | 169 |
| 1e-5, 7, 0.35 ns | 31.8 / 34.1 / 34.4 | 18 | 408 |
| 1e-6, 7, 0.35 ns | 31.3 / 33.5 / 33.7 | -11 | 656 |
| 1e-5, 70, 0.35 ns | 32.0 / 34.4 / 34.7 | 35 | 173 |
| 1e-6, 70, 0.35 ns | 31.7 / 34.0 / 34.3 | 15 | 431 |
| 1e-5, 70, 0.5 ns | 32.1 / 34.5 / 35.0 | 46 | 170 |
| 1e-5, 200, 0.7 ns | 34.3 / 37.4 / 38.4 | 200 | 87 |

The source of the drift was found in a detector-only deck (ss_cold, steady carrier, venv and
vavg held, 30 us, schematic). About 4.3 pA flows into vbf at reltol 1e-5, 0.72 pA at 1e-6
and 0.23 pA at 1e-7, and a source holding vbf takes the same steady current, so vbf is not
settling. The current is the same with R_b as an ideal 100 kOhm or 1 MOhm resistor, it
vanishes when M1 and M2 take their gates from a buffer so that g1 and g2 see only linear
capacitors, and it falls 11 times at half the carrier amplitude. It is therefore the
numerical error of the pair's nonlinear gate charge under the carrier, which acts as a DC
current at each gate and which R_b carries into vbf. The kit's res_high_po has no voltage
coefficient in this model, so the resistor rectifies nothing. A larger R_b does not help, and
splitting R_b with 2 pF at its middle lowered the current by only 25%. In the whole circuit
the pump is 3 to 12 times larger than in the detector alone, for reasons not found.

Attempts on the tolerance:

1. reltol 1e-5 and trtol 70 for every whole-circuit deck (above): 2.0 mV over 125 us.
2. Three times the filter capacitance on the same area (a second MIM, cap_mim_m3_2, stacked
   on the first, and a 200/20 um thick-oxide pfet under them as a MOS capacitor, 34 pF in
   all). The change of the decisions between reltol 1e-5 and 1e-6 fell from 0.81 to 0.33 mV
   over a 120 us record without mismatch, and the noise rose by 0.5%. At ss_cold, though,
   I_ref could not charge 34 pF before the start-up short opened, vbf was left 80 mV low,
   and vavg was still 55 mV off at 50 ms. A 4 x I_ref charger switched by the timer left
   vbf 13 mV above vb (start-up error 11.7 mV), and a follower from the replica gate passed
   only I_ref / 8 (47 mV). Not kept. A charger that stops at vb's final level is the next step.
3. Between reltol 1e-6 and 1e-7 the same record still moved by 1.16 mV, more than between
   1e-5 and 1e-6, so comparing with 1e-6 understates the error of the benches' setting.
4. The capacitance of attempt 2 (31 pF: the two stacked MIMs and the MOS capacitor) with a
   start-up timer that discharges through a mirror of the replica's bottom device, so that
   the short stays on until the replica carries current, and an lvt short. make tolerance
   gave 0.69 and 0.61 mV (above), the start-up error at ss_cold is 4.81 mV at 50 ms
   (startup bench, schematic, against 3.04 mV with 10 pF), and the noise bench gave 1.203,
   1.146 and 1.076 mV rms at tt, ss_cold and ff_hot (bias network 0.128, 0.130 and
   0.106 mV). Kept.

## Data-to-clock phase

`make phase` runs the pattern bench with the data edges moved against the decision clock,
from 0 to 4.5 us ahead of a rising clock edge in 0.5 us steps. Four decisions repeat every
5 us, so these leads span every phase. It ran outside CI, on the four-decision schematic
(the circuit of aa6ee11; the tt and ss_cold runs from 2.5 us and all ff_hot runs with this
change's logic-current deck, which moves that figure by 0.01%, CPU time), at tt with 200 mV
and 1% MI, at ss_cold with 200 mV and 3% MI, and at ff_hot with 600 mV and 3% MI. The kept
decision's time after the data edge is as the pattern bench prints it (kept_decision_us).

| lead (us) | tt, 1%, 200 mV: errors / eye (mV) / kept (us) | ss_cold, 3%, 200 mV | ff_hot, 3%, 600 mV |
|---|---|---|---|
| 0.0 | 0 / 18.19 / 15 | 0 / 65.57 / 15 | 0 / 224.33 / 15 |
| 0.5 | 0 / 18.27 / 15.5 | 0 / 65.88 / 15.5 | 0 / 224.43 / 15.5 |
| 1.0 | 0 / 18.32 / 16 | 0 / 66.17 / 16 | 0 / 220.92 / 11 |
| 1.5 | 0 / 18.38 / 16.5 | 0 / 66.40 / 16.5 | 0 / 220.80 / 11.5 |
| 2.0 | 0 / 18.44 / 17 | 0 / 66.61 / 17 | 0 / 220.67 / 12 |
| 2.5 | 0 / 17.61 / 12.5 | 0 / 62.88 / 12.5 | 0 / 220.56 / 12.5 |
| 3.0 | 0 / 17.77 / 13 | 0 / 63.50 / 13 | 0 / 220.45 / 13 |
| 3.5 | 0 / 17.91 / 13.5 | 0 / 64.03 / 13.5 | 0 / 220.32 / 13.5 |
| 4.0 | 0 / 18.03 / 14 | 0 / 64.52 / 14 | 0 / 220.21 / 14 |
| 4.5 | 0 / 18.13 / 14.5 | 0 / 64.92 / 14.5 | 0 / 224.91 / 14.5 |

No lead makes a bit error at any of the three settings. The worst tt 1% eye over the leads
is 17.61 mV, 14.7 times the noise estimate at tt (1.20 mV rms, noise bench), against the
plan's 8, so eye_near_crossing is met and left signoff/pending. The kept decision lies 11 to
17 us after the data edge, at least 3 us from either crossing, and it steps back by one slot
(5 us) where the first decision after the edge starts to see the new bit: between 2.0 and
2.5 us at tt and ss_cold, and between 0.5 and 1.0 us at ff_hot, 600 mV, where the envelope
crosses within a microsecond. Within each slot the eye grows with the kept decision's time
into the bit, by about 0.12 mV a microsecond at tt, because the envelope is still settling
(its bandwidth is 33.7 kHz at tt, a time constant of 4.7 us).

Where a rising edge makes the kept decision (leads 2.5 to 4.5 us at tt and ss_cold, 1.0 to
4.5 us at ff_hot) the logic draws about 2 nA more than where a falling edge makes it: 20.2 to
20.3 nA at tt against 18.3 nA, 16.4 to 16.6 nA at ss_cold against 14.6 nA, and 30.6 to 30.7 nA at
ff_hot against 28.0 nA. At tt that is over the plan's 20 nA for the logic, and it stays in
signoff/pending (logic_current_side_r); the supply current at tt stays at most 132.4 nA, under
the specification's 150.

With two decisions a bit (6ae4dc2, 31 pF filter, schematic, tt, 1% MI, leads 0.5 to 9.5 us
over a whole clock) no lead made an error either, but the eye fell from 18 to 5.7 mV at a
1.5 us lead, 4.7 times the noise estimate. bit_recovery kept the decision one clock after
the first decision that saw a change. While the data edge led the clock by less than the
envelope's crossing time (between 1.5 and 2 us), the first decision after the edge did not
see it yet, so the one after that was kept, and it fell that lead into the next bit, where
the next transition had already begun. With two decisions a bit the logic knows the
crossing only to within a clock, so no rule for the kept decision stays clear of both
crossings at every phase, which is why the comparator now decides at both clock edges.

## Layout

layout/demodulator.py draws each leaf with gdstk, taking the devices from Magic's sky130
generators in one batch run, and `make layout` writes build/gds. Each leaf has its own
configuration of kind analog (signoff/LEAF.toml) with its area and one bench row on the
block alone, all judged on the extracted leaf. The figures below come from those runs on
32ba741.

| leaf | area (um2) | row on the leaf, extracted |
|---|---|---|
| averaging_filter | 3,008 | capacitance at vavg 4.76 to 5.94 pF over the corners |
| envelope_detector | 22,364 | pair current 34.2 to 51.3 nA (42.6 at tt) |
| comparator_preamp | 1,026 | supply current 10.8 to 11.3 nA |
| comparator_latch | 986 | no wrong decision in four, inputs from ideal ramps |

The leaves take 27,384 um2 of the plan's 30,000, and the detector alone takes 22,364, most
of it the 70 x 70 um filter stack, the 50 x 50 um timer capacitor and the 138 um mirror row.

- Matching: the pair and the degeneration each as four fingers in `D A B B A B A A B D`
  with dummies; xmna and xmnb as nine equal 4/8 um units with xmna in the centre; the
  pfet mirror in one row with dummies; the comparator's pair interdigitated with dummies.
- The filter stack is drawn directly, because the generators' via arrays overlap when
  two MIMs are stacked. met4 is shared by xcf's top plate and xcf2's bottom plate, so
  xcf2's top plate is vss and the schematic lists it first.
- xcfm is nine 22.2/20 um units in abutted guard rings, because one three-finger device
  left its middle more than 15 um from an n-tap (LU.3).

The drawn reference does not give the schematic's current. xmnb is eight units of xmna's
width in layout, where the schematic had one 32 um device in another model bin, so I_ref
falls from 2.23 to 1.72 nA at tt and from 1.97 to 1.22 nA at ss_cold (detector bias bench,
schematic against extracted). The schematic has to be rewritten as units and the reference
re-centred before the whole-circuit rows move onto the extracted leaves, so the models
configuration still simulates the schematics. With the extracted leaves (not in CI) the
noise at the comparator input is 0.95, 0.92 and 0.80 mV rms at tt, ss_cold and ff_hot, and
the stability bench gives a crossover of 3.05 kHz at tt, 1.75 kHz at ss_cold and 209 Hz at
ff_hot, which is not yet explained.

The drawn comparator fails in place as well. Driven by the drawn preamp, the drawn latch
makes no decision at ff_hot. While clk is high XDp is off and the done node dn floats, so
the falling ckb couples it below vdd, and the preamp-return pfets XPu1 and XPu2 then conduct
and hold the preamp outputs up. The drawn leaves also lose decisions at ss_cold. On the
drawn leaves the 3% MI rows therefore fail at ff_hot, at 200 and at 600 mV, and at ss_cold
at 200 mV.

The comparator's offset was run at tt with benches/comparator_offset.sp on copies that
include the extracted cells (outside CI). The schematic gives 0.005 mV. The first drawn
preamp gave +3.4 mV, and its 0.28 fF from clk to the cascode source x1 alone caused it, so
x1 and x2 now run on equal buses shielded from clk (0.001 fF each), and the preamp alone
gives -0.33 mV. The drawn latch alone gives +1.32 mV and both cells +1.16 mV. Its clk and
dn couple unequally onto inp and inn (0.36 against 0.45 fF and 0.24 against 0.31 fF), and
without those couplings the latch gives 0.39 mV, so they are the next thing to balance.

The top cell's script places the leaves by their pins, but it stops on the drawn preamp,
whose inp and inn pins lie closer than the 1.5 um it needs between pins on one edge. The
wire-load capacitors of analog/demodulator.spice stay until the top cell is extracted,
because signoff's LVS refuses ideal elements.

## CPU time

Measured on this machine (8 cores, one thread each) with /usr/bin/time around `signoff sim`,
one thread per ngspice run, schematic, reltol 1e-5, trtol 70. CPU time grows when the cores
are shared, so each figure names the load it was taken under. Every step evaluates every device,
and each step takes three Newton iterations at 32 steps a carrier period.

| run | CPU time | load | budget |
|---|---|---|---|
| pattern, tt, 1% MI, search, record and logic deck, 31 pF filter | 16.4 min | 8 runs on 8 cores | 15 min |
| pattern, tt, 1% MI, 10 pF filter (b4cf763) | 11.9 min | 2 runs and two idle helpers | 15 min |
| pattern, ff_hot, 3% MI, 10 pF filter (b4cf763) | 12.0 min | the same | 15 min |
| margin, one sample at ss_cold (search, record, trim), mean of 2, 31 pF filter | 7.8 min | 8 runs on 8 cores | 5 min |
| make tolerance, four 125 us margin records, 31 pF filter | 27.7 min | 2 to 7 runs | |
| startup, ss_cold, 31 pF filter | 7.2 min | 7 runs | |
| stability, noise, operating, one corner | under 30 s | | |
| flow, bit_recovery through OpenROAD | 1.8 min | 3 runs | |
| logic benches | under 1 s | | |

A pattern run fits its 15 CPU-minutes on a half-loaded machine and is 9% over it on a full
one, and a margin sample is 56% over its 5. The record is nine tenths of a margin sample,
and its cost is set by the 0.35 ns step that the carrier needs over 286 us and by the
detector's and reference's devices, which evaluate at every step. The 20-device latch cut
the cost of a whole-circuit step by 22 to 29%, but the logic-current deck at reltol 1e-5
added about 2 minutes to a pattern run and the trim's 2 ns step added to a margin sample.
Device bypass (failures below) and a larger maximum step (tolerance runs above) did not
help. The 40 margin samples are two thirds of the CPU time of CI. .ci/run on a fresh clone
took 99 minutes on 8 cores for fc5dd8e (562 CPU-minutes, the spec check 82 minutes and the
planted faults 13), and 68 minutes for b8c6a57 with the 31 pF filter (402 CPU-minutes, the
spec check 55 minutes and the planted faults 10.5), against the plan's 60.

With four decisions a bit the sign-off run of .ci/run on aa6ee11 did not finish within CI's
120 minutes. On this machine its pattern runs took 26 to 27 minutes each with eight runs on
the 8 cores, against the bench's 30-minute time-out: about 10 minutes of record and 16 of the
logic-current deck, which the second latch's decisions and the 201-cell netlist had made the
larger part. The runs below were taken on the decks of that run (margin sample 1 at ss_cold,
the tt, 1% MI logic deck), under /usr/bin/time or ngspice's rusage, with four to eight other
runs on the cores.

| change | CPU time | figure |
|---|---|---|
| logic deck as it was (sparse 1.6, reltol 1e-5) | 16.7 min | 18.3145 nA |
| KLU | 9.9 min | 18.3139 nA |
| KLU and device bypass (kept) | 7.0 min | 18.3168 nA |
| KLU, bypass and trtol 20 | 5.4 min | 18.3695 nA |
| KLU, bypass and reltol 3e-5 | 5.3 min | 18.3530 nA |
| gear at reltol 1e-4 | 19.0 min | 98.61 nA |
| margin record, 30 us, 0.35 ns maximum step | 43.9 s | 85,864 steps, 57 rejected |
| the same with KLU | 43.3 s | venv the same within 5 uV |
| the same, 0.5 ns maximum step | 42.3 s | 16,198 rejected, venv 13 mV higher at 30 us |
| the same, 0.7 ns maximum step | 46.0 s | 23,044 rejected, venv 18 mV higher |
| margin trim, nine steps at 2 ns (kept), after a 3 us record | 106 s | offsets of sample 1: -0.92, -0.12, -0.65, 0.05 mV |
| the same at 5 ns | 50 s | r_one -0.13 mV (sample 1), +0.60 against -0.87 mV (sample 2) |
| the same at 10 ns | 35 s | r_one -0.58 mV (sample 1), f_zero 0.85 against 0.95 mV (sample 2) |

The logic deck now runs with KLU and device bypass, which keeps its figure within 0.01%; the
looser settings moved it by 0.2 to 440%. The record is set by its 0.35 ns maximum step (a step
every 0.349 ns), and a larger maximum only trades accepted steps for rejected ones and moves
venv; KLU gains nothing on a matrix of that size. A margin sample takes about 9 minutes with
eight runs on the cores: the settled-level search 33 s, the record 416 s and the trim 87 s.
The trim's step stays at 2 ns, since 5 and 10 ns moved the offsets by up to 1.5 mV. The
margin record's decisions also show that its worst 0 is the last one in every sample
(35 samples of that run), because the record walks; a shorter margin pattern would cut the
cost but read a larger eye, so it waits for the walk over a long record (design review).

.ci/run on a fresh clone of 87a3cbd, with that logic deck, took 94 minutes on 8 cores: 7 for
the set-up and pytest (6.7 minutes, of it 4.2 and 3.1 for the two logic-current cases in a
run outside CI), 71 for the spec check and 16 for the planted faults. A pattern run took
16.5 minutes with eight runs on the cores and a margin sample about 9.5. The spec check is bound by CPU time: its nine pattern runs,
40 margin samples and three start-up runs add up to about 560 CPU-minutes, 70 minutes on
8 cores, and the margin samples are two thirds of it. The faults take 16 minutes because
the planted pseudo-resistor fault reruns the 9-minute start-up bench at three corners, two
at a time. That is under CI's 120 minutes and over the plan's 60, and stays listed as
cpu_budget.

## Failures met and their fixes

- **Reference spread by a decade.** The first reference (bottom self-cascode device
  0.42/120 um, top 4 times wider) left the bottom device in weak inversion, where the
  self-cascode sets no current. I_ref was 56 pA at tt, and 0.39 to 29 nA over the corners
  after a first resize. The top device was made half the bottom's width-to-length, which
  moves the bottom device into moderate inversion. I_ref is now 2.45 nA at tt, 0.78 times
  that at ss_cold and 1.27 times at ff_hot (operating point, schematic).
- **BSIM4 stops at ss for narrow long nfets.** nfet_01v8 at W = 0.42 um and L of 18 um or
  more stops with "Pclm is not positive" at the ss corner. The long devices are 1.25 um wide.
- **Start-up of the averaging filter too slow.** Harrison's symmetric pair of regular pfets
  charged C_avg at about 9 pA at tt, so vavg was 0.9 V short of its operating point after
  50 ms. Two lvt elements in series were still 80 mV short at ss_cold. One lvt element sees
  the whole start-up voltage, so its channel conducts exponentially more. With four 16 um
  sections, vavg is 3 mV from its operating point at 50 ms at ss_cold, and the loop's
  crossover at ff_hot is 243 Hz without the comparator's load (stability deck, schematic).
- **Tank with no DC path.** The coil and the detector's coupling capacitors left rfp and rfn
  floating, so the operating point failed silently into a transient one. 10 MOhm to ground
  from each pin now centres the tank.
- **Control-language comparison.** In an ngspice .control block, `>` redirects output to a
  file, so `let below = $i > 0` wrote a file named 0 and the search never bracketed. The
  search uses `gt`.
- **Rectified current depends on the time step.** With the carrier, the average pair
  current at 0.7 ns steps was 4.7 nA (7%) above its value at 0.1 ns, and a charge-pumping
  error moved vb by 1 mV over 150 us, which drifted venv by tens of millivolts. At 0.35 ns
  the error was 0.3 nA and the drift 0.07 nA over 40 us. These figures were taken at the
  default reltol of 1e-3 and are the same numerical error as the charge pump below. At
  reltol 1e-5 the truncation error sets steps of about 0.1 ns under the 0.35 ns maximum;
  the benches still run at the default reltol, for the CPU time that 1e-5 costs (below),
  and the settled-level search uses the same step and tolerance as the record.
- **d_cosim cannot be reset.** After an ngspice `reset`, the Icarus run reports that it has
  already run, and the logic then does nothing. The pattern bench runs the settled-level
  search in one deck and the record, with bit_recovery, in a second one.
- **Noise at venv from the bias.** The .noise estimate at venv (20 Hz to 1 MHz, tt, loop
  closed, no carrier) is 9.1 mV rms. The reference's weak-inversion pair and mirrors and
  the replica dominate, because vb reaches venv with a gain of about 118 through the pair
  and the high-impedance node. C_vb was raised from 0.5 to 4 pF, which filters the white
  part above 1.4 kHz. The flicker part needs a filter below the loop's high-pass corner,
  which the start-up time limits, and larger reference devices. The gate-bias filter and
  its start-up short (Detector) did both, below.
- **The planted junction fault is no longer caught.** Dropping the junction areas of the
  pseudo-resistor (tests/faults/pseudo_resistor_no_junctions.patch) leaves the start-up
  error at ss_cold at 2.99 mV against 3.04 mV, because the start-up charge now flows through
  the channel. With the 31 pF gate-bias filter it gives 1.25 mV against 4.81 mV (sign-off run
  of ad5a531), still far under the 50 mV bar. The fault stays in the configuration and is
  listed as a miss.
- **The whole circuit left its settled start.** With the transistor comparator and the
  carrier on, venv fell by over 100 mV within 3 us of the record's start while vb rose by
  8 mV/us, and the record stopped. The level held with either venv or vavg held, with
  either comparator input on a fixed source, with the carrier off, or with a behavioural
  comparator, and neither a finer time step nor a filter at the comparator's input changed
  it. The cause was the record's operating point: the SR stage of the latch has a
  metastable solution, and the operating point of the whole circuit landed on it with q
  at mid-rail. q swung between 0.5 and 1.97 V while it resolved, and that disturbance
  reached venv. The whole-circuit decks now start q at 0 V, and the record starts from
  the search's own held state, rather than from initial conditions alone (which left the
  ss_cold operating point without convergence). The hold was first let go 1 ns after the
  operating point, while the tank was still building up from rest; venv then started
  8.6 mV off and took 20 us to come within 2 mV (margin sample 1 at ss_cold, schematic).
  Letting go after 1 us, 19 time constants of the tank, brought the residual of two
  margin samples at reltol 1e-5 to -0.78 and -0.03 mV; it goes in with the tighter
  tolerance below.
  The start-up bench ramps the supply from zero, so its latch resolves by itself.
- **venv drifted under the carrier: a numerical charge pump.** With the two fixes above,
  venv still left its settled level within microseconds at tt, faster once the comparator
  had decided with its inputs apart, and the record stopped. The cause was numerical. The
  carrier drives about 28 uA through each C_in into the pair's gates, whose bias comes
  through R_b from vb, a node of about 14 MOhm (4 pF) that nanoamperes set. At ngspice's
  default reltol of 1e-3 and 0.35 ns steps, the accepted Newton residuals and the
  integration error there added up to a false current of about 0.44 nA into vb: in the
  first 6 us of the tt pattern record, vb rose 110 uV/us, and vb reaches venv with a gain
  of about 100. A finer step alone (0.2 ns) or gear integration did not remove it, and a
  0 V source inserted to probe a current changed the numerics enough to hide it, so the
  comparator had been suspected first. With the same 60 us record of one margin
  sample at ss_cold (schematic, seed of sample 1, trtol 1, steps about 0.1 ns set by the
  truncation error), vb moved 0.52 mV at reltol 1e-4 and under 0.02 mV at 1e-5, and
  vavg - venv at the end of the first 1 bit was 47.4, 34.2 and 34.0 mV at reltol 1e-4,
  1e-5 and 1e-6. At reltol 1e-5 with trtol 7 it was 35.2 mV, and with the tank replaced by
  its resonant resistance, so that the 0.35 ns maximum set the step, vb still crept 0.1 mV.
  The tt pattern run at reltol 1e-4 (schematic) ran to its end but drifted about 1 mV per
  bit and gave 8 bit errors, with 138.8 nA of supply current. At reltol 1e-5 and trtol 1
  (the value ngspice forces once d_cosim is in a deck), two margin samples at ss_cold
  (schematic, seeds 1 and 2, `signoff sim ... margin --samples 2`) both gave margin_ok 1,
  with eyes of 38.2 and 49.5 mV, eye centres 1.3 to 4.0 mV and comparator offsets 2.7 and
  6.7 mV. Pattern runs at that tolerance at tt (1%), ss_cold and ff_hot (3%) did not finish
  within the pattern bench's 60-minute limit on one ngspice run, with up to seven runs
  sharing 8 cores, so no
  pattern figure exists yet at the tolerance that removes the pump. At about 7 CPU-seconds
  per simulated microsecond, a CI run would take about 4 hours on 8 cores (CPU time,
  above), so the decks still ran at the default reltol. The comparator's own reference
  was removed and the decks now run at reltol 1e-5 and trtol 70 (Tolerance, CPU time).
- **Bias noise through the gate bias.** With vb taken to the gates through 100 kOhm and 4 pF
  on vb, the noise bench gave 7.35 mV rms at tt, 7.1 mV of it from the reference and the
  replica (half from the flicker of the 1/2 um weak-inversion unit). vb now reaches the
  gates through the 10 pF filter above, and the reference devices are larger. The total is
  1.20 mV at tt with 0.125 mV from the bias network.
- **Narrow pfet for a small current.** A first filter took its bias current from a separate
  pfet mirror output 0.42/20 um. At ss it stops BSIM4's parameter check ("Pclm is not
  positive"), as the narrow long nfet did, and at tt it gave 3.6 nA where the width ratio
  said 0.4 nA, from the narrow-width effect. The filter device's gate now comes from a
  replica in the replica branch, which needs no extra current.
- **ngspice's gmin pulled vbf down.** With the filter device's body on vss, the 1 pS that
  ngspice puts across each junction pulled vbf 2.4 mV below vb with one device and 33 mV
  with three in series. Lowering gmin to 1e-15 fixed the offset but the operating point of
  the whole circuit then failed at reltol 1e-5. The filter device and its replica now sit in
  a p-well on vb inside deep n-well, which gives no junction voltage at vbf and no offset
  (46 uV at tt, operating point).
- **Larger reference, higher current.** Lengthening the weak-inversion pair from 2 to 8 um
  raised I_ref from 2.45 to 3.1 nA at tt. The self-cascode devices went from 1.25 to 1 um
  wide, which gives 2.22, 2.00 and 2.46 nA at tt, ss_cold and ff_hot, a flatter spread than
  before (0.71 to 1.33 times tt).
- **Filter too slow for start-up.** With the corner near 1 Hz and no short, vavg was 38.6 mV
  from its operating point at 50 ms at ss_cold and still moved 1.8 mV in the last 5 ms
  (startup bench), so the row failed as still moving. The timer short (fs) fixed it: 1.6,
  3.0 and 0.16 mV at tt, ss_cold and ff_hot.
- **Start-up read on a clock edge.** The startup bench read vavg at 45 and 50 ms, which are
  falling clock edges, and one ff_hot run read a 1.2 mV kick of the preamp there and failed
  as still moving. It now averages vavg over the clock period before each instant.
- **The charge pump moved to vbf.** The filter's node has no DC path but the filter device,
  so the carrier's numerical pump now integrates there. Over a 60 us margin record at
  ss_cold (first 3 bits, schematic, without mismatch), vbf moved 292 uV at reltol 1e-4, 18 uV at
  1e-5 and -11 uV at 1e-6 (trtol 7), and the decisions at reltol 1e-4 were 6 mV off those at
  1e-6. At 1e-5 they were within 0.7 mV. The truncation test matters as well: with trtol 200
  vbf moved 200 uV and the decisions 4 mV. trtol 70 at reltol 1e-5 moved vbf 35 uV and the
  decisions stayed within 0.5 mV of reltol 1e-6 at trtol 70 and within 1.0 mV of reltol 1e-6
  at trtol 7. The benches use reltol 1e-5 and trtol 70.
- **Device bypass.** ngspice's bypass option saved 17% of the CPU time but moved the
  decisions by 13 mV, because it skips the detector's devices whose voltages change little
  at each step. It is not used.
- **Data read at the valid edge.** The pattern bench read data at the rising edge of valid,
  but the logic changes data on the same clock edge, so the bridges' 5 ns edges gave a
  random bit. The tt and ss_cold runs at reltol 1e-5 reported 6 errors while q had been
  right at every decision. The bench now reads data halfway through each valid pulse; the
  same records then gave no error. The 8 errors of the earlier run at reltol 1e-4 are
  likely the same fault.
- **A smaller latch with an erratic trim.** A 21-device latch (an nfet equalizer for reset,
  its supply taken from clk) met the block benches at every corner (decision time 0.95,
  1.38 and 0.55 us) and cut the whole circuit's transient CPU time by 40%. In the margin
  bench, though, its trim search gave comparator offsets of -18.5 to +18.3 mV over the first
  nine samples, and the same sample's trim gave -11.4 mV with 50 ns steps and +20 mV (the end
  of the span) with 1 ns steps, against 1.9 and 2.0 mV with the first latch. Its decision is
  a race at the moment its supply comes on, which the step decides. The first latch is kept.
- **No lock at 600 mV.** At 600 mV and 3% MI the envelope rose within 0.5 us of a data edge
  but fell a clock later, so at tt and ff_hot the rising bits first appeared on one decision
  phase and the falling bits on the other. The phase rule moved the phase at each such edge,
  never locked within the preamble, and the pattern bench found no valid strobe for the
  first counted bit. bit_recovery now keeps its phase for a change on the kept edge three
  clocks after a change on the lead edge with none between (the falling edge of such a
  record) and counts it toward lock. A change on the kept edge one clock after a change on
  the lead edge moves the phase, after lock too, because the kept decision then already
  sees the next bit. The logic bench adds records with a fast rise and a slow fall, and the
  reverse, at every phase. The pattern runs at 600 mV then gave no errors (eye 238 mV at tt
  and 214 mV at ff_hot, schematic). The logic draws 26.7 nA instead of 16.1 nA on the same
  tt, 1% MI decision stream (one more flop clocked after lock and nine more cells), over the
  plan's 20 nA, and the supply current at tt, 1% MI is 141.0 nA.
- **CI over its 120 minutes with four decisions a bit.** The sign-off run of aa6ee11 did not
  finish within CI's limit. Its pattern runs took 26 to 27 minutes against the bench's 30,
  16 of them in the logic-current deck, where evaluating every transistor of the 201 cells at
  each Newton step took 77% of the time (rusage of a 60 us run). The deck now runs with KLU and device bypass, 7.0 in
  place of 16.7 CPU-minutes with its figure within 0.01%, and .ci/run took 94 minutes on
  87a3cbd (CPU time).
- **A logic current ten times too high.** With the 20-device latch the pattern bench at tt
  printed 221 nA of logic current. The logic's deck ran at ngspice's default reltol, and after
  the last falling clock edge the trapezoidal rule rang and held a false 14 uA for the last
  4.5 us of the record. The same decision stream gave 5 to 14 nA in every 10 us window before
  it. The deck now runs at reltol 1e-5, where the average agrees within 3% between trap and
  gear and for maximum steps of 10 ns to 0.5 us (22.2 to 22.7 nA on that stream, 18.0 to
  18.1 nA on the stream of the earlier latch over its last 200 us). It costs about 2
  CPU-minutes a pattern run.
- **A 20-device latch.** The second attempt at a smaller latch has no clocked supply or
  equalizer, so its decision is set by the preamp outputs alone. It decides 0.5 mV at every
  corner, and a whole-circuit step costs 22 to 29% less CPU time than with the 38-device
  latch. Its first SR stage, with hold pfets straight from vdd, drew 57 nA at tt because
  each write fought a hold pfet for about 50 ns, and a 20 um long limiter failed BSIM4's
  parameter check at ss (Pclm not positive), so the limiter is 15 um long. A 20 fF capacitor
  between the latch nodes, tried to slow the regeneration for the trim, left both nodes at
  0.55 V where the done node tripped on them, and was dropped.
- **A larger gate-bias filter that did not start at ss_cold.** Tripling the filter's
  capacitance for the tolerance left vbf 80 mV low at ss_cold, because the timer, fed from
  the reference, opened the short before I_ref had charged 34 pF, and vavg was still 55 mV
  off at 50 ms. A 4 x I_ref charger left vbf 13 mV high and a follower from the replica
  gate passed too little current (Tolerance, attempt 2). The timer now discharges through a
  mirror of the replica's bottom device, so the short holds until the replica carries
  current, and the short is an lvt device that still turns on at 1.6 V. The ss_cold
  start-up error is 4.81 mV at 50 ms (startup bench, schematic) and make tolerance gives
  0.69 mV (Tolerance, attempt 4).
- **A bit dropped at 600 mV, ff_hot, after the filter grew.** In the sign-off run of
  ad5a531 (31 pF gate-bias filter, schematic) the pattern run at ff_hot, 600 mV and 3% MI
  stopped with no valid strobe for bit 13. During the preamble the rising and the falling
  envelope both appeared at the second decision after a data edge, and bit_recovery locked
  on that. Over the record vavg - venv at the decisions rose from +135/-97 mV to
  +176/-76 mV, so the rising edges moved to the first decision after a data edge. At the
  0 of 1 0 1 the kept decision then already read the next 1, and the phase moved after
  lock. A move to the earlier phase puts two bits into one clock, and the logic drops one
  of them, so the comment that claims no bit is lost holds only before lock. The same
  record passed with the 10 pF filter (sign-off run of fc5dd8e), and the cause of the drift
  is not found. The plan keeps the phase fixed after lock. Either the drift or the
  acquisition's choice of phase has to be fixed, so the row is listed in signoff/pending
  with these figures.

  Second attempt, on b0c8019 (schematic). The run was repeated with the gate-bias nodes
  saved, at reltol 1e-5 and at 1e-6 (VIODEMOD_RELTOL_SCALE=0.1). At 1e-5 vbf rose 1.5 mV
  over the 430 us record, because the Newton residuals at the gates leave about 5 uV of
  DC between each gate and vbf, about 0.1 nA into the 31 pF. At 1e-6 vbf moved only
  0.2 mV, yet the run failed the same way at bit 13, and vavg - venv still went from
  +138/-94 mV to +167/-77 mV. So the drift is the loop settling from the search's
  constant carrier to the modulated one, and it is not what drops the bit. The cause is the
  kept decision's place. At 600 mV and ff_hot the envelope rises within 0.5 us of a data
  edge, while it takes longer than that to fall. The kept decision lies 0.5 us after the
  next data edge, so a 0 before a 1 is read at vavg - venv between -10 and +13 mV, on the
  crossing, and the falling ones read the old bit at +56 to +95 mV. Where it read +13 mV
  (bit 12 of the record, 255 us) the kept decision took the next 1, and the phase moved.
  Neither the tolerance nor the filter is the fix. It is the same two-decisions-a-bit
  limit as eye_near_crossing, here at the stated phase, so both rows stay listed.
