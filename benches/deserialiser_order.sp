deserialiser bit order

vdd vdd 0 {vdd}
vdeserialiser vdd vdddeserialiser 0

* BENCH CLOCK
* 800 MHz, 600 mVppd from 50 ohm per side, 75 ps ramps (60 ps from 10 to 90%).
vclkp sourcep 0 pwl(0 0.9 37.5p 1.05 587.5p 1.05 662.5p 0.75 1212.5p 0.75 1250p 0.9) r=0
vclkn sourcen 0 pwl(0 0.9 37.5p 0.75 587.5p 0.75 662.5p 1.05 1212.5p 1.05 1250p 0.9) r=0
rclkp sourcep clkp 50
rclkn sourcen clkn 50
xbuffer clkp clkn clk0 clk180 vdd 0 clock_buffer

* CLOCK LOADS
* The tail and reset devices of a StrongARM stand in for each slicer clock input.
.subckt slicer_clock_load clk vdd vss
xtail vss clk vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ about 30 fF with the reset devices
xresetp vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
xresetn vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
.ends slicer_clock_load
xslicer_data_even clk0 vdd 0 slicer_clock_load
xslicer_error_even clk0 vdd 0 slicer_clock_load
xslicer_data_odd clk180 vdd 0 slicer_clock_load
xslicer_error_odd clk180 vdd 0 slicer_clock_load
xtap_latch_even 0 clk0 0 0 vdd vdd tap_even sky130_fd_sc_hd__dlxtp_1
xtap_latch_odd 0 clk180 0 0 vdd vdd tap_odd sky130_fd_sc_hd__dlxtp_1
cwire0 clk0 0 50f
cwire180 clk180 0 50f

* DECISIONS
* Flops and buffers on the slicer clocks stand in for the slicers, so each decision
* changes about 300 ps after its clock edge and holds for a period. Bit n of an even
* pattern is launched by clk0 edge n (bench clock crossing n, at n times 1.25 ns), and
* bit n of an odd pattern by the clk180 edge 625 ps later. The patterns are stretches
* of PRBS7.
vdata_even data_even_source 0 pwl(
+ 0n 1.8 2.15n 1.8 2.225n 0 3.4n 0 3.475n 1.8 8.4n 1.8 8.475n 0 9.65n 0
+ 9.725n 1.8 12.15n 1.8 12.225n 0 15.9n 0 15.975n 1.8 18.4n 1.8 18.475n 0 19.65n 0
+ 19.725n 1.8 20.9n 1.8 20.975n 0 23.4n 0 23.475n 1.8 24.65n 1.8 24.725n 0 25.9n 0
+ 25.975n 1.8 29.65n 1.8 29.725n 0 30.9n 0 30.975n 1.8 34.65n 1.8 34.725n 0 37.15n 0
+ 37.225n 1.8 39.65n 1.8 39.725n 0 42.15n 0 42.225n 1.8 43.4n 1.8 43.475n 0 44.65n 0
+ 44.725n 1.8 45.9n 1.8 45.975n 0 47.15n 0 47.225n 1.8 48.4n 1.8 48.475n 0
+ )
rdata_even data_even_source data_even_next 50
xdata_even clk0 data_even_next 0 0 vdd vdd data_even_flop sky130_fd_sc_hd__dfxtp_1
xdata_even_buffer data_even_flop 0 0 vdd vdd data_even sky130_fd_sc_hd__buf_1
vdata_odd data_odd_source 0 pwl(
+ 0n 1.8 9n 1.8 9.075n 0 16.5n 0 16.575n 1.8 17.75n 1.8 17.825n 0 24n 0
+ 24.075n 1.8 26.5n 1.8 26.575n 0 31.5n 0 31.575n 1.8 32.75n 1.8 32.825n 0 34n 0
+ 34.075n 1.8 35.25n 1.8 35.325n 0 39n 0 39.075n 1.8 44n 1.8 44.075n 0 46.5n 0
+ 46.575n 1.8 47.75n 1.8 47.825n 0
+ )
rdata_odd data_odd_source data_odd_next 50
xdata_odd clk180 data_odd_next 0 0 vdd vdd data_odd_flop sky130_fd_sc_hd__dfxtp_1
xdata_odd_buffer data_odd_flop 0 0 vdd vdd data_odd sky130_fd_sc_hd__buf_1
verror_even error_even_source 0 pwl(
+ 0n 1.8 0.9n 1.8 0.975n 0 2.15n 0 2.225n 1.8 3.4n 1.8 3.475n 0 8.4n 0
+ 8.475n 1.8 12.15n 1.8 12.225n 0 15.9n 0 15.975n 1.8 17.15n 1.8 17.225n 0 19.65n 0
+ 19.725n 1.8 20.9n 1.8 20.975n 0 23.4n 0 23.475n 1.8 25.9n 1.8 25.975n 0 27.15n 0
+ 27.225n 1.8 29.65n 1.8 29.725n 0 30.9n 0 30.975n 1.8 32.15n 1.8 32.225n 0 33.4n 0
+ 33.475n 1.8 35.9n 1.8 35.975n 0 37.15n 0 37.225n 1.8 42.15n 1.8 42.225n 0 43.4n 0
+ 43.475n 1.8 45.9n 1.8 45.975n 0
+ )
rerror_even error_even_source error_even_next 50
xerror_even clk0 error_even_next 0 0 vdd vdd error_even_flop sky130_fd_sc_hd__dfxtp_1
xerror_even_buffer error_even_flop 0 0 vdd vdd error_even sky130_fd_sc_hd__buf_1
verror_odd error_odd_source 0 pwl(
+ 0n 0 1.5n 0 1.575n 1.8 2.75n 1.8 2.825n 0 4n 0 4.075n 1.8 5.25n 1.8
+ 5.325n 0 6.5n 0 6.575n 1.8 7.75n 1.8 7.825n 0 9n 0 9.075n 1.8 17.75n 1.8
+ 17.825n 0 25.25n 0 25.325n 1.8 26.5n 1.8 26.575n 0 32.75n 0 32.825n 1.8 35.25n 1.8
+ 35.325n 0 40.25n 0 40.325n 1.8 41.5n 1.8 41.575n 0 42.75n 0 42.825n 1.8 44n 1.8
+ 44.075n 0 47.75n 0 47.825n 1.8
+ )
rerror_odd error_odd_source error_odd_next 50
xerror_odd clk180 error_odd_next 0 0 vdd vdd error_odd_flop sky130_fd_sc_hd__dfxtp_1
xerror_odd_buffer error_odd_flop 0 0 vdd vdd error_odd sky130_fd_sc_hd__buf_1

* RESET
vrstn rstn_source 0 pwl(0 0 5n 0 5.075n 1.8)
rrstn rstn_source rstn 50

* DEVICE UNDER TEST
xdeserialiser data_even data_odd error_even error_odd clk0 clk180 rstn
+ data0 data1 data2 data3 data4 data5 data6 data7
+ error0 error1 error2 error3 error4 error5 error6 error7 clk200 clk100 vdddeserialiser 0 deserialiser

* LOGIC INPUT PINS
cload_data0 data0 0 5f
cload_data1 data1 0 5f
cload_data2 data2 0 5f
cload_data3 data3 0 5f
cload_data4 data4 0 5f
cload_data5 data5 0 5f
cload_data6 data6 0 5f
cload_data7 data7 0 5f
cload_error0 error0 0 5f
cload_error1 error1 0 5f
cload_error2 error2 0 5f
cload_error3 error3 0 5f
cload_error4 error4 0 5f
cload_error5 error5 0 5f
cload_error6 error6 0 5f
cload_error7 error7 0 5f
cload_clk200 clk200 0 5f
cload_clk100 clk100 0 5f

.tran 5p 50n

.control
run

* EXPECTED BITS
compose data_even_bits values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0
compose data_odd_bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0
compose error_even_bits values 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0
compose error_odd_bits values 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1

* BIT ORDER AND LATENCY
* The word launched by a clk200 falling edge holds the decisions taken before clk0
* edge n, the last edge at least half a period before that falling edge:
*   bit    0        1       2        3       4        5       6        7
*   from   even n-4 odd n-4 even n-3 odd n-3 even n-2 odd n-2 even n-1 odd n-1
* The same order holds for error0..error7. Each word is sampled 2.5 ns after its
* launching edge, where the logic samples it on clk200 rising. A data word and an
* error word are compared on every edge. The word outputs are dynamic while clk200
* is high, so the data levels just before the next launch are printed as well.
let period = 1.25n
let last = 39
let word_errors = 0
let words_compared = 0
let failures = 0
let latency = -1
let stop = 50n
let high_lowest = 10
let low_highest = -10

let reference = -1
let after = 10n
meas tran reference when v(clk0)=0.9 rise=1 td=$&after
if reference < 0
  let failures = failures + 1
end
let edge0 = reference - period * floor(reference / period)

let search = 5n
let launch = 0
while search < stop - 2.5n
  let launch = -1
  meas tran launch when v(clk200)=0.9 fall=1 td=$&search
  if launch < 0
    break
  end
  let sample = launch + 2.5n
  let late = launch + 4.9n
  let n = floor((launch - period / 2 - edge0) / period)
  if sample < stop & n - 4 >= 1 & n - 1 <= last
    let k = 0
    while k < 8
      let i = floor(k / 2)
      if k - 2 * i > 0
        let expected_data = data_odd_bits[n - 4 + i]
        let expected_error = error_odd_bits[n - 4 + i]
      else
        let expected_data = data_even_bits[n - 4 + i]
        let expected_error = error_even_bits[n - 4 + i]
      end
      let level_data = -1
      let level_error = -1
      meas tran level_data find v(data$&k) at=$&sample
      meas tran level_error find v(error$&k) at=$&sample
      if level_data < -0.5 | level_error < -0.5
        let failures = failures + 1
      end
      if abs(level_data - 1.8 * expected_data) > 0.45
        let word_errors = word_errors + 1
      end
      let level_late = level_data
      if late < stop
        meas tran level_late find v(data$&k) at=$&late
      end
      if expected_data > 0.5 & level_late < high_lowest
        let high_lowest = level_late
      end
      if expected_data < 0.5 & level_late > low_highest
        let low_highest = level_late
      end
      if abs(level_error - 1.8 * expected_error) > 0.45
        let word_errors = word_errors + 1
      end
      let k = k + 1
    end
    let words_compared = words_compared + 2

    * latency of bit 6, from the data_even edge that carries it
    if latency < 0 & data_even_bits[n - 1] <> data_even_bits[n - 2]
      let edge_time = edge0 + (n - 1) * period
      let change = -1
      meas tran change when v(data_even)=0.9 cross=1 td=$&edge_time
      if change > 0
        let latency = launch - change
      end
    end
  end
  let search = launch + 1n
end

let first = 15n
let current_stop = first + 20n
let deserialiser_current = -1
meas tran deserialiser_current avg i(vdeserialiser) from=$&first to=$&current_stop

if failures > 0 | words_compared < 6 | latency < 0 | deserialiser_current < 0
  echo "measurement failed: $&failures failed samples, $&words_compared words"
else
  let latency_ps = 1e12 * latency
  let deser_ma = 1e3 * deserialiser_current
  echo "word_errors = $&word_errors"
  echo "words_compared = $&words_compared"
  echo "latency_ps = $&latency_ps"
  echo "deser_ma = $&deser_ma"
  echo "word_high_lowest_v = $&high_lowest"
  echo "word_low_highest_v = $&low_highest"
end
.endc

.end
