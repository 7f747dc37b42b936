* comparator input-referred noise estimate from .noise
* ngspice has no periodic noise analysis. The estimate is made in two steps:
* 1) a transient of a clocked copy of the comparator (0.5 mV input) measures the integration
*    time T: from the rising clk edge to the moment the latch fires (its dn node falls and the
*    preamp outputs are pulled back up), third cycle;
* 2) .noise of a second copy held at the integrating operating point: clk high, both preamp
*    outputs held at vdd-0.15 V (mid-way down their ramp) by 1e12 H inductors (a DC hold that
*    is open at every analysed frequency), latch attached as the load in its reset state.
*    Integrating for T and deciding is a sinc^2 filter with noise bandwidth 1/(2T), so the
*    input-referred density is integrated from 1 kHz to 1/(2T). Noise slower than 1 kHz
*    (a 16-bit record at 20 us per bit lasts about 0.5 ms) acts as a slowly wandering offset
*    over a record; noise_100hz_mv_rms gives the figure from 100 Hz for information.
* noise_mv_rms is the 1 kHz .. 1/(2T) integral. The Sparse solver is forced: KLU breaks .noise.
.param vdd=1.8
.param vcm={vdd-0.45}
* detector reference current: 2.2n at tt, 2.0n at ss_cold, 2.5n at ff_hot
.param ibias=2.2n
.param vhold={vdd-0.15}
.temp 27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../analog/comparator_preamp.spice
.include ../analog/comparator_latch.spice
.option sparse

Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}

* bias current: the detector's pfet mirror, its diode twin fed from an ideal source
* The diode twin runs from its own supply, so that i(Vdd) counts only the comparator's leg.
Vddr vddr 0 {vdd}
Iref pref 0 {ibias}
XBd pref pref vddr vddr sky130_fd_pr__pfet_01v8 w=2 l=16
XBo1 ibias1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16
XBo2 ibias2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16

* --- copy 1: clocked, measures the integration time ---
Vck ck0 0 pulse(0 {vdd} 2u 5n 5n 4.995u 10u)
Rck ck0 ck1 1k
XB1n ckb ck1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1
XB1p ckb ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
XB2n clk ckb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB2p clk ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Cwclk clk 0 10f
Vt1 inp1 cm dc 0.5m
Xpre1 vdd 0 clk ibias1 inp1 cm outp1 outn1 comparator_preamp
Xlat1 vdd 0 clk outp1 outn1 q1 qb1 comparator_latch
Cwop1 outp1 0 2f
Cwon1 outn1 0 2f

* --- copy 2: held at the integrating point, for .noise ---
Vn inp2 cm dc 0 ac 1
Xpre2 vdd 0 vdd ibias2 inp2 cm outp2 outn2 comparator_preamp
Xlat2 vdd 0 0 outp2 outn2 q2 qb2 comparator_latch
Cwop2 outp2 0 2f
Cwon2 outn2 0 2f
Vh hold 0 {vhold}
* (1 nH during the transient, so that the held copy stays static; 1e12 H for .noise)
Lhp outp2 hold 1n
Lhn outn2 hold 1n

.control
set num_threads=1
option method=gear reltol=1e-4
tran 1n 32u 0 2n
let vh = v(vdd)[0]/2
let tint = -1
meas tran tint trig v(clk) val=$&vh rise=3 targ v(xlat1.dn) val=$&vh fall=3
let ok = 1
if tint <= 0
  let ok = 0
end
if tint > 4e-6
  let ok = 0
end
let fhi = 1/(2*tint)
set fhv = "$&fhi"
if ok = 1
  alter Lhp = 1e12
  alter Lhn = 1e12
  let fstop = 2*fhi
  noise v(outp2,outn2) Vn dec 50 100 $&fstop
  setplot noise1
  let sp = inoise_spectrum
  let fr = frequency
  let k = 0
  let acc = 0
  let acc100 = 0
  * trapezoidal integrals of the density squared, from 1 kHz and from 100 Hz
  * (the sweep runs to 2/(2T); the last segment below 1/(2T) is cut at 1/(2T) exactly)
  let fh = $fhv
  while k < length(fr) - 1
    let f1 = fr[k]
    let f2 = fr[k+1]
    let s1 = sp[k]^2
    let s2 = sp[k+1]^2
    if f1 < fh
      if f2 > fh
        let s2 = s1 + (s2 - s1)*(fh - f1)/(f2 - f1)
        let f2 = fh
      end
      let dp = 0.5*(s1 + s2)*(f2 - f1)
      let acc100 = acc100 + dp
      if f1 >= 999.9
        let acc = acc + dp
      end
    end
    let k = k + 1
  end
  let nmv = sqrt(acc)*1e3
  let n100mv = sqrt(acc100)*1e3
  let tus = tran1.tint*1e6
  if acc > 0
    echo "integration_time_us = $&tus"
    echo "noise_mv_rms = $&nmv"
    echo "noise_100hz_mv_rms = $&n100mv"
  else
    echo "noise_mv_rms: FAILED (empty noise integral)"
  end
else
  echo "noise_mv_rms: FAILED (integration time not measured)"
end
.endc
.end
