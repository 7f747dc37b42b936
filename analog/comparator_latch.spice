* comparator_latch: regenerative latch fired by the falling preamp outputs,
* with an SR stage that holds q while clk is low.
* inp = preamp outp, inn = preamp outn; q = 1 when inp > inn.
* Sequence per cycle (clk high): the lower preamp output turns its lvt pfet on first;
* the cross-coupled pair resolves l1/l2; once one latch node is high and the other
* low, the dynamic node dn falls: keepers finish the latch, dnb writes the SR stage,
* and two pfets return both preamp outputs to vdd. clk low: dn is precharged first,
* which ends the writes and only then (rst = NOR(clk, dnb)) resets the latch.
.subckt comparator_latch vdd vss clk inp inn q qb
* lvt pfet inputs (gates on the preamp outputs): the lower output wins
XMi1 a1 inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=3 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMi2 a2 inn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=3 ad=0.348 as=0.348 pd=2.98 ps=2.98
* cross-coupled inverters powered through the inputs
XMp1 l1 l2 a1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2 l2 l1 a2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn1 l1 l2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn2 l2 l1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the winning latch node empties the losing side's a node: the loser loses its supply
* as soon as the race tips (extra positive feedback), and the keepers cannot revive it
XMx1 a1 l2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMx2 a2 l1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset of the latch and supply nodes while rst is high
XMr1 l1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr2 l2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa1 a1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa2 a2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* dn: dynamic node, precharged while clk is low, footed by clk. Each pull-down path
* needs one latch node high AND the other low (nfet in series with an lvt pfet), so
* dn cannot fall while the race is undecided, and no gate sits on a creeping node
XDp dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDd1 dn l1 m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDq1 f l2 m1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDd2 dn l2 m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDq2 f l1 m2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDf f clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* keepers finish the latch; pull-ups return the preamp outputs to vdd (the preamp
* then never leaves its cascode range, so its input pair is not kicked)
* keepers act on the winning side only (series pfet gated by the losing latch node), so
* the loser's a node is never charged to vdd and cannot glitch its latch node at reset
XKe1 k1 dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKf1 a1 l2 k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKe2 k2 dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKf2 a2 l1 k2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPu1 inp dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPu2 inn dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* dnb = not dn: enables the SR writes
XWp dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWn dnb dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* rst = NOR(clk, dnb): latch and a nodes are reset only after dn is back high, i.e.
* after the keepers, the pull-ups and the SR writes are off
XRp1 rm clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRp2 rst dnb rm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRn1 rst clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRn2 rst dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* SR stage: two cross-coupled inverters written by nfets from the latch nodes
XSap q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSan q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSw1 q l1 w1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSw2 qb l2 w2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSc1 w1 dnb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSc2 w2 dnb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends comparator_latch
