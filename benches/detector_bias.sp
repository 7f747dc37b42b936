* envelope detector: pair current with no carrier, venv held and the tail off
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include analog/envelope_detector.spice

vdd vdd 0 {vdd}
rrfp rfp 0 10meg
rrfn rfn 0 10meg
vvavg vavg 0 {vdd}
vvenv venv 0 {vdd-0.4}
vibias ibias 0 0.45
xdetector vdd 0 rfp rfn vavg venv ibias envelope_detector

.control
set num_threads=1
op
let pair_current_na = -1e9 * i(vvenv)
let reference_current_na = 1e9 * i(vibias)
print pair_current_na reference_current_na
.endc
.end
