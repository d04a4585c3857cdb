current_design paceq_logic

# CLOCKS
# clk200 is the byte clock of the 2:8 deserialiser at 1.6 Gb/s.
create_clock -name clk200 -period 5.0 [get_ports clk200]

# clk100 is the deserialiser's own divide by 2 of clk200 and lags it by the
# divider delay, 0.26 ns at the fast corner and 0.6 ns at the slow one. One
# session holds both corners, and a latency range would skew clk100 against
# itself, so the latency is the middle of the range and an uncertainty between
# the two clocks covers both ends at both corners.
create_generated_clock -name clk100 -source [get_ports clk200] -divide_by 2 [get_ports clk100]
set_clock_latency -source 0.43 [get_clocks clk100]
set_clock_uncertainty 0.17 -from [get_clocks clk200] -to [get_clocks clk100]
set_clock_uncertainty 0.17 -from [get_clocks clk100] -to [get_clocks clk200]

# The holding register loads only on the clk200 edge at which clk100 falls,
# so the data that the clk100 capture sees next changes one clk200 period
# later than the default hold check assumes.
set_multicycle_path -hold -start 1 -from [get_clocks clk200] -to [get_clocks clk100]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Deserialiser bytes change 0.2 to 0.7 ns after either edge of clk200.
set rx_ports [get_ports {rx_data[*] rx_error[*]}]
set_input_delay -clock clk200 -min 0.2 $rx_ports
set_input_delay -clock clk200 -max 0.7 $rx_ports
set_input_delay -clock clk200 -clock_fall -min 0.2 -add_delay $rx_ports
set_input_delay -clock clk200 -clock_fall -max 0.7 -add_delay $rx_ports

# Register bus on clk100
set bus_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay -clock clk100 -min 0.0 $bus_inputs
set_input_delay -clock clk100 -max 2.0 $bus_inputs
set bus_outputs [get_ports {reg_rdata[*] word[*] word_valid}]
set_output_delay -clock clk100 -min 0.0 $bus_outputs
set_output_delay -clock clk100 -max 2.0 $bus_outputs

# DAC codes must settle in the first half of the word clock.
set dac_outputs [get_ports {eq_code[*] tap1[*] tap2[*] tap3[*] threshold_* cal}]
set_output_delay -clock clk100 -min 0.0 $dac_outputs
set_output_delay -clock clk100 -max 5.0 $dac_outputs

# rst_n is asynchronous and reaches only the two reset synchronisers, whose
# first stage may go metastable on release. Its delay is still bounded.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
