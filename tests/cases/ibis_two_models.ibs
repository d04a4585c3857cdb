| Two models: rx_p 50 ohm to 1.2 V (150 and 75 ohm), rx_n 60 ohm to 1.2 V (180 and 90 ohm)
[IBIS Ver]      7.2
[File Name]     ibis_two_models.ibs
[File Rev]      1.0
[Component]     pair
[Manufacturer]  test
[Package]
R_pkg           0          0          0
L_pkg           0          0          0
C_pkg           0          0          0
[Pin]  signal_name  model_name
rx_p   rx_p         line
rx_n   rx_n         wide
[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max
rx_p        rx_n     25mV   0ns         0ns         0ns
[Model]         line
Model_type      Input
Vinl = 1.1875V
Vinh = 1.2125V
Vmeas = 1.2V
C_comp          200fF      180fF      220fF
[Voltage Range] 1.8V       1.71V      1.89V
[GND Clamp]
| voltage   I(typ)      I(min)      I(max)
  -1.8      -12.0m      -10.0m      -15.0m
   0.0        0.0         0.0         0.0
   1.8       12.0m       10.0m       15.0m
   3.6       24.0m       20.0m       30.0m
[POWER Clamp]
| voltage   I(typ)      I(min)      I(max)
  -1.8       24.0m       20.0m       30.0m
   0.0        0.0         0.0         0.0
   1.8      -24.0m      -20.0m      -30.0m
   3.6      -48.0m      -40.0m      -60.0m
[Algorithmic Model]
Executable Linux_gcc_64 libtest.so test.ami
[End Algorithmic Model]
[Model]         wide
Model_type      Input
Vinl = 1.1875V
Vinh = 1.2125V
C_comp          200fF      NA         NA
[Voltage Range] 1.8V       NA         NA
[GND Clamp]
| voltage   I(typ)      I(min)      I(max)
  -1.8      -10.0m      NA          NA
   3.6       20.0m      NA          NA
[POWER Clamp]
| voltage   I(typ)      I(min)      I(max)
  -1.8       20.0m      NA          NA
   3.6      -40.0m      NA          NA
[End]
