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
xsummer inp inn outp outn vdd vss vss vdd vss vdd t1pos t1neg t2pos t2neg t3pos t3neg idle vbn vsummer vss summer
xtap1 sign b0 b1 b2 b3 b4 idle t1pos t1neg vbn vdd vss tap_dac
xtap2 vss vss vss vss vss vss idle t2pos t2neg vbn vdd vss tap_dac
xtap3 vss vss vss vss vss vss idle t3pos t3neg vbn vdd vss tap_dac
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
vcode code 0 0
bsweep0 sweep0 0 v = {vdd} * (floor(v(code) + 0.5) - 2*floor((v(code) + 0.5) / 2))
bsweep1 sweep1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2*floor((v(code) + 0.5) / 4))
bsweep2 sweep2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2*floor((v(code) + 0.5) / 8))
bsweep3 sweep3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2*floor((v(code) + 0.5) / 16))
bsweep4 sweep4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2*floor((v(code) + 0.5) / 32))

* In the HSPICE compatibility mode of the runs a DC sweep solves every point as a new
* operating point. This lone XSPICE gate puts it on the event-driven path, which starts
* each point from the last.
aeventpath eventin eventout eventinverter
.model eventinverter d_inverter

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

* FULL-SCALE HEADROOM
* Least Vds less Vdsat of the sinks and cascodes that carry tap 1 at full scale of each sign
let margin = 1
foreach copy fullpos fullneg
  foreach device xtap1.xsink0 xtap1.xsink1 xtap1.xsink2 xtap1.xsink3 xtap1.xsink4 xtap1.xkeeppos xtap1.xkeepneg xsummer.xcascode1pos xsummer.xcascode1neg
    let device_margin = @m.x{$copy}.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.x{$copy}.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
    let margin = min(margin, device_margin)
  end
end
let full_scale_margin_mv = 1000 * margin
print full_scale_margin_mv

* STEP ERROR
* One DC sweep through every positive code on the last copy. The worst step is
* compared with the mean step of the full range, in steps.
let nominal = tap_full_pos_mv/31000
set nominaltext = "$&nominal"
set zerotext = "$&zero"
dc vcode 0 31 1
let level = $zerotext - (v(outp8) - v(outn8))
let steps = (level[1,31] - level[0,30]) / $nominaltext
let tap_largest_step_lsb = vecmax(steps)
let tap_smallest_step_lsb = vecmin(steps)
let tap_worst_step_error_lsb = tap_largest_step_lsb - 1
if 1 - tap_smallest_step_lsb > tap_worst_step_error_lsb
  let tap_worst_step_error_lsb = 1 - tap_smallest_step_lsb
end
print tap_largest_step_lsb tap_smallest_step_lsb tap_worst_step_error_lsb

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
