slicer offset after the trim search, driven through the equaliser and the even summer

vdd vdd 0 {vdd}

* BIAS
iref vdd iref 50u
xbias iref vbn vcm vdd 0 bias
cwire_vbn vbn 0 40f

* INPUT
* The test differential is an EMF about the termination's own centre tap,
* 50 ohm per side, as the board's coupling capacitors leave it. The pads are
* left out because their diodes' internal series resistance multiplies the
* Newton iterations by ten, and they carry no current here. In series, a pulse
* at the start of each run drives the slicer's previous decision.
vinp sourcep previousp 0
vinn previousn sourcen 0
vpreviousp previousp vcm pwl(0 0 1n 0)
vpreviousn vcm previousn pwl(0 0 1n 0)
rinp sourcep corep 50
rinn sourcen coren 50
cwire_corep corep 0 4f
cwire_coren coren 0 4f
xtermination corep coren vcm 0 termination

* EQUALISER AT CODE 0
xequaliser corep coren equalp equaln 0 0 0 0 0 vbn vdd 0 equaliser
cwire_equalp equalp 0 20f
cwire_equaln equaln 0 20f

* EVEN SUMMER
* Tap DACs at code 0 as during calibration. Tap 2 is the slicer's own decision,
* tap 1 and tap 3 are held.
xsummer equalp equaln sump sumn vdd 0 q qb vdd 0 t1pos t1neg t2pos t2neg t3pos t3neg idle vbn vdd 0 summer
xtap1 0 0 0 0 0 0 idle t1pos t1neg vbn vdd 0 tap_dac
xtap2 0 0 0 0 0 0 idle t2pos t2neg vbn vdd 0 tap_dac
xtap3 0 0 0 0 0 0 idle t3pos t3neg vbn vdd 0 tap_dac

* ODD SUMMER
* Loads the equaliser and takes the decision as its tap 1. Its tap pairs have
* their sources at vdd, so they stay off without tap DACs.
xsummerodd equalp equaln oddp oddn q qb 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vbn vdd 0 summer

* CLOCK
* The first edge decides the previous bit, the second the one that is read.
vclock clocksource 0 pulse(0 {vdd} 0.15n 60p 60p 565p 1.25n)
rclock clocksource clockin 50
xclockdriver1 clockin 0 0 vdd vdd clockb sky130_fd_sc_hd__clkinv_2
xclockdriver2 clockb 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_4
cwire_clk clk 0 26f
xholdeven 0 clk holdq holdqb vdd 0 tap_latch

* SLICER AND TRIM
xslicer sump sumn thp thn clk q qb vdd 0 slicer
xtrim sign b0 b1 b2 b3 b4 b5 b6 thp thn vbn vdd 0 threshold_dac
vsign sign 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0

* ERROR SLICER
xerror sump sumn therrp therrn clk errorq errorqb vdd 0 slicer
xerrortrim 0 0 0 0 0 0 0 0 therrp therrn vbn vdd 0 threshold_dac

* DECISION LOADS
* The odd half's tap latch is held closed. Kit-device copies of the
* deserialiser's input and clock inverters.
xholdodd q 0 oddholdq oddholdqb vdd 0 tap_latch
xdeserialisern deserialiserq q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdeserialiserp deserialiserq q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdeserialisererrorn deserialisererrorq errorq 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdeserialisererrorp deserialisererrorq errorq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdeserialiserclockn deserialiserclock clk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdeserialiserclockp deserialiserclock clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_q q 0 14f $ 12 fF of lane wire and 2 fF inside the deserialiser
cwire_errorq errorq 0 14f $ 12 fF of lane wire and 2 fF inside the deserialiser

* PREVIOUS DECISION
* The slicer's held output q is tap 2 of its own summer, which moves its input
* by a few millivolts. Each run takes two decisions a clock period apart, as
* the lane does. A pulse of 100 mV at the summer, of the wanted sign, makes
* the first one, and the second is read. What is left of the pulse at the
* second edge is read on the odd summer, whose taps are off, and taken out of
* the shift, so the shift is the slicer's own history and the summer's tap 2
* imbalance at code 0. The summers are read 100 ps before the second edge,
* after the slicer's reset and ahead of its kickback, so the summer's part
* holds tap 2 alone.

* Every operating point here, each decision's among them, ends in gmin stepping
* after a failed direct attempt, so the attempt is skipped. That took a fifth off
* a sample and left its figures unchanged.
.option noopiter

.control
set num_threads=1

* LOGIC HIGH LEVEL
op
let supplyvector = v(vdd)
set supply = "$&supplyvector"

* GAIN TO THE SLICER INPUT
* Every voltage of the search is an EMF at the pads, and is scaled by this
* gain so that the windows and figures stay at the slicer input.
alter vinp dc = 0.01
alter vinn dc = 0.01
op
let plusvector = v(sump) - v(sumn)
set plus = "$&plusvector"
let commonvector = (v(sump) + v(sumn))/2
set common = "$&commonvector"
let oddplusvector = v(oddp) - v(oddn)
set oddplus = "$&oddplusvector"
alter vinp dc = -0.01
alter vinn dc = -0.01
op
let gainvector = ($plus - v(sump) + v(sumn))/0.04
set gain = "$&gainvector"
let oddgainvector = ($oddplus - v(oddp) + v(oddn))/0.04
set oddgain = "$&oddgainvector"

* THRESHOLD STEP
* The step at the DAC output, from its difference at codes 0 and 16
alter vsign dc = 0
foreach k 0 1 2 3 5 6
  alter vb$k dc = 0
end
alter vb4 dc = 0
alter vinp dc = 0
alter vinn dc = 0
op
let zerovector = v(thp) - v(thn)
set daczero = "$&zerovector"
alter vb4 dc = $supply
op
let stepvector = (v(thp) - v(thn) - $daczero)/16
set trimstep = "$&stepvector"
alter vb4 dc = 0

* STATE
* Phase 1 is the logic's trim walk, which steps from code 0 until the decision
* flips, each decision after the one before and the first after a decision of
* 0. Phases 2 and 3 find the residual threshold at that code by bisection,
* after a decision of 0 and of 1, over +-32 mV because the previous decision
* moves the threshold by up to about 15 mV. Tap 2 adapts to the part that
* follows the previous decision, so the offset is the mean of the two. One
* decision is read per step to bound the run time, since the bench has no
* noise.
set phase = 1
set code = 0
set previous = 0
set step = 0
set first = -1
set vin = 0

while $phase < 4

  * INPUT, TRIM CODE AND PREVIOUS DECISION
  if $phase > 1
    let middle = ($low + $high)/2
    set vin = "$&middle"
  end
  let halfin = $vin/2
  alter vinp dc = $&halfin
  alter vinn dc = $&halfin
  let magnitude = abs($code)
  if $code < 0
    alter vsign dc = $supply
  else
    alter vsign dc = 0
  end
  foreach k 0 1 2 3 4 5 6
    let bit = floor(magnitude/2^$k) - 2*floor(magnitude/2^($k + 1))
    let level = $supply*bit
    alter vb$k dc = $&level
  end
  let pulse = (2*$previous - 1)*0.05/$gain
  alter @vpreviousp[pwl] = [ 0 0 30p $&pulse 0.4n $&pulse 0.46n 0 ]
  alter @vpreviousn[pwl] = [ 0 0 30p $&pulse 0.4n $&pulse 0.46n 0 ]

  * TWO DECISIONS
  let qstart = -1
  let qdecision = -1
  let clockedge = -1
  tran 20p 2.15n
  let summerdifference = v(sump) - v(sumn)
  let odddifference = v(oddp) - v(oddn)
  let halfsupply = $supply/2
  meas tran clockedge when v(clk)=$&halfsupply rise=2
  let beforeedge = clockedge - 100p
  meas tran qstart find v(q) at=$&beforeedge
  meas tran qdecision find v(q) at=2.1n
  meas tran summer find summerdifference at=$&beforeedge
  meas tran oddsummer find odddifference at=$&beforeedge
  if clockedge < 1n
    echo "the second clock edge was not found"
    set phase = 5
    break
  end
  let startone = qstart gt $supply/2
  if startone <> $previous
    echo "the first decision is not the wanted previous decision"
    set phase = 5
    break
  end
  let one = qdecision gt $supply/2

  * TRIM WALK
  set decided = $phase
  if $decided = 1
    if $first < 0
      set first = "$&one"
    end
    if $first <> $&one
      set phase = 2
      set previous = 0
      let lowvector = -0.032/$gain
      let highvector = 0.032/$gain
      set low = "$&lowvector"
      set high = "$&highvector"
    else
      set previous = "$&one"
      let nextcode = $code + 2*one - 1
      set code = "$&nextcode"
      if abs(nextcode) gt 127
        echo "trim code out of range"
        set phase = 5
      end
    end
  end

  * BISECTION
  if $decided > 1
    if one
      set high = "$vin"
    else
      set low = "$vin"
    end
    let nextstep = $step + 1
    set step = "$&nextstep"
  end
  if $decided = 2
    if $step = 7
      let thresholdvector = $gain*($low + $high)/2
      set thresholdzero = "$&thresholdvector"
      let summervector = summer - $gain*$vin
      set summerzero = "$&summervector"
      let oddvector = oddsummer - $oddgain*$vin
      set oddzero = "$&oddvector"
      set previous = 1
      let lowvector = -0.032/$gain
      let highvector = 0.032/$gain
      set low = "$&lowvector"
      set high = "$&highvector"
      set step = 0
      set phase = 3
    end
  end
  if $decided = 3
    if $step = 7
      let thresholdvector = $gain*($low + $high)/2
      set thresholdone = "$&thresholdvector"
      let summervector = summer - $gain*$vin
      set summerone = "$&summervector"
      let oddvector = oddsummer - $oddgain*$vin
      set oddone = "$&oddvector"
      set phase = 4
    end
  end
end

* FIGURES
* A threshold at either end of its bisection range has left the range.
if $phase = 4
  if abs($thresholdzero) gt 0.0317
    echo "residual threshold after a decision of 0 is beyond the bisection range"
    set phase = 5
  end
  if abs($thresholdone) gt 0.0317
    echo "residual threshold after a decision of 1 is beyond the bisection range"
    set phase = 5
  end
end
if $phase = 4
  let residual = ($thresholdzero + $thresholdone)/2
  let offsetmv = abs(1000*residual)
  let residue = ($oddone - $oddzero)*$gain/$oddgain
  let shift = $thresholdone - $thresholdzero + residue
  let summerpart = residue - ($summerone - $summerzero)
  let shiftmv = 1000*shift
  let summermv = 1000*summerpart
  let slicermv = 1000*(shift - summerpart)
  let residuemv = 1000*residue
  echo "trim_code = $code"
  echo "offset_mv = $&offsetmv"
  echo "previous_decision_shift_mv = $&shiftmv"
  echo "previous_decision_summer_mv = $&summermv"
  echo "previous_decision_slicer_mv = $&slicermv"
  echo "previous_pulse_residue_mv = $&residuemv"
  let thresholdstepmv = 1000*abs($trimstep)
  echo "threshold_step_mv = $&thresholdstepmv"
  echo "input_gain = $gain"
  echo "input_common_mode_v = $common"
end
.endc
.end
