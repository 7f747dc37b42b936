* comparator latch: q over four decisions, the preamp outputs given as ramps
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include analog/comparator_latch.spice

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)

* one preamp output falls by 0.6 V in 1 us after each rising edge, the other stays at vdd:
* inp in the first and third cycles (q low), inn in the second and fourth (q high)
vinp inp 0 pwl(0 {vdd} 5u {vdd} 6u {vdd-0.6} 10u {vdd-0.6} 10.01u {vdd}
+ 25u {vdd} 26u {vdd-0.6} 30u {vdd-0.6} 30.01u {vdd})
vinn inn 0 pwl(0 {vdd} 15u {vdd} 16u {vdd-0.6} 20u {vdd-0.6} 20.01u {vdd}
+ 35u {vdd} 36u {vdd-0.6} 40u {vdd-0.6} 40.01u {vdd})
xlatch vdd 0 clk inp inn q qb comparator_latch
ehalf half 0 vdd 0 0.5

.control
set num_threads=1
tran 5n 46u 0 20n
meas tran q1 find v(q) at=9.5u
meas tran q2 find v(q) at=19.5u
meas tran q3 find v(q) at=29.5u
meas tran q4 find v(q) at=39.5u
let midlevel = v(half)[0]
let latch_errors = (q1 gt midlevel) + (q2 lt midlevel) + (q3 gt midlevel) + (q4 lt midlevel)
meas tran q_rise when v(q)=v(half) rise=1
let decision_time_ns = 1e9 * (q_rise - 15e-6)
print latch_errors decision_time_ns
.endc
.end
