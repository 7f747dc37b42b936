* comparator_preamp: continuous-tail integrating preamplifier
.subckt comparator_preamp vdd vss clk ibias inp inn outp outn

* TAIL MIRROR
* The tail runs continuously, so the pair's source and drains do not move with the clock:
* a switched tail kicked venv by tens of mV through the pair's gate-source capacitance.
XMb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=6.2 l=10 ad=1.798 as=1.798 pd=12.98 ps=12.98 $ long for matching to the tail
XMt s ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=10 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ about 4.2 x ibias: 8 nA at ss_cold, as before

* INPUT PAIR AND CASCODES
XM1 x1 inp s vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for offset, weak inversion
XM2 x2 inn s vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc1 outn vdd x1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the pair's drains against the output swing
XMc2 outp vdd x2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT RESETS
XMr1 outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least output capacitance
XMr2 outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends comparator_preamp
