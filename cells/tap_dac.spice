.subckt tap_dac sign b0 b1 b2 b3 b4 outpos outneg idle vbn vdd vss

* SIGN
* The long pull-up filters the supply off the positive switch's gate. Ripple there would
* reach the tap pair through the gate capacitance.
xsigninvn signb sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsigninvp signb sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 230 kohm into its own 14 fF
xsignpos outpos signb on vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsignneg outneg sign on vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* KEEP-ALIVE
* Two units hold each tap pair on, so the idle pair's tail follows the supply as the active
* one does and their injections into outp and outn cancel. Their difference is the only
* current that a decision steers at code 0. The pair is placed common-centroid.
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
* 31 units of w=1.8 l=4 (1.4 mV sigma of threshold, about 0.9% of current) and one dummy
* in a common-centroid array of 32, so the bits share one centroid. A set bit goes to the
* sign switches, a clear bit to idle, which the summer splits between its outputs through
* fixed devices.
xsink0 drain0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=4 nf=1 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ 4.4 uA at tt, within 6% at every corner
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
xon4 on b4 drain4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 70 uA
xoff4 idle clear4 drain4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* WIRES
cwire_on on vss 3f $ 25 um of met1
cwire_idle idle vss 6f $ 50 um of met2 to the summer
cwire_outpos outpos vss 6f $ 50 um of met2 to the summer
cwire_outneg outneg vss 6f $ 50 um of met2 to the summer
.ends tap_dac
