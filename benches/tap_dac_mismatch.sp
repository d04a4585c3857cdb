tap DAC matching at the summer output, one mismatch sample

vdd vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn vcm vdd 0 bias
cwire_vbn vbn 0 40f

* FRONT END
* The equaliser at code 8 with a quiet input sets the summer's input common mode. At code 0
* its cut-off array nodes sent every point of the sweep into gmin stepping under mismatch.
xtermination corep coren vcm 0 termination
xequaliser corep coren equalp equaln 0 0 0 vdd 0 vbn vdd 0 equaliser
cwire_equalp equalp 0 20f
cwire_equaln equaln 0 20f

* SUMMER AND TAP DACS
xsummer equalp equaln outp outn d1p d1n d2p d2n d3p d3n t1pos t1neg t2pos t2neg t3pos t3neg idle vbn vdd 0 summer
xtap1 s1 a10 a11 a12 a13 a14 idle t1pos t1neg vbn vdd 0 tap_dac
xtap2 s2 a20 a21 a22 a23 a24 idle t2pos t2neg vbn vdd 0 tap_dac
xtap3 s3 a30 a31 a32 a33 a34 idle t3pos t3neg vbn vdd 0 tap_dac

* SETTINGS
* One DC sweep of vpoint steps through every setting in turn. Points 1 to 3 flip
* decision 1, 2 or 3 alone with every code at 0. From point 4 each tap in turn runs
* through codes -31 to 31, the others at 0 and every decision held high.
vpoint point 0 0

* In the HSPICE compatibility mode that the runs use, a DC sweep solves every point as
* a new operating point, at 30 times the iterations. This lone XSPICE gate puts the
* sweep on the event-driven path, which starts each point from the last.
aeventpath eventin eventout eventinverter
.model eventinverter d_inverter

* DECISIONS AND CODES
.func tapcode(k) {(v(point) >= 4 + 63*(k - 1)) * (v(point) <= 66 + 63*(k - 1)) * (v(point) - 35 - 63*(k - 1))}
.func bit(c, n) {floor((abs(c) + 0.5) / 2**n) - 2*floor((abs(c) + 0.5) / 2**(n + 1))}
bd1p d1p 0 v = {vdd} * (1 - (abs(v(point) - 1) < 0.5))
bd1n d1n 0 v = {vdd} * (abs(v(point) - 1) < 0.5)
bd2p d2p 0 v = {vdd} * (1 - (abs(v(point) - 2) < 0.5))
bd2n d2n 0 v = {vdd} * (abs(v(point) - 2) < 0.5)
bd3p d3p 0 v = {vdd} * (1 - (abs(v(point) - 3) < 0.5))
bd3n d3n 0 v = {vdd} * (abs(v(point) - 3) < 0.5)
bs1 s1 0 v = {vdd} * (tapcode(1) < -0.5)
ba10 a10 0 v = {vdd} * bit(tapcode(1), 0)
ba11 a11 0 v = {vdd} * bit(tapcode(1), 1)
ba12 a12 0 v = {vdd} * bit(tapcode(1), 2)
ba13 a13 0 v = {vdd} * bit(tapcode(1), 3)
ba14 a14 0 v = {vdd} * bit(tapcode(1), 4)
bs2 s2 0 v = {vdd} * (tapcode(2) < -0.5)
ba20 a20 0 v = {vdd} * bit(tapcode(2), 0)
ba21 a21 0 v = {vdd} * bit(tapcode(2), 1)
ba22 a22 0 v = {vdd} * bit(tapcode(2), 2)
ba23 a23 0 v = {vdd} * bit(tapcode(2), 3)
ba24 a24 0 v = {vdd} * bit(tapcode(2), 4)
bs3 s3 0 v = {vdd} * (tapcode(3) < -0.5)
ba30 a30 0 v = {vdd} * bit(tapcode(3), 0)
ba31 a31 0 v = {vdd} * bit(tapcode(3), 1)
ba32 a32 0 v = {vdd} * bit(tapcode(3), 2)
ba33 a33 0 v = {vdd} * bit(tapcode(3), 3)
ba34 a34 0 v = {vdd} * bit(tapcode(3), 4)

.control
set num_threads=1
dc vpoint 0 192 1
let out = v(outp) - v(outn)

* DECISION FLIPS AT CODE 0
let flip1_mv = 1000 * (out[1] - out[0])
let flip2_mv = 1000 * (out[2] - out[0])
let flip3_mv = 1000 * (out[3] - out[0])

* STEPS
* A positive code with its decision high pulls the output down, so every step and
* full scale is read as a fall, and a negative code's as a rise. Each sign of each
* DAC is judged against its own full scale over 31. Codes 0 of taps 1, 2 and 3 are
* at points 35, 98 and 161.
let tap1_full_pos_mv = 1000 * (out[35] - out[66])
let tap1_full_neg_mv = 1000 * (out[4] - out[35])
let tap2_full_pos_mv = 1000 * (out[98] - out[129])
let tap2_full_neg_mv = 1000 * (out[67] - out[98])
let tap3_full_pos_mv = 1000 * (out[161] - out[192])
let tap3_full_neg_mv = 1000 * (out[130] - out[161])
let tap1_pos = 31000 * (out[35,65] - out[36,66]) / tap1_full_pos_mv
let tap1_neg = 31000 * (out[4,34] - out[5,35]) / tap1_full_neg_mv
let tap2_pos = 31000 * (out[98,128] - out[99,129]) / tap2_full_pos_mv
let tap2_neg = 31000 * (out[67,97] - out[68,98]) / tap2_full_neg_mv
let tap3_pos = 31000 * (out[161,191] - out[162,192]) / tap3_full_pos_mv
let tap3_neg = 31000 * (out[130,160] - out[131,161]) / tap3_full_neg_mv
let largest = vector(6)
let smallest = vector(6)
let largest[0] = vecmax(tap1_pos)
let largest[1] = vecmax(tap1_neg)
let largest[2] = vecmax(tap2_pos)
let largest[3] = vecmax(tap2_neg)
let largest[4] = vecmax(tap3_pos)
let largest[5] = vecmax(tap3_neg)
let smallest[0] = vecmin(tap1_pos)
let smallest[1] = vecmin(tap1_neg)
let smallest[2] = vecmin(tap2_pos)
let smallest[3] = vecmin(tap2_neg)
let smallest[4] = vecmin(tap3_pos)
let smallest[5] = vecmin(tap3_neg)
let step_largest_lsb = vecmax(largest)
let step_smallest_lsb = vecmin(smallest)
print flip1_mv flip2_mv flip3_mv step_largest_lsb step_smallest_lsb
print tap1_full_pos_mv tap1_full_neg_mv tap2_full_pos_mv tap2_full_neg_mv tap3_full_pos_mv tap3_full_neg_mv
.endc
.end
