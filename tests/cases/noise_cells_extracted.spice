* envelope_detector, extracted by Magic
.subckt envelope_detector vdd vss rfp rfn vavg venv ibias
X0 pb pb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=16
X1 venv g1 s1 vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=6 l=1
X2 s1 g1 venv vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=6 l=1
X3 vbf vss sky130_fd_pr__cap_mim_m3_1 l=70 w=70
X4 vss vbf vss vss sky130_fd_pr__pfet_g5v0d10v5 ad=58 pd=400.58 as=58 ps=400.58 w=100 l=20
X5 g2 vbf vss sky130_fd_pr__res_high_po w=0.35 l=100
Cw0 venv vbf 1.2e-17
Cw1 g1 vss 3.4e-15
.ends envelope_detector
