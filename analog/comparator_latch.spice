.subckt comparator_latch vdd vss clk inp inn q qb

* INPUTS AND LATCH
XMi1 l1 inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=3 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ long for matching, trips 0.2 to 0.5 V below vdd
XMi2 l2 inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=3 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMn1 l1 l2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, regenerates before the done pull-downs trip
XMn2 l2 l1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Mp1 and Mp2 are long so that, when Kt comes on, the losing node's nfet holds it against its
* pfet: with minimum pfets the two nodes raced, and 2 ns gear steps at ff_hot settled the latch
* on the losing side.
XMp1 l1 l2 t vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, weaker than the latch nfets
XMp2 l2 l1 t vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Kt supplies the latch from clk, not from vdd. The supply then falls with clk, so the winning
* node never sits near mid-rail with both SR writes on while the latch resets.
XKt t dn clk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slows the supply ramp

* LATCH RESET
XCp ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate
XCn ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEq l1 ckb l2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, full gate drive at any latch level

* DONE AND PREAMP RETURN
XDp dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XDn1 dn l1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ standard vt and long, trips after the latch pair
XDn2 dn l2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPu1 inp dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least load on the preamp
XPu2 inn dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR OUTPUT STAGE
XSap q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSan q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSw1 q l1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the hold pfet
XSw2 qb l2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends comparator_latch
