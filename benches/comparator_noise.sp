* comparator input-referred noise estimate from .noise, each side
* ngspice has no periodic noise analysis. The estimate is made in two steps:
* 1) a transient of a clocked copy of the comparator (0.5 mV input) measures each side's
*    integration time T: from the rising edge of its clock (clkr, clkf) to the moment its
*    latch fires (its dn node falls and the preamp outputs are pulled back up), third cycle;
* 2) .noise of two more copies held at each side's integrating operating point: that side's
*    clock and cascode gate high, the other side's low, the side's preamp outputs held at
*    vdd-0.15 V (mid-way down their ramp) by 1e12 H inductors (a DC hold that is open at every
*    analysed frequency), its latch attached as the load in its reset state.
*    Integrating for T and deciding is a sinc^2 filter with noise bandwidth 1/(2T), so the
*    input-referred density is integrated from 1 kHz to 1/(2T). Noise slower than 1 kHz
*    (a 16-bit record at 20 us per bit lasts about 0.5 ms) acts as a slowly wandering offset
*    over a record; noise_100hz_mv_rms gives the figure from 100 Hz for information.
* noise_r_mv_rms and noise_f_mv_rms are the 1 kHz .. 1/(2T) integrals and noise_mv_rms the
* larger. The Sparse solver is forced: KLU breaks .noise.
.param vdd=1.8
.param vcm={vdd-0.45}
* detector reference current: 2.2n at tt, 2.0n at ss_cold, 2.5n at ff_hot
.param ibias=2.2n
.param vhold={vdd-0.15}
.temp 27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../analog/comparator_preamp.spice
.include ../analog/comparator_latch.spice
.include ../analog/demodulator.spice
.option sparse

Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}

* bias current: the detector's pfet mirror, its diode twin fed from an ideal source
* The diode twin runs from its own supply, so that i(Vdd) counts only the comparator's leg.
Vddr vddr 0 {vdd}
Iref pref 0 {ibias}
XBd pref pref vddr vddr sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBo1 ibias1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBor ibiasr pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBof ibiasf pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- copy 1: clocked, measures the integration times ---
Vck ck0 0 pulse(0 {vdd} 2u 5n 5n 4.995u 10u)
Rck ck0 clk 1k
Vt1 inp1 cm dc 0.5m
Xclock1 vdd 0 clk 0 0 clkr1 clkf1 steerr1 steerf1 clock_buffer
Xpre1 vdd 0 clkr1 clkf1 steerr1 steerf1 ibias1 inp1 cm outpr1 outnr1 outpf1 outnf1 comparator_preamp
Xlatr1 vdd 0 clkr1 outpr1 outnr1 qr1 qrb1 comparator_latch
Xlatf1 vdd 0 clkf1 outpf1 outnf1 qf1 qfb1 comparator_latch
Cwclkr1 clkr1 0 5f
Cwclkf1 clkf1 0 5f
Cwsr1 steerr1 0 3f
Cwsf1 steerf1 0 3f
Cwopr1 outpr1 0 2f
Cwonr1 outnr1 0 2f
Cwopf1 outpf1 0 2f
Cwonf1 outnf1 0 2f

* --- copies 2r and 2f: held at each side's integrating point, for .noise ---
* (1 nH during the transient, so that the held copies stay static; 1e12 H for .noise)
Vh hold 0 {vhold}
Vnr inp2r cm dc 0 ac 1
Xpre2r vdd 0 vdd 0 vdd 0 ibiasr inp2r cm outpr2r outnr2r outpf2r outnf2r comparator_preamp
Xlatr2r vdd 0 0 outpr2r outnr2r qr2r qrb2r comparator_latch
Xlatf2r vdd 0 0 outpf2r outnf2r qf2r qfb2r comparator_latch
Cwopr2r outpr2r 0 2f
Cwonr2r outnr2r 0 2f
Lhpr outpr2r hold 1n
Lhnr outnr2r hold 1n
Vnf inp2f cm dc 0 ac 1
Xpre2f vdd 0 0 vdd 0 vdd ibiasf inp2f cm outpr2f outnr2f outpf2f outnf2f comparator_preamp
Xlatr2f vdd 0 0 outpr2f outnr2f qr2f qrb2f comparator_latch
Xlatf2f vdd 0 0 outpf2f outnf2f qf2f qfb2f comparator_latch
Cwopf2f outpf2f 0 2f
Cwonf2f outnf2f 0 2f
Lhpf outpf2f hold 1n
Lhnf outnf2f hold 1n

.control
set num_threads=1
option method=gear reltol=1e-4
tran 1n 32u 0 2n
let vh = v(vdd)[0]/2
set vh = "$&vh"
let tint_r = -1
let tint_f = -1
meas tran tint_r trig v(clkr1) val=$vh td=21u rise=1 targ v(xlatr1.dn) val=$vh td=21u fall=1
meas tran tint_f trig v(clkf1) val=$vh td=26u rise=1 targ v(xlatf1.dn) val=$vh td=26u fall=1
set ok = 1
if tint_r le 0 or tint_r gt 4e-6 or tint_f le 0 or tint_f gt 4e-6
  set ok = 0
end
set tint_r = "$&tint_r"
set tint_f = "$&tint_f"
alter Lhpr = 1e12
alter Lhnr = 1e12
alter Lhpf = 1e12
alter Lhnf = 1e12
* Results pass between analyses as variables, because each one's vectors stay in its own plot.
foreach side 0 1
  if $side eq 0
    set tint = $tint_r
    set output = "v(outpr2r,outnr2r)"
    set source = Vnr
    set spectrum = noise1
  else
    set tint = $tint_f
    set output = "v(outpf2f,outnf2f)"
    set source = Vnf
    set spectrum = noise3
  end
  let fhi = 1/(2*$tint)
  let fstop = 2*fhi
  set fh = "$&fhi"
  set fstop = "$&fstop"
  noise $output $source dec 50 100 $fstop
  setplot $spectrum
  let sp = inoise_spectrum
  let fr = frequency
  let k = 0
  let acc = 0
  let acc100 = 0
  * trapezoidal integrals of the density squared, from 1 kHz and from 100 Hz
  * (the sweep runs to 2/(2T); the last segment below 1/(2T) is cut at 1/(2T) exactly)
  let fh = $fh
  while k lt length(fr) - 1
    let f1 = fr[k]
    let f2 = fr[k+1]
    let s1 = sp[k]^2
    let s2 = sp[k+1]^2
    if f1 lt fh
      if f2 gt fh
        let s2 = s1 + (s2 - s1)*(fh - f1)/(f2 - f1)
        let f2 = fh
      end
      let dp = 0.5*(s1 + s2)*(f2 - f1)
      let acc100 = acc100 + dp
      if f1 ge 999.9
        let acc = acc + dp
      end
    end
    let k = k + 1
  end
  if acc le 0
    set ok = 0
  end
  let nmv = sqrt(acc)*1e3
  let n100mv = sqrt(acc100)*1e3
  if $side eq 0
    set noise_r = "$&nmv"
    set noise100_r = "$&n100mv"
  else
    set noise_f = "$&nmv"
    set noise100_f = "$&n100mv"
  end
end
if $ok eq 1
  let integration_time_r_us = $tint_r*1e6
  let integration_time_f_us = $tint_f*1e6
  let noise_r_mv_rms = $noise_r
  let noise_f_mv_rms = $noise_f
  let noise_100hz_r_mv_rms = $noise100_r
  let noise_100hz_f_mv_rms = $noise100_f
  let noise_mv_rms = noise_r_mv_rms
  if noise_f_mv_rms gt noise_r_mv_rms
    let noise_mv_rms = noise_f_mv_rms
  end
  print integration_time_r_us integration_time_f_us
  print noise_r_mv_rms noise_f_mv_rms noise_mv_rms
  print noise_100hz_r_mv_rms noise_100hz_f_mv_rms
else
  echo "noise_mv_rms: FAILED (integration time not measured or empty noise integral)"
end
.endc
.end
