.subckt bias iref vbn vcm vdd vss

* TAIL REFERENCE
* The tap DACs' 12 pF of unit gates on vbn filter what the tails kick back onto it. With
* 3.6 kohm between the unit's drain and gate, vbn recovered from the clock's start with
* about 80 ns, and at ss_cold the summer outputs' common mode still moved 60 mV over the
* lane run's first 150 ns. The unit now meets its gate through about 100 ohm.
xunit iref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of every tail, 50 uA
xfilter iref vbn vss sky130_fd_pr__res_high_po w=4 l=1 $ about 100 ohm, a quarter square and its heads
xdecouple_vbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF
cwire_vbn vbn vss 20f $ 300 um of met2 to the far blocks

* SUPPLY DECOUPLING
xdecouple vss vdd vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 m=6 mult=6 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 19 pF, undamped share beside the front end

* INPUT COMMON MODE
* 2/3 of vdd from three equal 2.4 kohm units, 250 uA
xupper vdd vcm vss sky130_fd_pr__res_high_po w=2 l=13.5
xlower_a vcm mid vss sky130_fd_pr__res_high_po w=2 l=13.5
xlower_b mid vss vss sky130_fd_pr__res_high_po w=2 l=13.5
cwire_vcm vcm vss 10f $ 80 um of met2 to the termination
.ends bias
