.subckt pad_esd pad core vdd vss

* ESD CLAMPS
* rs_int=0 drops the kit's internal series resistor of about 1 nohm, as its own ESD variants
* do. The extra node behind it made a short front-end transient take ten times the Newton
* iterations.
xdiode_up pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=50 perim=28.3 rs_int=0 $ 31 fF at 1.2 V
xdiode_down vss pad sky130_fd_pr__diode_pw2nd_05v5 area=50 perim=28.3 rs_int=0 $ 45 fF at 1.2 V

* PAD METAL
cwire_pad pad vss 90f $ 60 um x 60 um pad on met5 with its via stack

* SERIES STRAP
xstrap pad core vss sky130_fd_pr__res_high_po w=120 l=0.5 $ 5 ohm, small against the 50 ohm termination
.ends pad_esd
