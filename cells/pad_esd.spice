.subckt pad_esd pad core vdd vss

* ESD CLAMPS
xdiode_up pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=50 perim=28.3 $ 31 fF at 1.2 V
xdiode_down vss pad sky130_fd_pr__diode_pw2nd_05v5 area=50 perim=28.3 $ 45 fF at 1.2 V

* PAD METAL
cwire_pad pad vss 90f $ 60 um x 60 um pad on met5 with its via stack

* SERIES STRAP
xstrap pad core vss sky130_fd_pr__res_high_po w=120 l=0.5 $ 5 ohm, small against the 50 ohm termination
.ends pad_esd
