data leak to the summer inputs with cal asserted

* CELLS AROUND THE EQUALISER
* The equaliser's own configuration supplies only the equaliser, so the deck brings the cells
* around it.
.include ../cells/pad_esd.spice
.include ../cells/termination.spice
.include ../cells/bias.spice
.include ../cells/summer.spice
.include ../cells/tap_dac.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn vcm vdd 0 bias

* TRANSMITTER
* Bits 120 to 151 of PRBS7 from the all-ones seed, 60 ps edges from 1 ns, leg = EMF per side.
* The window holds the seven ones into the six zeros, an isolated one after each long run of
* zeros, and 1010. Through the board capacitors the pads start at their operating point.
.param leg=0.2
vsource_p source_p 0 pwl(0 0 962.5p 0 1037.5p {leg} 5337.5p {leg} 5412.5p {-leg} 9087.5p {-leg}
+ 9162.5p {leg} 9712.5p {leg} 9787.5p {-leg} 12837.5p {-leg} 12912.5p {leg} 14087.5p {leg}
+ 14162.5p {-leg} 16587.5p {-leg} 16662.5p {leg} 17212.5p {leg} 17287.5p {-leg} 17837.5p {-leg}
+ 17912.5p {leg} 18462.5p {leg} 18537.5p {-leg} 20337.5p {-leg} 20412.5p {leg} 21000p {leg})
vsource_n source_n 0 pwl(0 0 962.5p 0 1037.5p {-leg} 5337.5p {-leg} 5412.5p {leg} 9087.5p {leg}
+ 9162.5p {-leg} 9712.5p {-leg} 9787.5p {leg} 12837.5p {leg} 12912.5p {-leg} 14087.5p {-leg}
+ 14162.5p {leg} 16587.5p {leg} 16662.5p {-leg} 17212.5p {-leg} 17287.5p {leg} 17837.5p {leg}
+ 17912.5p {-leg} 18462.5p {-leg} 18537.5p {leg} 20337.5p {leg} 20412.5p {-leg} 21000p {-leg})
rsource_p source_p board_p 50
rsource_n source_n board_n 50
ccouple_p board_p padp 100n
ccouple_n board_n padn 100n

* FRONT END
xpad_p padp corep vdd 0 pad_esd
xpad_n padn coren vdd 0 pad_esd
xtermination corep coren vcm 0 termination
vcode code 0 {vdd}
vcal cal 0 {vdd}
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

* INTEGRATION
* With the extracted equaliser, trapezoidal steps at ss_hot shrank without end on the first
* edges, as in the compression bench. Gear moves the leak at tt by 0.03%.
.option method=gear

* LEAK AT BOTH SWINGS
* Largest differential at the summer inputs over the whole window, at an EMF of 800 mVppd
* and then 1.6 Vppd. Each run prints its own figures, so a run that fails prints none.
.control
let index = 0
while index < 2
  if index = 1
    alterparam leg = 0.4
    reset
  end
  tran 20p 21n
  let leak = v(outp) - v(outn)
  let swing = v(corep) - v(coren)
  meas tran leak_high max leak from=1n to=21n
  meas tran leak_low min leak from=1n to=21n
  meas tran swing_high max swing from=1n to=21n
  meas tran common avg v(outp) from=1n to=21n
  let leak_mv = 1000 * max(abs(leak_high), abs(leak_low))
  let swing_mv = 1000 * swing_high
  if index = 0
    echo "cal_leak_mv = $&leak_mv"
    echo "cal_swing_mv = $&swing_mv"
    echo "cal_output_cm_v = $&common"
  else
    echo "cal_leak_large_mv = $&leak_mv"
    echo "cal_swing_large_mv = $&swing_mv"
  end
  let index = index + 1
end
.endc
.end
