.subckt summer inp inn outp outn d1p d1n d2p d2n d3p d3n t1pos t1neg t2pos t2neg t3pos t3neg vbn vdd vss

* LOAD
xloadp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=1.35 $ 590 ohm with heads, sets the 2.5 mV DAC LSB
xloadn vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=1.35

* MAIN PAIR
xmainp outn inp sourcep vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 24 um, 1/gm about half the degeneration
xmainn outp inn sourcen vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdegen sourcep sourcen vss sky130_fd_pr__res_high_po w=1.41 l=0.95 $ 500 ohm, gain 1.2 and within 1 dB at 480 mV out
xtailp sourcep vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 m=14 mult=14 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 14 units, 0.7 mA, so the pair steers 60% at 480 mV out
xtailn sourcen vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 m=14 mult=14 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TAIL BIAS
xdecouple_vbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF against the tail drains' kick

* TAP PAIRS
* Positive wiring steers the tKpos current into outp while dKp is high,
* negative wiring into outn.
xtap1pp outp d1p t1pos vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt holds the DAC node at 0.65 V at full scale
xtap1pn outn d1n t1pos vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap1np outn d1p t1neg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap1nn outp d1n t1neg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap2pp outp d2p t2pos vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap2pn outn d2n t2pos vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap2np outn d2p t2neg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap2nn outp d2n t2neg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap3pp outp d3p t3pos vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap3pn outn d3n t3pos vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap3np outn d3p t3neg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap3nn outp d3n t3neg vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRES
cwire_outp outp vss 10f $ 80 um of met2 to two slicers
cwire_outn outn vss 10f $ 80 um of met2 to two slicers
cwire_sourcep sourcep vss 2f $ 15 um of met1
cwire_sourcen sourcen vss 2f $ 15 um of met1
cwire_d1p d1p vss 14f $ 120 um of met3 from the other half
cwire_d1n d1n vss 14f $ 120 um of met3 from the other half
cwire_d2p d2p vss 5f $ 40 um of met2
cwire_d2n d2n vss 5f $ 40 um of met2
cwire_d3p d3p vss 5f $ 40 um of met2
cwire_d3n d3n vss 5f $ 40 um of met2
.ends summer
