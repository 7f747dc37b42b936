* comparator_preamp: continuous-tail integrating preamplifier with two steered output pairs
.subckt comparator_preamp vdd vss clkr clkf steerr steerf ibias inp inn outpr outnr outpf outnf

* TAIL MIRROR
* The tail runs continuously, so the pair's source and drains do not move with the clock:
* a switched tail kicked venv by tens of mV through the pair's gate-source capacitance.
XMb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=6.2 l=10 ad=1.798 as=1.798 pd=12.98 ps=12.98 $ long for matching to the tail
XMt s ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ about 4.2 x ibias: 8 nA at ss_cold, as before

* INPUT PAIR
XM1 x1 inp s vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for offset, weak inversion
XM2 x2 inn s vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STEERING CASCODES
* One side's pair conducts at a time, so the side that integrates takes the whole pair
* current. While one side is held idle the other side's cascodes stay on and only its resets
* switch, which is the single-sided preamp. At the falling clock edge steerr falls about
* 0.2 ns before steerf rises, so x1 and x2 dip by about 80 mV for a few ns, which is most of
* the kick at venv.
XMc1r outnr steerr x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small clocked gate: at 1/1 um the kick at venv was 0.61 mV, not 0.30
XMc2r outpr steerr x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc1f outnf steerf x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to side r, so most of their gate charge cancels at x1 and x2
XMc2f outpf steerf x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT RESETS
XMr1r outnr clkr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least output capacitance
XMr2r outpr clkr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr1f outnf clkf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr2f outpf clkf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends comparator_preamp
