.subckt tap_dac sign b0 b1 b2 b3 b4 idle outpos outneg vbn vdd vss

* SIGN
* The positive switch's gate is pulled up through a long channel, which keeps the supply
* ripple off it. Through its gate capacitance that ripple would reach the tap pair.
xsigninvn signb sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsigninvp signb sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 230 kohm, 40 MHz with its own gate
xsignpos outpos signb on vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drops 60 mV at full scale, ss_hot
xsignneg outneg sign on vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* KEEP-ALIVE
* Four units hold each tap pair on at every code, so the idle pair's tail follows the
* decision's supply ripple as the active one does, and what one injects into outp the
* other injects into outn. Their difference is the only current that a decision steers
* at code 0. The two are placed common-centroid.
xkeeppos outpos vbn vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=4 nf=1 m=4 mult=4 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
xkeepneg outneg vbn vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=4 nf=1 m=4 mult=4 ad=0.5655 as=0.5655 pd=4.48 ps=4.48

* CLEAR BITS
xclear0n clear0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear0p clear0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclear1n clear1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear1p clear1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclear2n clear2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear2p clear2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclear3n clear3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear3p clear3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclear4n clear4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear4p clear4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* UNITS
* 31 units of w=1.95 l=4 (1.3 mV sigma of threshold, under 1% of current) and one dummy,
* placed common-centroid in an array of 32 so that every bit shares one centroid. A set
* bit goes to the sign switches. A clear bit goes to idle, which the summer splits
* between its outputs through a fixed pair, so it never passes a decision's pair.
xsink0 drain0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=4 nf=1 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ 4.6 uA at tt, within 6% at every corner
xon0 on b0 drain0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff0 idle clear0 drain0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsink1 drain1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=4 nf=1 m=2 mult=2 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
xon1 on b1 drain1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff1 idle clear1 drain1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsink2 drain2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=4 nf=1 m=4 mult=4 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
xon2 on b2 drain2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff2 idle clear2 drain2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsink3 drain3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=4 nf=1 m=8 mult=8 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
xon3 on b3 drain3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xoff3 idle clear3 drain3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsink4 drain4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=4 nf=1 m=16 mult=16 ad=0.5655 as=0.5655 pd=4.48 ps=4.48
xon4 on b4 drain4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 70 uA, the sinks keep 35 mV of headroom at full scale at ss_hot
xoff4 idle clear4 drain4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* WIRES
cwire_on on vss 3f $ 25 um of met1
cwire_idle idle vss 6f $ 50 um of met2 to the summer
cwire_outpos outpos vss 6f $ 50 um of met2 to the summer
cwire_outneg outneg vss 6f $ 50 um of met2 to the summer
.ends tap_dac
