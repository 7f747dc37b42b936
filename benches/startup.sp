* start-up of the whole demodulator after a supply ramp, no carrier
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include analog/envelope_detector.spice
.include analog/averaging_filter.spice
.include analog/comparator_preamp.spice
.include analog/comparator_latch.spice
.include analog/demodulator.spice

* SUPPLY AND CLOCK
* The DC values give the operating point and the waveforms the start-up from zero.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vclk_source clk_source 0 dc 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)
rclk clk_source clk 1k

* IDLE COIL
lcoil rfp coil_loss 30n
rcoil coil_loss rfn 1.131
ctune_p rfp 0 207.9p
ctune_n rfn 0 207.9p
rbias_p rfp 0 10meg
rbias_n rfn 0 10meg

* holds low: both sides decide
xdut vdd 0 rfp rfn clk 0 0 qr qf demodulator

.control
set num_threads=1
save v(xdut.vavg) v(xdut.venv) v(xdut.ibias)
op
let vavg_op = v(xdut.vavg)
let ibias_op = v(xdut.ibias)
set vavg_op = "$&vavg_op"
set ibias_op = "$&ibias_op"
echo operating_vavg_v = $vavg_op
echo operating_ibias_v = $ibias_op

tran 1u 50.1m 0 1u
* one clock period each, since the preamp kicks vavg at every edge
meas tran vavg_end avg v(xdut.vavg) from=49.99m to=50m
meas tran vavg_before avg v(xdut.vavg) from=44.99m to=45m
let drift_mv = 1000 * abs(vavg_end - vavg_before)
let error_mv = 1000 * abs(vavg_end - $vavg_op)
print drift_mv

* A dead reference or a level still moving leaves settle_error_mv unprinted, so the row fails.
* The reference is judged by the comparator's bias node, a weak-inversion diode that its mirror
* feeds, because the extracted detector has no device names to probe. The node sits at 0.29 to
* 0.40 V over the corners and falls about 85 mV for each decade of current, so 0.2 V is a
* tenth of the design current at ff_hot and less elsewhere. A dead reference leaves it at 0 V.
let dead = $ibias_op lt 0.2
let moving = drift_mv gt 1
if dead
  echo startup_dead_reference = 1
else
  if moving
    echo startup_still_moving = 1
  else
    echo settle_error_mv = $&error_mv
  end
end
.endc
.end
