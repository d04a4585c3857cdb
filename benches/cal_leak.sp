Data leak through the equaliser and summers with cal asserted

vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn vcm vdd 0 bias

* DATA
* 32 bits of PRBS7 at 1.6 Gb/s from 1 ns, +-200 mV behind 50 ohm into the p side only,
* so +-100 mV at that equaliser input. With one side driven, the feedthrough of each half
* does not cancel against the other, as it would between matched halves.
vcommon common 0 1.2
vdatap sourcep common pwl(0p -0.2 1000p -0.2 1075p 0.2 2875p 0.2 2950p -0.2 3500p -0.2 3575p 0.2 4750p 0.2 4825p -0.2 6625p -0.2 6700p 0.2 7875p 0.2 7950p -0.2 8500p -0.2 8575p 0.2 9125p 0.2 9200p -0.2 10375p -0.2 10450p 0.2 11000p 0.2 11075p -0.2 11625p -0.2 11700p 0.2 13500p 0.2 13575p -0.2 14125p -0.2 14200p 0.2 16000p 0.2 16075p -0.2 17250p -0.2 17325p 0.2 18500p 0.2 18575p -0.2 19750p -0.2 19825p 0.2 20375p 0.2 20450p -0.2)
vdatan sourcen common 0
rsourcep sourcep padp 50
rsourcen sourcen padn 50
xtermination padp padn vcm 0 termination

* EQUALISER
* Top code, cal asserted
xequaliser padp padn eqp eqn vdd vdd vdd vdd vdd vbn vdd 0 equaliser

* SUMMERS
* Both halves load the equaliser. Taps are at zero and the slicer clocks are
* held low, so the slicers load the summers without kickback.
.subckt half inp inn outp outn thp thn vbn vdd vss
xsummer inp inn outp outn vdd vss vdd vss vdd vss t1pos t1neg t2pos t2neg t3pos t3neg idle vbn vdd vss summer
xtap1 vss vss vss vss vss vss idle t1pos t1neg vbn vdd vss tap_dac
xtap2 vss vss vss vss vss vss idle t2pos t2neg vbn vdd vss tap_dac
xtap3 vss vss vss vss vss vss idle t3pos t3neg vbn vdd vss tap_dac
xdata outp outn thp thn vss qdata qbdata vdd vss slicer
xerror outp outn thp thn vss qerror qberror vdd vss slicer
.ends half

xthreshold 0 0 0 0 0 0 0 0 thp thn vbn vdd 0 threshold_dac
xeven eqp eqn outpeven outneven thp thn vbn vdd 0 half
xodd eqp eqn outpodd outnodd thp thn vbn vdd 0 half

.control
tran 10p 21n
let leak = abs(v(eqp) - v(eqn))
let out = abs(v(outpeven) - v(outneven))
let swing = abs(v(padp) - v(padn))
meas tran leak_peak max leak from=2n to=21n
meas tran out_peak max out from=2n to=21n
meas tran swing_peak max swing from=2n to=21n
let common = (v(outpeven) + v(outneven)) / 2
meas tran summer_common avg common from=2n to=21n
let cal_leak_mv = 1000 * leak_peak
let cal_out_mv = 1000 * out_peak
let cal_input_mv = 1000 * swing_peak
let cal_summer_cm_v = summer_common
print cal_leak_mv cal_out_mv cal_input_mv cal_summer_cm_v
.endc
.end
