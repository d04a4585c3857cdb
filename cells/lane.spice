.subckt lane padp padn clkp clkn iref rstn cal
+ eq_code0 eq_code1 eq_code2 eq_code3
+ tap1_sign tap1_b0 tap1_b1 tap1_b2 tap1_b3 tap1_b4
+ tap2_sign tap2_b0 tap2_b1 tap2_b2 tap2_b3 tap2_b4
+ tap3_sign tap3_b0 tap3_b1 tap3_b2 tap3_b3 tap3_b4
+ thde_sign thde_b0 thde_b1 thde_b2 thde_b3 thde_b4 thde_b5 thde_b6
+ thdo_sign thdo_b0 thdo_b1 thdo_b2 thdo_b3 thdo_b4 thdo_b5 thdo_b6
+ thee_sign thee_b0 thee_b1 thee_b2 thee_b3 thee_b4 thee_b5 thee_b6
+ theo_sign theo_b0 theo_b1 theo_b2 theo_b3 theo_b4 theo_b5 theo_b6
+ data0 data1 data2 data3 data4 data5 data6 data7
+ error0 error1 error2 error3 error4 error5 error6 error7
+ clk200 clk100 vdd vss

* INPUT AND BIAS
xpad_p padp core_p vdd vss pad_esd
xpad_n padn core_n vdd vss pad_esd
xtermination core_p core_n vcm vss termination
xbias iref vbn vcm vdd vss bias
xequaliser core_p core_n equal_p equal_n eq_code0 eq_code1 eq_code2 eq_code3 cal vbn vdd vss equaliser
xclock clkp clkn clk0 clk180 vdd vss clock_buffer

* EVEN HALF
* Tap 1 from the odd slicer, tap 2 from its own, tap 3 from the odd slicer through a latch open on clk0.
xsum_even equal_p equal_n sum_even_p sum_even_n
+ data_odd data_odd_b data_even data_even_b hold_even hold_even_b
+ t1pos_even t1neg_even t2pos_even t2neg_even t3pos_even t3neg_even idle_even vbn vdd vss summer
xtap1_even tap1_sign tap1_b0 tap1_b1 tap1_b2 tap1_b3 tap1_b4 idle_even t1pos_even t1neg_even vbn vdd vss tap_dac
xtap2_even tap2_sign tap2_b0 tap2_b1 tap2_b2 tap2_b3 tap2_b4 idle_even t2pos_even t2neg_even vbn vdd vss tap_dac
xtap3_even tap3_sign tap3_b0 tap3_b1 tap3_b2 tap3_b3 tap3_b4 idle_even t3pos_even t3neg_even vbn vdd vss tap_dac
xhold_even data_odd clk0 hold_even hold_even_b vdd vss tap_latch
xslice_data_even sum_even_p sum_even_n thde_p thde_n clk0 data_even data_even_b vdd vss slicer
xslice_error_even sum_even_p sum_even_n thee_p thee_n clk0 error_even error_even_b vdd vss slicer
xth_data_even thde_sign thde_b0 thde_b1 thde_b2 thde_b3 thde_b4 thde_b5 thde_b6 thde_p thde_n vbn vdd vss threshold_dac
xth_error_even thee_sign thee_b0 thee_b1 thee_b2 thee_b3 thee_b4 thee_b5 thee_b6 thee_p thee_n vbn vdd vss threshold_dac

* ODD HALF
xsum_odd equal_p equal_n sum_odd_p sum_odd_n
+ data_even data_even_b data_odd data_odd_b hold_odd hold_odd_b
+ t1pos_odd t1neg_odd t2pos_odd t2neg_odd t3pos_odd t3neg_odd idle_odd vbn vdd vss summer
xtap1_odd tap1_sign tap1_b0 tap1_b1 tap1_b2 tap1_b3 tap1_b4 idle_odd t1pos_odd t1neg_odd vbn vdd vss tap_dac
xtap2_odd tap2_sign tap2_b0 tap2_b1 tap2_b2 tap2_b3 tap2_b4 idle_odd t2pos_odd t2neg_odd vbn vdd vss tap_dac
xtap3_odd tap3_sign tap3_b0 tap3_b1 tap3_b2 tap3_b3 tap3_b4 idle_odd t3pos_odd t3neg_odd vbn vdd vss tap_dac
xhold_odd data_even clk180 hold_odd hold_odd_b vdd vss tap_latch
xslice_data_odd sum_odd_p sum_odd_n thdo_p thdo_n clk180 data_odd data_odd_b vdd vss slicer
xslice_error_odd sum_odd_p sum_odd_n theo_p theo_n clk180 error_odd error_odd_b vdd vss slicer
xth_data_odd thdo_sign thdo_b0 thdo_b1 thdo_b2 thdo_b3 thdo_b4 thdo_b5 thdo_b6 thdo_p thdo_n vbn vdd vss threshold_dac
xth_error_odd theo_sign theo_b0 theo_b1 theo_b2 theo_b3 theo_b4 theo_b5 theo_b6 theo_p theo_n vbn vdd vss threshold_dac

* DESERIALISER
xdeserialiser data_even data_odd error_even error_odd clk0 clk180 rstn
+ data0 data1 data2 data3 data4 data5 data6 data7
+ error0 error1 error2 error3 error4 error5 error6 error7 clk200 clk100 vdd vss deserialiser

* WIRES BETWEEN CELLS
* Routes already inside a cell are not repeated here, to avoid counting them
* twice: vcm, the summer outputs, the complementary decisions, and the outputs
* of the tap latches, tap DACs and threshold DACs.
cwire_core_p core_p vss 4f $ 30 um of met3 from the ESD strap to the termination
cwire_core_n core_n vss 4f $ 30 um of met3 from the ESD strap to the termination
cwire_equal_p equal_p vss 20f $ 160 um of met2 to both summers
cwire_equal_n equal_n vss 20f $ 160 um of met2 to both summers
cwire_vbn vbn vss 40f $ 350 um of met2 along both halves to the tap and threshold DACs
cwire_clk0 clk0 vss 26f $ 220 um of met3 to two slicers, the tap latch and the deserialiser
cwire_clk180 clk180 vss 26f $ 220 um of met3 to two slicers, the tap latch and the deserialiser
cwire_data_even data_even vss 12f $ 100 um of met2 to the deserialiser
cwire_data_odd data_odd vss 12f $ 100 um of met2 to the deserialiser
cwire_error_even error_even vss 12f $ 100 um of met2 to the deserialiser
cwire_error_odd error_odd vss 12f $ 100 um of met2 to the deserialiser

* WIRES TO THE CHIP
cwire_clkp clkp vss 10f $ 80 um of met3 from the clock pad
cwire_clkn clkn vss 10f $ 80 um of met3 from the clock pad
cwire_iref iref vss 30f $ 250 um of met2 from the bias generator
cwire_cal cal vss 10f $ 80 um of met2 from the register edge
cwire_rstn rstn vss 10f $ 80 um of met2 from the register edge
cwire_eq_code0 eq_code0 vss 10f $ 80 um of met2 from the register edge
cwire_eq_code1 eq_code1 vss 10f $ 80 um of met2 from the register edge
cwire_eq_code2 eq_code2 vss 10f $ 80 um of met2 from the register edge
cwire_eq_code3 eq_code3 vss 10f $ 80 um of met2 from the register edge
cwire_tap1_sign tap1_sign vss 10f $ 80 um of met2 from the register edge
cwire_tap1_b0 tap1_b0 vss 10f $ 80 um of met2 from the register edge
cwire_tap1_b1 tap1_b1 vss 10f $ 80 um of met2 from the register edge
cwire_tap1_b2 tap1_b2 vss 10f $ 80 um of met2 from the register edge
cwire_tap1_b3 tap1_b3 vss 10f $ 80 um of met2 from the register edge
cwire_tap1_b4 tap1_b4 vss 10f $ 80 um of met2 from the register edge
cwire_tap2_sign tap2_sign vss 10f $ 80 um of met2 from the register edge
cwire_tap2_b0 tap2_b0 vss 10f $ 80 um of met2 from the register edge
cwire_tap2_b1 tap2_b1 vss 10f $ 80 um of met2 from the register edge
cwire_tap2_b2 tap2_b2 vss 10f $ 80 um of met2 from the register edge
cwire_tap2_b3 tap2_b3 vss 10f $ 80 um of met2 from the register edge
cwire_tap2_b4 tap2_b4 vss 10f $ 80 um of met2 from the register edge
cwire_tap3_sign tap3_sign vss 10f $ 80 um of met2 from the register edge
cwire_tap3_b0 tap3_b0 vss 10f $ 80 um of met2 from the register edge
cwire_tap3_b1 tap3_b1 vss 10f $ 80 um of met2 from the register edge
cwire_tap3_b2 tap3_b2 vss 10f $ 80 um of met2 from the register edge
cwire_tap3_b3 tap3_b3 vss 10f $ 80 um of met2 from the register edge
cwire_tap3_b4 tap3_b4 vss 10f $ 80 um of met2 from the register edge
cwire_thde_sign thde_sign vss 10f $ 80 um of met2 from the register edge
cwire_thde_b0 thde_b0 vss 10f $ 80 um of met2 from the register edge
cwire_thde_b1 thde_b1 vss 10f $ 80 um of met2 from the register edge
cwire_thde_b2 thde_b2 vss 10f $ 80 um of met2 from the register edge
cwire_thde_b3 thde_b3 vss 10f $ 80 um of met2 from the register edge
cwire_thde_b4 thde_b4 vss 10f $ 80 um of met2 from the register edge
cwire_thde_b5 thde_b5 vss 10f $ 80 um of met2 from the register edge
cwire_thde_b6 thde_b6 vss 10f $ 80 um of met2 from the register edge
cwire_thdo_sign thdo_sign vss 10f $ 80 um of met2 from the register edge
cwire_thdo_b0 thdo_b0 vss 10f $ 80 um of met2 from the register edge
cwire_thdo_b1 thdo_b1 vss 10f $ 80 um of met2 from the register edge
cwire_thdo_b2 thdo_b2 vss 10f $ 80 um of met2 from the register edge
cwire_thdo_b3 thdo_b3 vss 10f $ 80 um of met2 from the register edge
cwire_thdo_b4 thdo_b4 vss 10f $ 80 um of met2 from the register edge
cwire_thdo_b5 thdo_b5 vss 10f $ 80 um of met2 from the register edge
cwire_thdo_b6 thdo_b6 vss 10f $ 80 um of met2 from the register edge
cwire_thee_sign thee_sign vss 10f $ 80 um of met2 from the register edge
cwire_thee_b0 thee_b0 vss 10f $ 80 um of met2 from the register edge
cwire_thee_b1 thee_b1 vss 10f $ 80 um of met2 from the register edge
cwire_thee_b2 thee_b2 vss 10f $ 80 um of met2 from the register edge
cwire_thee_b3 thee_b3 vss 10f $ 80 um of met2 from the register edge
cwire_thee_b4 thee_b4 vss 10f $ 80 um of met2 from the register edge
cwire_thee_b5 thee_b5 vss 10f $ 80 um of met2 from the register edge
cwire_thee_b6 thee_b6 vss 10f $ 80 um of met2 from the register edge
cwire_theo_sign theo_sign vss 10f $ 80 um of met2 from the register edge
cwire_theo_b0 theo_b0 vss 10f $ 80 um of met2 from the register edge
cwire_theo_b1 theo_b1 vss 10f $ 80 um of met2 from the register edge
cwire_theo_b2 theo_b2 vss 10f $ 80 um of met2 from the register edge
cwire_theo_b3 theo_b3 vss 10f $ 80 um of met2 from the register edge
cwire_theo_b4 theo_b4 vss 10f $ 80 um of met2 from the register edge
cwire_theo_b5 theo_b5 vss 10f $ 80 um of met2 from the register edge
cwire_theo_b6 theo_b6 vss 10f $ 80 um of met2 from the register edge
cwire_data0 data0 vss 10f $ 80 um of met2 to the logic's input flops
cwire_data1 data1 vss 10f $ 80 um of met2 to the logic's input flops
cwire_data2 data2 vss 10f $ 80 um of met2 to the logic's input flops
cwire_data3 data3 vss 10f $ 80 um of met2 to the logic's input flops
cwire_data4 data4 vss 10f $ 80 um of met2 to the logic's input flops
cwire_data5 data5 vss 10f $ 80 um of met2 to the logic's input flops
cwire_data6 data6 vss 10f $ 80 um of met2 to the logic's input flops
cwire_data7 data7 vss 10f $ 80 um of met2 to the logic's input flops
cwire_error0 error0 vss 10f $ 80 um of met2 to the logic's input flops
cwire_error1 error1 vss 10f $ 80 um of met2 to the logic's input flops
cwire_error2 error2 vss 10f $ 80 um of met2 to the logic's input flops
cwire_error3 error3 vss 10f $ 80 um of met2 to the logic's input flops
cwire_error4 error4 vss 10f $ 80 um of met2 to the logic's input flops
cwire_error5 error5 vss 10f $ 80 um of met2 to the logic's input flops
cwire_error6 error6 vss 10f $ 80 um of met2 to the logic's input flops
cwire_error7 error7 vss 10f $ 80 um of met2 to the logic's input flops
cwire_clk200 clk200 vss 20f $ 160 um of met2 to the logic's clock tree
cwire_clk100 clk100 vss 20f $ 160 um of met2 to the logic's clock tree
.ends lane
