.subckt threshold_dac sign b0 b1 b2 b3 b4 b5 b6 thp thn vbn vdd vss

* LOAD
xrcommon vdd top vss sky130_fd_pr__res_high_po w=1 l=2.81 $ drops the common mode to about 1.4 V with no extra current
xrloadp top thp vss sky130_fd_pr__res_high_po w=1 l=10.04 $ calibrated for 4.0 mV a code at the slicer input
xrloadn top thn vss sky130_fd_pr__res_high_po w=1 l=10.04
xdecouplep thp vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ holds the slicer kickback
xdecouplen thn vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* SIGN
xsigninv sign vss vss vdd vdd signb sky130_fd_sc_hd__inv_1

* BIT 0
* Each bit has two half sources. A half moves to the other side when the bit is
* set, so the load current and the common mode do not change with the code.
* Every source is a series stack of l=0.5 devices, so the small currents get
* enough gate area to match. The m copies carry mult as well, which the kit's
* mismatch model needs to average them.
xnandn0 b0 signb vss vss vdd vdd steern0b sky130_fd_sc_hd__nand2_1
xinvn0 steern0b vss vss vdd vdd steern0 sky130_fd_sc_hd__inv_1
xnandp0 b0 sign vss vss vdd vdd steerp0b sky130_fd_sc_hd__nand2_1
xinvp0 steerp0b vss vss vdd vdd steerp0 sky130_fd_sc_hd__inv_1
xswitchan0 thn steern0 sinka0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, it only steers
xswitchap0 thp steern0b sinka0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsourcea0_0 sinka0 vbn stacka0_1 vss sky130_fd_pr__nfet_01v8 w=0.435 l=0.5 nf=1 ad=0.126 as=0.126 pd=1.45 ps=1.45 $ eight in series, about 0.5 uA
xsourcea0_1 stacka0_1 vbn stacka0_2 vss sky130_fd_pr__nfet_01v8 w=0.435 l=0.5 nf=1 ad=0.126 as=0.126 pd=1.45 ps=1.45
xsourcea0_2 stacka0_2 vbn stacka0_3 vss sky130_fd_pr__nfet_01v8 w=0.435 l=0.5 nf=1 ad=0.126 as=0.126 pd=1.45 ps=1.45
xsourcea0_3 stacka0_3 vbn stacka0_4 vss sky130_fd_pr__nfet_01v8 w=0.435 l=0.5 nf=1 ad=0.126 as=0.126 pd=1.45 ps=1.45
xsourcea0_4 stacka0_4 vbn stacka0_5 vss sky130_fd_pr__nfet_01v8 w=0.435 l=0.5 nf=1 ad=0.126 as=0.126 pd=1.45 ps=1.45
xsourcea0_5 stacka0_5 vbn stacka0_6 vss sky130_fd_pr__nfet_01v8 w=0.435 l=0.5 nf=1 ad=0.126 as=0.126 pd=1.45 ps=1.45
xsourcea0_6 stacka0_6 vbn stacka0_7 vss sky130_fd_pr__nfet_01v8 w=0.435 l=0.5 nf=1 ad=0.126 as=0.126 pd=1.45 ps=1.45
xsourcea0_7 stacka0_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.435 l=0.5 nf=1 ad=0.126 as=0.126 pd=1.45 ps=1.45
xswitchbp0 thp steerp0 sinkb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsourceb0_0 sinkb0 vbn stackb0_1 vss sky130_fd_pr__nfet_01v8 w=0.435 l=0.5 nf=1 ad=0.126 as=0.126 pd=1.45 ps=1.45
xsourceb0_1 stackb0_1 vbn stackb0_2 vss sky130_fd_pr__nfet_01v8 w=0.435 l=0.5 nf=1 ad=0.126 as=0.126 pd=1.45 ps=1.45
xsourceb0_2 stackb0_2 vbn stackb0_3 vss sky130_fd_pr__nfet_01v8 w=0.435 l=0.5 nf=1 ad=0.126 as=0.126 pd=1.45 ps=1.45
xsourceb0_3 stackb0_3 vbn stackb0_4 vss sky130_fd_pr__nfet_01v8 w=0.435 l=0.5 nf=1 ad=0.126 as=0.126 pd=1.45 ps=1.45
xsourceb0_4 stackb0_4 vbn stackb0_5 vss sky130_fd_pr__nfet_01v8 w=0.435 l=0.5 nf=1 ad=0.126 as=0.126 pd=1.45 ps=1.45
xsourceb0_5 stackb0_5 vbn stackb0_6 vss sky130_fd_pr__nfet_01v8 w=0.435 l=0.5 nf=1 ad=0.126 as=0.126 pd=1.45 ps=1.45
xsourceb0_6 stackb0_6 vbn stackb0_7 vss sky130_fd_pr__nfet_01v8 w=0.435 l=0.5 nf=1 ad=0.126 as=0.126 pd=1.45 ps=1.45
xsourceb0_7 stackb0_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.435 l=0.5 nf=1 ad=0.126 as=0.126 pd=1.45 ps=1.45
xswitchbn0 thn steerp0b sinkb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BIT 1
xnandn1 b1 signb vss vss vdd vdd steern1b sky130_fd_sc_hd__nand2_1
xinvn1 steern1b vss vss vdd vdd steern1 sky130_fd_sc_hd__inv_1
xnandp1 b1 sign vss vss vdd vdd steerp1b sky130_fd_sc_hd__nand2_1
xinvp1 steerp1b vss vss vdd vdd steerp1 sky130_fd_sc_hd__inv_1
xswitchan1 thn steern1 sinka1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchap1 thp steern1b sinka1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsourcea1_0 sinka1 vbn stacka1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ four in series, about 1 uA
xsourcea1_1 stacka1_1 vbn stacka1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsourcea1_2 stacka1_2 vbn stacka1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsourcea1_3 stacka1_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchbp1 thp steerp1 sinkb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsourceb1_0 sinkb1 vbn stackb1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsourceb1_1 stackb1_1 vbn stackb1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsourceb1_2 stackb1_2 vbn stackb1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsourceb1_3 stackb1_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchbn1 thn steerp1b sinkb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BIT 2
xnandn2 b2 signb vss vss vdd vdd steern2b sky130_fd_sc_hd__nand2_1
xinvn2 steern2b vss vss vdd vdd steern2 sky130_fd_sc_hd__inv_1
xnandp2 b2 sign vss vss vdd vdd steerp2b sky130_fd_sc_hd__nand2_1
xinvp2 steerp2b vss vss vdd vdd steerp2 sky130_fd_sc_hd__inv_1
xswitchan2 thn steern2 sinka2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchap2 thp steern2b sinka2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsourcea2_0 sinka2 vbn stacka2_1 vss sky130_fd_pr__nfet_01v8 w=0.89 l=0.5 nf=1 ad=0.258 as=0.258 pd=2.36 ps=2.36 $ four in series, about 2 uA
xsourcea2_1 stacka2_1 vbn stacka2_2 vss sky130_fd_pr__nfet_01v8 w=0.89 l=0.5 nf=1 ad=0.258 as=0.258 pd=2.36 ps=2.36
xsourcea2_2 stacka2_2 vbn stacka2_3 vss sky130_fd_pr__nfet_01v8 w=0.89 l=0.5 nf=1 ad=0.258 as=0.258 pd=2.36 ps=2.36
xsourcea2_3 stacka2_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.89 l=0.5 nf=1 ad=0.258 as=0.258 pd=2.36 ps=2.36
xswitchbp2 thp steerp2 sinkb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsourceb2_0 sinkb2 vbn stackb2_1 vss sky130_fd_pr__nfet_01v8 w=0.89 l=0.5 nf=1 ad=0.258 as=0.258 pd=2.36 ps=2.36
xsourceb2_1 stackb2_1 vbn stackb2_2 vss sky130_fd_pr__nfet_01v8 w=0.89 l=0.5 nf=1 ad=0.258 as=0.258 pd=2.36 ps=2.36
xsourceb2_2 stackb2_2 vbn stackb2_3 vss sky130_fd_pr__nfet_01v8 w=0.89 l=0.5 nf=1 ad=0.258 as=0.258 pd=2.36 ps=2.36
xsourceb2_3 stackb2_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.89 l=0.5 nf=1 ad=0.258 as=0.258 pd=2.36 ps=2.36
xswitchbn2 thn steerp2b sinkb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BIT 3
xnandn3 b3 signb vss vss vdd vdd steern3b sky130_fd_sc_hd__nand2_1
xinvn3 steern3b vss vss vdd vdd steern3 sky130_fd_sc_hd__inv_1
xnandp3 b3 sign vss vss vdd vdd steerp3b sky130_fd_sc_hd__nand2_1
xinvp3 steerp3b vss vss vdd vdd steerp3 sky130_fd_sc_hd__inv_1
xswitchan3 thn steern3 sinka3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchap3 thp steern3b sinka3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsourcea3_0 sinka3 vbn stacka3_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ four in series for 3.4 um2 of gate, about 4 uA
xsourcea3_1 stacka3_1 vbn stacka3_2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsourcea3_2 stacka3_2 vbn stacka3_3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsourcea3_3 stacka3_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xswitchbp3 thp steerp3 sinkb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsourceb3_0 sinkb3 vbn stackb3_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsourceb3_1 stackb3_1 vbn stackb3_2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsourceb3_2 stackb3_2 vbn stackb3_3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsourceb3_3 stackb3_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xswitchbn3 thn steerp3b sinkb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BIT 4
xnandn4 b4 signb vss vss vdd vdd steern4b sky130_fd_sc_hd__nand2_1
xinvn4 steern4b vss vss vdd vdd steern4 sky130_fd_sc_hd__inv_1
xnandp4 b4 sign vss vss vdd vdd steerp4b sky130_fd_sc_hd__nand2_1
xinvp4 steerp4b vss vss vdd vdd steerp4 sky130_fd_sc_hd__inv_1
xswitchan4 thn steern4 sinka4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchap4 thp steern4b sinka4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsourcea4_0 sinka4 vbn stacka4_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 m=2 mult=2 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsourcea4_1 stacka4_1 vbn stacka4_2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 m=2 mult=2 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsourcea4_2 stacka4_2 vbn stacka4_3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 m=2 mult=2 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsourcea4_3 stacka4_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 m=2 mult=2 ad=0.487 as=0.487 pd=3.94 ps=3.94
xswitchbp4 thp steerp4 sinkb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsourceb4_0 sinkb4 vbn stackb4_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 m=2 mult=2 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsourceb4_1 stackb4_1 vbn stackb4_2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 m=2 mult=2 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsourceb4_2 stackb4_2 vbn stackb4_3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 m=2 mult=2 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsourceb4_3 stackb4_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 m=2 mult=2 ad=0.487 as=0.487 pd=3.94 ps=3.94
xswitchbn4 thn steerp4b sinkb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BIT 5
xnandn5 b5 signb vss vss vdd vdd steern5b sky130_fd_sc_hd__nand2_1
xinvn5 steern5b vss vss vdd vdd steern5 sky130_fd_sc_hd__inv_1
xnandp5 b5 sign vss vss vdd vdd steerp5b sky130_fd_sc_hd__nand2_1
xinvp5 steerp5b vss vss vdd vdd steerp5 sky130_fd_sc_hd__inv_1
xswitchan5 thn steern5 sinka5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchap5 thp steern5b sinka5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsourcea5_0 sinka5 vbn stacka5_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 m=4 mult=4 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsourcea5_1 stacka5_1 vbn stacka5_2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 m=4 mult=4 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsourcea5_2 stacka5_2 vbn stacka5_3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 m=4 mult=4 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsourcea5_3 stacka5_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 m=4 mult=4 ad=0.487 as=0.487 pd=3.94 ps=3.94
xswitchbp5 thp steerp5 sinkb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsourceb5_0 sinkb5 vbn stackb5_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 m=4 mult=4 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsourceb5_1 stackb5_1 vbn stackb5_2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 m=4 mult=4 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsourceb5_2 stackb5_2 vbn stackb5_3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 m=4 mult=4 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsourceb5_3 stackb5_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 m=4 mult=4 ad=0.487 as=0.487 pd=3.94 ps=3.94
xswitchbn5 thn steerp5b sinkb5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BIT 6
xnandn6 b6 signb vss vss vdd vdd steern6b sky130_fd_sc_hd__nand2_1
xinvn6 steern6b vss vss vdd vdd steern6 sky130_fd_sc_hd__inv_1
xnandp6 b6 sign vss vss vdd vdd steerp6b sky130_fd_sc_hd__nand2_1
xinvp6 steerp6b vss vss vdd vdd steerp6 sky130_fd_sc_hd__inv_1
xswitchan6 thn steern6 sinka6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswitchap6 thp steern6b sinka6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsourcea6_0 sinka6 vbn stacka6_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 m=8 mult=8 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ eight stacks in parallel, about 32 uA
xsourcea6_1 stacka6_1 vbn stacka6_2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 m=8 mult=8 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsourcea6_2 stacka6_2 vbn stacka6_3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 m=8 mult=8 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsourcea6_3 stacka6_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 m=8 mult=8 ad=0.487 as=0.487 pd=3.94 ps=3.94
xswitchbp6 thp steerp6 sinkb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsourceb6_0 sinkb6 vbn stackb6_1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 m=8 mult=8 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsourceb6_1 stackb6_1 vbn stackb6_2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 m=8 mult=8 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsourceb6_2 stackb6_2 vbn stackb6_3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 m=8 mult=8 ad=0.487 as=0.487 pd=3.94 ps=3.94
xsourceb6_3 stackb6_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 nf=1 m=8 mult=8 ad=0.487 as=0.487 pd=3.94 ps=3.94
xswitchbn6 thn steerp6b sinkb6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRES
cwire_thp thp vss 4f $ 30 um of met2 to the slicer
cwire_thn thn vss 4f $ 30 um of met2 to the slicer

.ends threshold_dac
