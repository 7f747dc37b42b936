* The cells of bench noise
.subckt envelope_detector vdd vss rfp rfn vavg venv ibias
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 $ mirror diode
xmna a a vss vss sky130_fd_pr__nfet_01v8 w=4 l=8
xcf vbf vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xrbp g1 vbf vss sky130_fd_pr__res_high_po w=0.35 l=100
xm1 venv g1 s1 vss sky130_fd_pr__nfet_01v8 w=12 l=1
xm5 venv vavg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2
xmps ibias pb vdd vdd sky130_fd_pr__pfet_01v8
+ w=2 l=16
.ends envelope_detector
.subckt averaging_filter vss venv vavg
xmpa venv vavg mid1 venv sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16
.ends averaging_filter
