* self-bias loop gain, double injection at the tail gate
.param vdd=1.8
.param inject=0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include analog/envelope_detector.spice
.include analog/averaging_filter.spice
.include analog/comparator_preamp.spice

* SUPPLY AND IDLE INPUTS
vdd vdd 0 {vdd}
* comparator preamp: both sides reset, side r steered
vclkr clkr 0 0
vclkf clkf 0 0
vsteerr steerr 0 {vdd}
vsteerf steerf 0 0
rrfp rfp 0 10meg
rrfn rfn 0 10meg

* LOOP, BROKEN AT THE TAIL GATE
* gate side is x, filter side is y; vi and ii are the two injections
xdet vdd 0 rfp rfn x venv ibias envelope_detector
xfilt 0 venv y averaging_filter
xpre vdd 0 clkr clkf steerr steerf ibias y venv outpr outnr outpf outnf comparator_preamp
vi x y dc 0 ac {1-inject}
ii 0 x dc 0 ac {inject}

.control
set num_threads=1
option klu=0
alterparam inject=0
reset
ac dec 20 1m 10meg
let vx1 = v(x)
let vy1 = v(y)
let is1 = i(vi)
alterparam inject=1
reset
ac dec 20 1m 10meg
let vx2 = v(x)
let is2 = i(vi)
wrdata stability.txt ac1.vx1 ac1.vy1 ac1.is1 vx2 is2
.endc
.end
