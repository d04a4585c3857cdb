settling of the tail bias after cal is released

vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn vcm vdd 0 bias

* IDLE INPUT
vsource_p source_p 0 0
vsource_n source_n 0 0
rsource_p source_p board_p 50
rsource_n source_n board_n 50
ccouple_p board_p padp 100n
ccouple_n board_n padn 100n
xpad_p padp corep vdd 0 pad_esd
xpad_n padn coren vdd 0 pad_esd
xtermination corep coren vcm 0 termination

* CAL DRIVER
* Two kit inverters give cal a real CMOS edge, falling at about 20 ns.
vcontrol control 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xdrive_first control 0 0 vdd vdd cal_b sky130_fd_sc_hd__inv_1
xdrive_second cal_b 0 0 vdd vdd cal sky130_fd_sc_hd__inv_1

* FRONT END AT THE TOP CODE
xequaliser corep coren outp outn vdd vdd vdd vdd cal vbn vdd 0 equaliser
cwire_outp outp 0 20f
cwire_outn outn 0 20f

* WIRES BETWEEN CELLS
* As in the lane's top level: the ESD strap to the termination and vbn across the front end
cwire_corep corep 0 4f
cwire_coren coren 0 4f
cwire_vbn vbn 0 40f

* SUMMERS
.include summer_load.inc
xsummers outp outn vbn vdd 0 summer_load

* SETTLING TO 1%
* Final values are the averages over the last 20 ns. A quantity that never leaves its 1% band
* after release settles in zero time.
.control
save vbn cal outp outn @m.xsummers.xsum_even.xtailp.msky130_fd_pr__nfet_01v8[id] @m.xsummers.xsum_even.xtailn.msky130_fd_pr__nfet_01v8[id]
tran 50p 240n
let summer_tail = @m.xsummers.xsum_even.xtailp.msky130_fd_pr__nfet_01v8[id] + @m.xsummers.xsum_even.xtailn.msky130_fd_pr__nfet_01v8[id]
meas tran release when v(cal)=0.9 fall=1
meas tran vbn_final avg v(vbn) from=220n to=240n
meas tran tail_final avg summer_tail from=220n to=240n
meas tran vbn_before avg v(vbn) from=10n to=19n
meas tran tail_before avg summer_tail from=10n to=19n
let vbn_error = abs(v(vbn) / vbn_final - 1)
let tail_error = abs(summer_tail / tail_final - 1)
meas tran vbn_error_peak max vbn_error from=20n to=240n
meas tran tail_error_peak max tail_error from=20n to=240n

let vbn_settle_ns = 0
if vbn_error_peak gt 0.01
  meas tran vbn_last when vbn_error=0.01 cross=last
  let vbn_settle_ns = (vbn_last - release) * 1e9
end
let summer_settle_ns = 0
if tail_error_peak gt 0.01
  meas tran tail_last when tail_error=0.01 cross=last
  let summer_settle_ns = (tail_last - release) * 1e9
end

let settle_ns = vbn_settle_ns
if summer_settle_ns gt vbn_settle_ns
  let settle_ns = summer_settle_ns
end
let vbn_step_pct = 100 * (vbn_before / vbn_final - 1)
let tail_step_pct = 100 * (tail_before / tail_final - 1)
let vbn_dip_pct = 100 * vbn_error_peak
let tail_dip_pct = 100 * tail_error_peak
print vbn_settle_ns summer_settle_ns settle_ns vbn_step_pct tail_step_pct vbn_dip_pct tail_dip_pct
.endc
.end
