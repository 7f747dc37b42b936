* comparator kickback: peak disturbance of venv during a decision
* venv is driven from a DC source through 30 MOhm (the detector's output resistance) with
* 120 fF of C_h to vss; vavg sits on 10 pF. The comparator runs with its two-inverter clock
* buffer. Two runs, with the input 1 mV either side of zero, so that both latch outcomes are
* exercised. kick_mv is the largest |v(venv) - source| seen from each rising clk edge to
* 2 us after it (the decision window) over cycles 4..8 of both runs; kick_cycle_mv is the
* same over whole cycles, for information.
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

* venv: DC source through 30 MOhm, 120 fF of C_h
Venvs envs 0 {vcm}
Renv envs inn 30meg
Ch inn 0 120f
* vavg: on 10 pF, from the same level plus the test offset Vid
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
let kmax = -1
let kcyc = -1
let nok = 0
foreach vid 1m -1m
  alter Vid dc=$vid
  tran 1n 92u 0 2n
  let dk = abs(v(inn) - v(envs))
  foreach k 4 5 6 7 8
    let t1 = 2e-6 + $k*10e-6
    let t2 = t1 + 2e-6
    let t3 = t1 + 10e-6
    let kw = -1
    let kc = -1
    meas tran kw max dk from=$&t1 to=$&t2
    meas tran kc max dk from=$&t1 to=$&t3
    if kw >= 0
      let nok = nok + 1
      if kw > kmax
        let kmax = kw
      end
    end
    if kc > kcyc
      let kcyc = kc
    end
  end
  destroy all
end
if nok = 10
  let kmv = kmax*1e3
  let kcmv = kcyc*1e3
  echo "kick_mv = $&kmv"
  echo "kick_cycle_mv = $&kcmv"
else
  echo "kick_mv: FAILED"
end
.endc
.end
