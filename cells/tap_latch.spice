.subckt tap_latch d clk q qb vdd vss

* Two latches, one fed inverted, so q and qb leave together on the clock
* edge instead of one inverter apart.
xinvert d vss vss vdd vdd db sky130_fd_sc_hd__inv_1
xlatchq d clk vss vss vdd vdd q sky130_fd_sc_hd__dlxtp_1
xlatchqb db clk vss vss vdd vdd qb sky130_fd_sc_hd__dlxtp_1

* WIRES
cwire_d d vss 5f $ 40 um of met2
cwire_clk clk vss 4f $ 30 um of met2
.ends tap_latch
