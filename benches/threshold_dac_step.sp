threshold DAC step, range and common mode
vdd vdd 0 {vdd}
vthresholdsupply vdd vddthreshold 0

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
vinp sourcep 0 1.4
vinn sourcen 0 1.4
rinp sourcep inp 500
rinn sourcen inn 500

* THRESHOLD DAC AND SLICER
xthreshold sign b0 b1 b2 b3 b4 b5 b6 thp thn vbn vddthreshold 0 threshold_dac
xslicer inp inn thp thn clk q qb vdd 0 slicer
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

* LOGIC HIGH LEVEL
op
let supplyvector = v(vdd)
set supply = "$&supplyvector"

* STATIC FIGURES
op
let common = (v(thp) + v(thn))/2
let zero = v(thp) - v(thn)
let dacua = 1e6*i(vthresholdsupply)
set thcm = "$&common"
set thzero = "$&zero"
set thua = "$&dacua"
alter vb0 dc = $supply
op
let one = v(thp) - v(thn)
set thone = "$&one"
foreach k 1 2 3 4 5 6
  alter vb$k dc = $supply
end
op
let positive = v(thp) - v(thn)
set thpositive = "$&positive"
alter vsign dc = $supply
op
let negative = v(thp) - v(thn)
set thnegative = "$&negative"
let lsbmv = 1000*($thpositive - $thnegative)/254
let firstmv = 1000*($thone - $thzero)
let fullpositivemv = 1000*$thpositive
let fullnegativemv = 1000*$thnegative
echo "th_lsb_mv = $&lsbmv"
echo "th_first_step_mv = $&firstmv"
echo "th_full_positive_mv = $&fullpositivemv"
echo "th_full_negative_mv = $&fullnegativemv"
echo "th_cm_v = $thcm"
echo "threshold_ua = $thua"

* INPUT-REFERRED STEP AND RANGE
* The slicer's trip point is found by bisection at codes +16, -16, +127 and
* -127, one decision a step.
set valid = 1
foreach code 16 -16 127 -127
  let magnitude = abs($code)
  if $code < 0
    alter vsign dc = $supply
  else
    alter vsign dc = 0
  end
  foreach k 0 1 2 3 4 5 6
    let bit = floor(magnitude/2^$k) - 2*floor(magnitude/2^($k + 1))
    let level = $supply*bit
    alter vb$k dc = $&level
  end
  let center = 0.004*$code
  set centertext = "$&center"
  let window = 0.02 + 0.002*magnitude
  set windowtext = "$&window"
  let lowvector = center - window
  let highvector = center + window
  set low = "$&lowvector"
  set high = "$&highvector"
  set step = 0
  while $step < 10
    let middle = ($low + $high)/2
    set vin = "$&middle"
    let halfin = middle/2
    alter vinp dc = 1.4 + $&halfin
    alter vinn dc = 1.4 - $&halfin
    tran 20p 0.95n
    meas tran qdecision find v(q) at=0.9n
    let one = qdecision gt 0.9
    if one
      set high = "$vin"
    else
      set low = "$vin"
    end
    let nextstep = $step + 1
    set step = "$&nextstep"
  end
  let trip = ($low + $high)/2
  let pinned = abs(trip - $centertext) gt 0.98*$windowtext
  if pinned
    echo "trip point at code $code is beyond the bisection range"
    set valid = 0
  end
  if $code = 16
    set tripup = "$&trip"
  end
  if $code = -16
    set tripdown = "$&trip"
  end
  if $code = 127
    set tripfullup = "$&trip"
  end
  if $code = -127
    set tripfulldown = "$&trip"
  end
end
let inputlsbmv = 1000*($tripup - $tripdown)/32
let inputfullpositivemv = 1000*$tripfullup
let inputfullnegativemv = 1000*$tripfulldown
if $valid = 1
  echo "th_input_lsb_mv = $&inputlsbmv"
  echo "th_input_full_positive_mv = $&inputfullpositivemv"
  echo "th_input_full_negative_mv = $&inputfullnegativemv"
end
.endc
.end
