threshold DAC step, range and common mode at the summer output
vdd vdd 0 {vdd}
vthresholdsupply vdd vddthreshold 0

* BIAS AND FRONT END
* The summer common mode at this corner comes from the real chain: bias, termination,
* equaliser at the lane's code 8 and both summers with their tap DACs.
iref vdd iref 50u
xbias iref vbn vcm vdd 0 bias
xtermination corep coren vcm 0 termination
vhigh high 0 {vdd}
xequaliser corep coren equal_p equal_n 0 0 0 high 0 vbn vdd 0 equaliser
.include summer_load.inc
xsummers equal_p equal_n vbn vdd 0 summer_load

* CLOCK
vclock clocksource 0 pulse(0 {vdd} 0.2n 60p 60p 565p 1.25n)
rclock clocksource clockin 50
xclockdriver1 clockin 0 0 vdd vdd clockb sky130_fd_sc_hd__clkinv_2
xclockdriver2 clockb 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_4

* INPUT
* Set to the summer common mode before any figure is taken, through the summer load.
vinp sourcep 0 1.4
vinn sourcen 0 1.4
rinp sourcep inp 590
rinn sourcen inn 590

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

* SUMMER COMMON MODE
op
let supplyvector = v(vdd)
set supply = "$&supplyvector"
let summercm = (v(xsummers.even_p) + v(xsummers.even_n))/2
set summer = "$&summercm"
alter vinp dc = $summer
alter vinn dc = $summer
alter vtapdrain1 dc = $summer
alter vtapdrain2 dc = $summer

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
let cmoffsetmv = 1000*($thcm - $summer)
echo "th_lsb_mv = $&lsbmv"
echo "th_first_step_mv = $&firstmv"
echo "th_full_positive_mv = $&fullpositivemv"
echo "th_full_negative_mv = $&fullnegativemv"
echo "th_cm_v = $thcm"
echo "summer_cm_v = $summer"
echo "th_cm_offset_mv = $&cmoffsetmv"
echo "threshold_ua = $thua"

* STEP ERROR
* Every positive code in turn. The worst step is compared with the mean step of the
* full range, in steps.
alter vsign dc = 0
let nominal = ($thpositive - $thzero)/127
set nominaltext = "$&nominal"
set previous = "$thzero"
set largest = 0
set smallest = 1
let code = 1
while code < 128
  foreach k 0 1 2 3 4 5 6
    let bit = floor(code/2^$k) - 2*floor(code/2^($k + 1))
    let level = $supply*bit
    alter vb$k dc = $&level
  end
  set codetext = "$&code"
  op
  let level = v(thp) - v(thn)
  let stepsize = (level - $previous)/$nominaltext
  set previous = "$&level"
  if stepsize > $largest
    set largest = "$&stepsize"
  end
  if stepsize < $smallest
    set smallest = "$&stepsize"
  end
  let code = $codetext + 1
end
let worst = $largest - 1
if 1 - $smallest > worst
  let worst = 1 - $smallest
end
echo "th_largest_step_lsb = $largest"
echo "th_smallest_step_lsb = $smallest"
echo "th_worst_step_error_lsb = $&worst"

* INPUT-REFERRED STEP AND RANGE
* The slicer's trip point is found by bisection at codes 0, +1, +16, -16, +127 and
* -127, one decision a step, with the input about the summer common mode.
set valid = 1
foreach code 0 1 16 -16 127 -127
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
  let center = 0.0045*$code
  set centertext = "$&center"
  let window = 0.02 + 0.003*magnitude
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
    alter vinp dc = $summer + $&halfin
    alter vinn dc = $summer - $&halfin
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
  if $code = 0
    set tripzero = "$&trip"
  end
  if $code = 1
    set tripone = "$&trip"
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
let inputfirstmv = 1000*($tripone - $tripzero)
let inputfullpositivemv = 1000*$tripfullup
let inputfullnegativemv = 1000*$tripfulldown
if $valid = 1
  echo "th_input_lsb_mv = $&inputlsbmv"
  echo "th_input_first_step_mv = $&inputfirstmv"
  echo "th_input_full_positive_mv = $&inputfullpositivemv"
  echo "th_input_full_negative_mv = $&inputfullnegativemv"
end
.endc
.end
