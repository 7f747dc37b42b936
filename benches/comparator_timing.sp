* comparator timing and supply current: decision time for a 0.5 mV input, average current
* The input alternates sign every cycle (changing while clk is low), so q toggles on every
* decision. decision_time_us is the worst delay from the rising clk (50%) to q crossing vdd/2,
* over both q edges in cycles 3..6. current_na is the average vdd current of the comparator,
* its bias leg and its two-inverter clock buffer over cycles 2..6 (a transient, not an operating point).
.param vdd=1.8
.param vid=0.5m
.param vcm={vdd-0.45}
* detector reference current: 2.2n at tt, 2.0n at ss_cold, 2.5n at ff_hot
.param ibias=2.2n
.temp 27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../analog/comparator_preamp.spice
.include ../analog/comparator_latch.spice

* supply
Vdd vdd 0 {vdd}

* clock: 100 kHz, 50 %, 5 ns edges, from a 1 kOhm source, through the two-inverter buffer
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

* inputs: low-impedance sources, differential input toggles between +vid and -vid
Vcm cm 0 {vcm}
Ed inp cm vd 0 0.5
Ee inn cm vd 0 -0.5
Vd vd 0 pulse({vid} {-vid} 9.5u 50n 50n 9.95u 20u)

* comparator (same connection as in the demodulator) and wire loads
Xpre vdd 0 clk ibias inp inn outp outn comparator_preamp
Xlat vdd 0 clk outp outn q qb comparator_latch
Cwop outp 0 2f
Cwon outn 0 2f

.control
set num_threads=1
option method=gear reltol=1e-4
tran 0.5n 62u 0 0.5n
let vh = v(vdd)[0]/2
* rising clk edges at 2u + k*10u (plus the buffer delay); cycles 3..6 -> k = 2..5
let td = vector(4)
let worst = -1
let nok = 0
foreach k 2 3 4 5
  let t0 = 2e-6 + $k*10e-6 - 0.5e-6
  let dd = -1
  meas tran dd trig v(clk) val=$&vh td=$&t0 rise=1 targ v(q) val=$&vh td=$&t0 cross=1
  if dd > 0
    if dd < 4.5e-6
      let nok = nok + 1
      if dd > worst
        let worst = dd
      end
    end
  end
end
let iavg = 1
meas tran iavg avg i(Vdd) from=12u to=62u
if nok = 4
  let dt_us = worst*1e6
  echo "decision_time_us = $&dt_us"
else
  echo "decision_time_us: FAILED (q did not follow the input in every cycle)"
end
if iavg < 0
  let ina = -iavg*1e9
  echo "current_na = $&ina"
else
  echo "current_na: FAILED"
end
.endc
.end
