.subckt tap_dac sign b0 b1 b2 b3 b4 outpos outneg vbn vdd vss

* SIGN
xsigninvn signb sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsigninvp signb sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsignpos outpos signb on vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide to keep the full-scale mirror out of triode
xsignneg outneg sign on vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* CLEAR BITS
xclear1n clear1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear1p clear1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclear2n clear2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear2p clear2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclear3n clear3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear3p clear3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclear4n clear4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear4p clear4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* LSB
* The clear LSB cannot be split and goes to the supply (1.3 mV common-mode step).
xsink0 lsb vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42/4 of the bias unit, about 4.4 uA at the tap node
xon0 on b0 lsb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump0 lsb b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pfet from the supply, so b0 needs no inverter

* A clear bit splits its current evenly between outpos and outneg, so the
* summer load current and common mode do not move with the code.

* BIT 1
xsinka1 halfa1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsinkb1 halfb1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xona1 on b1 halfa1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xonb1 on b1 halfb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffa1 outpos clear1 halfa1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffb1 outneg clear1 halfb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 2
xsinka2 halfa2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsinkb2 halfb2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xona2 on b2 halfa2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xonb2 on b2 halfb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffa2 outpos clear2 halfa2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffb2 outneg clear2 halfb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 3
xsinka3 halfa3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsinkb3 halfb3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xona3 on b3 halfa3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xonb3 on b3 halfb3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoffa3 outpos clear3 halfa3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoffb3 outneg clear3 halfb3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIT 4
xsinka4 halfa4 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsinkb4 halfb4 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xona4 on b4 halfa4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider for the 35 uA half
xonb4 on b4 halfb4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffa4 outpos clear4 halfa4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffb4 outneg clear4 halfb4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRES
cwire_on on vss 3f $ 25 um of met1
cwire_outpos outpos vss 6f $ 50 um of met2 to the summer
cwire_outneg outneg vss 6f $ 50 um of met2 to the summer
.ends tap_dac
