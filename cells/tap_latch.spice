.subckt tap_latch d clk q qb vdd vss

* CLOCK DELAY
* The pass devices open on a delayed copy of clk, so the latch outputs hold
* for the slicers' aperture after the summer's sampling edge.
xclockfirstn clockb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on clk
xclockfirstp clockb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclocksecondn open clockb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclocksecondp open clockb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* INPUT
xinvertn db d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvertp db d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpassq storeq open d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the low side wins over the keeper
xpassqb storeqb open db vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* KEEPER
xkeepqn storeq storeqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeepqp storeq storeqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so a pass device overrides it
xkeepqbn storeqb storeq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeepqbp storeqb storeq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUTS
xoutqn q storeqb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two tap gates and 5 fF of wire
xoutqp q storeqb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xoutqbn qb storeq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoutqbp qb storeq vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* SUPPLY DECOUPLING
xdecouple vss vdd vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 m=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.1 pF for the output inverters

* WIRES
cwire_d d vss 5f $ 40 um of met2
cwire_clk clk vss 4f $ 30 um of met2
cwire_storeq storeq vss 0.5f $ 5 um of met1
cwire_storeqb storeqb vss 0.5f $ 5 um of met1
.ends tap_latch
