* comparator timing, current and kickback: preamp, both latches and the clock buffer
.param vdd=1.8
.param vid=0.5m
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include analog/comparator_preamp.spice
.include analog/comparator_latch.spice
.include analog/demodulator.spice

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK AND HOLDS
* hold_f follows the 0/1 level of hold; hold_r stays low
vck clock_source 0 pulse(0 {vdd} 2u 5n 5n 4.995u 10u)
rck clock_source clk 1k
vhold hold 0 dc 0
bholdf hold_f 0 v = v(vdd) * v(hold)

* BIAS
* the detector's pfet mirror, its diode twin fed from an ideal source on a supply of its own,
* so that i(vdd) counts only the comparator's leg. The reference is picked by the supply: the
* detector's own mirror gives 2.23, 1.97 and 2.52 nA at tt, ss_cold and ff_hot, so a crossing
* run with another corner's supply takes that corner's current.
vddr vddr 0 {vdd}
iref pref 0 {vdd < 1.7 ? 1.97n : vdd > 1.9 ? 2.52n : 2.23n}
xbd pref pref vddr vddr sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbo ibias pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUTS
* mode 1: a step of +-vid that changes 3.5 us after each rising edge, so that each side's input
* alternates from one of its decisions to the next, through 1 kOhm; mode 0: a constant input,
* venv through the detector's output resistance and C_h, vavg on 10 pF (the kick runs)
vcm cm 0 {vdd-0.45}
vmode mode 0 dc 1
vstep step 0 pulse({vid} {-vid} 5.5u 5n 5n 9.995u 20u)
vstill still 0 dc 1m
bavg avg_source 0 v = v(cm) + 0.5 * v(mode) * v(step) + (1 - v(mode)) * v(still)
benv env_source 0 v = v(cm) - 0.5 * v(mode) * v(step)
ravg avg_source vavg 1k
renv env_source venv 1k
cavg vavg 0 10p
ch venv 0 120f

* COMPARATOR
xclock vdd 0 clk 0 hold_f clkr clkf steerr steerf clock_buffer
xpreamp vdd 0 clkr clkf steerr steerf ibias vavg venv outpr outnr outpf outnf comparator_preamp
xlatchr vdd 0 clkr outpr outnr qr qrb comparator_latch
xlatchf vdd 0 clkf outpf outnf qf qfb comparator_latch

* WIRE LOADS
cwire_venv venv 0 5f
cwire_vavg vavg 0 5f
cwire_clkr clkr 0 5f
cwire_clkf clkf 0 5f
cwire_steerr steerr 0 3f
cwire_steerf steerf 0 3f
cwire_outpr outpr 0 2f
cwire_outnr outnr 0 2f
cwire_outpf outpf 0 2f
cwire_outnf outnf 0 2f

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vdd) v(clk) v(qr) v(qf) v(venv) v(env_source) vdd#branch

* Results pass from one run to the next as variables, because each run's vectors stay in its own plot.

* BOTH SIDES RUNNING
* decisions of cycles 3 to 6, each q edge; q must follow the input within 4.5 us
tran 0.5n 62u 0 0.5n
let half = v(vdd)[0] / 2
set half = "$&half"
let found = 0
let worst_r = 0
let worst_f = 0
foreach k 2 3 4 5
  let start_r = 2e-6 + $k * 10e-6 - 0.5e-6
  let start_f = start_r + 5e-6
  set start_r = "$&start_r"
  set start_f = "$&start_f"
  let delay_r = -1
  let delay_f = -1
  meas tran delay_r trig v(clk) val=$half td=$start_r rise=1 targ v(qr) val=$half td=$start_r cross=1
  meas tran delay_f trig v(clk) val=$half td=$start_f fall=1 targ v(qf) val=$half td=$start_f cross=1
  if delay_r gt 0 and delay_r lt 4.5e-6
    let found = found + 1
    if delay_r gt worst_r
      let worst_r = delay_r
    end
  end
  if delay_f gt 0 and delay_f lt 4.5e-6
    let found = found + 1
    if delay_f gt worst_f
      let worst_f = delay_f
    end
  end
end
meas tran supply_both avg i(vdd) from=12u to=62u
let current_both = -supply_both
set found = "$&found"
set worst_r = "$&worst_r"
set worst_f = "$&worst_f"
set current_both = "$&current_both"

* SIDE F HELD
alter vhold dc = 1
tran 0.5n 62u 0 0.5n
let found = $found
let worst_held = 0
foreach k 2 3 4 5
  let start_r = 2e-6 + $k * 10e-6 - 0.5e-6
  set start_r = "$&start_r"
  let delay_r = -1
  meas tran delay_r trig v(clk) val=$half td=$start_r rise=1 targ v(qr) val=$half td=$start_r cross=1
  if delay_r gt 0 and delay_r lt 4.5e-6
    let found = found + 1
    if delay_r gt worst_held
      let worst_held = delay_r
    end
  end
end
meas tran supply_held avg i(vdd) from=12u to=62u
let current_held = -supply_held
set found = "$&found"
set worst_held = "$&worst_held"
set current_held = "$&current_held"

* KICKBACK
* largest |v(venv) - source| from each clock edge to 2 us after it, cycles 5 to 9, both signs
alter vhold dc = 0
alter vmode dc = 0
alter ravg resistance = 30meg
alter renv resistance = 30meg
set kick_worst = -1
set kick_cycle_worst = -1
set kick_windows = 0
foreach input 1m -1m
  alter vstill dc = $input
  tran 1n 92u 0 2n
  let disturbance = abs(v(venv) - v(env_source))
  let kick_worst = $kick_worst
  let kick_cycle_worst = $kick_cycle_worst
  let kick_windows = $kick_windows
  foreach k 4 5 6 7 8
    foreach edge 0 5e-6
      let from = 2e-6 + $k * 10e-6 + $edge
      let until = from + 2e-6
      let whole = from + 5e-6
      set from = "$&from"
      set until = "$&until"
      set whole = "$&whole"
      let kick_window = -1
      let kick_phase = -1
      meas tran kick_window max disturbance from=$from to=$until
      meas tran kick_phase max disturbance from=$from to=$whole
      if kick_window ge 0
        let kick_windows = kick_windows + 1
        if kick_window gt kick_worst
          let kick_worst = kick_window
        end
      end
      if kick_phase gt kick_cycle_worst
        let kick_cycle_worst = kick_phase
      end
    end
  end
  set kick_worst = "$&kick_worst"
  set kick_cycle_worst = "$&kick_cycle_worst"
  set kick_windows = "$&kick_windows"
end

* FIGURES
let found = $found
if found eq 12
  let decision_time_r_us = 1e6 * $worst_r
  if $worst_held gt $worst_r
    let decision_time_r_us = 1e6 * $worst_held
  end
  let decision_time_f_us = 1e6 * $worst_f
  print decision_time_r_us decision_time_f_us
else
  echo "decision_time_us: FAILED, q did not follow the input at every decision"
end
let current_held = $current_held
let current_both = $current_both
if current_held gt 0 and current_both gt 0
  let comparator_current_na = 1e9 * current_held
  let comparator_current_both_na = 1e9 * current_both
  print comparator_current_na comparator_current_both_na
else
  echo "comparator_current_na: FAILED"
end
let kick_windows = $kick_windows
if kick_windows eq 20
  let kick_mv = 1e3 * $kick_worst
  let kick_cycle_mv = 1e3 * $kick_cycle_worst
  print kick_mv kick_cycle_mv
else
  echo "kick_mv: FAILED"
end
.endc
.end
