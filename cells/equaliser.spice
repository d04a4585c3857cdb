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
xlift_band_p bandsource_p enable vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 mult=2 nf=1 ad=0.56 as=1.14 pd=4.28 ps=8.57 $ 0.5 mA with about 0.35 V drop at ss_cold
xlift_band_n bandsource_n enable vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2 mult=2 nf=1 ad=0.56 as=1.14 pd=4.28 ps=8.57 $ 0.5 mA with about 0.35 V drop at ss_cold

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

* BANDPASS PAIR
xband_p sumn band_p bandsource_p vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=12 mult=12 nf=1 ad=0.7 as=1.425 pd=5.28 ps=10.57 $ 8 mS for the top code
xband_n sump band_n bandsource_n vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=12 mult=12 nf=1 ad=0.7 as=1.425 pd=5.28 ps=10.57 $ 8 mS for the top code
xband_tail_p bandsource_p vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 m=8 mult=8 nf=1 ad=1.68 as=3.42 pd=12.28 ps=24.57 $ about 0.5 mA, long for matching
xband_tail_n bandsource_n vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 m=8 mult=8 nf=1 ad=1.68 as=3.42 pd=12.28 ps=24.57 $ about 0.5 mA, long for matching

* GAIN ARRAY
* Two mirrored branches, each a binary triode array in series with a MIM cap, so both tail
* nodes load alike and the bandpass pair has no gain at DC.
xarray_a0 bandsource_p code0 array_a vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 m=1 mult=1 nf=1 ad=0.2394 as=0.2394 pd=2.25 ps=2.25 $ binary from w=0.84
xarray_a1 bandsource_p code1 array_a vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 m=2 mult=2 nf=1 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
xarray_a2 bandsource_p code2 array_a vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 m=4 mult=4 nf=1 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
xarray_a3 bandsource_p code3 array_a vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 m=8 mult=8 nf=1 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
xblock_a array_a bandsource_n sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.58 pF, 300 MHz lower corner
xarray_b0 bandsource_n code0 array_b vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 m=1 mult=1 nf=1 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
xarray_b1 bandsource_n code1 array_b vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 m=2 mult=2 nf=1 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
xarray_b2 bandsource_n code2 array_b vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 m=4 mult=4 nf=1 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
xarray_b3 bandsource_n code3 array_b vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 m=8 mult=8 nf=1 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
xblock_b array_b bandsource_p sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.58 pF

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
