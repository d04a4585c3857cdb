.subckt planted_gate longnet
X0 a_0_0# longnet a_115_0# VSUBS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends planted_gate

.subckt planted_gate_diode longnet
X0 a_0_0# longnet a_115_0# VSUBS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 VSUBS longnet sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
.ends planted_gate_diode
