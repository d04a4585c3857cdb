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

.control
* HEADROOM
* Vds less Vdsat of every tail and mirror, in mV, at code 0, at the top code and with cal
* asserted. The bleed sources are left out while cal is asserted, because the cascodes are
* off and the bleeds then carry no current.
let headroom = vector(3)
let point = 0
while point < 3
  if point = 1
    alterparam code = 1
    reset
  end
  if point = 2
    alterparam calibrate = 1
    reset
  end
  op
  if point = 0
    let vbn_v = v(vbn)
    let vcm_v = v(vcm)
    let bias_ma = i(vmeter_bias) * 1e3
    let equaliser_ma = i(vmeter_equaliser) * 1e3
    let eq_cm_v = (v(outp) + v(outn)) / 2
    let pad_cm_v = (v(padp) + v(padn)) / 2
    let summer_cm_v = (v(xsummers.even_p) + v(xsummers.even_n)) / 2
    let eq_offset_zero_mv = (v(outp) - v(outn)) * 1e3
    print vbn_v vcm_v bias_ma equaliser_ma eq_cm_v pad_cm_v summer_cm_v eq_offset_zero_mv
  end
  let forward_tail = @m.xequaliser.xforward_tail.msky130_fd_pr__nfet_01v8[vds] - @m.xequaliser.xforward_tail.msky130_fd_pr__nfet_01v8[vdsat]
  let band_tail_p = @m.xequaliser.xband_tail_p.msky130_fd_pr__nfet_01v8[vds] - @m.xequaliser.xband_tail_p.msky130_fd_pr__nfet_01v8[vdsat]
  let band_tail_n = @m.xequaliser.xband_tail_n.msky130_fd_pr__nfet_01v8[vds] - @m.xequaliser.xband_tail_n.msky130_fd_pr__nfet_01v8[vdsat]
  * The tails of the bandpass segments of bits 0 to 2 (bit 3's are band_tail_p and _n above)
  foreach bit 0 1 2
    let margin = @m.xequaliser.xband_tail_p{$bit}.msky130_fd_pr__nfet_01v8[vds] - @m.xequaliser.xband_tail_p{$bit}.msky130_fd_pr__nfet_01v8[vdsat]
    let band_tail_p = min(band_tail_p, margin)
    let margin = @m.xequaliser.xband_tail_n{$bit}.msky130_fd_pr__nfet_01v8[vds] - @m.xequaliser.xband_tail_n{$bit}.msky130_fd_pr__nfet_01v8[vdsat]
    let band_tail_n = min(band_tail_n, margin)
  end
  let string_tail = @m.xequaliser.xstring_tail.msky130_fd_pr__nfet_01v8[vds] - @m.xequaliser.xstring_tail.msky130_fd_pr__nfet_01v8[vdsat]
  let bleed_reference = @m.xequaliser.xbleed_reference.msky130_fd_pr__nfet_01v8[vds] - @m.xequaliser.xbleed_reference.msky130_fd_pr__nfet_01v8[vdsat]
  let bleed_diode = abs(@m.xequaliser.xbleed_diode.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xequaliser.xbleed_diode.msky130_fd_pr__pfet_01v8[vdsat])
  let bleed_p = abs(@m.xequaliser.xbleed_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xequaliser.xbleed_p.msky130_fd_pr__pfet_01v8[vdsat])
  let bleed_n = abs(@m.xequaliser.xbleed_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xequaliser.xbleed_n.msky130_fd_pr__pfet_01v8[vdsat])
  let summer_even_p = @m.xsummers.xsum_even.xtailp.msky130_fd_pr__nfet_01v8[vds] - @m.xsummers.xsum_even.xtailp.msky130_fd_pr__nfet_01v8[vdsat]
  let summer_even_n = @m.xsummers.xsum_even.xtailn.msky130_fd_pr__nfet_01v8[vds] - @m.xsummers.xsum_even.xtailn.msky130_fd_pr__nfet_01v8[vdsat]
  let summer_odd_p = @m.xsummers.xsum_odd.xtailp.msky130_fd_pr__nfet_01v8[vds] - @m.xsummers.xsum_odd.xtailp.msky130_fd_pr__nfet_01v8[vdsat]
  let summer_odd_n = @m.xsummers.xsum_odd.xtailn.msky130_fd_pr__nfet_01v8[vds] - @m.xsummers.xsum_odd.xtailn.msky130_fd_pr__nfet_01v8[vdsat]
  let unit = @m.xbias.xunit.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xunit.msky130_fd_pr__nfet_01v8[vdsat]
  let mirrors = 1
  foreach half even odd
    let margin = @m.xsummers.xsum_{$half}.xcascode_sink.msky130_fd_pr__nfet_01v8[vds] - @m.xsummers.xsum_{$half}.xcascode_sink.msky130_fd_pr__nfet_01v8[vdsat]
    let mirrors = min(mirrors, margin)
  end
  foreach dac e1 e2 e3 o1 o2 o3
    foreach sink sink0 sink1 sink2 sink3 sink4 keeppos keepneg
      let margin = @m.xsummers.xdac_{$dac}.x{$sink}.msky130_fd_pr__nfet_01v8[vds] - @m.xsummers.xdac_{$dac}.x{$sink}.msky130_fd_pr__nfet_01v8[vdsat]
      let mirrors = min(mirrors, margin)
    end
  end
  if point = 2
    let bleed_p = 1
    let bleed_n = 1
  end
  let margins = vector(14)
  let margins[0] = forward_tail
  let margins[1] = band_tail_p
  let margins[2] = band_tail_n
  let margins[3] = string_tail
  let margins[4] = bleed_reference
  let margins[5] = bleed_diode
  let margins[6] = bleed_p
  let margins[7] = bleed_n
  let margins[8] = summer_even_p
  let margins[9] = summer_even_n
  let margins[10] = summer_odd_p
  let margins[11] = summer_odd_n
  let margins[12] = unit
  let margins[13] = mirrors
  let headroom[point] = 1000 * vecmin(margins)
  let point_mv = headroom[point]
  echo "headroom_point$&point = $&point_mv"
  let forward_tail_mv = 1000 * forward_tail
  let band_tail_mv = 1000 * min(band_tail_p, band_tail_n)
  let bleed_reference_mv = 1000 * bleed_reference
  let summer_tail_mv = 1000 * summer_even_p
  let summer_mirror_mv = 1000 * mirrors
  echo "forward_tail_point$&point = $&forward_tail_mv"
  echo "band_tail_point$&point = $&band_tail_mv"
  echo "bleed_reference_point$&point = $&bleed_reference_mv"
  echo "summer_tail_point$&point = $&summer_tail_mv"
  echo "summer_mirror_point$&point = $&summer_mirror_mv"
  let point = point + 1
end

let cal_equaliser_ma = i(vmeter_equaliser) * 1e3
let cal_cm_v = (v(outp) + v(outn)) / 2
let headroom_mv = vecmin(headroom)
print cal_equaliser_ma cal_cm_v headroom_mv
.endc
.end
