* Stand-in for the kit's poly resistor with the kit's element names inside, so that the operating
* point is known exactly: rhead 100 ohm and rbody 1 kohm a square.
.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1 mult=1
rhead r0 rb 100
rbody rb r1 {1000 * l / w}
.ends sky130_fd_pr__res_high_po

* A 1 um2 diode leaks 1 fA here, and 1 mA if its area came out 1e12 times too large.
.subckt sky130_fd_pr__diode_pw2nd_05v5 a c area=1 perim=1
dsky130_fd_pr__diode_pw2nd_05v5 a c stub_diode area={area}
.model stub_diode d is=1e-15
.ends sky130_fd_pr__diode_pw2nd_05v5
