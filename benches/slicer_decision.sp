slicer decision time and supply current
.param overdrive=10m

vdd vdd 0 {vdd}
vslicersupply vdd vddslicer 0

* BIAS
* Kit-device copy of the bias cell's unit, fed from the 50 uA reference
iref vdd vbn 50u
xbiasunit vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CLOCK
vclock clocksource 0 pulse(0 {vdd} 0.2n 60p 60p 565p 1.25n)
rclock clocksource clockin 50
xclockdriver1 clockin 0 0 vdd vdd clockb sky130_fd_sc_hd__clkinv_2
xclockdriver2 clockb 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_4

* INPUT
* Alternates sign every cycle, changing while the slicer is in reset
vinp sourcep 0 pwl(0 {1.4+overdrive/2} 1.2n {1.4+overdrive/2} 1.26n {1.4-overdrive/2} 2.45n {1.4-overdrive/2} 2.51n {1.4+overdrive/2} 3.7n {1.4+overdrive/2} 3.76n {1.4-overdrive/2} 4.95n {1.4-overdrive/2} 5.01n {1.4+overdrive/2})
vinn sourcen 0 pwl(0 {1.4-overdrive/2} 1.2n {1.4-overdrive/2} 1.26n {1.4+overdrive/2} 2.45n {1.4+overdrive/2} 2.51n {1.4-overdrive/2} 3.7n {1.4-overdrive/2} 3.76n {1.4+overdrive/2} 4.95n {1.4+overdrive/2} 5.01n {1.4-overdrive/2})
vstepp steppedp sourcep pulse(0 0 0 20p 20p 2n 4n)
vstepn steppedn sourcen pulse(0 0 0 20p 20p 2n 4n)
rinp steppedp inp 500
rinn steppedn inn 500

* SLICER AND THRESHOLD AT CODE 0
xslicer inp inn thp thn clk q qb vddslicer 0 slicer
xthreshold sign b0 b1 b2 b3 b4 b5 b6 thp thn vbn vdd 0 threshold_dac
vsign sign 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0

* LOADS
* Tap pairs of both summers, the tap latch and the deserialiser input
xtap1p tapdrain1 q taptail1 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap1n tapdrain1 qb taptail1 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap2p tapdrain2 q taptail2 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap2n tapdrain2 qb taptail2 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtapdrain1 tapdrain1 0 1.4
vtapdrain2 tapdrain2 0 1.4
xtapsource1 taptail1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtapsource2 taptail2 vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtaplatch q clk 0 0 vdd vdd taplatchq sky130_fd_sc_hd__dlxtp_1
xdeserialiser clk q 0 0 vdd vdd deserialiserq sky130_fd_sc_hd__dfxtp_1
cwireq q 0 10f
cwireqb qb 0 10f

.control
set num_threads=1

* 10 MV OVERDRIVE
tran 2p 6.5n
meas tran fall10 trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 td=1.5n fall=1
meas tran rise10 trig v(clk) val=0.9 rise=3 targ v(q) val=0.9 td=2.75n rise=1
meas tran fallb10 trig v(clk) val=0.9 rise=4 targ v(q) val=0.9 td=4.0n fall=1
meas tran riseb10 trig v(clk) val=0.9 rise=5 targ v(q) val=0.9 td=5.25n rise=1
meas tran supply avg i(vslicersupply) from=1.25n to=6.25n
let worst10 = 1e12*max(max(fall10, rise10), max(fallb10, riseb10))
let slicerua = 1e6*supply
set decision10 = "$&worst10"
set current = "$&slicerua"

* 60 MV OVERDRIVE
alterparam overdrive=60m
reset
tran 2p 6.5n
meas tran fall60 trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 td=1.5n fall=1
meas tran rise60 trig v(clk) val=0.9 rise=3 targ v(q) val=0.9 td=2.75n rise=1
let worst60 = 1e12*max(fall60, rise60)
set decision60 = "$&worst60"

* SAMPLING WINDOW
* A step from -a to +b flips the first decision when the share of the
* slicer's sensitivity before the step equals b/(a + b). Steps of 10 mV against
* 1.11 mV give the 10% and 90% instants, and equal steps the sampling instant.
alterparam overdrive=0
reset
set windowvalid = 1
foreach share 10 50 90
  if $share = 10
    set before = 0.01
    set after = 0.00111
  end
  if $share = 50
    set before = 0.01
    set after = 0.01
  end
  if $share = 90
    set before = 0.00111
    set after = 0.01
  end
  set early = 0.05e-9
  set late = 0.6e-9
  set step = 0
  while $step < 9
    let middle = ($early + $late)/2
    set steptime = "$&middle"
    let lowp = -$before/2
    let highp = $after/2
    let lown = $before/2
    let highn = -$after/2
    alter @vstepp[pulse] = [ $&lowp $&highp $steptime 20p 20p 2n 4n ]
    alter @vstepn[pulse] = [ $&lown $&highn $steptime 20p 20p 2n 4n ]
    tran 20p 0.95n
    meas tran qdecision find v(q) at=0.9n
    meas tran clockedge when v(clk)=0.9 rise=1
    let one = qdecision gt 0.9
    if one
      set early = "$steptime"
    else
      set late = "$steptime"
    end
    let nextstep = $step + 1
    set step = "$&nextstep"
  end
  let pinned = ($early lt 0.06e-9) + ($late gt 0.59e-9)
  if pinned
    echo "sampling instant for share $share is beyond the search range"
    set windowvalid = 0
  end
  let instant = ($early + $late)/2 + 10p - clockedge
  set instant$share = "$&instant"
end
let aperture = 1e12*($instant90 - $instant10)
let samplingdelay = 1e12*$instant50

echo "decision_10mv_ps = $decision10"
echo "decision_60mv_ps = $decision60"
echo "slicer_ua = $current"
if $windowvalid = 1
  echo "aperture_ps = $&aperture"
  echo "sampling_delay_ps = $&samplingdelay"
end
.endc
.end
