Design review of the plan
=========================

The plan was reviewed before any design work by reading and hand calculation, without
simulation. A second reading of the plan and the specification added four cases
(R10 to R13). R14 to R17 came from simulating the first circuit, and R18 from the pattern
runs at 600 mV. R19 and R22 to R28 came from the review of the corners and the drawn leaves,
which moved the design to four decisions a bit. Each line gives the failing case, its severity, the fix and the test or
run that covers it. "Delivered" names what this version of the project runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Trip-point bias (pair gates and tail both on vavg) puts vdd minus three thresholds
       across the detector, so its current spreads from 1/50 of typical at ss_cold to
       38 times at ff_hot and the envelope bandwidth collapses when slow and cold.
     - Blocks the design
     - Pair gates biased from a replica of M1 on M3 fed by a nanoampere reference
       (self-cascode beta multiplier, no resistor). The tail M5 stays on vavg as the
       loop's control device.
     - Delivered: pattern bench printing analog_current_na at every corner,
       errors_3pct_corners, and the corner table in the design notes.
   * - R2
     - The logic draws tens of nA (about 2.6 nA a flop at 100 kHz), which the RTL in
       d_cosim does not draw, so supply_current_typical would pass falsely.
     - Loses a binding row with a false pass
     - At most 8 flops clocked after lock, acquisition counters clock-gated. The pattern
       bench simulates the synthesised netlist as kit cell transistors on the same clock
       and decision stream and adds its current.
     - Delivered: supply_current_typical with logic_current_na printed beside it.
   * - R3
     - An error d in the preset vavg puts (1+A) d at the comparator and decays with the
       loop's high-pass time constant, far longer than a record.
     - Loses mismatch_margin
     - The settled level is searched with the carrier on inside every run and sample
       (venv and vavg held together, the tail current balanced against the pair's
       carrier-averaged current), and the residual is printed.
     - Delivered: settle_residual_mv in the pattern and margin benches.
   * - R4
     - The preamp's gate-drain overlap kicks the small venv node during its own decision,
       an offset of 5 to 9 mV against a 5 mV half-eye at 1% MI.
     - Loses errors_1pct_typical and mismatch_margin
     - Cascoded or neutralised preamp input pair, C_venv of 150 to 200 fF, and a 1 mV
       budget measured with venv driven by the detector itself.
     - Delivered: kick_mv and eye_center_mv in the margin bench, the comparator's kick
       bench, errors_1pct_typical.
   * - R5
     - The start-up figure passes when vavg is frozen, because the final value is taken
       from the end of the run.
     - A binding row passes falsely
     - The final value is the operating point of the same netlist, and the run fails on
       a dead reference or a level still moving by more than 1 mV over the last 5 ms.
     - Delivered: startup_settle at every corner, and the planted fault that drops the
       pseudo-resistor's junction areas.
   * - R6
     - The gain law used the differential amplitude inside I0, and a slope fitted from DC
       or at one amplitude misses the other by 23 to 36%.
     - Loses model_gain_agreement
     - Law written in the gate amplitude a_g, slope fitted from a 90 MHz detector bench at
       200 and 600 mV.
     - Not built yet: the model, listed in signoff/pending.
   * - R7
     - A decision kept at the data edge reads the old bit with part of the eye while the
       printed eye still looks healthy.
     - Degrades margin
     - bit_recovery keeps the decision one clock after the phase where new bits first
       appear, and the eye is measured at the decisions actually kept.
     - Delivered: the pattern bench at a 0.5 us data-to-clock lead, the logic bench over
       every phase, and make phase at three settings (R19).
   * - R8
     - Detector noise at venv is about 0.75 q V_A / C_venv, so 1 mV needs C_venv above
       110 fF, which the trip-point bias could not allow at ss_cold.
     - Degrades margin, loses the stretch BER row
     - C_venv of 150 to 200 fF, allowed by the reference-set current.
     - Delivered: the .noise estimate in the design notes. The BER model is not built.
   * - R9
     - pfet_01v8's threshold near 1.06 V at ss_cold leaves no drain-source voltage for the
       pair at 1.6 V.
     - Blocks ss_cold
     - M5 is pfet_01v8_lvt, checked by the operating-point table of make size.
     - Delivered: the corner table in the design notes and errors_3pct_corners at ss_cold.
   * - R10
     - With a slow envelope (25 kHz, crossing about 4.4 us after an edge), a data edge
       1.8 to 4.4 us before a rising clock edge makes the phase rule keep a decision that
       lies a few microseconds into the next bit, with under half of the eye left.
     - Degrades margin at 1% MI
     - Not fixed yet. Deciding on both clock polarities during acquisition needs the
       comparator to fire on either edge. The envelope bandwidth measured at tt
       (operating bench) shortens the window, and the logic bench sweeps every phase in
       0.5 us steps.
     - Superseded by R19: with four decisions a bit the logic bench's 0.05 us sweep has no
       failure, and make phase runs at three settings.
   * - R11
     - With no carrier, q toggles on noise, acquisition can lock on either phase, and a
       lock on the wrong phase would never be corrected.
     - Loses every bit until a reset
     - In the two-decision logic, three successive changes on the kept edge moved the
       phase. With four decisions a bit the phase never moves after lock, and a wrong lock
       clears instead (R24).
     - Delivered: the logic bench's random decisions before the preamble at every phase and
       envelope, now covered under R24.
   * - R12
     - Junction leakage at vavg has to flow through the pseudo-resistor, so the true
       settled state has venv - vavg = I_leak R_p, which a search to zero removes.
     - Could lose mismatch_margin when hot
     - The pseudo-resistor's well sits on venv, so no well leakage reaches vavg. The
       operating point gives the leakage offset directly.
     - Delivered: filter_offset_uv in the operating bench at every corner.
   * - R13
     - The drawn top-level wires (clk next to venv) are only checked by DRC and LVS, so a
       1 fF coupling that kicks venv by 12 mV would pass every extracted row.
     - Loses errors_1pct_typical once drawn
     - The assembled top cell, with the clock buffer, is to be extracted with coupling
       capacitance and the binding pattern rows run on that netlist.
     - Not built yet: the leaves are drawn and extracted in their own configurations, and
       the top cell's script does not yet assemble them (signoff/pending, top_extraction).
   * - R14
     - The reference and replica that set vb gave 7.1 of the 7.2 mV rms at the comparator
       input (.noise of venv - vavg, 20 Hz to 1 MHz, tt), because the gate bias took vb
       through 100 kOhm only. At 1% MI that is about one sigma per half-eye, which the
       noiseless transient benches never show.
     - Loses errors_1pct_typical on silicon, and the stretch BER row
     - vb reaches the gates through a filter of 31 pF (two stacked MIMs and a thick-oxide
       MOS capacitor on one footprint) and a weak-inversion device held at V_DS = 0 whose
       gate follows a replica, so its corner (0.6 to 0.8 Hz over the corners with the first
       10 pF, about a third of that now) tracks I_ref rather than leakage. The reference
       devices are four to sixteen times larger. A timer fed from a mirror of the replica
       holds the filter shorted until the replica carries current, about 35 ms at ss_cold.
     - Delivered: comparator_input_noise at every corner with bias_noise_mv_rms printed
       beside it (noise bench), the planted fault gate_bias_unfiltered that ties the gates
       to vb and fails that row, and startup_settle at every corner.
   * - R15
     - The carrier drives microamperes through C_in into nodes that nanoamperes bias. At
       reltol 1e-3 the residuals pumped about 0.4 nA into vb and every whole-circuit record
       left its settled level. At 1e-5 a record was converged but cost 7 CPU-seconds per
       simulated microsecond.
     - No whole-circuit row could be judged
     - The benches run at reltol 1e-5 and trtol 70, and make tolerance reruns one short
       margin record at a tenth of that reltol. The comparator takes its bias from the
       detector's reference, which removed 48 of its 56 devices, the reference's unit
       devices are merged, and the latch has 20 devices instead of 38.
     - Delivered: errors_1pct_typical in CI, the reltol and trtol printed by the pattern
       and margin benches, the CPU table in the design notes, and make tolerance, which
       moves the decisions by 0.69 mV against 1 mV since the gate-bias filter has 31 pF
       (it was 1.71 mV with 10 pF). The remaining error is that of the pair's gate charge
       under the carrier, integrated on the filter, and it still grows along a record
       (design notes, Tolerance).
   * - R16
     - Dropping the pseudo-resistor's junction areas moves the ss_cold start-up error only
       from 3.04 to 2.99 mV (4.81 to 1.25 mV with the 31 pF gate-bias filter), because
       C_avg charges through the channel, so the planted start-up fault is not caught.
     - A planted fault no longer guards its row
     - None to the design, which is right. The fault stays in as a listed miss, and a
       circuit fault in the new gate-bias path is added.
     - Listed in signoff/pending; gate_bias_unfiltered guards comparator_input_noise.
   * - R17
     - At ff_hot the comparator's offset sigma (3.0 mV, 8 samples), its input noise
       (0.53 mV), the loop's crossover (325 Hz) and the logic's current (24.7 nA) were over
       their budgets.
     - Degrades margin when hot
     - With the corners, after the first circuit is judged in CI.
     - Partly met, on the schematic: crossover 278 Hz. Open and listed as ff_hot_budgets:
       offset sigma 2.09 mV (8 samples), noise 0.57 mV, logic 31.7 nA (design notes,
       Budgets at ff_hot).
   * - R18
     - At 600 mV the envelope rises within 0.5 us of a data edge and falls a clock later,
       so rising and falling bits first appear on different decision phases and the phase
       rule never locked at tt and ff_hot.
     - Loses errors_3pct_corners at 600 mV
     - A change on the kept edge three clocks after a change on the lead edge keeps the
       phase during acquisition and counts toward lock. A change on the kept edge one clock
       after a change on the lead edge moves the phase, locked or not.
     - Superseded by R19 and R25: the two-decision rule lost a bit at ff_hot, 600 mV,
       because its kept decision sat on the rising envelope's crossing.
   * - R19
     - With two decisions a bit the logic knows a crossing only to within a clock, so the
       kept decision lies 10 to 20 us after it and at some data-to-clock phase on the next
       crossing: at ff_hot, 600 mV and 3% MI a bit was lost at the benches' 0.5 us lead, and
       at tt and 1% MI the eye fell from 18 to 5.7 mV at a 1.5 us lead.
     - Loses errors_3pct_corners, and the 1% eye at some phases
     - Four decisions a bit on the same clock: the preamp steers its pair's current into two
       integrating output pairs, the latch is placed twice, and bit_recovery keeps the
       decision two slots after the later polarity's first new decision.
     - Delivered: errors_3pct_corners at every corner and both amplitudes (schematic), make
       phase at three settings (design notes, Data-to-clock phase), the logic bench's
       0.05 us phase sweep, and the planted fault bit_recovery_first_change, which keeps the
       first new decision and fails the logic bench.
   * - R22
     - CI took 76 minutes on 8 cores, over the plan's 60, with the extraction and a second
       latch still to come. With four decisions a bit it did not finish within its
       120 minutes, because the logic-current deck took 16.7 CPU-minutes a pattern run.
     - Over the CPU budget, and CI fails by its time-out
     - The margin sample's trim runs nine bisection steps instead of twelve, for both sides
       at once. The logic-current deck runs with KLU and device bypass, 7.0 CPU-minutes
       with its figure within 0.01%. Larger record and trim steps were run and cost as much
       or moved the figures (design notes, CPU time).
     - Open: .ci/run prints its time, 94 minutes on 8 cores for 87a3cbd, and the CPU table
       records each run (signoff/pending, cpu_budget).
   * - R23
     - The margin bench's comparator trim gave 1.19 mV for one sample after its search and
       record and 2.86 mV alone.
     - 2 mV of uncertainty on a 2 mV offset budget
     - The comparator memory bench measures each side after ones and after zeros: the latch's
       SR state moves the next threshold by 0.31 to 0.88 mV over the corners, too little to
       explain the difference. The trim reported the commanded difference, while the
       100 kOhm hold of venv left the node about 4 mV from it, and a deck run outside
       signoff, without its start-up file (ngbehavior=hsa), reads another circuit: sample 2
       gave -1.05 mV under it and 3.22 mV without it. The trim now reports the measured
       difference, forces two decisions before its trials, and judges the largest of both
       sides after a 0 and after a 1. Under the start-up file the same sample's trim agrees
       to the digit alone, twice, after a record and in the bench.
     - Delivered: comparator_memory_mv and the four trials printed by the margin bench,
       mismatch_margin, and the memory bench at three corners (design notes, Memory of the
       comparator).
   * - R24
     - A lock taken on noise before the preamble, or left by an earlier packet, is never
       left once the phase cannot move after lock.
     - Loses every bit of a packet
     - The kept decision K is compared with K-1, which the unread side takes once a bit; a
       difference clears the lock, delivery goes on from K, and acquisition searches again.
       Comparing K with the same side's K-2, as planned, cleared right locks after long runs.
     - Delivered: the logic bench's lead-ins (noise, idle at 0 and at 1, noise up to the
       first bit) and a second packet at another phase, 0 failures in 10,000 runs. Locks one
       slot late stay undetected and are printed as misplaced bits.
   * - R25
     - At 600 mV the envelope rises within 0.5 us of a data edge and falls a slot later, so
       the two polarities first show the new bit on different decisions.
     - No lock on the preamble at 600 mV
     - Acquisition takes the later of the two first new decisions, and K is two slots after
       it.
     - Delivered: make phase at ff_hot, 600 mV, and the logic bench's asymmetric envelopes
       (0.5 us rise with a 7.5 us fall, and the reverse).
   * - R26
     - The second latch and the clocked cascodes take the comparator from 20.8 to about
       31 nA at tt.
     - Over the comparator's 25 nA budget
     - After lock the unread side is held except for K-1, and while a side is held the other
       side's cascode gates are static. The steering cascodes are 0.42/0.5 um.
     - Delivered: comparator_current (timing bench, side f held: 20.2 nA at tt, 30.8 nA with
       both sides deciding) and supply_current_typical with the logic's share printed.
   * - R27
     - The drawn leaves take 27,384 of the 30,000 um2 before the second latch and the
       steered outputs.
     - Loses the area row of the top cell
     - The comparator cells go under a MIM capacitor (metal 3 and above) in the top cell.
       The drawn preamp with both output pairs takes 1,080 um2 (1,026 before).
     - Not built yet: the top cell (signoff/pending, demodulator:spec:area).
   * - R28
     - A clock 100 ppm off the data rate moves the kept decision towards the next data edge,
       which at ss_cold it reaches after about 650 bits, not the 2,500 that the 5 us slot
       suggests.
     - Limits the packet length
     - The datasheet takes the packet length from make phase's lead range at ss_cold.
     - Partly delivered: make phase at ss_cold (design notes); the datasheet is not built
       (signoff/pending, datasheet).
