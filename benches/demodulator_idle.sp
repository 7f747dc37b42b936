* whole core: supply current with no carrier, after four clock cycles, with the clock stopped low
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include analog/envelope_detector.spice
.include analog/averaging_filter.spice
.include analog/comparator_preamp.spice
.include analog/comparator_latch.spice
.include analog/demodulator.spice

vdd vdd 0 {vdd}
* the clock settles the latch, whose operating point can be metastable
vclk clk 0 pwl(0 0 5u 0 5.005u {vdd} 10u {vdd} 10.005u 0 15u 0 15.005u {vdd} 20u {vdd} 20.005u 0
+ 25u 0 25.005u {vdd} 30u {vdd} 30.005u 0 35u 0 35.005u {vdd} 40u {vdd} 40.005u 0)
rrfp rfp 0 10meg
rrfn rfn 0 10meg
* holds low: both sides decide
xdut vdd 0 rfp rfn clk 0 0 qr qf demodulator

.control
set num_threads=1
* With the clock stopped low, latch f holds its decision with its clock high, and under the
* trapezoidal rule it rang and showed 189 nA at tt instead of 79 nA.
option method=gear
tran 10n 80u 0 50n
meas tran supply avg i(vdd) from=60u to=80u
let idle_current_na = -1e9 * supply
print idle_current_na
.endc
.end
