* noise at the comparator input, no carrier, loop closed
.param vdd=1.8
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
vrfp rfp 0 dc 0 ac 1
rrfn rfn 0 1k

* DUT
xdetector vdd 0 rfp rfn vavg venv ibias envelope_detector
xfilter 0 venv vavg averaging_filter
xpreamp vdd 0 clkr clkf steerr steerf ibias vavg venv outpr outnr outpf outnf comparator_preamp

.control
set num_threads=1
option klu=0
* The comparator decides on venv - vavg, so the loop's high-pass shapes the band's low end.
noise v(venv, vavg) vrfp dec 50 20 1meg 1
setplot noise2
let noise_mv_rms = 1000 * onoise_total
print noise_mv_rms
set wr_vecnames
set wr_singlescale
wrdata contributions.txt all
.endc
.end
