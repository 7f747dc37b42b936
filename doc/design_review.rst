Design review of the plan
=========================

The plan was reviewed before any design work by reading and hand calculation, without
simulation. A second reading of the plan and the specification added four cases
(R10 to R13). R14 to R17 came from simulating the first circuit, and R18 from the pattern
runs at 600 mV. Each line gives the failing case, its severity, the fix and the test or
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
       every phase. The whole-circuit phase sweep (make phase) is listed as open.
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
     - Open, listed in signoff/pending as phase_sweep: the whole-circuit sweep (make
       phase) has not been run, and a 0.05 us sweep of the logic bench fails in narrow
       windows near the crossing time.
   * - R11
     - With no carrier, q toggles on noise, acquisition can lock on either phase, and a
       lock on the wrong phase would never be corrected.
     - Loses every bit until a reset
     - After lock, three successive changes on the kept edge move the phase, and so does a
       change on the kept edge one clock after a change on the lead edge (see R18). A
       single wrong kept decision never moves a lock; a wrong lead decision followed by a
       right one does, at the rate of decision errors.
     - Delivered: the logic bench adds random decisions before the preamble at every
       phase and envelope time constant.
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
     - Partly delivered: the logic bench's records with a fast rise and a slow fall (and
       the reverse) at every phase pass, and 600 mV passes at tt and ss_cold. At ff_hot the
       kept decision, 0.5 us after the next edge, sits on the rising envelope's crossing
       and a bit is lost (signoff/pending, errors_3pct_corners).
