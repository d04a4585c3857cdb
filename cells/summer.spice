.subckt summer inp inn outp outn d1p d1n d2p d2n d3p d3n t1pos t1neg t2pos t2neg t3pos t3neg idle vbn vdd vss

* LOAD
xloadp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=1.35 $ 590 ohm with heads, sets the 2.5 mV DAC LSB
xloadn vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=1.35

* MAIN PAIR
xmainp outn inp sourcep vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=1 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 24 um, 1/gm about half the degeneration
xmainn outp inn sourcen vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=1 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdegen sourcep sourcen vss sky130_fd_pr__res_high_po w=1.41 l=0.95 $ 500 ohm, gain 1.2 and within 1 dB at 480 mV out
xtailp sourcep vbn vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 nf=1 m=13 mult=13 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 14 units, 0.7 mA, so the pair steers 60% at 480 mV out
xtailn sourcen vbn vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 nf=1 m=13 mult=13 ad=0.928 as=0.928 pd=6.98 ps=6.98

* TAIL BIAS
xdecouple_vbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, so the ripple that the drains couple onto vbn stays under 1%

* TAP PAIRS
* Positive wiring steers the tKpos current into outp while dKp is high,
* negative wiring into outn. A cascode on a quiet gate under each pair keeps
* the DAC's capacitance off the pair's tail, which follows the decision's high
* level and so the supply.
xtap1pp outp d1p tail1pos vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt and wide, so the cascode stays saturated at full scale
xtap1pn outn d1n tail1pos vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtap1np outn d1p tail1neg vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtap1nn outp d1n tail1neg vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtap2pp outp d2p tail2pos vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtap2pn outn d2n tail2pos vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtap2np outn d2p tail2neg vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtap2nn outp d2n tail2neg vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtap3pp outp d3p tail3pos vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtap3pn outn d3n tail3pos vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtap3np outn d3p tail3neg vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtap3nn outp d3n tail3neg vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

xcascode1pos tail1pos cascode t1pos vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode1neg tail1neg cascode t1neg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode2pos tail2pos cascode t2pos vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode2neg tail2neg cascode t2neg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode3pos tail3pos cascode t3pos vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode3neg tail3neg cascode t3neg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CASCODE BIAS
* 0.25 V below the supply at DC and filtered from 1 MHz, so the DAC's drains do not
* carry the supply onto vbn through their gate overlap.
xcascode_drop vdd cascode vss sky130_fd_pr__res_xhigh_po w=0.69 l=14 $ about 55 kohm
xcascode_sink cascode vbn vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=4 nf=1 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ one DAC unit
xdecouple_cascode vss cascode vss vss sky130_fd_pr__nfet_01v8 w=20 l=6 nf=1 m=3 mult=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3 pF

* IDLE CURRENT
* Clear bits of all three DACs reach the outputs through this fixed pair, never
* through a decision's pair. Their split is a static offset.
xidlep outp cascode idle vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xidlen outn cascode idle vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* SUPPLY DECOUPLING
xdecouple_vdd vss vdd vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 m=23 mult=23 ad=5.8 as=5.8 pd=40.58 ps=40.58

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
