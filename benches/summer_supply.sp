summer supply rejection at the trained taps

vdd vdd 0 dc {vdd} ac 1
iref vdd iref 50u
xbias iref vbn vcm vdd 0 bias
cwire_vbn vbn 0 40f

* FRONT END
* The equaliser at code 8 with a quiet input feeds the summer its common mode.
xtermination corep coren vcm 0 termination
xequaliser corep coren equalp equaln 0 0 0 vdd 0 vbn vdd 0 equaliser
cwire_equalp equalp 0 20f
cwire_equaln equaln 0 20f

* SUMMER, TAP DACS AND SLICER LOAD
xsummer equalp equaln outp outn d1p d1n d2p d2n d3p d3n t1pos t1neg t2pos t2neg t3pos t3neg idle vbn vdd 0 summer
xtap1 s1 a10 a11 a12 a13 a14 idle t1pos t1neg vbn vdd 0 tap_dac
xtap2 s2 a20 a21 a22 a23 a24 idle t2pos t2neg vbn vdd 0 tap_dac
xtap3 s3 a30 a31 a32 a33 a34 idle t3pos t3neg vbn vdd 0 tap_dac
xthreshold 0 0 0 0 0 0 0 0 thp thn vbn vdd 0 threshold_dac
xdata outp outn thp thn 0 qdata qbdata vdd 0 slicer
xerror outp outn thp thn 0 qerror qberror vdd 0 slicer

* CODES
* Static levels from the register edge, referred to ground
vs1 s1 0 0
va10 a10 0 0
va11 a11 0 0
va12 a12 0 0
va13 a13 0 0
va14 a14 0 0
vs2 s2 0 0
va20 a20 0 0
va21 a21 0 0
va22 a22 0 0
va23 a23 0 0
va24 a24 0 0
vs3 s3 0 0
va30 a30 0 0
va31 a31 0 0
va32 a32 0 0
va33 a33 0 0
va34 a34 0 0

* DECISIONS
* The slicer's SR latch output stage, held in one state. A high output is pulled up
* by its pfet with a quiet gate, a low output pulled down by its nfet whose gate
* sits at vdd, as in the latch. Tap 3 comes through a transparent tap latch.
.subckt decision state q qb vdd vss
bup up vss v = v(vdd) * (1 - v(state))
bdown down vss v = v(vdd) * v(state)
xqup q up vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xqdown q up vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqbup qb down vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xqbdown qb down vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_q q vss 14f $ lane wire to the other summer and the deserialiser
cwire_qb qb vss 14f
.ends decision

vstate1 state1 0 1
vstate2 state2 0 1
vstate3 state3 0 1
xdecide1 state1 d1p d1n vdd 0 decision
xdecide2 state2 d2p d2n vdd 0 decision
xdecide3 state3 q3 qb3 vdd 0 decision
xhold q3 vdd d3p d3n vdd 0 tap_latch

.control
set num_threads=1

* CODE SETS
* The taps that the link model trains at tt, ss_hot, ss_cold and ff_cold, then every
* tap at full scale of each sign. Each set is run in every state of the three
* decisions, and the worst rejection from 10 MHz to 2 GHz is kept.
set names = ( tt ss_hot ss_cold ff_cold full_pos full_neg )
set taps = ( 7 -12 -6 13 -19 -12 0 -25 -12 2 -8 -1 31 31 31 -31 -31 -31 )
let supplyvector = @vdd[dc]
set supply = "$&supplyvector"
set index = 1
foreach name $names
  foreach tap 1 2 3
    let code = $taps[$index]
    let magnitude = abs(code)
    let level = 0
    if code < 0
      let level = $supply
    end
    alter vs$tap dc = $&level
    foreach bit 0 1 2 3 4
      let level = $supply * (floor(magnitude / 2^$bit) - 2*floor(magnitude / 2^($bit + 1)))
      alter va$tap$bit dc = $&level
    end
    let next = $index + 1
    set index = "$&next"
  end
  set worst = 0
  set worst800 = 0
  foreach state 0 1 2 3 4 5 6 7
    let level = floor($state / 4)
    alter vstate1 dc = $&level
    let level = floor($state / 2) - 2*floor($state / 4)
    alter vstate2 dc = $&level
    let level = $state - 2*floor($state / 2)
    alter vstate3 dc = $&level
    ac dec 20 10meg 2g
    let response = abs(v(outp) - v(outn))
    meas ac at800 find response at=800meg
    let largest = vecmax(response)
    if largest > $worst
      set worst = "$&largest"
    end
    if at800 > $worst800
      set worst800 = "$&at800"
    end
    destroy
  end
  let rejection = -20*log10($worst)
  let rejection800 = -20*log10($worst800)
  echo "rejection_{$name}_db = $&rejection"
  echo "rejection_800mhz_{$name}_db = $&rejection800"
end
.endc
.end
