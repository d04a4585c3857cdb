equaliser frequency response through pads and termination

* CELLS AROUND THE EQUALISER
* The equaliser's own configuration supplies only the equaliser, so the deck brings the cells
* around it. The lane's configuration drops these and supplies its own.
.include ../cells/pad_esd.spice
.include ../cells/termination.spice
.include ../cells/bias.spice
.include ../cells/summer.spice
.include ../cells/tap_dac.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn vcm vdd 0 bias

* SOURCE
* 1 V differential EMF behind 50 ohm a side and the board's 100 nF coupling
vsource_p source_p 0 dc 0 ac 0.5
vsource_n source_n 0 dc 0 ac -0.5
rsource_p source_p board_p 50
rsource_n source_n board_n 50
ccouple_p board_p padp 100n
ccouple_n board_n padn 100n

* FRONT END
xpad_p padp corep vdd 0 pad_esd
xpad_n padn coren vdd 0 pad_esd
xtermination corep coren vcm 0 termination

* WIRES BETWEEN CELLS
* As in the lane's top level: the ESD strap to the termination and vbn across the front end
cwire_corep corep 0 4f
cwire_coren coren 0 4f
cwire_vbn vbn 0 40f

* CODES
.param code=0 calibrate=0
vcode0 code0 0 {vdd * (code - 2 * floor(code / 2))}
vcode1 code1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode2 code2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode3 code3 0 {vdd * floor(code / 8)}
vcal cal 0 {vdd * calibrate}
xequaliser corep coren outp outn code0 code1 code2 code3 cal vbn vdd 0 equaliser

* SUMMERS
.include summer_load.inc
xsummers outp outn vbn vdd 0 summer_load
cwire_outp outp 0 20f
cwire_outn outn 0 20f

* RESPONSE AT EVERY CODE
* Gain is taken from the equaliser inputs to its outputs. The low-frequency gain is read at
* 1 MHz, well above the coupling corner and far below the bandpass corner. A code whose
* measurement fails is not counted, and the figures below are printed only when every code was.
.control
let peak = vector(16)
let low = vector(16)
let measured = 0
let index = 0
while index < 16
  alterparam code = $&index
  reset
  ac dec 20 1e6 1e9
  let gain_db = db((v(outp) - v(outn)) / (v(corep) - v(coren)))
  meas ac gain_low find gain_db at=1e6
  meas ac gain_800 find gain_db at=8e8
  let peak_code = gain_800 - gain_low
  let low[index] = gain_low
  let peak[index] = peak_code
  let measured = measured + 1 + 0 * peak_code
  echo "peak_db_code$&index = $&peak_code"
  let index = index + 1
end

if measured = 16
  let peak_zero_db = peak[0]
  let peak_top_db = peak[15]
  let dc_gain_zero_db = low[0]
  let dc_gain_top_db = low[15]
  print peak_zero_db peak_top_db dc_gain_zero_db dc_gain_top_db

* STEPS BETWEEN NEIGHBOURING CODES
* Code zero can peak either way, so its row judges the magnitude. A code that peaks less
* than the one below gives a negative smallest step.
  let steps = vector(15)
  let index = 0
  while index < 15
    let steps[index] = peak[index + 1] - peak[index]
    let index = index + 1
  end
  let peak_step_largest_db = vecmax(steps)
  let peak_step_smallest_db = vecmin(steps)
  let peak_zero_magnitude_db = abs(peak[0])
  print peak_step_largest_db peak_step_smallest_db peak_zero_magnitude_db
end

* CAL ASSERTED AT THE TOP CODE
alterparam calibrate = 1
reset
ac dec 20 1e6 1e9
let leak_db = db((v(outp) - v(outn)) / (v(corep) - v(coren)))
meas ac cal_leak_db max leak_db from=1e6 to=8e8
.endc
.end
