* comparator input offset by bisection
* The differential input vid = vavg - venv is set by the DC source Vid (altered between
* transient runs, so the circuit, and a mismatch sample, stays the same). Each run lasts
* four clock cycles; the decision of the fourth cycle is read from q just before its
* falling clk edge. q = 1 means vid is above the offset. The bracket is checked first
* (q must be 1 at +range and 0 at -range), then 12 bisection steps narrow it to about 10 uV.
* comparator_offset_mv is the input at which q flips (q = 1 for vid above it).
* venv is driven through 30 MOhm with 120 fF of C_h, vavg sits on 10 pF, as in the demodulator.
.param vdd=1.8
.param vcm={vdd-0.45}
* detector reference current: 2.2n at tt, 2.0n at ss_cold, 2.5n at ff_hot
.param ibias=2.2n
.temp 27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../analog/comparator_preamp.spice
.include ../analog/comparator_latch.spice

Vdd vdd 0 {vdd}

* clock buffer
Vck ck0 0 pulse(0 {vdd} 2u 5n 5n 4.995u 10u)
Rck ck0 ck1 1k
XB1n ckb ck1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1
XB1p ckb ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
XB2n clk ckb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB2p clk ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Cwclk clk 0 10f

* bias current: the detector's pfet mirror, its diode twin fed from an ideal source
* The diode twin runs from its own supply, so that i(Vdd) counts only the comparator's leg.
Vddr vddr 0 {vdd}
Iref pref 0 {ibias}
XBd pref pref vddr vddr sky130_fd_pr__pfet_01v8 w=2 l=16
XBo ibias pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16

* inputs
Venvs envs 0 {vcm}
Renv envs inn 30meg
Ch inn 0 120f
Vavgs avs 0 {vcm}
Vid avs2 avs dc 0
Ravg avs2 inp 30meg
Cavg inp 0 10p

Xpre vdd 0 clk ibias inp inn outp outn comparator_preamp
Xlat vdd 0 clk outp outn q qb comparator_latch
Cwop outp 0 2f
Cwon outn 0 2f

.control
set num_threads=1
option method=gear reltol=1e-4
let range = 20e-3
let lo = -range
let hi = range
let ok = 1
let qv = -1
* bracket check: q must be 1 at +range
alter Vid dc=$&hi
tran 1n 36.95u 0 2n
let qv = -1
meas tran qv find v(q) at=36.9u
let vh = v(vdd)[0]/2
if qv < vh
  let ok = 0
end
destroy all
alter Vid dc=$&lo
tran 1n 36.95u 0 2n
let qv = -1
meas tran qv find v(q) at=36.9u
let vh = v(vdd)[0]/2
if qv < 0
  let ok = 0
end
if qv > vh
  let ok = 0
end
destroy all
if ok = 1
  let n = 0
  while n < 12
    let mid = (lo + hi)/2
    alter Vid dc=$&mid
    tran 1n 36.95u 0 2n
    let qv = -1
    meas tran qv find v(q) at=36.9u
    let vh = v(vdd)[0]/2
    if qv < 0
      let ok = 0
    end
    if qv > vh
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let n = n + 1
  end
end
if ok = 1
  let off = (lo + hi)/2*1e3
  echo "comparator_offset_mv = $&off"
else
  echo "comparator_offset_mv: FAILED (bracket not confirmed or a run failed)"
end
.endc
.end
