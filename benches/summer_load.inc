* Both summers as the equaliser's load, their tap DACs at code zero and decisions held
.subckt summer_load inp inn vbn vdd vss
xsum_even inp inn even_p even_n vdd vss vss vdd vdd vss te1p te1n te2p te2n te3p te3n idle_even vbn vdd vss summer
xsum_odd inp inn odd_p odd_n vss vdd vdd vss vss vdd to1p to1n to2p to2n to3p to3n idle_odd vbn vdd vss summer
xdac_e1 vss vss vss vss vss vss idle_even te1p te1n vbn vdd vss tap_dac
xdac_e2 vss vss vss vss vss vss idle_even te2p te2n vbn vdd vss tap_dac
xdac_e3 vss vss vss vss vss vss idle_even te3p te3n vbn vdd vss tap_dac
xdac_o1 vss vss vss vss vss vss idle_odd to1p to1n vbn vdd vss tap_dac
xdac_o2 vss vss vss vss vss vss idle_odd to2p to2n vbn vdd vss tap_dac
xdac_o3 vss vss vss vss vss vss idle_odd to3p to3n vbn vdd vss tap_dac
.ends summer_load
