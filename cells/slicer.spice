.subckt slicer inp inn thp thn clk q qb vdd vss

* CLOCKED TAIL
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ twice the pair width, tail drops in 30 ps

* INPUT AND THRESHOLD PAIRS
xinp drainp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, sets the integration time
xinn drainn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthn drainp thn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the input pair, so the threshold refers about 1:1 to the input
xthp drainn thp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REGENERATION
xlatchnl latchn latchp drainp vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt, 30 ps faster at 10 mV
xlatchnr latchp latchn drainn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatchpl latchn latchp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatchpr latchp latchn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET WHILE CLK LOW
xresetl latchn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ w=0.6 left 40 mV of the last decision at the next edge
xresetr latchp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetdp drainp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetdn drainn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xequalise latchp clk latchn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ without it 7 mV of the last decision was left at ss_cold, 7 to 16 mV of hysteresis
xequalised drainp clk drainn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR LATCH
* The regeneration nodes see only these two inverters. A NAND latch on them
* loaded them differently for each held state and moved the threshold by
* 2.5 mV towards the opposite decision.
xsetinvertern sethigh latchn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ losing side peaks at 0.32 V at 1 mV, under the driver threshold
xsetinverterp sethigh latchn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xresetinvertern resethigh latchp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xresetinverterp resethigh latchp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsetbuffern setlow sethigh vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsetbufferp setlow sethigh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xresetbuffern resetlow resethigh vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xresetbufferp resetlow resethigh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqup q setlow vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ drives about 20 fF of taps, latch and wire
xqdown q resethigh vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqbup qb resetlow vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xqbdown qb sethigh vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HOLD
xkeepqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, overdriven by the output drivers
xkeepqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkeepqbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkeepqbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SUPPLY DECOUPLING
xdecouple vss vdd vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 6.3 pF, holds the reset and output edges local

* WIRES
cwire_latchp latchp vss 0.5f $ 5 um of met1
cwire_latchn latchn vss 0.5f $ 5 um of met1
cwire_q q vss 1f $ 10 um of met1
cwire_qb qb vss 1f $ 10 um of met1

.ends slicer
