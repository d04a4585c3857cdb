.subckt threshold_dac sign b0 b1 b2 b3 b4 b5 b6 thp thn vbn vdd vss

* LOAD
xrcommon vdd top vss sky130_fd_pr__res_high_po w=1.41 l=2.9 $ drops the common mode to the summer output at tt
xrloadp top thp vss sky130_fd_pr__res_high_po w=1 l=5.85 $ full scale above 508 mV at the slicer input at every corner
xrloadn top thn vss sky130_fd_pr__res_high_po w=1 l=5.85
* The pair is decoupled to vdd, as the summer loads hang from it, so the threshold's common
* mode follows the summer outputs when the supply moves.
xdecouplep thp vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ holds the slicer kickback
xdecouplen thn vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* UNIT BIAS
* One summer tail unit sets the unit current through a pfet mirror, so the DAC current
* follows the reference as the summer tails do. The full scale then moves with
* res_high_po like the summer swing, and the common mode follows the summer output.
* Long units mirrored straight from vbn drew 17% less at ss_hot and 23% more at
* ff_cold, and the range fell to 407 mV at ss with low resistors.
xreference mirror vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a summer tail unit, 50 uA
xmirrorin mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt leaves the reference 0.8 V at ss_cold
xmirrorout unit mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xunit unitdrain unit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 m=27 mult=27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 27 units
xunitcascode unit middle unitdrain vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.15 nf=1 ad=3.248 as=3.248 pd=22.98 ps=22.98 $ holds their drains where a clear bit's sit

* SIGN
* Set bits pull on thn for a positive code and on thp for a negative one.
xsigninvn signb sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsigninvp signb sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpullpos thn signb pull vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ up to 0.25 mA, wide so that pull moves little with the code
xpullneg thp sign pull vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrestpos thp signb rest vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrestneg thn sign rest vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* STEERING REFERENCE
* A clear bit's current goes to rest through a device whose gate sits at 0.65 vdd.
* A set bit's pull device, gated at vdd, takes all of it, and no inverter is needed.
xrmiddleup vdd middle vss sky130_fd_pr__res_xhigh_po w=0.35 l=30 $ about 220 kohm, 3 uA
xrmiddledown middle vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=56

* SOURCES
* Each bit has two equal halves. One always pulls and the other is steered, to pull
* when the bit is set and to rest when it is clear, so the load current and the
* common mode do not change with the code. Bits 1 to 6 are copies of one unit, so
* their ratios hold at every corner and their fixed halves are one device. Bit 0 is
* half a unit by length, 4% off at most at the corners, 0.04 of a step. The fixed halves
* pass a device gated like a clear bit, so their drains sit where a clear bit's do.
* Without it they sat 0.3 V higher and drew 7% more, a 19 mV offset at code 0.
xfixed0 fixed unit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half a unit
xfixed fixed unit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 m=63 mult=63 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 63 units for bits 1 to 6
xfixedcascode pull middle fixed vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 nf=1 ad=7.7952 as=7.7952 pd=54.34 ps=54.34 $ the current density of a clear bit

* BIT 0
xsteer0 steer0 unit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half a unit, long for gate area
xset0 pull b0 steer0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, it only steers
xclear0 rest middle steer0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 1
xsteer1 steer1 unit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the unit
xset1 pull b1 steer1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear1 rest middle steer1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIT 2
xsteer2 steer2 unit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset2 pull b2 steer2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear2 rest middle steer2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BIT 3
xsteer3 steer3 unit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset3 pull b3 steer3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear3 rest middle steer3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* BIT 4
xsteer4 steer4 unit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset4 pull b4 steer4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclear4 rest middle steer4 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* BIT 5
xsteer5 steer5 unit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset5 pull b5 steer5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xclear5 rest middle steer5 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02

* BIT 6
xsteer6 steer6 unit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 32 units, about 55 uA
xset6 pull b6 steer6 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xclear6 rest middle steer6 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=1 ad=3.8976 as=3.8976 pd=27.46 ps=27.46 $ clear devices run at one current density, 2.4 units a um

* SUPPLY DECOUPLING
* The damped share of the lane's decoupling. The four DACs' resistors in parallel (1.8 ohm)
* match the characteristic impedance of the package's 1 nH with the lane's 310 pF, which damps
* their resonance near 320 MHz. The kit's MOS model carries no channel resistance, so the damping
* is a resistor of its own.
xdamp vdd damped vss sky130_fd_pr__res_high_po w=80 l=0.5 $ 7.3 ohm with its heads
xdecouple vss damped vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 m=10 mult=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 31 pF

* WIRES
cwire_pull pull vss 4f $ 30 um of met1 over the sources
cwire_fixed fixed vss 2f $ 15 um of met1
cwire_rest rest vss 4f $ 30 um of met1 over the sources
cwire_thp thp vss 4f $ 30 um of met2 to the slicer
cwire_thn thn vss 4f $ 30 um of met2 to the slicer

.ends threshold_dac
