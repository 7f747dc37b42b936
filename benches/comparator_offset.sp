* comparator input offset of each side by bisection
* The differential input vid = vavg - venv is set by the DC source Vid (altered between
* transient runs, so the circuit, and a mismatch sample, stays the same). Each run lasts
* four clock cycles; side r's fourth decision is read from qr just before the falling clk
* edge, and side f's from qf just before the next rising one. q = 1 means vid is above the
* offset. Each bracket is checked first (q must be 1 at +range and 0 at -range), then 12
* bisection steps narrow it to about 10 uV. comparator_offset_r_mv and comparator_offset_f_mv
* are the inputs at which qr and qf flip, and comparator_offset_mv is the larger of the two.
* venv is driven through 30 MOhm with 120 fF of C_h, vavg sits on 10 pF, as in the demodulator.
.param vdd=1.8
.param vcm={vdd-0.45}
* detector reference current: 2.2n at tt, 2.0n at ss_cold, 2.5n at ff_hot
.param ibias=2.2n
.temp 27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../analog/comparator_preamp.spice
.include ../analog/comparator_latch.spice
.include ../analog/demodulator.spice

Vdd vdd 0 {vdd}

* clock, from a 1 kOhm source with 5 ns edges, both sides running
Vck ck0 0 pulse(0 {vdd} 2u 5n 5n 4.995u 10u)
Rck ck0 clk 1k

* bias current: the detector's pfet mirror, its diode twin fed from an ideal source
* The diode twin runs from its own supply, so that i(Vdd) counts only the comparator's leg.
Vddr vddr 0 {vdd}
Iref pref 0 {ibias}
XBd pref pref vddr vddr sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBo ibias pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inputs
Venvs envs 0 {vcm}
Renv envs inn 30meg
Ch inn 0 120f
Vavgs avs 0 {vcm}
Vid avs2 avs dc 0
Ravg avs2 inp 30meg
Cavg inp 0 10p

Xclock vdd 0 clk 0 0 clkr clkf steerr steerf clock_buffer
Xpre vdd 0 clkr clkf steerr steerf ibias inp inn outpr outnr outpf outnf comparator_preamp
Xlatr vdd 0 clkr outpr outnr qr qrb comparator_latch
Xlatf vdd 0 clkf outpf outnf qf qfb comparator_latch

* wire loads, as in the demodulator
Cwinn inn 0 5f
Cwinp inp 0 5f
Cwclkr clkr 0 5f
Cwclkf clkf 0 5f
Cwsr steerr 0 3f
Cwsf steerf 0 3f
Cwopr outpr 0 2f
Cwonr outnr 0 2f
Cwopf outpf 0 2f
Cwonf outnf 0 2f

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vdd) v(qr) v(qf)
* Results pass between runs as variables, because each run's vectors stay in its own plot.
set range = 20e-3
set ok = 1
foreach side 0 1
  if $side eq 0
    set q = qr
    set read = 36.9u
  else
    set q = qf
    set read = 41.9u
  end
  set lo = -$range
  set hi = $range
  set held = 0
  foreach vid $hi $lo
    alter Vid dc = $vid
    tran 1n 42u 0 2n
    let vh = v(vdd)[0]/2
    let qv = -1
    meas tran qv find v($q) at=$read
    let right = (qv gt vh) eq ($vid gt 0)
    let held = $held + right
    set held = "$&held"
  end
  if $held eq 2
    repeat 12
      let mid = ($lo + $hi)/2
      set mid = "$&mid"
      alter Vid dc = $mid
      tran 1n 42u 0 2n
      let vh = v(vdd)[0]/2
      let qv = -1
      meas tran qv find v($q) at=$read
      if qv lt 0
        set ok = 0
      end
      if qv gt vh
        set hi = $mid
      else
        set lo = $mid
      end
    end
    let off = ($lo + $hi)/2*1e3
    if $side eq 0
      set off_r = "$&off"
    else
      set off_f = "$&off"
    end
  else
    set ok = 0
  end
end
if $ok eq 1
  let comparator_offset_r_mv = $off_r
  let comparator_offset_f_mv = $off_f
  let comparator_offset_mv = comparator_offset_r_mv
  if abs(comparator_offset_f_mv) gt abs(comparator_offset_r_mv)
    let comparator_offset_mv = comparator_offset_f_mv
  end
  print comparator_offset_r_mv comparator_offset_f_mv comparator_offset_mv
else
  echo "comparator_offset_mv: FAILED (bracket not confirmed or a run failed)"
end
.endc
.end
