slicer offset after the trim search

vdd vdd 0 {vdd}

* BIAS
* Kit-device copy of the bias cell's unit, fed from the 50 uA reference
iref vdd vbn 50u
xbiasunit vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CLOCK
vclock clocksource 0 pulse(0 {vdd} 0.2n 60p 60p 565p 1.25n)
rclock clocksource clockin 50
xclockdriver1 clockin 0 0 vdd vdd clockb sky130_fd_sc_hd__clkinv_2
xclockdriver2 clockb 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_4

* INPUT
* The summer output is stood in for by a source behind its 500 ohm load.
vinp sourcep 0 1.4
vinn sourcen 0 1.4
rinp sourcep inp 500
rinn sourcen inn 500

* SLICER AND TRIM
xslicer inp inn thp thn clk q qb vdd 0 slicer
xtrim sign b0 b1 b2 b3 b4 b5 b6 thp thn vbn vdd 0 threshold_dac
vsign sign 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0

* LOADS
* Tap pairs of both summers, the tap latch and the deserialiser input
xtap1p tapdrain1 q taptail1 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap1n tapdrain1 qb taptail1 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap2p tapdrain2 q taptail2 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtap2n tapdrain2 qb taptail2 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtapdrain1 tapdrain1 0 1.4
vtapdrain2 tapdrain2 0 1.4
xtapsource1 taptail1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtapsource2 taptail2 vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtaplatch q clk 0 0 vdd vdd taplatchq sky130_fd_sc_hd__dlxtp_1
xdeserialiser clk q 0 0 vdd vdd deserialiserq sky130_fd_sc_hd__dfxtp_1
cwireq q 0 10f
cwireqb qb 0 10f

.control
set num_threads=1

* LOGIC HIGH LEVEL
op
let supplyvector = v(vdd)
set supply = "$&supplyvector"

* STATE
* Phase 1 finds the raw offset by bisection at code 0. Phase 2 steps the trim
* one code at a time from 0 until the decision flips, and phase 3 finds the
* residual offset at that code by bisection. One decision is taken per step to
* bound the run time, since the bench has no noise.
set phase = 1
set code = 0
set low = -0.128
set high = 0.128
set step = 0
set first = -1
set vin = 0

while $phase < 4

  * INPUT AND TRIM CODE
  if $phase <> 2
    let middle = ($low + $high)/2
    set vin = "$&middle"
  end
  let halfin = $vin/2
  alter vinp dc = 1.4 + $&halfin
  alter vinn dc = 1.4 - $&halfin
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

  * ONE DECISION
  tran 20p 0.95n
  meas tran qdecision find v(q) at=0.9n
  let one = qdecision gt 0.9

  * BISECTION
  if $phase <> 2
    if one
      set high = "$vin"
    else
      set low = "$vin"
    end
    let nextstep = $step + 1
    set step = "$&nextstep"
    if $phase = 1
      if $step = 8
        let rawmv = 1000*($low + $high)/2
        set raw = "$&rawmv"
        set rawinrange = 1
        if abs(rawmv) gt 126
          set rawinrange = 0
        end
        set phase = 2
        set vin = 0
      end
    else
      if $step = 7
        set phase = 4
      end
    end
  else

  * TRIM SEARCH
    if $first < 0
      set first = "$&one"
    end
    if $first <> $&one
      set phase = 3
      set low = -0.016
      set high = 0.016
      set step = 0
    else
      let nextcode = $code + 2*one - 1
      set code = "$&nextcode"
      if abs(nextcode) gt 127
        echo "trim code out of range"
        set phase = 5
      end
    end
  end
end

* FIGURES
if $phase = 4
  let residual = ($low + $high)/2
  let offsetmv = abs(1000*residual)
  if abs(residual) gt 0.0158
    echo "residual offset is beyond the bisection range"
    set phase = 5
  end
end
if $phase = 4
  if $rawinrange = 1
    echo "raw_offset_mv = $raw"
  else
    echo "raw offset is beyond the bisection range"
  end
  echo "trim_code = $code"
  echo "offset_mv = $&offsetmv"
end
.endc
.end
