differential return loss at the pads

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn vcm vdd 0 bias

* SOURCE
vsource_p source_p 0 dc 0 ac 0.5
vsource_n source_n 0 dc 0 ac -0.5
rsource_p source_p board_p 50
rsource_n source_n board_n 50
ccouple_p board_p padp 100n
ccouple_n board_n padn 100n

* RECEIVER INPUT
xpad_p padp corep vdd 0 pad_esd
xpad_n padn coren vdd 0 pad_esd
xtermination corep coren vcm 0 termination
vcode code 0 {vdd}
vcal cal 0 0
xequaliser corep coren outp outn code code code code cal vbn vdd 0 equaliser

* WIRES BETWEEN CELLS
* As in the lane's top level: the ESD strap to the termination and vbn across the front end
cwire_corep corep 0 4f
cwire_coren coren 0 4f
cwire_vbn vbn 0 40f

* SUMMERS
.include summer_load.inc
xsummers outp outn vbn vdd 0 summer_load
cwire_outp outp 0 20f
cwire_outn outn 0 20f

* SDD11 AGAINST 100 OHM
.control
ac dec 50 10e6 800e6
let current_p = (v(source_p) - v(board_p)) / 50
let current_n = (v(source_n) - v(board_n)) / 50
let impedance = (v(padp) - v(padn)) / ((current_p - current_n) / 2)
let sdd11 = db((impedance - 100) / (impedance + 100))
meas ac sdd11_db max sdd11 from=10e6 to=800e6
meas ac sdd11_10mhz_db find sdd11 at=10e6
meas ac sdd11_800mhz_db find sdd11 at=800e6
.endc
.end
