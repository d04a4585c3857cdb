.subckt cut_path a b vss
X0 a b vss sky130_fd_pr__res_high_po w=1 l=4
X1 vss a sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
.ends cut_path
