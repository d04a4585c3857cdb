.subckt summer inp inn outp outn d1p d1n d2p d2n d3p d3n t1pos t1neg t2pos t2neg t3pos t3neg idle vbn vdd vss

* LOAD
xloadp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=1.35 $ 590 ohm with heads, sets the 2.5 mV DAC LSB
xloadn vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=1.35

* MAIN PAIR
* lvt and tails shorter than the bias unit keep the tails 90 mV above saturation at the
* 1.6 Vppd peaks at ss_hot, where the low side's source falls with its gate.
xmainp outn inp sourcep vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=1 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 24 um, 1/gm about half the degeneration
xmainn outp inn sourcen vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=1 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdegen sourcep sourcen vss sky130_fd_pr__res_high_po w=1.41 l=0.95 $ 500 ohm, gain 1.28 at tt
xtailp sourcep vbn vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 nf=1 m=13 mult=13 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 13 units of 50 uA, 35 mV less Vdsat than w=4 l=0.5
xtailn sourcen vbn vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 nf=1 m=13 mult=13 ad=0.928 as=0.928 pd=6.98 ps=6.98

* TAIL BIAS
xdecouple_vbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF against the drains' coupling of supply ripple

* TAP PAIRS
* Positive wiring steers the tKpos current into outp while dKp is high,
* negative wiring into outn. The conducting device's gate sits at the decision's
* high level, so its tail follows the supply. A cascode on a quiet gate under each
* pair keeps the DAC's capacitance off that tail.
xtap1pp outp d1p tail1pos vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ drain shared between the fingers, tail at 0.74 V at full scale, ss_hot
xtap1pn outn d1n tail1pos vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xtap1np outn d1p tail1neg vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xtap1nn outp d1n tail1neg vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xtap2pp outp d2p tail2pos vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xtap2pn outn d2n tail2pos vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xtap2np outn d2p tail2neg vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xtap2nn outp d2n tail2neg vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xtap3pp outp d3p tail3pos vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xtap3pn outn d3n tail3pos vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xtap3np outn d3p tail3neg vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xtap3nn outp d3n tail3neg vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16

* CASCODES
* Small on purpose: their own drain capacitance on the tails limits the supply rejection
* more than their finite output resistance does.
xcascode1pos tail1pos cascode t1pos vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode1neg tail1neg cascode t1neg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode2pos tail2pos cascode t2pos vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode2neg tail2neg cascode t2neg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode3pos tail3pos cascode t3pos vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode3neg tail3neg cascode t3neg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CASCODE BIAS
* 0.25 V below the supply at DC and filtered from 1 MHz. A gate that followed the
* supply put its ripple on the DAC drains, and their gate overlap carried it onto vbn.
xcascode_drop vdd cascode vss sky130_fd_pr__res_xhigh_po w=0.69 l=14 $ about 55 kohm
xcascode_sink cascode vbn vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=4 nf=1 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ one DAC unit
xdecouple_cascode vss cascode vss vss sky130_fd_pr__nfet_01v8 w=20 l=6 nf=1 m=3 mult=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.8 pF

* IDLE CURRENT
* The clear bits of all three DACs. The pair stays saturated at the outputs' low peaks,
* so its split does not move with the signal, and its mismatch is a static offset.
xidlep outp cascode idle vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 430 uA at code 0
xidlen outn cascode idle vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* SUPPLY DECOUPLING
xdecouple_vdd vss vdd vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 m=23 mult=23 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 15 pF of gate to vss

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
cwire_tail1pos tail1pos vss 0.5f $ 5 um of met1 to the cascode
cwire_tail1neg tail1neg vss 0.5f $ 5 um of met1 to the cascode
cwire_tail2pos tail2pos vss 0.5f $ 5 um of met1 to the cascode
cwire_tail2neg tail2neg vss 0.5f $ 5 um of met1 to the cascode
cwire_tail3pos tail3pos vss 0.5f $ 5 um of met1 to the cascode
cwire_tail3neg tail3neg vss 0.5f $ 5 um of met1 to the cascode
.ends summer
