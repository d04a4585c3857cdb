clock buffer duty cycle, skew and delay

vdd vdd 0 {vdd}
vclock vdd vddclock 0

* BENCH CLOCK
* 800 MHz, 600 mVppd from 50 ohm per side, 75 ps ramps (60 ps from 10 to 90%).
* Each source starts at its mean, so the coupling capacitors start charged.
* The repeat starts on a flat top, since a repeat at the crossing read a
* crossing 3 ps out of place at 75 ns.
vclkp sourcep 0 pwl(0 0.9 37.5p 1.05 587.5p 1.05 662.5p 0.75 1212.5p 0.75 1287.5p 1.05) r=37.5p
vclkn sourcen 0 pwl(0 0.9 37.5p 0.75 587.5p 0.75 662.5p 1.05 1212.5p 1.05 1287.5p 0.75) r=37.5p
rclkp sourcep clkp 50
rclkn sourcen clkn 50

* DEVICE UNDER TEST
xbuffer clkp clkn clk0 clk180 vddclock 0 clock_buffer

* LOADS
* The lane's loads on each clock: two slicers, a tap latch, the deserialiser
* and 26 fF of wire between the cells. The clock devices of a StrongARM stand
* in for each slicer.
.subckt slicer_clock_load clk vdd vss
xtail vss clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ the slicer's tail, drain at ground for its full gate capacitance
xresetl vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the slicer's four reset devices
xresetr vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetdp vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetdn vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xequalise vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ and its two equalisers
xequalised vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends slicer_clock_load

xslicer_data_even clk0 vdd 0 slicer_clock_load
xslicer_error_even clk0 vdd 0 slicer_clock_load
xslicer_data_odd clk180 vdd 0 slicer_clock_load
xslicer_error_odd clk180 vdd 0 slicer_clock_load
xtap_latch_even 0 clk0 hold_even hold_even_b vdd 0 tap_latch
xtap_latch_odd 0 clk180 hold_odd hold_odd_b vdd 0 tap_latch
xdeserialiser 0 0 0 0 clk0 clk180 vdd
+ data0 data1 data2 data3 data4 data5 data6 data7
+ error0 error1 error2 error3 error4 error5 error6 error7 clk200 clk100 vdd 0 deserialiser
cwire_clk0 clk0 0 26f $ 220 um of met3, as in the lane
cwire_clk180 clk180 0 26f $ 220 um of met3, as in the lane

.tran 5p 125n

.control
run

* MEASUREMENTS
* Duty cycle, skew and current are read after 30 ns of running clock, where
* the lane's preamble starts and the buffer's self-bias has nearly settled.
* The delay is from the clock's differential crossing to clk0 rising, and the
* spacing is the delay of clk180 rising after the falling crossing less that
* of clk0, as the odd and even clock paths of the block runs differ. Both are
* read at the first edges after 1 ns, where the block runs used to measure, at
* the first edges after 30 ns, and over every edge from 30 ns to 122 ns, which
* holds the lane's window from its first preamble bit to its last compared bit
* wherever its clock starts.
let window = 30n
let lane_end = 122n
let period = 1.25n
let failures = 0
let clock_difference = v(clkp) - v(clkn)
foreach name crossing rise0 fall0 next0 fall180 rise180 next180 clock_current
  let $name = -1
end
meas tran crossing when clock_difference=0 rise=1 td=$&window
meas tran rise0 when v(clk0)=0.9 rise=1 td=$&crossing
meas tran fall0 when v(clk0)=0.9 fall=1 td=$&rise0
meas tran next0 when v(clk0)=0.9 rise=1 td=$&fall0
let early180 = rise0 - period / 2
meas tran fall180 when v(clk180)=0.9 fall=1 td=$&early180
meas tran rise180 when v(clk180)=0.9 rise=1 td=$&fall180
meas tran next180 when v(clk180)=0.9 fall=1 td=$&rise180
let stop = window + 8 * period
meas tran clock_current avg i(vclock) from=$&window to=$&stop
foreach name crossing rise0 fall0 next0 fall180 rise180 next180 clock_current
  if $name < 0
    let failures = failures + 1
  end
end

* DELAY AND SPACING EDGE BY EDGE
* The source's differential crosses zero at its repeat point, where it can
* read a second crossing, so the falling crossing is sought a quarter period on.
let edges = 0
let start = 1n
let delay_first = 0
let spacing_first = 0
let settled = 0
let delay_settled = 0
let spacing_settled = 0
let delay_low = 1
let delay_high = -1
let spacing_low = 1
let spacing_high = -1
while start < lane_end
  foreach name rising edge0 falling edge180
    let $name = -1
  end
  meas tran rising when clock_difference=0 rise=1 td=$&start
  let late = rising + period / 4
  meas tran edge0 when v(clk0)=0.9 rise=1 td=$&rising
  meas tran falling when clock_difference=0 fall=1 td=$&late
  meas tran edge180 when v(clk180)=0.9 rise=1 td=$&falling
  if rising < 0 | edge0 < 0 | falling < 0 | edge180 < 0
    let failures = failures + 1
    break
  end
  let delay = edge0 - rising
  let spacing = edge180 - falling - delay
  if abs(spacing) > period / 4
    echo "clk180 edge out of place after $&falling"
    let failures = failures + 1
    break
  end
  if edges = 0
    let delay_first = delay
    let spacing_first = spacing
  end
  if rising >= window & settled = 0
    let delay_settled = delay
    let spacing_settled = spacing
    let settled = 1
  end
  if rising >= window & rising <= lane_end
    let delay_low = min(delay_low, delay)
    let delay_high = max(delay_high, delay)
    let spacing_low = min(spacing_low, spacing)
    let spacing_high = max(spacing_high, spacing)
  end
  let edges = edges + 1
  let start = rising + period / 2
end
if delay_high < delay_low | settled = 0
  let failures = failures + 1
end

if failures > 0
  echo "measurement failed: $&failures"
else
  let duty0_pct = 100 * (fall0 - rise0) / (next0 - rise0)
  let duty180_pct = 100 * (next180 - rise180) / (next180 - fall180)
  let skew_ps = 1e12 * abs(fall180 - rise0)
  let delay_ps = 1e12 * (rise0 - crossing)
  let clock_ma = 1e3 * clock_current
  echo "duty0_pct = $&duty0_pct"
  echo "duty180_pct = $&duty180_pct"
  echo "skew_ps = $&skew_ps"
  echo "delay_ps = $&delay_ps"
  echo "clock_ma = $&clock_ma"
  let clock_delay_first_edges_ps = 1e12 * delay_first
  let clock_spacing_first_edges_ps = 1e12 * spacing_first
  let clock_delay_after_30ns_ps = 1e12 * delay_settled
  let clock_spacing_after_30ns_ps = 1e12 * spacing_settled
  let clock_delay_lane_spread_ps = 1e12 * (delay_high - delay_low)
  let clock_spacing_lane_spread_ps = 1e12 * (spacing_high - spacing_low)
  echo "clock_delay_first_edges_ps = $&clock_delay_first_edges_ps"
  echo "clock_spacing_first_edges_ps = $&clock_spacing_first_edges_ps"
  echo "clock_delay_after_30ns_ps = $&clock_delay_after_30ns_ps"
  echo "clock_spacing_after_30ns_ps = $&clock_spacing_after_30ns_ps"
  echo "clock_delay_lane_spread_ps = $&clock_delay_lane_spread_ps"
  echo "clock_spacing_lane_spread_ps = $&clock_spacing_lane_spread_ps"
end
.endc

.end
