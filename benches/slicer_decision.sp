slicer decision time and supply current
.param emf=16m

vdd vdd 0 {vdd}
vslicersupply vdd vddslicer 0

* BIAS
iref vdd iref 50u
xbias iref vbn vcm vdd 0 bias
cwire_vbn vbn 0 40f

* CLOCK
vclock clocksource 0 pulse(0 {vdd} 0.2n 60p 60p 565p 1.25n)
rclock clocksource clockin 50
xclockdriver1 clockin 0 0 vdd vdd clockb sky130_fd_sc_hd__clkinv_2
xclockdriver2 clockb 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_4
cwire_clk clk 0 26f
xholdeven 0 clk holdq holdqb vdd 0 tap_latch
xdeserialiserclockn deserialiserclock clk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdeserialiserclockp deserialiserclock clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT
* An EMF about the termination's centre tap, 50 ohm per side, through the
* equaliser at code 0 and the even summer. It alternates sign every cycle,
* changing while the slicer is in reset, and emf is set before the run so that
* the slicer input sees the overdrive.
vinp sourcep vcm pwl(0 {emf/2} 1.2n {emf/2} 1.26n {-emf/2} 2.45n {-emf/2} 2.51n {emf/2} 3.7n {emf/2} 3.76n {-emf/2} 4.95n {-emf/2} 5.01n {emf/2})
vinn vcm sourcen pwl(0 {emf/2} 1.2n {emf/2} 1.26n {-emf/2} 2.45n {-emf/2} 2.51n {emf/2} 3.7n {emf/2} 3.76n {-emf/2} 4.95n {-emf/2} 5.01n {emf/2})
rinp sourcep corep 50
rinn sourcen coren 50
cwire_corep corep 0 4f
cwire_coren coren 0 4f
xtermination corep coren vcm 0 termination
xequaliser corep coren equalp equaln 0 0 0 0 0 vbn vdd 0 equaliser
cwire_equalp equalp 0 20f
cwire_equaln equaln 0 20f

* SUMMERS
* The even summer's taps are at code 0 and its decisions held. The odd summer
* loads the equaliser, its tap pairs off with their sources at vdd.
xsummer equalp equaln inp inn vdd 0 vdd 0 vdd 0 t1pos t1neg t2pos t2neg t3pos t3neg idle vbn vdd 0 summer
xtap1 0 0 0 0 0 0 idle t1pos t1neg vbn vdd 0 tap_dac
xtap2 0 0 0 0 0 0 idle t2pos t2neg vbn vdd 0 tap_dac
xtap3 0 0 0 0 0 0 idle t3pos t3neg vbn vdd 0 tap_dac
xsummerodd equalp equaln oddp oddn 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vbn vdd 0 summer

* SLICERS AND THRESHOLDS
* Both threshold inputs take one output of a DAC at code 0, so each slicer
* sees a trimmed threshold of zero at the DAC's common mode.
xslicer inp inn threshold threshold clk q qb vddslicer 0 slicer
xthreshold 0 0 0 0 0 0 0 0 threshold thresholdunused vbn vdd 0 threshold_dac
xerror inp inn thresholderror thresholderror clk errorq errorqb vdd 0 slicer
xerrorthreshold 0 0 0 0 0 0 0 0 thresholderror thresholderrorunused vbn vdd 0 threshold_dac

* LOADS
* Tap pairs of both summers, the odd half's tap latch and the deserialiser's
* input inverter, with the lane's wire.
xtap1p tapdrain1 q taptail1 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap1n tapdrain1 qb taptail1 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap2p tapdrain2 q taptail2 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap2n tapdrain2 qb taptail2 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtapdrain1 tapdrain1 0 1.4
vtapdrain2 tapdrain2 0 1.4
xtapsource1 taptail1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtapsource2 taptail2 vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xholdodd q 0 oddholdq oddholdqb vdd 0 tap_latch
xdeserialisern deserialiserq q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdeserialiserp deserialiserq q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwireq q 0 24f $ 12 fF of lane wire, 2 fF in the deserialiser, 10 fF of summer wire
cwireqb qb 0 19f $ 14 fF and 5 fF of summer wire
xdeserialisererrorn deserialisererrorq errorq 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdeserialisererrorp deserialisererrorq errorq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire_errorq errorq 0 14f $ 12 fF of lane wire and 2 fF inside the deserialiser

.control
set num_threads=1

* GAIN TO THE SLICER INPUT
op
let plusvector = v(inp) - v(inn)
set plus = "$&plusvector"
alterparam emf=0
reset
op
let gainvector = ($plus - v(inp) + v(inn)) / 0.016
set gain = "$&gainvector"

* 10 MV OVERDRIVE
let emfvector = 0.01 / $gain
alterparam emf = $&emfvector
reset
tran 2p 6.5n
meas tran fall10 trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 td=1.5n fall=1
meas tran rise10 trig v(clk) val=0.9 rise=3 targ v(q) val=0.9 td=2.75n rise=1
meas tran fallb10 trig v(clk) val=0.9 rise=4 targ v(q) val=0.9 td=4.0n fall=1
meas tran riseb10 trig v(clk) val=0.9 rise=5 targ v(q) val=0.9 td=5.25n rise=1
meas tran supply avg i(vslicersupply) from=1.25n to=6.25n
meas tran overdrive find v(inp) at=1.0n
meas tran overdriven find v(inn) at=1.0n
let worst10 = 1e12*max(max(fall10, rise10), max(fallb10, riseb10))
let slicerua = 1e6*supply
set decision10 = "$&worst10"
set current = "$&slicerua"
let overdrivemv = 1000*(overdrive - overdriven)
set overdrive10 = "$&overdrivemv"

* 60 MV OVERDRIVE
let emfvector = 0.06 / $gain
alterparam emf = $&emfvector
reset
tran 2p 6.5n
meas tran fall60 trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 td=1.5n fall=1
meas tran rise60 trig v(clk) val=0.9 rise=3 targ v(q) val=0.9 td=2.75n rise=1
let worst60 = 1e12*max(fall60, rise60)
set decision60 = "$&worst60"

echo "decision_10mv_ps = $decision10"
echo "decision_60mv_ps = $decision60"
echo "overdrive_mv = $overdrive10"
echo "slicer_ua = $current"
echo "input_gain = $gain"
.endc
.end
