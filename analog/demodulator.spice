.subckt clock_buffer vdd vss clk hold_r hold_f clkr clkf steerr steerf

* CLOCK INPUT
* The devices on clk are 0.5 um long: the clock arrives with 5 ns edges, and at minimum length
* their crowbar current during each edge cost 0.7 nA at tt.
xinvn clkn clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input edge
xinvp clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SIDE CLOCKS
* clkr = nor(clkn, hold_r), clkf = nor(clk, hold_f). A hold changes only while its side
* already resets (hold_r with clk low, hold_f with clk high), so neither output makes a pulse.
xnrn1 clkr clkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least switched charge
xnrn2 clkr hold_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnrp1 nr clkn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.25 long: at 0.15 an off pfet leaks 2 nA at ff_hot
xnrp2 clkr hold_r nr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnfn1 clkf clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input edge
xnfn2 clkf hold_f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnfp1 nf clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow input edge
xnfp2 clkf hold_f nf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CASCODE GATES
* steerr = nor(clkf, hold_r) and steerf = not steerr: with both holds low they follow clk and
* its complement, and while side f is held steerr stays high and steerf low.
xnsn1 steerr clkf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnsn2 steerr hold_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsp1 ns clkf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnsp2 steerr hold_r ns vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xisn steerf steerr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xisp steerf steerr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends clock_buffer

.subckt demodulator vdd vss rfp rfn clk hold_r hold_f qr qf

* ENVELOPE AND AVERAGE
xdetector vdd vss rfp rfn vavg venv ibias envelope_detector
xfilter vss venv vavg averaging_filter

* CLOCK BUFFER
xclock vdd vss clk hold_r hold_f clkr clkf steerr steerf clock_buffer

* COMPARATOR
xpreamp vdd vss clkr clkf steerr steerf ibias vavg venv outpr outnr outpf outnf comparator_preamp
xlatchr vdd vss clkr outpr outnr qr qrb comparator_latch
xlatchf vdd vss clkf outpf outnf qf qfb comparator_latch

* WIRE LOADS
* estimated routing, dropped once the top cell is extracted
cwire_venv venv vss 5f
cwire_vavg vavg vss 5f
cwire_clkr clkr vss 5f
cwire_clkf clkf vss 5f
cwire_steerr steerr vss 3f
cwire_steerf steerf vss 3f
cwire_outpr outpr vss 2f
cwire_outnr outnr vss 2f
cwire_outpf outpf vss 2f
cwire_outnf outnf vss 2f
.ends demodulator
