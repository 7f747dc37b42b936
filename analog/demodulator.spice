.subckt demodulator vdd vss rfp rfn clk q

* ENVELOPE AND AVERAGE
xdetector vdd vss rfp rfn vavg venv ibias envelope_detector
xfilter vss venv vavg averaging_filter

* CLOCK BUFFER
xclkn1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 5 ns input edges
xclkp1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xclkn2 clki clkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the clocked tails and resets
xclkp2 clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* COMPARATOR
xpreamp vdd vss clki ibias vavg venv outp outn comparator_preamp
xlatch vdd vss clki outp outn q qb comparator_latch

* WIRE LOADS
* estimated routing, dropped once the top cell is extracted
cwire_venv venv vss 5f
cwire_vavg vavg vss 5f
cwire_clk clki vss 10f
cwire_outp outp vss 2f
cwire_outn outn vss 2f
.ends demodulator
