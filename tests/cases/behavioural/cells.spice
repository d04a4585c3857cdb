* Behavioural stand-ins for the lane's cells, with the cells' ports. Bench-side only: they fixed the
* levels, the codes and the clock delay before the transistor cells existed, and are never in cells/.

.subckt pad_esd pad core vdd vss
rseries pad core 1
cpad pad vss 200f
.ends pad_esd

.subckt termination inp inn vcm vss
rleg_p inp vcm 50
rleg_n inn vcm 50
cdecouple vcm vss 10p
.ends termination

.subckt bias iref vbn vcm vdd vss
rref iref vss 14k
vbias vbn vss 0.7
vmid mid vss 1.2
rmid mid vcm 1.33k
.ends bias

* Unity feedforward plus a 900 MHz bandpass weighted by the code, into 300 ohm with a 2 GHz pole.
.subckt equaliser inp inn outp outn code0 code1 code2 code3 cal vbn vdd vss
ediff diff vss inp inn 1
chigh diff high 1p
rhigh high vss 177
ebuffer buffered vss high vss 1
rlow buffered low 177
clow low vss 1p
bcode code vss v = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3)) / 1.8
bon on vss v = 1 - v(cal)/1.8
bleft vdd outp i = v(on) * 1.5m * (1 - tanh((v(diff) + 0.333*v(code)*v(low)) * 3.333m / 3m))
bright vdd outn i = v(on) * 1.5m * (1 + tanh((v(diff) + 0.333*v(code)*v(low)) * 3.333m / 3m))
rload_p vdd outp 300
rload_n vdd outn 300
cload_p outp vss 265f
cload_n outn vss 265f
.ends equaliser

* Gain 1.2 into 500 ohm and 120 fF; each tap pair passes its DAC current to the side its decision selects,
* and the idle current of clear bits is split evenly between the outputs.
.subckt summer inp inn outp outn d1p d1n d2p d2n d3p d3n t1pos t1neg t2pos t2neg t3pos t3neg idle vbn vdd vss
vtail tail vss 1.0
bmain_p vdd outp i = 0.7m * (1 - tanh(1.714 * (v(inp) - v(inn))))
bmain_n vdd outn i = 0.7m * (1 + tanh(1.714 * (v(inp) - v(inn))))
rload_p vdd outp 500
rload_n vdd outn 500
cload_p outp vss 120f
cload_n outn vss 120f
v1p tail t1pos 0
v1n tail t1neg 0
v2p tail t2pos 0
v2n tail t2neg 0
v3p tail t3pos 0
v3n tail t3neg 0
b1 outp tail i = (i(v1p)*v(d1p) + i(v1n)*v(d1n)) / 1.8
b2 outn tail i = (i(v1p)*v(d1n) + i(v1n)*v(d1p)) / 1.8
b3 outp tail i = (i(v2p)*v(d2p) + i(v2n)*v(d2n)) / 1.8
b4 outn tail i = (i(v2p)*v(d2n) + i(v2n)*v(d2p)) / 1.8
b5 outp tail i = (i(v3p)*v(d3p) + i(v3n)*v(d3n)) / 1.8
b6 outn tail i = (i(v3p)*v(d3n) + i(v3n)*v(d3p)) / 1.8
vidle tail idle 0
bidlep outp tail i = i(vidle) / 2
bidlen outn tail i = i(vidle) / 2
.ends summer

* 5 uA a step, so 2.5 mV of tap at the summer output.
.subckt tap_dac sign b0 b1 b2 b3 b4 idle outpos outneg vbn vdd vss
bcode code vss v = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4)) / 1.8
bpos outpos vss i = 5u * v(code) * (1 - v(sign)/1.8)
bneg outneg vss i = 5u * v(code) * v(sign)/1.8
bidle idle vss i = 5u * (31 - v(code))
.ends tap_dac

* 4 mV a step, input-referred.
.subckt threshold_dac sign b0 b1 b2 b3 b4 b5 b6 thp thn vbn vdd vss
bcode code vss v = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6)) / 1.8
bp thp vss v = 1.4 + (1 - 2*v(sign)/1.8) * v(code) * 2m
bn thn vss v = 1.4 - (1 - 2*v(sign)/1.8) * v(code) * 2m
.ends threshold_dac

* Ideal comparator sampled on the rising clock edge, 300 ps to the held output.
.subckt slicer inp inn thp thn clk q qb vdd vss
bdiff diff vss v = (v(inp) - v(inn)) - (v(thp) - v(thn))
adecide [diff] [decided] comparator
aclock [clk] [clocked] clock_input
aflop decided clocked nothing nothing held held_b flop
aout [held held_b] [q qb] output
anothing nothing none
.model comparator adc_bridge(in_low=0 in_high=0)
.model clock_input adc_bridge(in_low=0.9 in_high=0.9)
.model flop d_dff(clk_delay=300p set_delay=1n reset_delay=1n)
.model output dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model none d_pulldown(load=0)
.ends slicer

.subckt tap_latch d clk q qb vdd vss
ain [d clk] [dd clocked] input
alatch dd clocked nothing nothing held held_b latch
aout [held held_b] [q qb] output
anothing nothing none
.model input adc_bridge(in_low=0.9 in_high=0.9)
.model latch d_dlatch(data_delay=80p enable_delay=80p set_delay=1n reset_delay=1n)
.model output dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model none d_pulldown(load=0)
.ends tap_latch

.subckt clock_buffer clkp clkn clk0 clk180 vdd vss
ain [clkp] [clocked] input
ainvert clocked clocked_b inverter
aout [clocked clocked_b] [clk0 clk180] output
.model input adc_bridge(in_low=0.9 in_high=0.9)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model output dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.ends clock_buffer

* Each half shifts four decisions on the other half's clock; a word is taken every four clocks.
.subckt deserialiser data_even data_odd error_even error_odd clk0 clk180 rstn
+ data0 data1 data2 data3 data4 data5 data6 data7
+ error0 error1 error2 error3 error4 error5 error6 error7 clk200 clk100 vdd vss
ain [data_even data_odd clk0 clk180 rstn] [de do c0 c180 rn] input
areset rn reset inverter
ahigh high one
ae0 de c180 nothing reset e0 e0b flop
ae1 e0 c180 nothing reset e1 e1b flop
ae2 e1 c180 nothing reset e2 e2b flop
ae3 e2 c180 nothing reset e3 e3b flop
ao0 do c0 nothing reset o0 o0b flop
ao1 o0 c0 nothing reset o1 o1b flop
ao2 o1 c0 nothing reset o2 o2b flop
ao3 o2 c0 nothing reset o3 o3b flop
adiv2 high c0 nothing reset half half_b toggle
adiv4 high half_b nothing reset quarter quarter_b toggle
adiv8 high quarter_b nothing reset eighth eighth_b toggle
aw0 o3 quarter_b nothing reset w0 w0b flop
aw1 e3 quarter_b nothing reset w1 w1b flop
aw2 o2 quarter_b nothing reset w2 w2b flop
aw3 e2 quarter_b nothing reset w3 w3b flop
aw4 o1 quarter_b nothing reset w4 w4b flop
aw5 e1 quarter_b nothing reset w5 w5b flop
aw6 o0 quarter_b nothing reset w6 w6b flop
aw7 e0 quarter_b nothing reset w7 w7b flop
aout [w0 w1 w2 w3 w4 w5 w6 w7 quarter eighth] [data0 data1 data2 data3 data4 data5 data6 data7 clk200 clk100] output
anothing nothing none
rerror0 error0 vss 1meg
rerror1 error1 vss 1meg
rerror2 error2 vss 1meg
rerror3 error3 vss 1meg
rerror4 error4 vss 1meg
rerror5 error5 vss 1meg
rerror6 error6 vss 1meg
rerror7 error7 vss 1meg
.model input adc_bridge(in_low=0.9 in_high=0.9)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model one d_pullup(load=0)
.model none d_pulldown(load=0)
.model flop d_dff(clk_delay=100p set_delay=100p reset_delay=100p)
.model toggle d_tff(clk_delay=100p set_delay=100p reset_delay=100p)
.model output dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.ends deserialiser
