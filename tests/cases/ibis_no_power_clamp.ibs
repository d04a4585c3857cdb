| The straight case without its [POWER Clamp]
[IBIS Ver]      7.2
[File Name]     ibis_no_power_clamp.ibs
[File Rev]      1.0
[Component]     pair
[Manufacturer]  test
[Package]
R_pkg           0          0          0
L_pkg           0          0          0
C_pkg           0          0          0
[Pin]  signal_name  model_name
rx_p   rx_p         line
rx_n   rx_n         line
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
[Algorithmic Model]
Executable Linux_gcc_64 libtest.so test.ami
[End Algorithmic Model]
[End]
