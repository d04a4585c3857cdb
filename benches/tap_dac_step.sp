Tap DAC step and summer operating point

vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn vcm vdd 0 bias

* FRONT END
* The equaliser at the lane's code 8 sets the summer input common mode at this corner.
xtermination corep coren vcm 0 termination
xequaliser corep coren equal_p equal_n 0 0 0 high 0 vbn vdd 0 equaliser

* INPUTS
* Equaliser output level through its load resistance. Every level below is moved to
* the equaliser's own common mode before any figure is taken.
vcommon common 0 1.45
vplus plus 0 dc 1.47 ac 0.5
vminus minus 0 dc 1.43 ac 0.5 180
rcommonp common inzp 300
rcommonn common inzn 300
rplus plus inplus 300
rminus minus inminus 300

* 290 mV differential for 350 mV out
vlarge large 0 1.595
vsmall small 0 1.305
rlarge large inlarge 300
rsmall small insmall 300

vhigh high 0 {vdd}

* CODES
* Each copy is one summer with its three tap DACs at one setting, tap 1
* decided high and both slicers held in reset as its load.
.subckt copy inp inn outp outn sign b0 b1 b2 b3 b4 vbn vsummer vdd vss
xsummer inp inn outp outn vdd vss vss vdd vss vdd t1pos t1neg t2pos t2neg t3pos t3neg vbn vsummer vss summer
xtap1 sign b0 b1 b2 b3 b4 t1pos t1neg vbn vdd vss tap_dac
xtap2 vss vss vss vss vss vss t2pos t2neg vbn vdd vss tap_dac
xtap3 vss vss vss vss vss vss t3pos t3neg vbn vdd vss tap_dac
xthreshold vss vss vss vss vss vss vss vss thp thn vbn vdd vss threshold_dac
xdata outp outn thp thn vss qdata qbdata vdd vss slicer
xerror outp outn thp thn vss qerror qberror vdd vss slicer
.ends copy

vsense vdd vsummer 0
xzero inzp inzn outp0 outn0 0 0 0 0 0 0 vbn vsummer vdd 0 copy
xlsb inzp inzn outp1 outn1 0 high 0 0 0 0 vbn vdd vdd 0 copy
xfullpos inzp inzn outp2 outn2 0 high high high high high vbn vdd vdd 0 copy
xfullneg inzp inzn outp3 outn3 high high high high high high vbn vdd vdd 0 copy
xgainplus inplus inminus outp4 outn4 0 0 0 0 0 0 vbn vdd vdd 0 copy
xgainminus inminus inplus outp5 outn5 0 0 0 0 0 0 vbn vdd vdd 0 copy
xlargeplus inlarge insmall outp6 outn6 0 0 0 0 0 0 vbn vdd vdd 0 copy
xlargeminus insmall inlarge outp7 outn7 0 0 0 0 0 0 vbn vdd vdd 0 copy
xsweep inzp inzn outp8 outn8 0 sweep0 sweep1 sweep2 sweep3 sweep4 vbn vdd vdd 0 copy
vsweep0 sweep0 0 0
vsweep1 sweep1 0 0
vsweep2 sweep2 0 0
vsweep3 sweep3 0 0
vsweep4 sweep4 0 0

.control
set num_threads=1

* EQUALISER COMMON MODE
op
let supplyvector = v(vdd)
set supply = "$&supplyvector"
let equalisercm = (v(equal_p) + v(equal_n))/2
set common = "$&equalisercm"
alter vcommon dc = $common
alter vplus dc = $common + 0.02
alter vminus dc = $common - 0.02
alter vlarge dc = $common + 0.145
alter vsmall dc = $common - 0.145

op
let zero = v(outp0) - v(outn0)
let tap_lsb_mv = 1000 * (zero - (v(outp1) - v(outn1)))
let tap_full_pos_mv = 1000 * (zero - (v(outp2) - v(outn2)))
let tap_full_neg_mv = 1000 * ((v(outp3) - v(outn3)) - zero)
let tap_full_mv = (tap_full_pos_mv + tap_full_neg_mv) / 2
let summer_gain = ((v(outp4) - v(outn4)) - (v(outp5) - v(outn5))) / 0.08
let large_gain = ((v(outp6) - v(outn6)) - (v(outp7) - v(outn7))) / 0.58
let summer_compression_db = 20 * log10(large_gain / summer_gain)
let summer_cm_v = (v(outp0) + v(outn0)) / 2
let summer_ma = 1000 * i(vsense)
print tap_lsb_mv tap_full_mv tap_full_pos_mv tap_full_neg_mv summer_gain summer_compression_db summer_cm_v summer_ma
echo "equaliser_cm_v = $common"

* STEP ERROR
* Every positive code in turn on one more copy. The worst step is compared with the
* mean step of the full range, in steps.
let nominal = tap_full_pos_mv/31000
set nominaltext = "$&nominal"
set zerotext = "$&zero"
set previous = 0
set largest = 0
set smallest = 1
let code = 1
while code < 32
  foreach k 0 1 2 3 4
    let bit = floor(code/2^$k) - 2*floor(code/2^($k + 1))
    let level = $supply*bit
    alter vsweep$k dc = $&level
  end
  set codetext = "$&code"
  op
  let level = $zerotext - (v(outp8) - v(outn8))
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
echo "tap_largest_step_lsb = $largest"
echo "tap_smallest_step_lsb = $smallest"
echo "tap_worst_step_error_lsb = $&worst"

* BANDWIDTH
ac dec 50 10meg 20g
let response = abs(v(outp4) - v(outn4))
let corner = response[0] / sqrt(2)
meas ac f_corner when response=$&corner fall=1
let summer_bw_ghz = f_corner / 1e9
let summer_tau_ps = 1e12 / (2 * pi * f_corner)
print summer_bw_ghz summer_tau_ps
.endc
.end
