* comparator memory: each side's input offset after a run of ones and after a run of zeros
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include analog/comparator_preamp.spice
.include analog/comparator_latch.spice
.include analog/demodulator.spice

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK
vck clock_source 0 pulse(0 {vdd} 2u 5n 5n 4.995u 10u)
rck clock_source clk 1k

* BIAS
* the detector's pfet mirror, its diode twin fed from an ideal source. The reference is picked
* by the supply: the detector's own mirror gives 2.23, 1.97 and 2.52 nA at tt, ss_cold and
* ff_hot. The twin sits on vdd: on a supply source of its own, the transient stopped at a
* clock edge with its time step too small (ff_hot, 2 ns steps).
iref pref 0 {vdd < 1.7 ? 1.97n : vdd > 1.9 ? 2.52n : 2.23n}
xbd pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbo ibias pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUTS
* Both inputs sit behind the detector's output resistance, as in the kick bench: venv with
* C_h, vavg on 10 pF. vavg - venv is history until 1.5 us before the tested edge, when the
* source moves to trial and a bench switch sets venv to it within 0.5 us, after the other
* side's decision; venv's own time constant (about 4.5 us) would leave the decisions before
* the tested one at the trial level instead of at history.
vcm cm 0 {vdd-0.45}
vhistory history 0 dc 0
vtrial trial 0 dc 0
vside side 0 dc 0
vwindow_r window_r 0 pwl(0 0 40.5u 0 40.505u 1)
vwindow_f window_f 0 pwl(0 0 45.5u 0 45.505u 1)
vset_r set_r 0 pwl(0 0 40.5u 0 40.505u 1 41u 1 41.005u 0)
vset_f set_f 0 pwl(0 0 45.5u 0 45.505u 1 46u 1 46.005u 0)
bwindow window 0 v = (1 - v(side)) * v(window_r) + v(side) * v(window_f)
bset set 0 v = (1 - v(side)) * v(set_r) + v(side) * v(set_f)
benv env_source 0 v = v(cm) - v(history) - (v(trial) - v(history)) * v(window)
renv env_source venv 30meg
ch venv 0 120f
sset env_source venv set 0 setting
.model setting sw vt=0.5 vh=0.1 ron=1k roff=1e12
ravg cm vavg 30meg
cavg vavg 0 10p

* COMPARATOR
xclock vdd 0 clk 0 0 clkr clkf steerr steerf clock_buffer
xpreamp vdd 0 clkr clkf steerr steerf ibias vavg venv outpr outnr outpf outnf comparator_preamp
xlatchr vdd 0 clkr outpr outnr qr qrb comparator_latch
xlatchf vdd 0 clkf outpf outnf qf qfb comparator_latch

* WIRE LOADS
cwire_venv venv 0 5f
cwire_vavg vavg 0 5f
cwire_clkr clkr 0 5f
cwire_clkf clkf 0 5f
cwire_steerr steerr 0 3f
cwire_steerf steerf 0 3f
cwire_outpr outpr 0 2f
cwire_outnr outnr 0 2f
cwire_outpf outpf 0 2f
cwire_outnf outnf 0 2f

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vdd) v(qr) v(qf)

* BISECTION
* q is read 4 us after the tested edge: 42 us rising for side r, 47 us falling for side f.
* A flip within one step of either end of the span means that the bracket did not hold, and a
* decision that was not read fails the run.
* Results pass between runs as variables, because each run's vectors stay in its own plot.
set clear = 10e-3
set span = 4e-3
set steps = 8
set failed = 0
foreach side 0 1
  alter vside dc = $side
  if $side eq 0
    set q = qr
    set read = 46u
    set stop = 46.5u
  else
    set q = qf
    set read = 51u
    set stop = 51.5u
  end
  foreach sign 1 -1
    let history = $sign * $clear
    set history = "$&history"
    alter vhistory dc = $history
    set low = -$span
    set high = $span
    repeat $steps
      let middle = ($low + $high) / 2
      set middle = "$&middle"
      alter vtrial dc = $middle
      tran 2n $stop 0 2n
      let half = v(vdd)[0] / 2
      let q_test = -1
      meas tran q_test find v($q) at=$read
      if q_test lt 0
        set failed = 1
      end
      if q_test gt half
        set high = $middle
      else
        set low = $middle
      end
    end
    let offset = 1e3 * ($low + $high) / 2
    let edge = 1e3 * $span * (1 - 2 / 2^$steps)
    if abs(offset) gt edge
      set failed = 1
    end
    set offset = "$&offset"
    if $side eq 0
      if $sign eq 1
        set r_ones = $offset
      else
        set r_zeros = $offset
      end
    else
      if $sign eq 1
        set f_ones = $offset
      else
        set f_zeros = $offset
      end
    end
  end
end

* FIGURES
if $failed eq 0
  let offset_r_ones_mv = $r_ones
  let offset_r_zeros_mv = $r_zeros
  let offset_f_ones_mv = $f_ones
  let offset_f_zeros_mv = $f_zeros
  let memory_r = abs(offset_r_ones_mv - offset_r_zeros_mv)
  let memory_f = abs(offset_f_ones_mv - offset_f_zeros_mv)
  let memory_mv = memory_r
  if memory_f gt memory_r
    let memory_mv = memory_f
  end
  let resolution_mv = 1e3 * 2 * $span / 2^$steps
  print offset_r_ones_mv offset_r_zeros_mv offset_f_ones_mv offset_f_zeros_mv memory_mv resolution_mv
else
  echo "memory_mv: FAILED, a flip lay at the end of the span or a decision was not read"
end
.endc
.end
