equaliser and summer offset at the slicer input, one mismatch sample

vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn vcm vdd 0 bias

* FRONT END
* Board coupling caps are open at DC, so the pads settle to vcm through the termination.
xpad_p padp corep vdd 0 pad_esd
xpad_n padn coren vdd 0 pad_esd
ccouple_p padp 0 100n
ccouple_n padn 0 100n
xtermination corep coren vcm 0 termination
.param code=0 calibrate=0
vcode code 0 {vdd * code}
vcal cal 0 {vdd * calibrate}
xequaliser corep coren eqp eqn code code code code cal vbn vdd 0 equaliser

* SUMMERS
.include summer_load.inc
xsummers eqp eqn vbn vdd 0 summer_load

* OFFSETS IN mV
* The slicer trim runs with cal asserted, so it removes the summer's own offset at that moment.
* What is left at the slicer input in operation is the offset at the code less the offset
* under cal.
.control
let offsets = vector(9)
op
let offsets[0] = 1000 * (v(eqp) - v(eqn))
let offsets[1] = 1000 * (v(xsummers.even_p) - v(xsummers.even_n))
let offsets[2] = 1000 * (v(xsummers.odd_p) - v(xsummers.odd_n))

alterparam code = 1
reset
op
let offsets[3] = 1000 * (v(eqp) - v(eqn))
let offsets[4] = 1000 * (v(xsummers.even_p) - v(xsummers.even_n))
let offsets[5] = 1000 * (v(xsummers.odd_p) - v(xsummers.odd_n))

alterparam calibrate = 1
reset
op
let offsets[6] = 1000 * (v(xsummers.even_p) - v(xsummers.even_n))
let offsets[7] = 1000 * (v(xsummers.odd_p) - v(xsummers.odd_n))

let equaliser_code0_mv = offsets[0]
let equaliser_top_mv = offsets[3]
let slicer_even_code0_mv = offsets[1] - offsets[6]
let slicer_odd_code0_mv = offsets[2] - offsets[7]
let slicer_even_top_mv = offsets[4] - offsets[6]
let slicer_odd_top_mv = offsets[5] - offsets[7]
print equaliser_code0_mv equaliser_top_mv slicer_even_code0_mv slicer_odd_code0_mv slicer_even_top_mv slicer_odd_top_mv
.endc
.end
