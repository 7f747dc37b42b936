* detector operating point, bandwidth and headroom, no carrier
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include analog/envelope_detector.spice
.include analog/averaging_filter.spice
.include analog/comparator_preamp.spice

vdd vdd 0 {vdd}
* comparator preamp: both sides reset, side r steered
vclkr clkr 0 0
vclkf clkf 0 0
vsteerr steerr 0 {vdd}
vsteerf steerf 0 0
rrfp rfp 0 10meg
rrfn rfn 0 10meg
xdetector vdd 0 rfp rfn vavg venv ibias envelope_detector
xfilter 0 venv vavg averaging_filter
xpreamp vdd 0 clkr clkf steerr steerf ibias vavg venv outpr outnr outpf outnf comparator_preamp
* small-signal probe of the venv node, which the loop holds only below a few hertz
iprobe 0 venv dc 0 ac 1

.control
set num_threads=1
op
let detector_current_na = -1e9 * i(vdd)
let vb_v = v(xdetector.vb)
let vbf_v = v(xdetector.vbf)
let vavg_v = v(vavg)
let venv_v = v(venv)
print detector_current_na vb_v vbf_v vavg_v venv_v

* HEADROOM
* drain-source voltage above saturation, mV
let headroom_m1_mv = 1000 * (v(venv) - v(xdetector.s1) - @m.xdetector.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_m3_mv = 1000 * (v(xdetector.s1) - @m.xdetector.xm3.msky130_fd_pr__nfet_01v8[vdsat])
let headroom_m5_mv = 1000 * (v(vdd) - v(venv) - abs(@m.xdetector.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let gm_id_m1 = @m.xdetector.xm1.msky130_fd_pr__nfet_01v8[gm] / @m.xdetector.xm1.msky130_fd_pr__nfet_01v8[id]
let gm_id_m5 = @m.xdetector.xm5.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xdetector.xm5.msky130_fd_pr__pfet_01v8_lvt[id]
let pair_current_na = 2e9 * @m.xdetector.xm1.msky130_fd_pr__nfet_01v8[id]
let filter_offset_uv = 1e6 * (v(venv) - v(vavg))
print headroom_m1_mv headroom_m3_mv headroom_m5_mv gm_id_m1 gm_id_m5 pair_current_na filter_offset_uv

* ENVELOPE BANDWIDTH
* the -3 dB point of the venv impedance above the loop's corner
ac dec 50 10 10meg
let zout = mag(v(venv))
meas ac zout_peak max zout from=1k to=10meg
let zcorner = zout_peak / sqrt(2)
meas ac bandwidth_hz when zout=zcorner fall=last
let output_resistance_mohm = zout_peak / 1e6
let bandwidth_khz = bandwidth_hz / 1000
print output_resistance_mohm bandwidth_khz
.endc
.end
