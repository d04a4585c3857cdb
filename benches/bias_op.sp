bias and front-end operating point

* SUPPLY
* Zero-volt meters split the supply current between the bias cell and the equaliser
vdd vdd 0 {vdd}
vmeter_bias vdd vdd_bias 0
vmeter_equaliser vdd vdd_equaliser 0

* BIAS
iref vdd_bias iref 50u
xbias iref vbn vcm vdd_bias 0 bias

* FRONT END
* Board coupling caps are open at DC and the pads settle to vcm through the termination
xpad_p padp corep vdd 0 pad_esd
xpad_n padn coren vdd 0 pad_esd
ccouple_p padp 0 100n
ccouple_n padn 0 100n
xtermination corep coren vcm 0 termination
.param code=0 calibrate=0
vcode code 0 {vdd * code}
vcal cal 0 {vdd * calibrate}
xequaliser corep coren outp outn code code code code cal vbn vdd_equaliser 0 equaliser

* SUMMERS
.include summer_load.inc
xsummers outp outn vbn vdd 0 summer_load

* OPERATING POINT
.control
op
let vbn_v = v(vbn)
let vcm_v = v(vcm)
let bias_ma = i(vmeter_bias) * 1e3
let equaliser_ma = i(vmeter_equaliser) * 1e3
let eq_cm_v = (v(outp) + v(outn)) / 2
let pad_cm_v = (v(padp) + v(padn)) / 2
let eq_offset_zero_mv = (v(outp) - v(outn)) * 1e3
print vbn_v vcm_v bias_ma equaliser_ma eq_cm_v pad_cm_v eq_offset_zero_mv

alterparam code = 1
reset
op
let eq_offset_top_mv = (v(outp) - v(outn)) * 1e3
print eq_offset_top_mv

alterparam calibrate = 1
reset
op
let cal_equaliser_ma = i(vmeter_equaliser) * 1e3
let cal_cm_v = (v(outp) + v(outn)) / 2
print cal_equaliser_ma cal_cm_v
.endc
.end
