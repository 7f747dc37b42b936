* clock buffer: truth table over the hold states, edge delays and current, into the comparator's loads
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../analog/comparator_preamp.spice
.include ../analog/comparator_latch.spice
.include ../analog/demodulator.spice

* SUPPLIES
* The buffer has a supply of its own, so that its current is measured alone.
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* CLOCK AND HOLDS
* hold_f changes 100 ns after a rising edge and hold_r 100 ns after a falling one, as the
* logic registers them: both low, then hold_f, hold_r, both, hold_f, both low again
vck clock_source 0 pulse(0 {vdd} 2u 5n 5n 4.995u 10u)
rck clock_source clk 1k
vholdr hold_r 0 pwl(0 0 67.1u 0 67.105u {vdd} 87.1u {vdd} 87.105u 0)
vholdf hold_f 0 pwl(0 0 32.1u 0 32.105u {vdd} 62.1u {vdd} 62.105u 0
+ 82.1u 0 82.105u {vdd} 102.1u {vdd} 102.105u 0)

* BIAS AND INPUTS
vcm cm 0 {vdd-0.45}
vddr vddr 0 {vdd}
iref pref 0 2.2n
xbd pref pref vddr vddr sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbo ibias pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BUFFER AND ITS LOADS
xclock vddc 0 clk hold_r hold_f clkr clkf steerr steerf clock_buffer
xpreamp vdd 0 clkr clkf steerr steerf ibias cm cm outpr outnr outpf outnf comparator_preamp
xlatchr vdd 0 clkr outpr outnr qr qrb comparator_latch
xlatchf vdd 0 clkf outpf outnf qf qfb comparator_latch
cwire_clkr clkr 0 5f
cwire_clkf clkf 0 5f
cwire_steerr steerr 0 3f
cwire_steerf steerf 0 3f

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vdd) v(clk) v(hold_r) v(hold_f) v(clkr) v(clkf) v(steerr) v(steerf) i(vddc)
tran 1n 112u 0 1n
let half = v(vdd)[0] / 2
set half = "$&half"

* TRUTH TABLE
* mid-phase samples, 2.5 us after each clock edge
let truth_errors = 0
let samples = 0
let k = 0
while k < 22
  let t = 4.5e-6 + k * 5e-6
  meas tran c_now find v(clk) at=$&t
  meas tran hr_now find v(hold_r) at=$&t
  meas tran hf_now find v(hold_f) at=$&t
  meas tran cr_now find v(clkr) at=$&t
  meas tran cf_now find v(clkf) at=$&t
  meas tran sr_now find v(steerr) at=$&t
  meas tran sf_now find v(steerf) at=$&t
  let c = c_now gt half
  let hr = hr_now gt half
  let hf = hf_now gt half
  let want_clkr = c and not hr
  let want_clkf = not c and not hf
  let want_steerr = not want_clkf and not hr
  let wrong = ((cr_now gt half) ne want_clkr) + ((cf_now gt half) ne want_clkf)
  let wrong = wrong + ((sr_now gt half) ne want_steerr) + ((sf_now gt half) eq want_steerr)
  let wrong = wrong + (abs(cr_now - want_clkr * v(vdd)[0]) gt 0.05) + (abs(cf_now - want_clkf * v(vdd)[0]) gt 0.05)
  let wrong = wrong + (abs(sr_now - want_steerr * v(vdd)[0]) gt 0.05) + (abs(sf_now - (1 - want_steerr) * v(vdd)[0]) gt 0.05)
  let truth_errors = truth_errors + wrong
  let samples = samples + 1
  let k = k + 1
end
print samples truth_errors

* HELD SIDES
* largest excursion of a held side's clock, and of steerr while side f is held
meas tran clkf_held_max max v(clkf) from=32.2u to=62u
meas tran steerr_held_min min v(steerr) from=32.2u to=62u
meas tran clkr_held_max max v(clkr) from=67.2u to=87u
let held_glitch_mv = 1000 * clkf_held_max
if v(vdd)[0] - steerr_held_min gt clkf_held_max
  let held_glitch_mv = 1000 * (v(vdd)[0] - steerr_held_min)
end
if 1000 * clkr_held_max gt held_glitch_mv
  let held_glitch_mv = 1000 * clkr_held_max
end
print held_glitch_mv

* EDGES
* both sides running, second clock cycle
meas tran t_clkf_fall trig v(clk) val=$half rise=2 targ v(clkf) val=$half fall=2
meas tran t_clkr_rise trig v(clk) val=$half rise=2 targ v(clkr) val=$half rise=2
meas tran t_steerr_rise trig v(clk) val=$half rise=2 targ v(steerr) val=$half rise=2
meas tran t_steerf_fall trig v(clk) val=$half rise=2 targ v(steerf) val=$half fall=2
meas tran t_clkf_rise trig v(clk) val=$half fall=2 targ v(clkf) val=$half rise=2
meas tran t_clkr_fall trig v(clk) val=$half fall=2 targ v(clkr) val=$half fall=2
meas tran t_steerr_fall trig v(clk) val=$half fall=2 targ v(steerr) val=$half fall=2
meas tran t_steerf_rise trig v(clk) val=$half fall=2 targ v(steerf) val=$half rise=2
let clkf_fall_ns = 1e9 * t_clkf_fall
let clkr_rise_ns = 1e9 * t_clkr_rise
let steerr_rise_ns = 1e9 * t_steerr_rise
let steerf_fall_ns = 1e9 * t_steerf_fall
let clkf_rise_ns = 1e9 * t_clkf_rise
let clkr_fall_ns = 1e9 * t_clkr_fall
let steerr_fall_ns = 1e9 * t_steerr_fall
let steerf_rise_ns = 1e9 * t_steerf_rise
print clkf_fall_ns clkr_rise_ns steerr_rise_ns steerf_fall_ns
print clkf_rise_ns clkr_fall_ns steerr_fall_ns steerf_rise_ns

* steering gap: both cascode gates below half the supply at the falling edge
let steer_gap_ns = steerf_rise_ns - steerr_fall_ns
print steer_gap_ns

* 10 to 90 % edges
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
set low = "$&low"
set high = "$&high"
meas tran t_steerr_edge trig v(steerr) val=$low rise=2 targ v(steerr) val=$high rise=2
meas tran t_steerf_edge trig v(steerf) val=$high fall=2 targ v(steerf) val=$low fall=2
meas tran t_clkr_edge trig v(clkr) val=$low rise=2 targ v(clkr) val=$high rise=2
meas tran t_clkf_edge trig v(clkf) val=$low rise=2 targ v(clkf) val=$high rise=2
let steerr_edge_ns = 1e9 * t_steerr_edge
let steerf_edge_ns = 1e9 * t_steerf_edge
let clkr_edge_ns = 1e9 * t_clkr_edge
let clkf_edge_ns = 1e9 * t_clkf_edge
print steerr_edge_ns steerf_edge_ns clkr_edge_ns clkf_edge_ns

* CURRENT
meas tran both_avg avg i(vddc) from=12u to=32u
meas tran held_avg avg i(vddc) from=42u to=62u
let buffer_current_both_na = -1e9 * both_avg
let buffer_current_held_na = -1e9 * held_avg
print buffer_current_both_na buffer_current_held_na
.endc
.end
