.subckt equaliser inp inn outp outn code0 code1 code2 code3 cal vbn vdd vss

* CAL CONTROL
xinvert_p enable cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
xinvert_n enable cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.1425 as=0.1425 pd=1.57 ps=1.57
xdecouple_enable enable vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* TAIL BIAS
* The tails sit on vbn in both cal states, because recharging a switched tail gate on release
* would pull vbn down for every block sharing it.
xdecouple_vbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF against the tail drains' kick at cal release

* PAIR CUT-OFF
* While cal is asserted these lift the common-source nodes well above the input common mode
* less a threshold, so both pairs are off and the tails keep their current. The cascodes (on
* enable) are off too, so the outputs rest at vdd with no data on them.
xlift_forward forward_tail enable vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=2 mult=2 nf=1 ad=0.84 as=1.71 pd=6.28 ps=12.57 $ 0.75 mA with about 0.35 V drop at ss_cold

* BANDPASS GATE BIAS
xstring vdd bandgate vss sky130_fd_pr__res_high_po w=1 l=22 $ 7.5 kohm, bandgate near 1.4 V at tt
xstring_tail bandgate vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2 nf=1 ad=0.28 as=0.57 pd=2.28 ps=4.57 $ 1 unit
xdecouple_bandgate bandgate vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* FEEDFORWARD PAIR
* Every multiplied device also sets mult, because the kit's mismatch model divides by mult and
* ignores m.
xforward_p sumn inp forward_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=48 mult=48 nf=1 ad=1.4 as=2.85 pd=10.28 ps=20.57 $ 240 um2 for matching, two fingers round one drain to halve the sum-node junction
xforward_n sump inn forward_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=48 mult=48 nf=1 ad=1.4 as=2.85 pd=10.28 ps=20.57 $ 240 um2 for matching, two fingers round one drain to halve the sum-node junction
xdegenerate_p forward_p forward_tail vss sky130_fd_pr__res_high_po w=4 l=22 m=4 mult=4 $ 500 ohm, unity gain into 710 ohm, 350 um2 for matching, strips interleaved with the other side
xdegenerate_n forward_n forward_tail vss sky130_fd_pr__res_high_po w=4 l=22 m=4 mult=4 $ 500 ohm, unity gain into 710 ohm, 350 um2 for matching, strips interleaved with the other side
xforward_tail forward_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=16 mult=16 nf=1 ad=0.56 as=1.14 pd=4.28 ps=8.57 $ 16 units, 0.75 mA

* BANDPASS INPUT NETWORK
xhighpass_cp inp highpass_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
xhighpass_cn inn highpass_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
xhighpass_rp highpass_p bandgate vss sky130_fd_pr__res_high_po w=1 l=14.2 $ 5 kohm
xhighpass_rn highpass_n bandgate vss sky130_fd_pr__res_high_po w=1 l=14.2 $ 5 kohm
xlowpass_rp highpass_p band_p vss sky130_fd_pr__res_high_po w=1 l=1.2 $ 770 ohm
xlowpass_rn highpass_n band_n vss sky130_fd_pr__res_high_po w=1 l=1.2 $ 770 ohm
xlowpass_c band_p band_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF beside the gate capacitance

* BANDPASS SEGMENTS
* Each code bit switches its own split-tail pair, weighted 1, 2, 4 and 8, through a triode
* switch and a series MIM between that pair's two tails. The segments' currents add, so the
* bandpass gain grows in equal steps with the code. One pair behind a binary array saturated
* against its own 1/gm and crowded codes 8 to 15 into the last dB. Bit 3's tails keep the
* unsuffixed names that the operating-point bench probes.
xband_p0 sumn band_p bandsource_p0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=1 mult=1 nf=1 ad=0.56 as=1.14 pd=4.28 ps=8.57 $ 4 um units, 60 um a side in all, 8 mS at the top code
xband_n0 sump band_n bandsource_n0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=1 mult=1 nf=1 ad=0.56 as=1.14 pd=4.28 ps=8.57 $ 4 um units, 60 um a side in all, 8 mS at the top code
xband_tail_p0 bandsource_p0 vbn vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=2 m=1 mult=1 nf=1 ad=0.896 as=1.824 pd=6.68 ps=13.37 $ 33 uA a unit, long for matching, 192 um2 a side in all
xband_tail_n0 bandsource_n0 vbn vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=2 m=1 mult=1 nf=1 ad=0.896 as=1.824 pd=6.68 ps=13.37 $ 33 uA a unit, long for matching, 192 um2 a side in all
xlift_band_p0 bandsource_p0 enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 m=1 mult=1 nf=1 ad=0.077 as=0.1568 pd=0.83 ps=1.67 $ the unit's tail current with about 0.5 V drop at ss_cold
xlift_band_n0 bandsource_n0 enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 m=1 mult=1 nf=1 ad=0.077 as=0.1568 pd=0.83 ps=1.67 $ the unit's tail current with about 0.5 V drop at ss_cold
xarray_a0 bandsource_p0 code0 array_a0 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 m=1 mult=1 nf=1 ad=0.2394 as=0.2394 pd=2.25 ps=2.25 $ 3.3 kohm a unit at tt
xblock_a0 array_a0 bandsource_n0 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4 $ 39 fF a unit, scaled with the switch so every segment has one corner
xarray_b0 bandsource_n0 code0 array_b0 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 m=1 mult=1 nf=1 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
xblock_b0 array_b0 bandsource_p0 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4

xband_p1 sumn band_p bandsource_p1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=2 mult=2 nf=1 ad=0.56 as=1.14 pd=4.28 ps=8.57
xband_n1 sump band_n bandsource_n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=2 mult=2 nf=1 ad=0.56 as=1.14 pd=4.28 ps=8.57
xband_tail_p1 bandsource_p1 vbn vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=2 m=2 mult=2 nf=1 ad=0.896 as=1.824 pd=6.68 ps=13.37
xband_tail_n1 bandsource_n1 vbn vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=2 m=2 mult=2 nf=1 ad=0.896 as=1.824 pd=6.68 ps=13.37
xlift_band_p1 bandsource_p1 enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 m=2 mult=2 nf=1 ad=0.077 as=0.1568 pd=0.83 ps=1.67
xlift_band_n1 bandsource_n1 enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 m=2 mult=2 nf=1 ad=0.077 as=0.1568 pd=0.83 ps=1.67
xarray_a1 bandsource_p1 code1 array_a1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 m=2 mult=2 nf=1 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
xblock_a1 array_a1 bandsource_n1 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xarray_b1 bandsource_n1 code1 array_b1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 m=2 mult=2 nf=1 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
xblock_b1 array_b1 bandsource_p1 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2

xband_p2 sumn band_p bandsource_p2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=4 mult=4 nf=1 ad=0.56 as=1.14 pd=4.28 ps=8.57
xband_n2 sump band_n bandsource_n2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=4 mult=4 nf=1 ad=0.56 as=1.14 pd=4.28 ps=8.57
xband_tail_p2 bandsource_p2 vbn vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=2 m=4 mult=4 nf=1 ad=0.896 as=1.824 pd=6.68 ps=13.37
xband_tail_n2 bandsource_n2 vbn vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=2 m=4 mult=4 nf=1 ad=0.896 as=1.824 pd=6.68 ps=13.37
xlift_band_p2 bandsource_p2 enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 m=4 mult=4 nf=1 ad=0.077 as=0.1568 pd=0.83 ps=1.67
xlift_band_n2 bandsource_n2 enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 m=4 mult=4 nf=1 ad=0.077 as=0.1568 pd=0.83 ps=1.67
xarray_a2 bandsource_p2 code2 array_a2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 m=4 mult=4 nf=1 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
xblock_a2 array_a2 bandsource_n2 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8
xarray_b2 bandsource_n2 code2 array_b2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 m=4 mult=4 nf=1 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
xblock_b2 array_b2 bandsource_p2 sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8

xband_p3 sumn band_p bandsource_p3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=8 mult=8 nf=1 ad=0.56 as=1.14 pd=4.28 ps=8.57
xband_n3 sump band_n bandsource_n3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=8 mult=8 nf=1 ad=0.56 as=1.14 pd=4.28 ps=8.57
xband_tail_p bandsource_p3 vbn vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=2 m=8 mult=8 nf=1 ad=0.896 as=1.824 pd=6.68 ps=13.37
xband_tail_n bandsource_n3 vbn vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=2 m=8 mult=8 nf=1 ad=0.896 as=1.824 pd=6.68 ps=13.37
xlift_band_p3 bandsource_p3 enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 m=8 mult=8 nf=1 ad=0.077 as=0.1568 pd=0.83 ps=1.67
xlift_band_n3 bandsource_n3 enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 m=8 mult=8 nf=1 ad=0.077 as=0.1568 pd=0.83 ps=1.67
xarray_a3 bandsource_p3 code3 array_a3 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 m=8 mult=8 nf=1 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
xblock_a3 array_a3 bandsource_n3 sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
xarray_b3 bandsource_n3 code3 array_b3 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 m=8 mult=8 nf=1 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
xblock_b3 array_b3 bandsource_p3 sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4

* BLEED
* The PMOS bleed carries most of the pair current around the load. The bandpass pair then runs
* at 0.49 mA a side with the output common mode still near 1.45 V.
xbleed_reference bleedgate vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2 nf=1 ad=0.28 as=0.57 pd=2.28 ps=4.57 $ 1 unit, so the diode runs at half density
xbleed_diode bleedgate bleedgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 m=2 mult=2 nf=1 ad=1.68 as=3.42 pd=12.28 ps=24.57 $ long for matching, half density keeps the reference out of triode at ss_cold
xbleed_p sump bleedgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 m=16 mult=16 nf=1 ad=1.68 as=3.42 pd=12.28 ps=24.57 $ 0.4 mA
xbleed_n sumn bleedgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 m=16 mult=16 nf=1 ad=1.68 as=3.42 pd=12.28 ps=24.57 $ 0.4 mA

* CASCODE AND LOAD
xcascode_p outp enable sump vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4 mult=4 nf=1 ad=0.7 as=1.425 pd=5.28 ps=10.57 $ gate at vdd, sum node near 0.97 V
xcascode_n outn enable sumn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4 mult=4 nf=1 ad=0.7 as=1.425 pd=5.28 ps=10.57 $ gate at vdd, sum node near 0.97 V
xload_p vdd outp vss sky130_fd_pr__res_high_po w=4 l=32.4 m=4 mult=4 $ 710 ohm, 520 um2 for matching, strips interleaved with the other side
xload_n vdd outn vss sky130_fd_pr__res_high_po w=4 l=32.4 m=4 mult=4 $ 710 ohm, 520 um2 for matching, strips interleaved with the other side

* CAL HOLD
* While cal is asserted this joins the outputs, which rest at vdd, so what the cut-off pairs
* couple onto them through the layout reaches the summers as common mode.
xhold outp enable outn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 mult=4 nf=1 ad=0.56 as=1.14 pd=4.28 ps=8.57 $ 16 um leaves 0.29 of the leak at ss_hot, off in operation with its gate at vdd

* SUPPLY DECOUPLING
* 30 pF in all, the equaliser's part of the lane's few hundred pF, which put the resonance with
* the package's 1 nH near 300 MHz, well below 800 MHz. The equaliser's own tails draw a steady
* current, so it needs no more for itself.
xdecouple_supply_p vss vdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=3 m=64 mult=64 nf=1 ad=1.4 as=2.85 pd=10.28 ps=20.57 $ 15 pF, l=3 keeps the channel's RC corner near 5 GHz
xdecouple_supply_n vss vdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=3 m=64 mult=64 nf=1 ad=1.4 as=2.85 pd=10.28 ps=20.57 $ 15 pF

* ANTENNA TIE-DOWNS
* The codes, cal and vbn reach only gates here and arrive on long routes, so each has an n+
* diffusion diode to the substrate under its trunk.
xtie_cal vss cal sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
xtie_vbn vss vbn sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
xtie_code0 vss code0 sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
xtie_code1 vss code1 sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
xtie_code2 vss code2 sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
xtie_code3 vss code3 sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
.ends equaliser
