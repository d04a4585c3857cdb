Tap-one loop and tap 2 and 3 timing of the even summer
.param emf=16m

vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn vcm vdd 0 bias
cwire_vbn vbn 0 40f

* CLOCKS
* Half-rate clocks from 50 ohm with 60 ps edges (10 to 90%), rising edges of
* clk180 at 0.5 ns + k 1.25 ns and of clk0 from 1.125 ns. Every slicer clock
* carries the lane's clock load beside its two slicers: 26 fF of wire, a tap
* latch and the deserialiser's clock inverter.
vclockodd sourceodd 0 pulse(0 {vdd} 0.5n 75p 75p 550p 1.25n)
vclockeven sourceeven 0 pulse(0 {vdd} 1.125n 75p 75p 550p 1.25n)
rclockodd sourceodd clockinodd 50
rclockeven sourceeven clockineven 50

.subckt clockdriver in out vdd vss
xfirst in vss vss vdd vdd mid sky130_fd_sc_hd__inv_4
xsecond mid vss vss vdd vdd out sky130_fd_sc_hd__inv_16
.ends clockdriver

.subckt clockload clock vdd vss
xlatch vss clock latchq latchqb vdd vss tap_latch
xinvertern clockb clock vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the deserialiser's clock inverter
xinverterp clockb clock vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_clock clock vss 26f $ lane wire to the slicers, tap latch and deserialiser
.ends clockload

xdriveodd clockinodd clockodd vdd 0 clockdriver
cwire_clockodd clockodd 0 26f $ lane wire to the slicers, tap latch and deserialiser
xclockinverterodd clockoddb clockodd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclockinverterpodd clockoddb clockodd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdriveeven clockineven clockeven vdd 0 clockdriver
xdrivea clockineven clocka vdd 0 clockdriver
xdriveb clockineven clockb vdd 0 clockdriver
xdrivec clockineven clockc vdd 0 clockdriver
xdriver clockineven clockr vdd 0 clockdriver
xloadeven clockeven vdd 0 clockload
xloada clocka vdd 0 clockload
xloadb clockb vdd 0 clockload
xloadr clockr vdd 0 clockload
cwire_clockc clockc 0 26f $ lane wire to the slicers, tap latch and deserialiser
xclockinverterc clockcb clockc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclockinverterpc clockcb clockc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DATA
* An EMF about the termination's centre tap, 50 ohm per side, steps from
* -emf to +emf between the even edge before t_edge and t_edge (the third clk180
* edge). emf is set for 10 mV at the slicer input before the run.
vdatap sourcep vcm pwl(0 {-emf/2} 2.6n {-emf/2} 2.675n {emf/2})
vdatan vcm sourcen pwl(0 {-emf/2} 2.6n {-emf/2} 2.675n {emf/2})
rdatap sourcep corep 50
rdatan sourcen coren 50
cwire_corep corep 0 4f
cwire_coren coren 0 4f
xtermination corep coren vcm 0 termination
xequaliser corep coren equalp equaln 0 0 0 0 0 vbn vdd 0 equaliser
cwire_equalp equalp 0 20f
cwire_equaln equaln 0 20f

* DECIDING SUMMERS AND SLICERS
* Taps at code 0, so the odd and even slicers see the data alone.
.subckt quietsummer inp inn outp outn vbn vdd vss
xsummer inp inn outp outn vdd vss vdd vss vdd vss t1pos t1neg t2pos t2neg t3pos t3neg idle vbn vdd vss summer
xtap1 vss vss vss vss vss vss idle t1pos t1neg vbn vdd vss tap_dac
xtap2 vss vss vss vss vss vss idle t2pos t2neg vbn vdd vss tap_dac
xtap3 vss vss vss vss vss vss idle t3pos t3neg vbn vdd vss tap_dac
.ends quietsummer

xsummerodd equalp equaln inodd inoddn vbn vdd 0 quietsummer
xsummereven equalp equaln ineven inevenn vbn vdd 0 quietsummer

* THRESHOLDS
* Both threshold inputs of a slicer take one output of a DAC at code 0, so the
* slicers see a trimmed threshold of zero at the DAC's common mode. The
* deciding slicers, the load slicers and the aperture copies each have their
* own DAC, as the kickback of many slicers on one DAC moves its output.
xthresholddecide 0 0 0 0 0 0 0 0 thdecide thdecideunused vbn vdd 0 threshold_dac
xthresholdload 0 0 0 0 0 0 0 0 thload thloadunused vbn vdd 0 threshold_dac
xthresholdaperture 0 0 0 0 0 0 0 0 thaperture thapertureunused vbn vdd 0 threshold_dac

xslicerodd inodd inoddn thdecide thdecide clockodd qodd qbodd vdd 0 slicer
xerrorodd inodd inoddn thdecide thdecide clockodd erodd ebodd vdd 0 slicer
xslicereven ineven inevenn thdecide thdecide clockeven qeven qbeven vdd 0 slicer
xerroreven ineven inevenn thdecide thdecide clockeven ereven ebeven vdd 0 slicer

* Decision loads that are not in this bench: one more tap pair, the
* deserialiser's input inverter and the lane wire to it.
.subckt decisionload q qb vdd vss
xtapq vss q vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ both gates of the other summer's pair
xtapqb vss qb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvertern qdeserialiser q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinverterp qdeserialiser q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire_q q vss 14f $ 12 fF of lane wire and 2 fF inside the deserialiser
.ends decisionload
xloadqodd qodd qbodd vdd 0 decisionload
xloadqeven qeven qbeven vdd 0 decisionload

* TAP LATCHES
* Each on its own summer's slicer clock, as in the lane. The odd half's latch
* is a load on the even decision and on the odd clock.
xlatch qodd clockc q3 qb3 vdd 0 tap_latch
xlatchodd qeven clockodd oddq3 oddqb3 vdd 0 tap_latch

* EVEN SUMMERS
* One summer for each tap with that tap's DAC at full scale (sign 0, positive
* wiring). Each contribution is read against a reference summer that holds
* the same tap 1 state as the others before t_edge, so that its load slicers
* decide alike and their kickback cancels. A second equaliser with a quiet
* input sets their input common mode.
xquietequaliser vcm vcm quietp quietn 0 0 0 0 0 vbn vdd 0 equaliser
cwire_quietp quietp 0 20f
cwire_quietn quietn 0 20f

.subckt evensummer inp inn outp outn d1p d1n d2p d2n d3p d3n s1 c1 s2 c2 s3 c3 clock thp thn vbn vdd vss
xsummer inp inn outp outn d1p d1n d2p d2n d3p d3n t1pos t1neg t2pos t2neg t3pos t3neg idle vbn vdd vss summer
xtap1 s1 c1 c1 c1 c1 c1 idle t1pos t1neg vbn vdd vss tap_dac
xtap2 s2 c2 c2 c2 c2 c2 idle t2pos t2neg vbn vdd vss tap_dac
xtap3 s3 c3 c3 c3 c3 c3 idle t3pos t3neg vbn vdd vss tap_dac
xdata outp outn thp thn clock qdata qbdata vdd vss slicer
xerror outp outn thp thn clock qerror qberror vdd vss slicer
.ends evensummer

xa quietp quietn outpa outna qodd qbodd vdd 0 vdd 0 0 vdd 0 0 0 0 clocka thload thload vbn vdd 0 evensummer
xb quietp quietn outpb outnb vdd 0 qeven qbeven vdd 0 0 0 0 vdd 0 0 clockb thload thload vbn vdd 0 evensummer
xc quietp quietn outpc outnc vdd 0 vdd 0 q3 qb3 0 0 0 0 0 vdd clockc thload thload vbn vdd 0 evensummer
xr quietp quietn outpr outnr 0 vdd vdd 0 vdd 0 0 vdd 0 0 0 0 clockr thload thload vbn vdd 0 evensummer

* APERTURE
* Sixteen copies of the even slicer, two on each clock driver, see a step
* from -70 mV to +10 mV whose 90% point falls 10 ps later in each copy, around
* the even sampling edge after t_edge. The aperture is the time from the latest
* 90% point that is still decided high to the 50% point of that copy's clock.
* Their common mode is set to the even summer's output before the run.
vcommonaperture commonaperture 0 dc 0
xdriveaperture0 clockineven clockaperture0 vdd 0 clockdriver
vearly0 earlyp0 commonaperture pwl(0 -35m 3605p -35m 3680p 5m)
vearlyn0 commonaperture earlyn0 pwl(0 -35m 3605p -35m 3680p 5m)
rearly0 earlyp0 inearly0 50
rearlyn0 earlyn0 inearlyn0 50
xearly0 inearly0 inearlyn0 thaperture thaperture clockaperture0 qearly0 qbearly0 vdd 0 slicer
vlate0 latep0 commonaperture pwl(0 -35m 3615p -35m 3690p 5m)
vlaten0 commonaperture laten0 pwl(0 -35m 3615p -35m 3690p 5m)
rlate0 latep0 inlate0 50
rlaten0 laten0 inlaten0 50
xlate0 inlate0 inlaten0 thaperture thaperture clockaperture0 qlate0 qblate0 vdd 0 slicer
xdriveaperture1 clockineven clockaperture1 vdd 0 clockdriver
vearly1 earlyp1 commonaperture pwl(0 -35m 3625p -35m 3700p 5m)
vearlyn1 commonaperture earlyn1 pwl(0 -35m 3625p -35m 3700p 5m)
rearly1 earlyp1 inearly1 50
rearlyn1 earlyn1 inearlyn1 50
xearly1 inearly1 inearlyn1 thaperture thaperture clockaperture1 qearly1 qbearly1 vdd 0 slicer
vlate1 latep1 commonaperture pwl(0 -35m 3635p -35m 3710p 5m)
vlaten1 commonaperture laten1 pwl(0 -35m 3635p -35m 3710p 5m)
rlate1 latep1 inlate1 50
rlaten1 laten1 inlaten1 50
xlate1 inlate1 inlaten1 thaperture thaperture clockaperture1 qlate1 qblate1 vdd 0 slicer
xdriveaperture2 clockineven clockaperture2 vdd 0 clockdriver
vearly2 earlyp2 commonaperture pwl(0 -35m 3645p -35m 3720p 5m)
vearlyn2 commonaperture earlyn2 pwl(0 -35m 3645p -35m 3720p 5m)
rearly2 earlyp2 inearly2 50
rearlyn2 earlyn2 inearlyn2 50
xearly2 inearly2 inearlyn2 thaperture thaperture clockaperture2 qearly2 qbearly2 vdd 0 slicer
vlate2 latep2 commonaperture pwl(0 -35m 3655p -35m 3730p 5m)
vlaten2 commonaperture laten2 pwl(0 -35m 3655p -35m 3730p 5m)
rlate2 latep2 inlate2 50
rlaten2 laten2 inlaten2 50
xlate2 inlate2 inlaten2 thaperture thaperture clockaperture2 qlate2 qblate2 vdd 0 slicer
xdriveaperture3 clockineven clockaperture3 vdd 0 clockdriver
vearly3 earlyp3 commonaperture pwl(0 -35m 3665p -35m 3740p 5m)
vearlyn3 commonaperture earlyn3 pwl(0 -35m 3665p -35m 3740p 5m)
rearly3 earlyp3 inearly3 50
rearlyn3 earlyn3 inearlyn3 50
xearly3 inearly3 inearlyn3 thaperture thaperture clockaperture3 qearly3 qbearly3 vdd 0 slicer
vlate3 latep3 commonaperture pwl(0 -35m 3675p -35m 3750p 5m)
vlaten3 commonaperture laten3 pwl(0 -35m 3675p -35m 3750p 5m)
rlate3 latep3 inlate3 50
rlaten3 laten3 inlaten3 50
xlate3 inlate3 inlaten3 thaperture thaperture clockaperture3 qlate3 qblate3 vdd 0 slicer
xdriveaperture4 clockineven clockaperture4 vdd 0 clockdriver
vearly4 earlyp4 commonaperture pwl(0 -35m 3685p -35m 3760p 5m)
vearlyn4 commonaperture earlyn4 pwl(0 -35m 3685p -35m 3760p 5m)
rearly4 earlyp4 inearly4 50
rearlyn4 earlyn4 inearlyn4 50
xearly4 inearly4 inearlyn4 thaperture thaperture clockaperture4 qearly4 qbearly4 vdd 0 slicer
vlate4 latep4 commonaperture pwl(0 -35m 3695p -35m 3770p 5m)
vlaten4 commonaperture laten4 pwl(0 -35m 3695p -35m 3770p 5m)
rlate4 latep4 inlate4 50
rlaten4 laten4 inlaten4 50
xlate4 inlate4 inlaten4 thaperture thaperture clockaperture4 qlate4 qblate4 vdd 0 slicer
xdriveaperture5 clockineven clockaperture5 vdd 0 clockdriver
vearly5 earlyp5 commonaperture pwl(0 -35m 3705p -35m 3780p 5m)
vearlyn5 commonaperture earlyn5 pwl(0 -35m 3705p -35m 3780p 5m)
rearly5 earlyp5 inearly5 50
rearlyn5 earlyn5 inearlyn5 50
xearly5 inearly5 inearlyn5 thaperture thaperture clockaperture5 qearly5 qbearly5 vdd 0 slicer
vlate5 latep5 commonaperture pwl(0 -35m 3715p -35m 3790p 5m)
vlaten5 commonaperture laten5 pwl(0 -35m 3715p -35m 3790p 5m)
rlate5 latep5 inlate5 50
rlaten5 laten5 inlaten5 50
xlate5 inlate5 inlaten5 thaperture thaperture clockaperture5 qlate5 qblate5 vdd 0 slicer
xdriveaperture6 clockineven clockaperture6 vdd 0 clockdriver
vearly6 earlyp6 commonaperture pwl(0 -35m 3725p -35m 3800p 5m)
vearlyn6 commonaperture earlyn6 pwl(0 -35m 3725p -35m 3800p 5m)
rearly6 earlyp6 inearly6 50
rearlyn6 earlyn6 inearlyn6 50
xearly6 inearly6 inearlyn6 thaperture thaperture clockaperture6 qearly6 qbearly6 vdd 0 slicer
vlate6 latep6 commonaperture pwl(0 -35m 3735p -35m 3810p 5m)
vlaten6 commonaperture laten6 pwl(0 -35m 3735p -35m 3810p 5m)
rlate6 latep6 inlate6 50
rlaten6 laten6 inlaten6 50
xlate6 inlate6 inlaten6 thaperture thaperture clockaperture6 qlate6 qblate6 vdd 0 slicer
xdriveaperture7 clockineven clockaperture7 vdd 0 clockdriver
vearly7 earlyp7 commonaperture pwl(0 -35m 3745p -35m 3820p 5m)
vearlyn7 commonaperture earlyn7 pwl(0 -35m 3745p -35m 3820p 5m)
rearly7 earlyp7 inearly7 50
rearlyn7 earlyn7 inearlyn7 50
xearly7 inearly7 inearlyn7 thaperture thaperture clockaperture7 qearly7 qbearly7 vdd 0 slicer
vlate7 latep7 commonaperture pwl(0 -35m 3755p -35m 3830p 5m)
vlaten7 commonaperture laten7 pwl(0 -35m 3755p -35m 3830p 5m)
rlate7 latep7 inlate7 50
rlaten7 laten7 inlaten7 50
xlate7 inlate7 inlaten7 thaperture thaperture clockaperture7 qlate7 qblate7 vdd 0 slicer

.control
set num_threads=1

* EMF FOR 10 MV AT THE SLICER INPUT
op
let odddifference = v(inodd) - v(inoddn)
set before = "$&odddifference"
let commonvector = (v(ineven) + v(inevenn)) / 2
set common = "$&commonvector"
alterparam emf=0
reset
op
let gainvector = (v(inodd) - v(inoddn) - $before) / 0.016
set gain = "$&gainvector"
let emfvector = 0.01 / $gain
set emfvalue = "$&emfvector"
alterparam emf = $emfvalue
reset
alter vcommonaperture dc = $common

* OVERDRIVE AT THE EDGE
* The equaliser and summer have not fully settled 350 ps after the step, so
* a first run up to t_edge scales emf to 10 mV at the slicer input.
tran 5p 3.3n
meas tran firstsupply find v(vdd) at=1n
let firsthalf = firstsupply / 2
meas tran t_first when v(clockodd)=$&firsthalf rise=3
let t_before = t_first - 150p
meas tran first find v(inodd) at=$&t_before
meas tran firstn find v(inoddn) at=$&t_before
let emfvector = $emfvalue * 0.01 / (first - firstn)
set emfvalue = "$&emfvector"
alterparam emf = $emfvalue
reset
alter vcommonaperture dc = $common

tran 5p 5.6n
let reference = v(outpr) - v(outnr)
let tap1 = v(outpa) - v(outna) - reference
let tap2 = v(outpb) - v(outnb) - reference
let tap3 = v(outpc) - v(outnc) - reference
meas tran supply find v(vdd) at=1n
let half = supply / 2

* TAP 1
* close_ps is the settling to 90% plus the next slicer's aperture plus the
* clk0 to clk180 skew.
meas tran t_edge when v(clockodd)=$&half rise=3
* The overdrive is read 150 ps before the edge, ahead of the kickback of the
* even slicers, which reset on the same edge through the shared equaliser.
let t_before = t_edge - 150p
meas tran overdrive find v(inodd) at=$&t_before
meas tran overdriven find v(inoddn) at=$&t_before
let overdrive_mv = 1000 * (overdrive - overdriven)
meas tran t_sample when v(clocka)=$&half rise=1 td=$&t_edge
let skew_ps = 1e12 * (t_sample - t_edge - 625p)
meas tran tap1_start find tap1 at=$&t_edge
let t_final = t_edge + 1200p
meas tran tap1_final find tap1 at=$&t_final
let tap1_level = tap1_start + 0.9 * (tap1_final - tap1_start)
meas tran t_settled when tap1=$&tap1_level cross=1 td=$&t_edge
let settle_ps = 1e12 * (t_settled - t_edge)
let tap1_step_mv = 1000 * (tap1_final - tap1_start)
* The odd decision goes high at t_edge, so a tap that cancels its postcursor
* pulls the even summer down, by twice its full scale against the reference.
let tap1_full_scale_mv = -tap1_step_mv / 2
let tap1_level = tap1_start + 0.1 * (tap1_final - tap1_start)
meas tran t_left when tap1=$&tap1_level cross=1 td=$&t_edge
let rise_ps = 1e12 * (t_settled - t_left)

* TAP 2 AND 3 SETTLING
* Both change on the even sampling edge after t_edge, and are read one period
* later at the next sampling edge.
let t_after = t_sample + 100p
meas tran t_next when v(clocka)=$&half rise=1 td=$&t_after
let t_final = t_sample + 1700p
meas tran tap2_start find tap2 at=$&t_sample
meas tran tap2_next find tap2 at=$&t_next
meas tran tap2_final find tap2 at=$&t_final
let tap2_settle_pct = 100 * (tap2_next - tap2_start) / (tap2_final - tap2_start)
meas tran tap3_start find tap3 at=$&t_sample
meas tran tap3_next find tap3 at=$&t_next
meas tran tap3_final find tap3 at=$&t_final
let tap3_settle_pct = 100 * (tap3_next - tap3_start) / (tap3_final - tap3_start)

* TAP 2 AND 3 HOLD
* Read at the gates of the tap pairs: the first of the two that has left its
* rail by 10% of the supply after the sampling edge. The summer outputs also
* carry the load slicers' kickback, which hid the tap here.
let moved = 0.1 * supply
let high_level = supply - moved
meas tran t_tap2_falls when v(qbeven)=$&high_level fall=1 td=$&t_sample
meas tran t_tap2_rises when v(qeven)=$&moved rise=1 td=$&t_sample
let tap2_first = t_tap2_falls
if t_tap2_rises < t_tap2_falls
  let tap2_first = t_tap2_rises
end
let tap2_hold_ps = 1e12 * (tap2_first - t_sample)
meas tran t_tap3_falls when v(qb3)=$&high_level fall=1 td=$&t_sample
meas tran t_tap3_rises when v(q3)=$&moved rise=1 td=$&t_sample
let tap3_first = t_tap3_falls
if t_tap3_rises < t_tap3_falls
  let tap3_first = t_tap3_rises
end
let tap3_hold_ps = 1e12 * (tap3_first - t_sample)

* APERTURE
* 90% points as placed by the step sources above
let count = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran t_clock$k when v(clockaperture$k)=$&half rise=1 td=$&t_edge
  let t_read = t_clock$k + 500p
  meas tran early$k find v(qearly$k) at=$&t_read
  meas tran late$k find v(qlate$k) at=$&t_read
  if early$k > half
    let latest = 3.6725n + 20p * $k - t_clock$k
    let count = count + 1
  end
  if late$k > half
    let latest = 3.6825n + 20p * $k - t_clock$k
    let count = count + 1
  end
end

* close_ps is left undefined, so the run fails, when no copy decided high.
if count > 0
  let aperture_ps = -1e12 * latest
  let close_ps = settle_ps + aperture_ps + abs(skew_ps)
end

print close_ps settle_ps aperture_ps skew_ps rise_ps overdrive_mv tap1_step_mv tap1_full_scale_mv
print tap2_settle_pct tap3_settle_pct tap2_hold_ps tap3_hold_ps
.endc
.end
