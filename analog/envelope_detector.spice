.subckt envelope_detector vdd vss rfp rfn vavg venv ibias

* REFERENCE
* self-cascode beta multiplier; I ~ mu Cox U_T^2 (W/L)_scm, no resistor
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode, 32 um2 for flicker
xmpa a pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 mirror
xmpc g pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 mirror
xmna a a vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion unit, 32 um2 for flicker
xmnb pb a x vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ K = 8 units, PTAT drop across x
xmnc2a g g t1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ SCM top, 3 x 20 um, half the length of the bottom
xmnc2b t1 g t2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc2c t2 g x vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc1a x g b1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ SCM bottom, 6 x 20 um in moderate inversion, sets I_ref
xmnc1b b1 g b2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc1c b2 g b3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc1d b3 g b4 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc1e b4 g b5 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnc1f b5 g vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP
* vdd ramp kicks st high; leakage of a wide off pfet keeps a dead loop from staying dead
xcst vdd st sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF kick against st parasitics
xms1 st vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off-state leakage only
xms2 st a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds st low once a is up
xms3 pb st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls mirror gate to start

* REPLICA
xmpr yn pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ I_ref into replica
xmrr yn yn vb vb sky130_fd_pr__nfet_01v8 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ sets the filter device gate, 4800 x its W/L
xm1r vb vb sr vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/12 of M1
xm3r sr sr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/12 of M3

* GATE-BIAS FILTER
* The filter device sits at V_DS = 0 with its gate one replica V_GS above vb, so its
* resistance follows U_T / I_ref rather than leakage. It conducts exponentially while vbf
* is below vb, which is the start-up direction. It and its replica sit in a p-well on vb
* inside deep n-well, so that no junction from vbf leaks to vss.
xmrf vbf yn vb vb sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 50 pS at V_DS = 0
* Three capacitors share one 70 x 70 um footprint. The carrier's numerical pump into vbf
* moves it by charge over C, so 31 pF keeps the benches' reltol converged.
xcf vbf vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF, metal 3 to 4
xcf2 vss vbf sky130_fd_pr__cap_mim_m3_2 w=70 l=70 $ 10 pF, metal 4 to 5, stacked on xcf, so its top plate is vss (metal 4 is xcf's top plate)
xcfm vss vbf vss vss sky130_fd_pr__pfet_g5v0d10v5 w=200 l=20 ad=58 as=58 pd=400.58 ps=400.58 $ 11 pF in accumulation, nine units under xcf
xrbp g1 vbf vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm, far above 1/(w C_in)
xrbn g2 vbf vss sky130_fd_pr__res_high_po w=0.35 l=100

* START-UP OF THE GATE BIAS
* The supply ramp kicks fs high and a short ties vbf to vb while I_ref charges both. The
* timer takes its current from the replica's bottom device, so fs only starts to fall once
* the filter is charged and the replica carries I_ref; a timer on the reference let the
* short open before 31 pF was charged at ss_cold. The short is lvt because at 1.6 V fs
* rises only 0.62 V above vb.
xcfs vdd fs sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, short off 30 to 40 ms after the ramp
xmfs fs sr fsm vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about I_ref / 12 with xmfs2, as xm3r at 1 um has the higher threshold
xmfs2 fsm sr vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrs vbf fs vb vb sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in the p-well on vb; off at V_GS = -vb

* INPUT COUPLING
xcinp rfp g1 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, a_g about 0.9 of a/2
xcinn rfn g2 sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* PAIR AND DEGENERATION
xm1 venv g1 s1 vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 30 nA, IC about 0.02
xm2 venv g2 s2 vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm3 s1 s1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ diode degeneration
xm4 s2 s2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* TAIL AND HOLD
xm5 venv vavg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt for ss_cold headroom, weak inversion
xch venv vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF; the comparator gate brings C_venv to about 200 fF

* COMPARATOR BIAS
xmps ibias pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ I_ref to the preamp's diode
.ends envelope_detector
