.subckt deserialiser data_even data_odd error_even error_odd clk0 clk180 rstn data0 data1 data2 data3 data4 data5 data6 data7 error0 error1 error2 error3 error4 error5 error6 error7 clk200 clk100 vdd vss

* C2MOS LATCH
* Transparent while clock is high, inverting. Its output is dynamic while the clock is low.
.subckt clocked_inverter input output clock clockb vdd vss
xup up input vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, stacks of two
xclockup output clockb up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclockdown output clock down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads are a few fF
xdown down input vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends clocked_inverter

* C2MOS FLOP
* Rising edge of clock. Every node is dynamic for half a clock period.
.subckt flop input output clock clockb vdd vss
xmaster input middle clockb clock vdd vss clocked_inverter
xslave middle output clock clockb vdd vss clocked_inverter
cwire_middle middle vss 0.5f $ 5 um of met1
.ends flop

* LOCAL 800 MHZ CLOCKS
* Each is the inverse of the opposite phase, so both see one inverter of delay.
xclock_rise_n clock_rise clk180 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 40 latch clock inputs and 15 fF of wire
xclock_rise_p clock_rise clk180 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclock_fall_n clock_fall clk0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclock_fall_p clock_fall clk0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RESET SYNCHRONISER
* Assertion and release both wait two clock_fall edges. The 800 MHz clocks run through reset.
xreset_first rstn reset_first clock_fall clock_rise vdd vss flop
xreset_sync reset_first running clock_fall clock_rise vdd vss flop

* DIVIDE BY FOUR
* Two-stage Johnson counter on clock_fall, so clk200 moves midway between the
* updates of the shift registers, which happen on clock_rise. Reset stops it with
* clk200 low, through the NAND in the first master.
xcount_up count_master_up running vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcount_up_next count_master_up divide4_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcount_clock_up count_master clock_fall count_master_up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcount_clock_down count_master clock_rise count_down_a vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ three in series
xcount_down_next count_down_a divide4_bar count_down_b vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xcount_down count_down_b running vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xcount_slave count_master count_first clock_fall clock_rise vdd vss clocked_inverter
xcount_second count_first divide4 clock_fall clock_rise vdd vss flop

* WORD CLOCKS
xdivide4_bar_n divide4_bar divide4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdivide4_bar_p divide4_bar divide4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xclk200_n clk200 divide4_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 flops, the logic pin and wire, about 50 fF
xclk200_p clk200 divide4_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclk200_bar_n clk200_bar clk200 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk200_bar_p clk200_bar clk200 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DIVIDE BY EIGHT
* Toggles after clk200 rises. During reset clk200 stays low and the slave is
* opaque, so the pull-up holds clk100 low without a fight.
xdivide8 clk100 divide8 clk200 clk200_bar vdd vss flop
xdivide8_reset divide8 running vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclk100_n clk100 divide8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the logic pin, its own master and wire
xclk100_p clk100 divide8 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SAMPLING
* Each decision is taken half a period after its slicer's edge, in the middle of
* its valid window. An even decision passes a latch that closes on clk0 falling,
* an odd one the flop on clk0 rising, so both shift registers move together on
* clock_rise. The inverter ahead of the even latch restores its polarity.
xdata_even_bar_n data_even_bar data_even vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdata_even_bar_p data_even_bar data_even vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdata_even_latch data_even_bar data_even0 clock_rise clock_fall vdd vss clocked_inverter
xerror_even_bar_n error_even_bar error_even vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xerror_even_bar_p error_even_bar error_even vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xerror_even_latch error_even_bar error_even0 clock_rise clock_fall vdd vss clocked_inverter

* DATA SHIFT REGISTERS
xdata_even1 data_even0 data_even1 clock_rise clock_fall vdd vss flop
xdata_even2 data_even1 data_even2 clock_rise clock_fall vdd vss flop
xdata_even3 data_even2 data_even3 clock_rise clock_fall vdd vss flop
xdata_even4 data_even3 data_even4 clock_rise clock_fall vdd vss flop
xdata_odd1 data_odd data_odd1 clock_rise clock_fall vdd vss flop
xdata_odd2 data_odd1 data_odd2 clock_rise clock_fall vdd vss flop
xdata_odd3 data_odd2 data_odd3 clock_rise clock_fall vdd vss flop
xdata_odd4 data_odd3 data_odd4 clock_rise clock_fall vdd vss flop

* DATA WORD REGISTER
* Loaded on clk200 falling. Bit 0 is the oldest decision, and even and odd
* decisions alternate.
xdata0 data_even4 data0 clk200_bar clk200 vdd vss flop
xdata1 data_odd4 data1 clk200_bar clk200 vdd vss flop
xdata2 data_even3 data2 clk200_bar clk200 vdd vss flop
xdata3 data_odd3 data3 clk200_bar clk200 vdd vss flop
xdata4 data_even2 data4 clk200_bar clk200 vdd vss flop
xdata5 data_odd2 data5 clk200_bar clk200 vdd vss flop
xdata6 data_even1 data6 clk200_bar clk200 vdd vss flop
xdata7 data_odd1 data7 clk200_bar clk200 vdd vss flop

* ERROR SHIFT REGISTERS
xerror_even1 error_even0 error_even1 clock_rise clock_fall vdd vss flop
xerror_even2 error_even1 error_even2 clock_rise clock_fall vdd vss flop
xerror_even3 error_even2 error_even3 clock_rise clock_fall vdd vss flop
xerror_even4 error_even3 error_even4 clock_rise clock_fall vdd vss flop
xerror_odd1 error_odd error_odd1 clock_rise clock_fall vdd vss flop
xerror_odd2 error_odd1 error_odd2 clock_rise clock_fall vdd vss flop
xerror_odd3 error_odd2 error_odd3 clock_rise clock_fall vdd vss flop
xerror_odd4 error_odd3 error_odd4 clock_rise clock_fall vdd vss flop

* ERROR WORD REGISTER
xerror0 error_even4 error0 clk200_bar clk200 vdd vss flop
xerror1 error_odd4 error1 clk200_bar clk200 vdd vss flop
xerror2 error_even3 error2 clk200_bar clk200 vdd vss flop
xerror3 error_odd3 error3 clk200_bar clk200 vdd vss flop
xerror4 error_even2 error4 clk200_bar clk200 vdd vss flop
xerror5 error_odd2 error5 clk200_bar clk200 vdd vss flop
xerror6 error_even1 error6 clk200_bar clk200 vdd vss flop
xerror7 error_odd1 error7 clk200_bar clk200 vdd vss flop

* SUPPLY DECOUPLING
xdecouple vss vdd vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 m=10 mult=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 31 pF for the 800 MHz clock inverters and the dividers

* WIRES
cwire_data_even data_even vss 2f $ 20 um of met1
cwire_data_odd data_odd vss 2f $ 20 um of met1
cwire_error_even error_even vss 2f $ 20 um of met1
cwire_error_odd error_odd vss 2f $ 20 um of met1
cwire_clock_rise clock_rise vss 15f $ 150 um of met1 over 20 latches
cwire_clock_fall clock_fall vss 15f $ 150 um of met1 over 20 latches
cwire_clk200_bar clk200_bar vss 15f $ 150 um of met1 over 16 flops
cwire_divide4 divide4 vss 1f $ 10 um of met1
cwire_divide4_bar divide4_bar vss 2f $ 20 um of met1
cwire_clk200 clk200 vss 20f $ 150 um of met1 over 16 flops and 50 um of met2 to the cell edge
cwire_clk100 clk100 vss 5f $ 50 um of met2 to the cell edge
cwire_data0 data0 vss 3f $ 30 um of met2 to the cell edge
cwire_data1 data1 vss 3f $ 30 um of met2 to the cell edge
cwire_data2 data2 vss 3f $ 30 um of met2 to the cell edge
cwire_data3 data3 vss 3f $ 30 um of met2 to the cell edge
cwire_data4 data4 vss 3f $ 30 um of met2 to the cell edge
cwire_data5 data5 vss 3f $ 30 um of met2 to the cell edge
cwire_data6 data6 vss 3f $ 30 um of met2 to the cell edge
cwire_data7 data7 vss 3f $ 30 um of met2 to the cell edge
cwire_error0 error0 vss 3f $ 30 um of met2 to the cell edge
cwire_error1 error1 vss 3f $ 30 um of met2 to the cell edge
cwire_error2 error2 vss 3f $ 30 um of met2 to the cell edge
cwire_error3 error3 vss 3f $ 30 um of met2 to the cell edge
cwire_error4 error4 vss 3f $ 30 um of met2 to the cell edge
cwire_error5 error5 vss 3f $ 30 um of met2 to the cell edge
cwire_error6 error6 vss 3f $ 30 um of met2 to the cell edge
cwire_error7 error7 vss 3f $ 30 um of met2 to the cell edge

.ends deserialiser
