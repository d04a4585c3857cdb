clock buffer duty cycle, skew and delay

vdd vdd 0 {vdd}
vclock vdd vddclock 0

* BENCH CLOCK
* 800 MHz, 600 mVppd from 50 ohm per side, 75 ps ramps (60 ps from 10 to 90%).
* Each source starts at its mean, so the coupling capacitors start charged.
vclkp sourcep 0 pwl(0 0.9 37.5p 1.05 587.5p 1.05 662.5p 0.75 1212.5p 0.75 1250p 0.9) r=0
vclkn sourcen 0 pwl(0 0.9 37.5p 0.75 587.5p 0.75 662.5p 1.05 1212.5p 1.05 1250p 0.9) r=0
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

.tran 5p 25n

.control
run

* MEASUREMENTS
* The window starts 15 ns in, after the coupling capacitors have settled.
let window = 15n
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
end
.endc

.end
