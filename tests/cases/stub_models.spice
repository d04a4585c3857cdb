* Stand-in for the kit's poly resistor with the kit's element names inside, so that the operating
* point is known exactly: rhead 100 ohm and rbody 1 kohm a square.
.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1 mult=1
rhead r0 rb 100
rbody rb r1 {1000 * l / w}
.ends sky130_fd_pr__res_high_po
