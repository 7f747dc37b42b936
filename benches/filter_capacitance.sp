* averaging filter: capacitance at vavg and the pseudo-resistor at zero bias
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include analog/averaging_filter.spice

* venv and vavg near their operating level, with a small signal on vavg
vvenv venv 0 {vdd-0.36}
vvavg vavg 0 dc {vdd-0.36} ac 1
xfilter 0 venv vavg averaging_filter

.control
set num_threads=1
ac lin 1 100k 100k
let avg_capacitance_pf = 1e12 * mag(i(vvavg)) / (2 * pi * 100e3)
print avg_capacitance_pf
ac lin 1 0.01 0.01
let pseudo_resistance_gohm = 1e-9 / mag(i(vvenv))
print pseudo_resistance_gohm
.endc
.end
