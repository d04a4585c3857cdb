.subckt deserialiser data_even data_odd error_even error_odd clk0 clk180 rstn data0 data1 data2 data3 data4 data5 data6 data7 error0 error1 error2 error3 error4 error5 error6 error7 clk200 clk100 vdd vss

* CLOCK TREES
xclk0_tree clk0 vss vss vdd vdd clk0_tree sky130_fd_sc_hd__clkbuf_2 $ 16 flops and 2 latches
xclk180_tree clk180 vss vss vdd vdd clk180_tree sky130_fd_sc_hd__clkbuf_1 $ 4 flops

* RESET SYNCHRONISER
xreset_first clk180_tree vdd rstn vss vss vdd vdd reset_first sky130_fd_sc_hd__dfrtp_1
xreset_sync clk180_tree reset_first rstn vss vss vdd vdd reset_sync sky130_fd_sc_hd__dfrtp_1

* DIVIDERS
* The divide-by-4 counter runs on clk180 so that clk200 falls midway between shift
* register updates, which happen on clk0.
xdivide2 clk180_tree divide2_bar reset_sync vss vss vdd vdd divide2 divide2_bar sky130_fd_sc_hd__dfrbp_1
xdivide4_next divide4 divide2 vss vss vdd vdd divide4_next sky130_fd_sc_hd__xor2_1
xdivide4 clk180_tree divide4_next reset_sync vss vss vdd vdd divide4 sky130_fd_sc_hd__dfrtp_1
xclk200_bar divide4 vss vss vdd vdd clk200_bar sky130_fd_sc_hd__clkinv_2 $ 16 word flops
xclk200 divide4 vss vss vdd vdd clk200 sky130_fd_sc_hd__clkbuf_2
xdivide8 clk200 divide8_bar reset_sync vss vss vdd vdd divide8 divide8_bar sky130_fd_sc_hd__dfrbp_1
xclk100 divide8 vss vss vdd vdd clk100 sky130_fd_sc_hd__clkbuf_2

* DATA SAMPLING
* Each decision is sampled about half a period after its slicer's clock edge, in the
* middle of its valid window, by a latch closing on clk0 falling (even) or a flop on
* clk0 rising (odd). Sampling on the slicer's own edge would leave only the slicer delay
* less the clock tree delay as hold margin.
xdata_even_latch data_even clk0_tree vss vss vdd vdd data_even_latch sky130_fd_sc_hd__dlxtp_1
xdata_even1 clk0_tree data_even_latch vss vss vdd vdd data_even1 sky130_fd_sc_hd__dfxtp_1
xdata_odd1 clk0_tree data_odd vss vss vdd vdd data_odd1 sky130_fd_sc_hd__dfxtp_1

* DATA SHIFT REGISTERS
xdata_even2 clk0_tree data_even1 vss vss vdd vdd data_even2 sky130_fd_sc_hd__dfxtp_1
xdata_even3 clk0_tree data_even2 vss vss vdd vdd data_even3 sky130_fd_sc_hd__dfxtp_1
xdata_even4 clk0_tree data_even3 vss vss vdd vdd data_even4 sky130_fd_sc_hd__dfxtp_1
xdata_odd2 clk0_tree data_odd1 vss vss vdd vdd data_odd2 sky130_fd_sc_hd__dfxtp_1
xdata_odd3 clk0_tree data_odd2 vss vss vdd vdd data_odd3 sky130_fd_sc_hd__dfxtp_1
xdata_odd4 clk0_tree data_odd3 vss vss vdd vdd data_odd4 sky130_fd_sc_hd__dfxtp_1

* DATA WORD REGISTER
* Bit 0 is the oldest decision, and even and odd decisions alternate.
xdata0 clk200_bar data_even4 vss vss vdd vdd data0 sky130_fd_sc_hd__dfxtp_1
xdata1 clk200_bar data_odd4 vss vss vdd vdd data1 sky130_fd_sc_hd__dfxtp_1
xdata2 clk200_bar data_even3 vss vss vdd vdd data2 sky130_fd_sc_hd__dfxtp_1
xdata3 clk200_bar data_odd3 vss vss vdd vdd data3 sky130_fd_sc_hd__dfxtp_1
xdata4 clk200_bar data_even2 vss vss vdd vdd data4 sky130_fd_sc_hd__dfxtp_1
xdata5 clk200_bar data_odd2 vss vss vdd vdd data5 sky130_fd_sc_hd__dfxtp_1
xdata6 clk200_bar data_even1 vss vss vdd vdd data6 sky130_fd_sc_hd__dfxtp_1
xdata7 clk200_bar data_odd1 vss vss vdd vdd data7 sky130_fd_sc_hd__dfxtp_1

* ERROR SAMPLING
xerror_even_latch error_even clk0_tree vss vss vdd vdd error_even_latch sky130_fd_sc_hd__dlxtp_1
xerror_even1 clk0_tree error_even_latch vss vss vdd vdd error_even1 sky130_fd_sc_hd__dfxtp_1
xerror_odd1 clk0_tree error_odd vss vss vdd vdd error_odd1 sky130_fd_sc_hd__dfxtp_1

* ERROR SHIFT REGISTERS
xerror_even2 clk0_tree error_even1 vss vss vdd vdd error_even2 sky130_fd_sc_hd__dfxtp_1
xerror_even3 clk0_tree error_even2 vss vss vdd vdd error_even3 sky130_fd_sc_hd__dfxtp_1
xerror_even4 clk0_tree error_even3 vss vss vdd vdd error_even4 sky130_fd_sc_hd__dfxtp_1
xerror_odd2 clk0_tree error_odd1 vss vss vdd vdd error_odd2 sky130_fd_sc_hd__dfxtp_1
xerror_odd3 clk0_tree error_odd2 vss vss vdd vdd error_odd3 sky130_fd_sc_hd__dfxtp_1
xerror_odd4 clk0_tree error_odd3 vss vss vdd vdd error_odd4 sky130_fd_sc_hd__dfxtp_1

* ERROR WORD REGISTER
xerror0 clk200_bar error_even4 vss vss vdd vdd error0 sky130_fd_sc_hd__dfxtp_1
xerror1 clk200_bar error_odd4 vss vss vdd vdd error1 sky130_fd_sc_hd__dfxtp_1
xerror2 clk200_bar error_even3 vss vss vdd vdd error2 sky130_fd_sc_hd__dfxtp_1
xerror3 clk200_bar error_odd3 vss vss vdd vdd error3 sky130_fd_sc_hd__dfxtp_1
xerror4 clk200_bar error_even2 vss vss vdd vdd error4 sky130_fd_sc_hd__dfxtp_1
xerror5 clk200_bar error_odd2 vss vss vdd vdd error5 sky130_fd_sc_hd__dfxtp_1
xerror6 clk200_bar error_even1 vss vss vdd vdd error6 sky130_fd_sc_hd__dfxtp_1
xerror7 clk200_bar error_odd1 vss vss vdd vdd error7 sky130_fd_sc_hd__dfxtp_1

* WIRES
cwire_data_even data_even vss 2f $ 20 um of met1
cwire_data_odd data_odd vss 2f $ 20 um of met1
cwire_error_even error_even vss 2f $ 20 um of met1
cwire_error_odd error_odd vss 2f $ 20 um of met1
cwire_clk0_tree clk0_tree vss 15f $ 150 um of met1 over 16 flops
cwire_clk180_tree clk180_tree vss 6f $ 60 um of met1
cwire_clk200_bar clk200_bar vss 15f $ 150 um of met1 over 16 flops
cwire_divide4 divide4 vss 2f $ 20 um of met1
cwire_clk200 clk200 vss 5f $ 50 um of met2 to the cell edge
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
