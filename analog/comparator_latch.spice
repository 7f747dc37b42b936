* Nothing but the input pfets can lift l1 or l2, so the lower preamp output decides, with no
* clocked supply or tail. dn falls only through the side the SR stage has already pulled low,
* so the preamp outputs return to vdd only after q is written.
.subckt comparator_latch vdd vss clk inp inn q qb

* INPUTS AND LATCH
XMi1 l1 inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=3 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as before: matching and preamp load
XMi2 l2 inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=3 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMn1 l1 l2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, regenerates before Dn trips
XMn2 l2 l1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LATCH RESET
XCp ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two gates
XCn ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr1 l1 ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMr2 l2 ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DONE AND PREAMP RETURN
* Dp is long because ckb lags clk: at the falling edge it briefly pulls on q or qb
* through the Dn device of the winning side until the latch reset has taken l1 and l2 low.
XDp dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, 5 us to precharge
XDn1 dn l1 q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ standard vt and long, trips after the latch pair
XDn2 dn l2 qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPu1 inp dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least load on the preamp
XPu2 inn dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR OUTPUT STAGE
* The hold pfets share one long pfet. A latch node rises slowly, at the rate its input pfet
* charges it, so a write nfet fights its hold pfet for tens of ns: unlimited, that crowbar
* was 0.6 pC a write (60 nA at one write a cycle). l=20 is not used: the ss bin fails BSIM4's check.
XSl vsr vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.5 uA at tt
XSap q qb vsr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSan q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSbp qb q vsr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSw1 q l1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the hold nfet
XSw2 qb l2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends comparator_latch
