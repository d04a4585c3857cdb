* capacitances with known totals for the pair balance measurement
.subckt block inp inn outp outn clock_p clock_n vdd vss
X0 outn inp tail vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=4 ps=4 w=1 l=0.15
X1 outp inn tail vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=4 ps=4 w=1 l=0.15
Cw0 inp vss 10f
Cw1 inp inn 1e-15
Cw2 inn vss 9.9e-15
Cw3 outp vss 20f
Cw4 outn vss 18.5e-15
Cw5 outn vdd 3.5f
Cw6 clock_p vss 5f
Cw7 clock_n vss 5f
Cw8 tail vss 2f
.ends block
