* comparator preamp: supply current, diode leg included, while the outputs are reset
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include analog/comparator_preamp.spice

vdd vdd 0 {vdd}
* both sides reset, side r steered
vclkr clkr 0 0
vclkf clkf 0 0
vsteerr steerr 0 {vdd}
vsteerf steerf 0 0
vinp inp 0 {vdd-0.45}
vinn inn 0 {vdd-0.45}
* the detector's mirror gives 2.0 to 2.5 nA over the corners
iibias vdd ibias 2.2n
xpreamp vdd 0 clkr clkf steerr steerf ibias inp inn outpr outnr outpf outnf comparator_preamp

.control
set num_threads=1
op
let preamp_current_na = -1e9 * i(vdd)
print preamp_current_na
.endc
.end
