Tap-one loop and tap 2 and 3 timing of the even summer

vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn vcm vdd 0 bias

* CLOCKS
* Half-rate clocks from 50 ohm with 60 ps edges (10 to 90%), rising edges of
* clk180 at 0.5 ns + k 1.25 ns and of clk0 from 1.125 ns.
vclockodd sourceodd 0 pulse(0 {vdd} 0.5n 75p 75p 550p 1.25n)
vclockeven sourceeven 0 pulse(0 {vdd} 1.125n 75p 75p 550p 1.25n)
rclockodd sourceodd clockinodd 50
rclockeven sourceeven clockineven 50

.subckt clockdriver in out vdd vss
xfirst in vss vss vdd vdd mid sky130_fd_sc_hd__inv_4
xsecond mid vss vss vdd vdd out sky130_fd_sc_hd__inv_16
.ends clockdriver

xdriveodd clockinodd clockodd vdd 0 clockdriver
xdriveeven clockineven clockeven vdd 0 clockdriver
xdrivea clockineven clocka vdd 0 clockdriver
xdriveb clockineven clockb vdd 0 clockdriver
xdrivec clockineven clockc vdd 0 clockdriver
xdriver clockineven clockr vdd 0 clockdriver
xdrivelatch clockineven clocklatch vdd 0 clockdriver

* DECIDING SLICERS
* The odd input steps from -10 mV to +10 mV before the third clk180 edge
* (t_edge), and the even input before the third clk0 edge (t_edge + 625 ps).
* 500 ohm per side stands for the summer output.
vodd oddp oddn pwl(0 -10m 2.35n -10m 2.425n 10m)
vcommonodd oddn 0 1.42
rinodd oddp inodd 500
rinoddn oddn inoddn 500
veven evenp evenn pwl(0 -10m 2.975n -10m 3.05n 10m)
vcommoneven evenn 0 1.42
rineven evenp ineven 500
rinevenn evenn inevenn 500

xthreshold 0 0 0 0 0 0 0 0 thp thn vbn vdd 0 threshold_dac
xslicerodd inodd inoddn thp thn clockodd qodd qbodd vdd 0 slicer
xerrorodd inodd inoddn thp thn clockodd erodd ebodd vdd 0 slicer
xslicereven ineven inevenn thp thn clockeven qeven qbeven vdd 0 slicer
xerroreven ineven inevenn thp thn clockeven ereven ebeven vdd 0 slicer

* Decision loads that are not in this bench: one more tap pair and the
* deserialiser input.
.subckt decisionload q qb vss
xtapq vss q vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtapqb vss qb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends decisionload
xloadodd qodd qbodd 0 decisionload
xdeserialiserodd qodd 0 0 vdd vdd nodeodd sky130_fd_sc_hd__inv_1
xloadeven qeven qbeven 0 decisionload
xdeserialisereven qeven 0 0 vdd vdd nodeeven sky130_fd_sc_hd__inv_1

* TAP 3 LATCH
xlatch qodd clocklatch q3 qb3 vdd 0 tap_latch

* EVEN SUMMERS
* One summer for each tap with that tap's DAC at full scale (sign 0, positive
* wiring). Each contribution is read against a reference summer that holds
* the same tap 1 state as the others before t_edge, so that its load slicers
* decide alike and their kickback cancels.
vcommon common 0 1.45
rcommonp common inp 300
rcommonn common inn 300

.subckt evensummer inp inn outp outn d1p d1n d2p d2n d3p d3n s1 c1 s2 c2 s3 c3 clock thp thn vbn vdd vss
xsummer inp inn outp outn d1p d1n d2p d2n d3p d3n t1pos t1neg t2pos t2neg t3pos t3neg vbn vdd vss summer
xtap1 s1 c1 c1 c1 c1 c1 t1pos t1neg vbn vdd vss tap_dac
xtap2 s2 c2 c2 c2 c2 c2 t2pos t2neg vbn vdd vss tap_dac
xtap3 s3 c3 c3 c3 c3 c3 t3pos t3neg vbn vdd vss tap_dac
xdata outp outn thp thn clock qdata qbdata vdd vss slicer
xerror outp outn thp thn clock qerror qberror vdd vss slicer
.ends evensummer

xa inp inn outpa outna qodd qbodd vdd 0 vdd 0 0 vdd 0 0 0 0 clocka thp thn vbn vdd 0 evensummer
xb inp inn outpb outnb vdd 0 qeven qbeven vdd 0 0 0 0 vdd 0 0 clockb thp thn vbn vdd 0 evensummer
xc inp inn outpc outnc vdd 0 vdd 0 q3 qb3 0 0 0 0 0 vdd clockc thp thn vbn vdd 0 evensummer
xr inp inn outpr outnr 0 vdd vdd 0 vdd 0 0 vdd 0 0 0 0 clockr thp thn vbn vdd 0 evensummer

* APERTURE
* Sixteen copies of the even slicer, two on each clock driver, see a step
* from -70 mV to +10 mV whose 90% point falls 10 ps later in each copy, around
* the even sampling edge after t_edge. The aperture is the time from the latest
* 90% point that is still decided high to the 50% point of that copy's clock.
vcommonaperture commonaperture 0 1.42
xdriveaperture0 clockineven clockaperture0 vdd 0 clockdriver
vearly0 earlyp0 commonaperture pwl(0 -35m 3605p -35m 3680p 5m)
vearlyn0 commonaperture earlyn0 pwl(0 -35m 3605p -35m 3680p 5m)
rearly0 earlyp0 inearly0 50
rearlyn0 earlyn0 inearlyn0 50
xearly0 inearly0 inearlyn0 thp thn clockaperture0 qearly0 qbearly0 vdd 0 slicer
vlate0 latep0 commonaperture pwl(0 -35m 3615p -35m 3690p 5m)
vlaten0 commonaperture laten0 pwl(0 -35m 3615p -35m 3690p 5m)
rlate0 latep0 inlate0 50
rlaten0 laten0 inlaten0 50
xlate0 inlate0 inlaten0 thp thn clockaperture0 qlate0 qblate0 vdd 0 slicer
xdriveaperture1 clockineven clockaperture1 vdd 0 clockdriver
vearly1 earlyp1 commonaperture pwl(0 -35m 3625p -35m 3700p 5m)
vearlyn1 commonaperture earlyn1 pwl(0 -35m 3625p -35m 3700p 5m)
rearly1 earlyp1 inearly1 50
rearlyn1 earlyn1 inearlyn1 50
xearly1 inearly1 inearlyn1 thp thn clockaperture1 qearly1 qbearly1 vdd 0 slicer
vlate1 latep1 commonaperture pwl(0 -35m 3635p -35m 3710p 5m)
vlaten1 commonaperture laten1 pwl(0 -35m 3635p -35m 3710p 5m)
rlate1 latep1 inlate1 50
rlaten1 laten1 inlaten1 50
xlate1 inlate1 inlaten1 thp thn clockaperture1 qlate1 qblate1 vdd 0 slicer
xdriveaperture2 clockineven clockaperture2 vdd 0 clockdriver
vearly2 earlyp2 commonaperture pwl(0 -35m 3645p -35m 3720p 5m)
vearlyn2 commonaperture earlyn2 pwl(0 -35m 3645p -35m 3720p 5m)
rearly2 earlyp2 inearly2 50
rearlyn2 earlyn2 inearlyn2 50
xearly2 inearly2 inearlyn2 thp thn clockaperture2 qearly2 qbearly2 vdd 0 slicer
vlate2 latep2 commonaperture pwl(0 -35m 3655p -35m 3730p 5m)
vlaten2 commonaperture laten2 pwl(0 -35m 3655p -35m 3730p 5m)
rlate2 latep2 inlate2 50
rlaten2 laten2 inlaten2 50
xlate2 inlate2 inlaten2 thp thn clockaperture2 qlate2 qblate2 vdd 0 slicer
xdriveaperture3 clockineven clockaperture3 vdd 0 clockdriver
vearly3 earlyp3 commonaperture pwl(0 -35m 3665p -35m 3740p 5m)
vearlyn3 commonaperture earlyn3 pwl(0 -35m 3665p -35m 3740p 5m)
rearly3 earlyp3 inearly3 50
rearlyn3 earlyn3 inearlyn3 50
xearly3 inearly3 inearlyn3 thp thn clockaperture3 qearly3 qbearly3 vdd 0 slicer
vlate3 latep3 commonaperture pwl(0 -35m 3675p -35m 3750p 5m)
vlaten3 commonaperture laten3 pwl(0 -35m 3675p -35m 3750p 5m)
rlate3 latep3 inlate3 50
rlaten3 laten3 inlaten3 50
xlate3 inlate3 inlaten3 thp thn clockaperture3 qlate3 qblate3 vdd 0 slicer
xdriveaperture4 clockineven clockaperture4 vdd 0 clockdriver
vearly4 earlyp4 commonaperture pwl(0 -35m 3685p -35m 3760p 5m)
vearlyn4 commonaperture earlyn4 pwl(0 -35m 3685p -35m 3760p 5m)
rearly4 earlyp4 inearly4 50
rearlyn4 earlyn4 inearlyn4 50
xearly4 inearly4 inearlyn4 thp thn clockaperture4 qearly4 qbearly4 vdd 0 slicer
vlate4 latep4 commonaperture pwl(0 -35m 3695p -35m 3770p 5m)
vlaten4 commonaperture laten4 pwl(0 -35m 3695p -35m 3770p 5m)
rlate4 latep4 inlate4 50
rlaten4 laten4 inlaten4 50
xlate4 inlate4 inlaten4 thp thn clockaperture4 qlate4 qblate4 vdd 0 slicer
xdriveaperture5 clockineven clockaperture5 vdd 0 clockdriver
vearly5 earlyp5 commonaperture pwl(0 -35m 3705p -35m 3780p 5m)
vearlyn5 commonaperture earlyn5 pwl(0 -35m 3705p -35m 3780p 5m)
rearly5 earlyp5 inearly5 50
rearlyn5 earlyn5 inearlyn5 50
xearly5 inearly5 inearlyn5 thp thn clockaperture5 qearly5 qbearly5 vdd 0 slicer
vlate5 latep5 commonaperture pwl(0 -35m 3715p -35m 3790p 5m)
vlaten5 commonaperture laten5 pwl(0 -35m 3715p -35m 3790p 5m)
rlate5 latep5 inlate5 50
rlaten5 laten5 inlaten5 50
xlate5 inlate5 inlaten5 thp thn clockaperture5 qlate5 qblate5 vdd 0 slicer
xdriveaperture6 clockineven clockaperture6 vdd 0 clockdriver
vearly6 earlyp6 commonaperture pwl(0 -35m 3725p -35m 3800p 5m)
vearlyn6 commonaperture earlyn6 pwl(0 -35m 3725p -35m 3800p 5m)
rearly6 earlyp6 inearly6 50
rearlyn6 earlyn6 inearlyn6 50
xearly6 inearly6 inearlyn6 thp thn clockaperture6 qearly6 qbearly6 vdd 0 slicer
vlate6 latep6 commonaperture pwl(0 -35m 3735p -35m 3810p 5m)
vlaten6 commonaperture laten6 pwl(0 -35m 3735p -35m 3810p 5m)
rlate6 latep6 inlate6 50
rlaten6 laten6 inlaten6 50
xlate6 inlate6 inlaten6 thp thn clockaperture6 qlate6 qblate6 vdd 0 slicer
xdriveaperture7 clockineven clockaperture7 vdd 0 clockdriver
vearly7 earlyp7 commonaperture pwl(0 -35m 3745p -35m 3820p 5m)
vearlyn7 commonaperture earlyn7 pwl(0 -35m 3745p -35m 3820p 5m)
rearly7 earlyp7 inearly7 50
rearlyn7 earlyn7 inearlyn7 50
xearly7 inearly7 inearlyn7 thp thn clockaperture7 qearly7 qbearly7 vdd 0 slicer
vlate7 latep7 commonaperture pwl(0 -35m 3755p -35m 3830p 5m)
vlaten7 commonaperture laten7 pwl(0 -35m 3755p -35m 3830p 5m)
rlate7 latep7 inlate7 50
rlaten7 laten7 inlaten7 50
xlate7 inlate7 inlaten7 thp thn clockaperture7 qlate7 qblate7 vdd 0 slicer

.control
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
meas tran overdrive find v(inodd) at=$&t_edge
meas tran overdriven find v(inoddn) at=$&t_edge
meas tran thresholdp find v(thp) at=$&t_edge
meas tran thresholdn find v(thn) at=$&t_edge
let overdrive_mv = 1000 * (overdrive - overdriven - thresholdp + thresholdn)
meas tran t_sample when v(clocka)=$&half rise=1 td=$&t_edge
let skew_ps = 1e12 * (t_sample - t_edge - 625p)
meas tran tap1_start find tap1 at=$&t_edge
let t_final = t_edge + 1200p
meas tran tap1_final find tap1 at=$&t_final
let tap1_level = tap1_start + 0.9 * (tap1_final - tap1_start)
meas tran t_settled when tap1=$&tap1_level cross=1 td=$&t_edge
let settle_ps = 1e12 * (t_settled - t_edge)
let tap1_step_mv = 1000 * (tap1_final - tap1_start)
let tap1_level = tap1_start + 0.1 * (tap1_final - tap1_start)
meas tran t_left when tap1=$&tap1_level cross=1 td=$&t_edge
let rise_ps = 1e12 * (t_settled - t_left)

* TAPS 2 AND 3
* Both change on the even sampling edge after t_edge. Their settling is read
* one period later at the next sampling edge, and their hold is the time until
* the contribution has moved by one DAC LSB.
let t_after = t_sample + 100p
meas tran t_next when v(clocka)=$&half rise=1 td=$&t_after
let t_final = t_sample + 1700p
meas tran tap2_start find tap2 at=$&t_sample
meas tran tap2_next find tap2 at=$&t_next
meas tran tap2_final find tap2 at=$&t_final
let tap2_settle_pct = 100 * (tap2_next - tap2_start) / (tap2_final - tap2_start)
let tap2_level = tap2_start + 2.5m * (tap2_final - tap2_start) / abs(tap2_final - tap2_start)
meas tran t_tap2_moved when tap2=$&tap2_level cross=1 td=$&t_sample
let tap2_hold_ps = 1e12 * (t_tap2_moved - t_sample)
meas tran tap3_start find tap3 at=$&t_sample
meas tran tap3_next find tap3 at=$&t_next
meas tran tap3_final find tap3 at=$&t_final
let tap3_settle_pct = 100 * (tap3_next - tap3_start) / (tap3_final - tap3_start)
let tap3_level = tap3_start + 2.5m * (tap3_final - tap3_start) / abs(tap3_final - tap3_start)
meas tran t_tap3_moved when tap3=$&tap3_level cross=1 td=$&t_sample
let tap3_hold_ps = 1e12 * (t_tap3_moved - t_sample)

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

print close_ps settle_ps aperture_ps skew_ps rise_ps overdrive_mv tap1_step_mv
print tap2_settle_pct tap3_settle_pct tap2_hold_ps tap3_hold_ps
.endc
.end
