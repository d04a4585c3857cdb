summer compression at code zero with an EMF of 1.6 Vppd

vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn vcm vdd 0 bias

* TRANSMITTER
* An 83 MHz square wave of EMF, 1.6 Vppd or 0.2 Vppd, behind 50 ohm a side and the board's
* 100 nF coupling. At code zero nothing in the front end is slower than a nanosecond, so the
* levels settle within each 6 ns half period. It holds zero differential for the first 1 ns,
* so the coupling starts charged.
.param swing=1.6
vsource_p source_p 0 pwl(0 0 1n 0 1.05n {swing / 4} 7n {swing / 4} 7.05n {-swing / 4} 13n {-swing / 4} 13.05n {swing / 4})
vsource_n source_n 0 pwl(0 0 1n 0 1.05n {-swing / 4} 7n {-swing / 4} 7.05n {swing / 4} 13n {swing / 4} 13.05n {-swing / 4})
rsource_p source_p board_p 50
rsource_n source_n board_n 50
ccouple_p board_p padp 100n
ccouple_n board_n padn 100n

* FRONT END AT CODE ZERO
xpad_p padp corep vdd 0 pad_esd
xpad_n padn coren vdd 0 pad_esd
xtermination corep coren vcm 0 termination
xequaliser corep coren eqp eqn 0 0 0 0 0 vbn vdd 0 equaliser
cwire_eqp eqp 0 20f
cwire_eqn eqn 0 20f

* WIRES BETWEEN CELLS
* As in the lane's top level: the ESD strap to the termination and vbn across the front end
cwire_corep corep 0 4f
cwire_coren coren 0 4f
cwire_vbn vbn 0 40f

* SUMMERS
* Taps at zero and slicer clocks held low, so the slicers load the summers as input
* capacitance alone.
.subckt half inp inn outp outn thp thn vbn vdd vss
xsummer inp inn outp outn vdd vss vdd vss vdd vss t1pos t1neg t2pos t2neg t3pos t3neg idle vbn vdd vss summer
xtap1 vss vss vss vss vss vss idle t1pos t1neg vbn vdd vss tap_dac
xtap2 vss vss vss vss vss vss idle t2pos t2neg vbn vdd vss tap_dac
xtap3 vss vss vss vss vss vss idle t3pos t3neg vbn vdd vss tap_dac
xdata outp outn thp thn vss qdata qbdata vdd vss slicer
xerror outp outn thp thn vss qerror qberror vdd vss slicer
.ends half

xthreshold 0 0 0 0 0 0 0 0 thp thn vbn vdd 0 threshold_dac
xeven eqp eqn outp outn thp thn vbn vdd 0 half
xodd eqp eqn outpodd outnodd thp thn vbn vdd 0 half

* MARGIN ABOVE SATURATION
* Every tail and mirror of both summers and their tap DACs. The summer tails follow
* their gates, so their least margin falls at the peaks of the large swing.
.save @m.xeven.xsummer.xtailp.msky130_fd_pr__nfet_01v8[vds] @m.xeven.xsummer.xtailp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xeven.xsummer.xtailn.msky130_fd_pr__nfet_01v8[vds] @m.xeven.xsummer.xtailn.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xeven.xsummer.xcascode_sink.msky130_fd_pr__nfet_01v8[vds] @m.xeven.xsummer.xcascode_sink.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xeven.xtap1.xsink0.msky130_fd_pr__nfet_01v8[vds] @m.xeven.xtap1.xsink0.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xeven.xtap1.xsink1.msky130_fd_pr__nfet_01v8[vds] @m.xeven.xtap1.xsink1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xeven.xtap1.xsink2.msky130_fd_pr__nfet_01v8[vds] @m.xeven.xtap1.xsink2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xeven.xtap1.xsink3.msky130_fd_pr__nfet_01v8[vds] @m.xeven.xtap1.xsink3.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xeven.xtap1.xsink4.msky130_fd_pr__nfet_01v8[vds] @m.xeven.xtap1.xsink4.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xeven.xtap1.xkeeppos.msky130_fd_pr__nfet_01v8[vds] @m.xeven.xtap1.xkeeppos.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xeven.xtap1.xkeepneg.msky130_fd_pr__nfet_01v8[vds] @m.xeven.xtap1.xkeepneg.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xeven.xtap2.xsink0.msky130_fd_pr__nfet_01v8[vds] @m.xeven.xtap2.xsink0.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xeven.xtap2.xsink1.msky130_fd_pr__nfet_01v8[vds] @m.xeven.xtap2.xsink1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xeven.xtap2.xsink2.msky130_fd_pr__nfet_01v8[vds] @m.xeven.xtap2.xsink2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xeven.xtap2.xsink3.msky130_fd_pr__nfet_01v8[vds] @m.xeven.xtap2.xsink3.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xeven.xtap2.xsink4.msky130_fd_pr__nfet_01v8[vds] @m.xeven.xtap2.xsink4.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xeven.xtap2.xkeeppos.msky130_fd_pr__nfet_01v8[vds] @m.xeven.xtap2.xkeeppos.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xeven.xtap2.xkeepneg.msky130_fd_pr__nfet_01v8[vds] @m.xeven.xtap2.xkeepneg.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xeven.xtap3.xsink0.msky130_fd_pr__nfet_01v8[vds] @m.xeven.xtap3.xsink0.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xeven.xtap3.xsink1.msky130_fd_pr__nfet_01v8[vds] @m.xeven.xtap3.xsink1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xeven.xtap3.xsink2.msky130_fd_pr__nfet_01v8[vds] @m.xeven.xtap3.xsink2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xeven.xtap3.xsink3.msky130_fd_pr__nfet_01v8[vds] @m.xeven.xtap3.xsink3.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xeven.xtap3.xsink4.msky130_fd_pr__nfet_01v8[vds] @m.xeven.xtap3.xsink4.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xeven.xtap3.xkeeppos.msky130_fd_pr__nfet_01v8[vds] @m.xeven.xtap3.xkeeppos.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xeven.xtap3.xkeepneg.msky130_fd_pr__nfet_01v8[vds] @m.xeven.xtap3.xkeepneg.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xodd.xsummer.xtailp.msky130_fd_pr__nfet_01v8[vds] @m.xodd.xsummer.xtailp.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xodd.xsummer.xtailn.msky130_fd_pr__nfet_01v8[vds] @m.xodd.xsummer.xtailn.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xodd.xsummer.xcascode_sink.msky130_fd_pr__nfet_01v8[vds] @m.xodd.xsummer.xcascode_sink.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xodd.xtap1.xsink0.msky130_fd_pr__nfet_01v8[vds] @m.xodd.xtap1.xsink0.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xodd.xtap1.xsink1.msky130_fd_pr__nfet_01v8[vds] @m.xodd.xtap1.xsink1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xodd.xtap1.xsink2.msky130_fd_pr__nfet_01v8[vds] @m.xodd.xtap1.xsink2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xodd.xtap1.xsink3.msky130_fd_pr__nfet_01v8[vds] @m.xodd.xtap1.xsink3.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xodd.xtap1.xsink4.msky130_fd_pr__nfet_01v8[vds] @m.xodd.xtap1.xsink4.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xodd.xtap1.xkeeppos.msky130_fd_pr__nfet_01v8[vds] @m.xodd.xtap1.xkeeppos.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xodd.xtap1.xkeepneg.msky130_fd_pr__nfet_01v8[vds] @m.xodd.xtap1.xkeepneg.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xodd.xtap2.xsink0.msky130_fd_pr__nfet_01v8[vds] @m.xodd.xtap2.xsink0.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xodd.xtap2.xsink1.msky130_fd_pr__nfet_01v8[vds] @m.xodd.xtap2.xsink1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xodd.xtap2.xsink2.msky130_fd_pr__nfet_01v8[vds] @m.xodd.xtap2.xsink2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xodd.xtap2.xsink3.msky130_fd_pr__nfet_01v8[vds] @m.xodd.xtap2.xsink3.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xodd.xtap2.xsink4.msky130_fd_pr__nfet_01v8[vds] @m.xodd.xtap2.xsink4.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xodd.xtap2.xkeeppos.msky130_fd_pr__nfet_01v8[vds] @m.xodd.xtap2.xkeeppos.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xodd.xtap2.xkeepneg.msky130_fd_pr__nfet_01v8[vds] @m.xodd.xtap2.xkeepneg.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xodd.xtap3.xsink0.msky130_fd_pr__nfet_01v8[vds] @m.xodd.xtap3.xsink0.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xodd.xtap3.xsink1.msky130_fd_pr__nfet_01v8[vds] @m.xodd.xtap3.xsink1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xodd.xtap3.xsink2.msky130_fd_pr__nfet_01v8[vds] @m.xodd.xtap3.xsink2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xodd.xtap3.xsink3.msky130_fd_pr__nfet_01v8[vds] @m.xodd.xtap3.xsink3.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xodd.xtap3.xsink4.msky130_fd_pr__nfet_01v8[vds] @m.xodd.xtap3.xsink4.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xodd.xtap3.xkeeppos.msky130_fd_pr__nfet_01v8[vds] @m.xodd.xtap3.xkeeppos.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xodd.xtap3.xkeepneg.msky130_fd_pr__nfet_01v8[vds] @m.xodd.xtap3.xkeepneg.msky130_fd_pr__nfet_01v8[vdsat]
.save all

* INTEGRATION
* With the extracted equaliser, trapezoidal steps rang at tt from the first picoseconds, through
* the source and the coupling capacitor, until the step fell to 5e-24 s. Gear damps it.
.option method=gear

* GAIN AT EACH SWING
* Settled levels are averaged over the last 2 ns of the second and third half periods.
.control
let gain_summer = vector(2)
let gain_equaliser = vector(2)
let run = 0
while run < 2
  if run = 1
    alterparam swing = 0.2
    reset
  end
  tran 20p 19n
  let emf = v(source_p) - v(source_n)
  let summer_out = v(outp) - v(outn)
  let equaliser_out = v(eqp) - v(eqn)
  meas tran emf_low avg emf from=11n to=13n
  meas tran emf_high avg emf from=17n to=19n
  meas tran summer_low avg summer_out from=11n to=13n
  meas tran summer_high avg summer_out from=17n to=19n
  meas tran equaliser_low avg equaliser_out from=11n to=13n
  meas tran equaliser_high avg equaliser_out from=17n to=19n
  let gain_summer[run] = (summer_high - summer_low) / (emf_high - emf_low)
  let gain_equaliser[run] = (equaliser_high - equaliser_low) / (emf_high - emf_low)
  let summer_pp_mv = 1000 * (summer_high - summer_low)
  echo "summer_swing_mvppd_run$&run = $&summer_pp_mv"
  if run = 0
    let summer_cm = (v(outp) + v(outn)) / 2
    meas tran summer_cm_v avg summer_cm from=11n to=13n
    let margins = vector(48)
    let margins[0] = vecmin(@m.xeven.xsummer.xtailp.msky130_fd_pr__nfet_01v8[vds] - @m.xeven.xsummer.xtailp.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[1] = vecmin(@m.xeven.xsummer.xtailn.msky130_fd_pr__nfet_01v8[vds] - @m.xeven.xsummer.xtailn.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[2] = vecmin(@m.xeven.xsummer.xcascode_sink.msky130_fd_pr__nfet_01v8[vds] - @m.xeven.xsummer.xcascode_sink.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[3] = vecmin(@m.xeven.xtap1.xsink0.msky130_fd_pr__nfet_01v8[vds] - @m.xeven.xtap1.xsink0.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[4] = vecmin(@m.xeven.xtap1.xsink1.msky130_fd_pr__nfet_01v8[vds] - @m.xeven.xtap1.xsink1.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[5] = vecmin(@m.xeven.xtap1.xsink2.msky130_fd_pr__nfet_01v8[vds] - @m.xeven.xtap1.xsink2.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[6] = vecmin(@m.xeven.xtap1.xsink3.msky130_fd_pr__nfet_01v8[vds] - @m.xeven.xtap1.xsink3.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[7] = vecmin(@m.xeven.xtap1.xsink4.msky130_fd_pr__nfet_01v8[vds] - @m.xeven.xtap1.xsink4.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[8] = vecmin(@m.xeven.xtap1.xkeeppos.msky130_fd_pr__nfet_01v8[vds] - @m.xeven.xtap1.xkeeppos.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[9] = vecmin(@m.xeven.xtap1.xkeepneg.msky130_fd_pr__nfet_01v8[vds] - @m.xeven.xtap1.xkeepneg.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[10] = vecmin(@m.xeven.xtap2.xsink0.msky130_fd_pr__nfet_01v8[vds] - @m.xeven.xtap2.xsink0.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[11] = vecmin(@m.xeven.xtap2.xsink1.msky130_fd_pr__nfet_01v8[vds] - @m.xeven.xtap2.xsink1.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[12] = vecmin(@m.xeven.xtap2.xsink2.msky130_fd_pr__nfet_01v8[vds] - @m.xeven.xtap2.xsink2.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[13] = vecmin(@m.xeven.xtap2.xsink3.msky130_fd_pr__nfet_01v8[vds] - @m.xeven.xtap2.xsink3.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[14] = vecmin(@m.xeven.xtap2.xsink4.msky130_fd_pr__nfet_01v8[vds] - @m.xeven.xtap2.xsink4.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[15] = vecmin(@m.xeven.xtap2.xkeeppos.msky130_fd_pr__nfet_01v8[vds] - @m.xeven.xtap2.xkeeppos.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[16] = vecmin(@m.xeven.xtap2.xkeepneg.msky130_fd_pr__nfet_01v8[vds] - @m.xeven.xtap2.xkeepneg.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[17] = vecmin(@m.xeven.xtap3.xsink0.msky130_fd_pr__nfet_01v8[vds] - @m.xeven.xtap3.xsink0.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[18] = vecmin(@m.xeven.xtap3.xsink1.msky130_fd_pr__nfet_01v8[vds] - @m.xeven.xtap3.xsink1.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[19] = vecmin(@m.xeven.xtap3.xsink2.msky130_fd_pr__nfet_01v8[vds] - @m.xeven.xtap3.xsink2.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[20] = vecmin(@m.xeven.xtap3.xsink3.msky130_fd_pr__nfet_01v8[vds] - @m.xeven.xtap3.xsink3.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[21] = vecmin(@m.xeven.xtap3.xsink4.msky130_fd_pr__nfet_01v8[vds] - @m.xeven.xtap3.xsink4.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[22] = vecmin(@m.xeven.xtap3.xkeeppos.msky130_fd_pr__nfet_01v8[vds] - @m.xeven.xtap3.xkeeppos.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[23] = vecmin(@m.xeven.xtap3.xkeepneg.msky130_fd_pr__nfet_01v8[vds] - @m.xeven.xtap3.xkeepneg.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[24] = vecmin(@m.xodd.xsummer.xtailp.msky130_fd_pr__nfet_01v8[vds] - @m.xodd.xsummer.xtailp.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[25] = vecmin(@m.xodd.xsummer.xtailn.msky130_fd_pr__nfet_01v8[vds] - @m.xodd.xsummer.xtailn.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[26] = vecmin(@m.xodd.xsummer.xcascode_sink.msky130_fd_pr__nfet_01v8[vds] - @m.xodd.xsummer.xcascode_sink.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[27] = vecmin(@m.xodd.xtap1.xsink0.msky130_fd_pr__nfet_01v8[vds] - @m.xodd.xtap1.xsink0.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[28] = vecmin(@m.xodd.xtap1.xsink1.msky130_fd_pr__nfet_01v8[vds] - @m.xodd.xtap1.xsink1.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[29] = vecmin(@m.xodd.xtap1.xsink2.msky130_fd_pr__nfet_01v8[vds] - @m.xodd.xtap1.xsink2.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[30] = vecmin(@m.xodd.xtap1.xsink3.msky130_fd_pr__nfet_01v8[vds] - @m.xodd.xtap1.xsink3.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[31] = vecmin(@m.xodd.xtap1.xsink4.msky130_fd_pr__nfet_01v8[vds] - @m.xodd.xtap1.xsink4.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[32] = vecmin(@m.xodd.xtap1.xkeeppos.msky130_fd_pr__nfet_01v8[vds] - @m.xodd.xtap1.xkeeppos.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[33] = vecmin(@m.xodd.xtap1.xkeepneg.msky130_fd_pr__nfet_01v8[vds] - @m.xodd.xtap1.xkeepneg.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[34] = vecmin(@m.xodd.xtap2.xsink0.msky130_fd_pr__nfet_01v8[vds] - @m.xodd.xtap2.xsink0.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[35] = vecmin(@m.xodd.xtap2.xsink1.msky130_fd_pr__nfet_01v8[vds] - @m.xodd.xtap2.xsink1.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[36] = vecmin(@m.xodd.xtap2.xsink2.msky130_fd_pr__nfet_01v8[vds] - @m.xodd.xtap2.xsink2.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[37] = vecmin(@m.xodd.xtap2.xsink3.msky130_fd_pr__nfet_01v8[vds] - @m.xodd.xtap2.xsink3.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[38] = vecmin(@m.xodd.xtap2.xsink4.msky130_fd_pr__nfet_01v8[vds] - @m.xodd.xtap2.xsink4.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[39] = vecmin(@m.xodd.xtap2.xkeeppos.msky130_fd_pr__nfet_01v8[vds] - @m.xodd.xtap2.xkeeppos.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[40] = vecmin(@m.xodd.xtap2.xkeepneg.msky130_fd_pr__nfet_01v8[vds] - @m.xodd.xtap2.xkeepneg.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[41] = vecmin(@m.xodd.xtap3.xsink0.msky130_fd_pr__nfet_01v8[vds] - @m.xodd.xtap3.xsink0.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[42] = vecmin(@m.xodd.xtap3.xsink1.msky130_fd_pr__nfet_01v8[vds] - @m.xodd.xtap3.xsink1.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[43] = vecmin(@m.xodd.xtap3.xsink2.msky130_fd_pr__nfet_01v8[vds] - @m.xodd.xtap3.xsink2.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[44] = vecmin(@m.xodd.xtap3.xsink3.msky130_fd_pr__nfet_01v8[vds] - @m.xodd.xtap3.xsink3.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[45] = vecmin(@m.xodd.xtap3.xsink4.msky130_fd_pr__nfet_01v8[vds] - @m.xodd.xtap3.xsink4.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[46] = vecmin(@m.xodd.xtap3.xkeeppos.msky130_fd_pr__nfet_01v8[vds] - @m.xodd.xtap3.xkeeppos.msky130_fd_pr__nfet_01v8[vdsat])
    let margins[47] = vecmin(@m.xodd.xtap3.xkeepneg.msky130_fd_pr__nfet_01v8[vds] - @m.xodd.xtap3.xkeepneg.msky130_fd_pr__nfet_01v8[vdsat])
    let tail_margin_mv = 1000 * vecmin(margins)
    print tail_margin_mv
  end
  let run = run + 1
end

let compression_db = 20 * log10(gain_summer[1] / gain_summer[0])
let equaliser_compression_db = 20 * log10(gain_equaliser[1] / gain_equaliser[0])
let summer_gain = gain_summer[1] / gain_equaliser[1]
print compression_db equaliser_compression_db summer_gain
.endc
.end
