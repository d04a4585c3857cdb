.subckt clock_buffer clkp clkn clk0 clk180 vdd vss

* AC COUPLING
xcp clkp gatep sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, 0.1 dB lost to the receiver input at 800 MHz
xcn clkn gaten sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* SELF-BIASED RECEIVERS
xrp firstp gatep vss sky130_fd_pr__res_xhigh_po w=0.35 l=20 $ high-pass corner near 25 MHz
xrn firstn gaten vss sky130_fd_pr__res_xhigh_po w=0.35 l=20
xm1p firstp gatep vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gain of 8 at 800 MHz, 53 uA at the trip point
xm2p firstp gatep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1n firstn gaten vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2n firstn gaten vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SECOND STAGE
xm3p secondp firstp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same ratio as receiver, same trip point
xm4p secondp firstp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3n secondn firstn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4n secondn firstn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CROSS-COUPLED PAIR, SECOND STAGE
xm5p secondn secondp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ quarter strength, pulls edges together
xm6p secondn secondp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5n secondp secondn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm6n secondp secondn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* THIRD STAGE
xm7p thirdp secondp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm8p thirdp secondp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7n thirdn secondn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm8n thirdn secondn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CROSS-COUPLED PAIR, THIRD STAGE
xm9p thirdn thirdp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10p thirdn thirdp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm9n thirdp thirdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10n thirdp thirdn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT DRIVERS
xm11p clk0 thirdp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 80 ps edges into about 120 fF
xm12p clk0 thirdp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm11n clk180 thirdn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xm12n clk180 thirdn vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* SUPPLY DECOUPLING
xdecouple vss vdd vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 m=13 mult=13 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 41 pF beside the largest switching current, about 1.2 pC an edge

* WIRES
cwire_gatep gatep vss 1f $ 10 um of met1
cwire_gaten gaten vss 1f $ 10 um of met1
cwire_firstp firstp vss 1f $ 10 um of met1
cwire_firstn firstn vss 1f $ 10 um of met1
cwire_secondp secondp vss 2f $ 20 um of met1
cwire_secondn secondn vss 2f $ 20 um of met1
cwire_thirdp thirdp vss 2f $ 20 um of met1
cwire_thirdn thirdn vss 2f $ 20 um of met1
cwire_clk0 clk0 vss 3f $ 30 um of met2 to the cell edge
cwire_clk180 clk180 vss 3f $ 30 um of met2 to the cell edge

.ends clock_buffer
