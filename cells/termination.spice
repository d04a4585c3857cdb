.subckt termination inp inn vcm vss

* LEGS
xleg_p inp vcm vss sky130_fd_pr__res_high_po w=20 l=1.78 $ 17 ohm of head and 33 ohm of body
xleg_n inn vcm vss sky130_fd_pr__res_high_po w=20 l=1.78 $ 17 ohm of head and 33 ohm of body

* CENTRE TAP DECOUPLING
xdecouple_a vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF each against the common-mode kick of the data
xdecouple_b vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cwire_vcm vcm vss 5f $ 40 um of met2
.ends termination
