# paceq receive lane

paceq is a 1.6 Gb/s NRZ receive lane for the host-side electrical input of an optical module's retimer, on SKY130 at 1.8 V. A partial analog equaliser (a second-order bandpass beside a unity feedforward path, 4-bit gain) holds the first precursor down and removes most of the postcursor, and a 3-tap half-rate DFE removes the rest. StrongARM data and error slicers with trim DACs feed a 2:8 deserialiser that makes its own divided clocks. SystemVerilog logic calibrates the slicers, sweeps the equaliser code and adapts the taps and the error level by sign-sign LMS. A bit-by-bit C++17 link model runs that logic, Verilated, on parameters measured from transistor block runs at each corner, and the transistor lane then runs with the codes that the logic found and the sampling phase that the model found. The half-rate clocks come from the bench until an on-chip CDR replaces them.

Every block of the data path is a hand-written transistor subcircuit in `cells/`, one block a file, on the kit's devices. The lane's netlists hold 945 MOS instances, the equaliser's 48 as merged from its extraction. The equaliser is drawn (`layout/equaliser.py`), and every lane row simulates its extracted netlist. The product also carries an IBIS 8.0 file (`ibis/paceq_rx.ibs`) and an AMI model built from the link model's core, for Linux (glibc 2.17 or later) and Windows x86-64, which `make ami-kit` hands over as one folder. The logic goes through the kit's stock OpenROAD flow (`make flow`, and the sign-off bench `flow`) and meets setup and hold at its slow and fast corners; `doc/datasheet.rst` is the datasheet.

## Block diagram

```
padp -[pad_esd]-+                         +-[summer even]-+-[slicer data even]--+
                +-[termination]-[equaliser]                +-[slicer error even]-+
padn -[pad_esd]-+       | vcm             +-[summer odd]--+-[slicer data odd]---+-[deserialiser]-> data0..7, error0..7,
                     [bias] vbn             taps 1..3 <- [tap_dac] x6            +-[slicer error odd]    clk200, clk100
clkp, clkn -[clock_buffer]- clk0, clk180    tap 3 <- [tap_latch] x2              [threshold_dac] x4 -> slicer thresholds
```

Tap 1 of each summer is the other half's slicer latch, tap 2 its own half's, and tap 3 the other half's through a level latch that is open while the summer's own clock is high. No edge flop is in a tap path. `cells/lane.spice` wires the leaves together, and the lane bench includes it.

## Results

Status: the repairs of the design review's V13 to V21 and V26 (the equaliser's layout with the project's antenna, cut-current and pair-balance checks, the tap DAC's matching, cal leakage through both pads, headroom over the transient, the gain code's spacing, and the supply with its package and decoupling) are built. CI on commit c389a67 ended in `SIGNOFF PASS equaliser` and `SIGNOFF FAIL lane`: the lane bench at ff_cold stopped in its supply-rejection run (a held decision at 0.666 V), which voided every lane row there; the slicer offset after trim reached 13 to 17.5 mV against 12 in 5 of 120 samples; and one error bit disagreed at ss_cold. Each stands in `signoff/pending` with its figure. The table below still holds the figures of the CI of 7b7a8a1, on the cells before those repairs; the figures of the repaired cells from the CI of c389a67 are in the datasheet's results table (`doc/datasheet_rows.rst`, generated from that run's values).

Transistor figures are from ngspice runs with the equaliser extracted from its layout (capacitance only) and every other block on its schematic, with junction areas and estimated wire loads. Model figures come from the link model on parameters from the same block runs at the same corner. Every eye, margin and rate of the model is statistical over random data, from the whole 64 ns pulse records, with 1 mV rms noise and 2 ps rms jitter. The lane runs send 180 bits (16 preamble, 127 compared, 37 for the pipeline), the first 32 ns after the bench clock starts. A short run proves no low error rate, and ngspice's devices are silent in transient.

Runs: "CI" is the sign-off run `signoff run signoff/lane.toml` of `.ci/run` on a fresh clone of commit 7b7a8a1, every bench at the corners its row names. "bench C" is a design run `signoff sim signoff/lane.toml BENCH --corner C` on the same cells, for corners that CI does not run.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source and run |
|---|---|---|---|---|---|---|
| PRBS7 errors in 127 compared bits | 0 | 0 | 0 | 0 | 0 | transistors, CI |
| Summer eye even / odd at the sampling instant (mV) | at least 50 at ss_hot and ss_cold | 282 / 303 | 321 / 353 | 410 / 440 | 243 / 250 | transistors, CI (lane bench) |
| Training reaches tracking in the model | yes (project) | yes | yes | yes | yes | model with the RTL, CI |
| Model eye even / odd, statistical at 1e-12 (mV) | at least 50 (project) | 207 / 219 | 234 / 234 | 325 / 331 | 177 / 175 | model estimate, 1 mV rms noise, 2 ps rms jitter, CI |
| Model PRBS7 eye even / odd of the compared bits (mV) | | 293 / 302 | 325 / 321 | 426 / 428 | 263 / 261 | model, CI |
| Model PRBS7 eye against the transistor eye (%) | at most 20 | 3.9 | 9.0 | 3.9 | 8.3 | model and transistors, CI |
| AMI eye height against the transistor eye (%) | at most 20 at tt, ss_hot, ss_cold | 13.2 | 12.5 | 13.5 | 13.3 | AMI library with its shipped data and transistors, CI |
| AMI eye width against the transistor eye (%) | at most 20 at tt, ss_hot, ss_cold | 7.0 | 8.5 | 6.4 | 8.5 | AMI library with its shipped data and transistors, CI |
| Model instant from the transistor eye centre (UI) | at most 0.1 (project) | 0.068 | 0.033 | 0.024 | 0.042 | model and transistors, CI |
| Latency, pad to 16-bit word (word clocks) | at most 5 | 1.87 | 1.89 | 1.88 | 1.86 | model with the RTL, CI |
| Lane latency against the model's (bits) | 0 (project) | 0 | 0 | 0 | 0 | model and transistors, CI |
| Error bits against the summer and each error slicer's level at its trained code | 0 (project) | 0 | 0 | 0 | 0 | transistors, CI |
| Sensitivity, least EMF through the 14 dB channel (mVppd) | at most 400 (project) | 131 | 122 | 100 | 154 | model estimate, 1 mV rms noise, 2 ps rms jitter, CI |
| Energy (pJ/bit) | at most 30 at tt | 9.69 | 8.70 | 8.57 | 10.81 | transistors, CI (lane bench) |
| Peaking at 800 MHz, code 15 (dB) | at least 7 at tt | 8.63 | 8.32 | | 8.29 | extracted equaliser, CI at tt (both configurations), bench C |
| Peaking at 800 MHz, code 0 (dB) | at most 1 at tt | 0.27 | 0.65 | | 0.04 | extracted equaliser, CI at tt, bench C |
| SDD11, 10 to 800 MHz (dB) | at most -12 | -18.4 | -15.7 | -16.4 | -18.9 | transistors, CI |
| Slicer offset after trim, worst of 30 samples (mV) | at most 12 | 8.0 | 10.75 | 10.0 | 8.25 | transistors, CI (mean over a previous decision of 0 and of 1) |
| Tap-one loop (ps) | at most 625 at ss_hot and ss_cold | | 343 | 348 | | transistors, CI |
| Taps 2 and 3 settled at the sample (%) | at least 90 at ss_hot and ss_cold (project) | | 99.4 / 99.8 | 99.6 / 100.4 | | transistors, CI |
| Tap 1 at full scale against the postcursor (mV) | at least 60 at ss_hot, ss_cold, ff_cold (project) | | 73.3 | 67.7 | 79.3 | transistors, CI |
| Taps 2 and 3 held after the sample (ps) | at least 50 at ff_cold (project) | | | | 109 / 111 | transistors, CI |
| Pad differential before the preamble (mV) | at most 2 (project) | 0.0008 | 0.0013 | 0.0011 | 0.0029 | transistors, CI |
| Summer input with cal and PRBS (mV) | at most 1 (project) | 0.39 | 0.42 | 0.39 | 0.35 | transistors, CI |
| Settling after cal is released (ns) | at most 80 (project) | 33.9 | 29.8 | 27.0 | 31.3 | transistors, CI |
| Summer compression at an EMF of 1.6 Vppd (dB) | at most 1 (project) | 0.56 | 0.64 | 0.55 | 0.66 | transistors, CI |
| Least margin above saturation, tails and mirrors (mV) | at least 50 (project) | 221 | 106 | 134 | 330 | transistors, CI |
| IBIS impedance against the return_loss circuit (%) | at most 1 (project) | 0.0003 | 0.0005 | | 0.0001 | IBIS file and transistors, CI |
| Logic bench failures / cases, reset unknowns, skew mismatches | 0 / at least 4, 0, 0 | 0 / 17, 0, 0 | | | | model with the RTL and Icarus, CI |
| Logic after the flow: setup / hold slack (ns), route violations | at least 0 / at least 0, 0 | 0.39 / 0.12, 0 | | | | OpenROAD flow, slow and fast Liberty corners, CI |
| Trained code and taps 1 / 2 / 3 | | 12, 7 / -12 / -6 | 15, 13 / -19 / -12 | 12, 0 / -25 / -12 | 12, 2 / -8 / -1 | model, CI (model bench) |
| Horizontal margin at 1e-12 (UI), stretch | at least 0.3 | 0.63 | 0.57 | 0.63 | 0.62 | model estimate, statistical, 2 ps rms jitter and 1 mV rms noise, CI |
| log10 BER over the 18 dB channel, stretch | at most -12 | below -300 | below -300 | below -300 | below -300 | model estimate, statistical, same noise and jitter, CI |

"Transistors" means every block on its schematic but the equaliser, which is extracted. The peaking rows are judged at tt; the other corners are `signoff sim signoff/equaliser.toml equaliser_ac --corner C` runs on Magic's extracted netlist (no merging or lumping, which moved the tt peaking by 0.004 dB), and ss_cold was not run.

- The equaliser's offset is 1.27 mV σ at its output and 1.57 / 1.63 mV σ at the even / odd slicer input over 30 fixed-seed samples at tt on the extracted equaliser before its coupling was lumped (`make offset-mismatch`), outside calibration. The schematic gave 1.29 and 1.57 mV.
- The model's eye and stretch figures of the lane signed off before (eye 317 / 317 mV at tt, horizontal margin 0.71 to 0.79 UI, 18 dB rate below -1000) came from one PRBS7 period on pulse records cut at 9 ns, with the odd half a copy of the even one. They are superseded by the statistical figures above.
- The error-bit row compares each error bit with the summer less its slicer's level measured at the trained code, on time points forced every 6 ps about the sampling instants in both the staircase and the lane run (design notes, Slicers). The levels interpolated between the block runs' codes had left 3 bits at ss_cold.
- CI plants four faults in copies of the project, and each is caught. In the equaliser's configuration: the bandpass high-pass capacitors drawn at a tenth of their area in schematic and layout (peaking at code 15 falls to 3.2 dB) and the MIMs' top-plate vias left out of the layout (LVS fails). In the lane's: the level's full-scale flag left out of the logic (the logic bench fails one check) and the tap DAC's sign steering wired to the opposite gates (the DFE feeds itself, the logic reports a shut eye and the model's training fails at tt, on the row `model_trained_tt` that the fault reruns).
- The lane cost 2.15 to 2.59 CPU s a bit at the four corners in the CI of c389a67 (0.64 to 0.71 in the CI of 7b7a8a1, on a less loaded machine), against a target of 3.
- The slicer offset is found as the logic's trim walk finds it: from code 0, each decision after the one before, and the residual after a previous decision of 0 and of 1, each made by a real regeneration of the slicer one clock period earlier. Tap 2 adapts to their difference, so the row holds their mean, and the bench prints the summer's part of that difference apart from the slicer's own.
- One lane run at tt with an EMF of 1.6 Vppd (`make lane-large-swing`, design review L3) made no error in 127 bits, with summer eyes of 544 / 581 mV and the main cursor 0.28 dB compressed (design notes, Large swing).
- A 5 ps step ceiling with the default truncation tolerance moved the 127 eye samples at tt by at most 3.33 mV against the lane's own run, which already forces time points at every sampling instant (`make lane-step-check`, on the schematic equaliser, run without the kit's compatibility mode that CI uses; not rerun since).

## Equaliser layout

The equaliser is drawn by one klayout.db script (`make layout`), with both halves mirrored and their trunks and bus orders mirrored too, the tails, loads and degeneration common-centroid, the four bandpass segments of the gain code beside their block capacitors, guard rings, metal on every substrate strip, the kit's fill-blockage layers over the block, tie-down diodes on cal, vbn and the four code lines, and the ports at the edges facing their neighbours (inputs at the bottom, outputs at the right towards the summers, codes, cal and vbn at the left). It carries 30 pF of decoupling. It passes the kit's KLayout deck, Magic's full rules and netgen's LVS, Magic's antenna check with no violation, the project's count of contacts and vias against each DC path's current at 105 °C with none over (the worst at 70% of the derated limit), and the project's balance of each differential pair's extracted capacitance (the worst 2.6% against 3%), in `signoff run signoff/equaliser.toml`. It is 95.2 by 395.9 µm (37,685 µm²), with 2,673 fF of extracted wiring capacitance (signoff's wiring_fF); the block before the gain code's segments and the decoupling was 82.0 by 254.4 µm with 1,643 fF. The lane simulates Magic's extraction with its MOS fingers merged into multiplied devices named as in the schematic, in the schematic's drain and source order, resistor segments kept, and its coupling capacitors under 1 fF (347 of them, 96 fF in all) moved to ground at both ends (`make extracted`).

| Figure | Schematic, no wire loads | Extracted | Run |
|---|---|---|---|
| Peaking at code 15, tt (dB) | 9.18 | 8.16 | bench tt `--schematic`, bench tt |
| Peaking at code 0, tt / ss_hot / ss_cold / ff_cold (dB) | -0.20 / -0.10 / 0.08 / -0.10 | 0.21 / 0.63 / 0.89 / 0.13 | bench C `--schematic`, bench C |
| SDD11 at tt / ss_hot / ss_cold / ff_cold (dB) | -19.3 / -16.2 / -17.0 / -19.7 | -18.2 / -15.6 / -16.2 / -18.7 | bench C `--schematic`, bench C |

The schematic runs are `signoff sim signoff/lane.toml BENCH --corner C --schematic` on the circuit as drawn, and the extracted ones the same benches on the merged extraction. Code 0 at ss_cold is the tightest row: every femtofarad from a bandpass segment's source net to a static net gives the bandpass pair some gain at code 0. `doc/notes.rst` keeps each DRC, LVS, antenna and current failure met on the way.

## Models and logic

- `ibis/paceq_rx.ibs` (IBIS 8.0, made by `make ibis`, which reproduces it byte for byte) has one Input model with C_comp and clamps at tt (typ), ss_hot (min) and ff_cold (max); C_comp is 957 fF at tt, the whole input with the equaliser behind the pads. The clamp sweeps carry each ESD diode's path resistance, so the tables stay within 0.131 A from -1.92 to 3.78 V. It parses in pyibis-ami's parser; no syntax checker of the IBIS committee is available here.
- `make ami` builds `libpaceq_rx.so` (zig, glibc 2.17, libc++ linked in) and `paceq_rx.dll` (Debian's mingw-w64, importing KERNEL32 and msvcrt alone) from the same source, and `make ami-kit` leaves `build/ami-kit/paceq_rx` with the .ibs, the .ami, both libraries, the corner data of tt, ss_hot, ss_cold and ff_cold (`make ami-params`) and the test configurations. The tests read both libraries' symbol versions, imports and exports; the Linux library is run here by pyibis-ami 10.0.0 from a copy of the folder, and the DLL has not been run, as no Windows system is available.
- A board team loads `paceq_rx.ibs` from the folder. `corner` follows the simulator's IBIS corner (typ tt, min ss_hot, max ff_cold), `corner_name` picks ss_cold, and the library finds its corner data through DLL_Path or beside itself. `check-ami paceq_rx.ibs --tol-ir 1000 --tol-wave 1e-6` runs the file's two test configurations (an impulse and a 256-bit time-domain run at tt), as `make test` does on a copy of the kit.
- AMI_Init returns the impulse through the equaliser with the trained taps at their cursors. On the shipped tt data its statistical eye at 1e-12 lies 6.2%, -0.2% and 7.1% from GetWave's eye over the worst patterns on impulses of 10 and 14 dB and 14 dB with an echo, built from the loss formula, within the test's 10%; over 18 dB it lies 11.8% above (138 against 124 mV), a listed miss of `tests/test_ami_eyes.py` that stands in `signoff/pending`.
- `make flow` and the bench `flow` take the logic through the stock OpenROAD flow on sky130hd. In CI it gave 7,445 cells in 77,985 µm², 0.39 ns of setup and 0.12 ns of hold slack over the slow and fast corners and no route violation, in 7.2 minutes of wall time and 20.6 CPU minutes. Detailed routing runs on every core and the steps before it on two.
- `doc/datasheet.rst` is the datasheet.

Plots: the channel's loss against its formula (`doc/figures/channel_loss.png`), the summer eyes of the CI lane runs at ss_hot and ss_cold (`doc/figures/lane_eye_ss_hot.png`, `lane_eye_ss_cold.png`, by `benches/eye_plot.py`), the model's bathtub at tt (`doc/figures/bathtub_tt.png`, `make bathtub`), the training trace of the model at tt (`doc/figures/training_trace.png`, `make trace`) and the equaliser's layout (`doc/figures/equaliser_layout.png`, `make layout-figure`).

## Set-up

Two commands, from the project's root:

```
make lane      # runs the block runs, the model and the transistor lane at typical, and prints its figures
make test      # runs the tests of the measurement code, the channel, the model and the logic's build
```

`make setup` installs what they use (`.ci/install`). `make signoff` runs `signoff run` on `signoff/equaliser.toml` (the drawn equaliser alone) and on `signoff/lane.toml` (every bench at every corner).

The project needs the `signoff` command, which is installed on its machines and judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

CI (`.ci/run` on a fresh clone of c389a67, empty HOME) ended in `SIGNOFF PASS equaliser: 5 passed` and `SIGNOFF FAIL lane` (42 of 53 spec items, both planted faults caught), exit 1. It took 78.8 minutes of wall time on 8 cores and 492.3 CPU minutes (the lane's signoff run 75.7 minutes and 480.7 CPU minutes), against its 30 minutes and 150 CPU minutes. The block runs of the new cells were made eight times, by the model and lane benches at each corner, because the copy meant to share them was keyed on the netlist's first line, which names the bench; every run on the machine was slowed by the others. The CI of 7b7a8a1, on the cells before the review's repairs, ended in SIGNOFF PASS for both in 25.2 minutes and 139.4 CPU minutes.

## Documents

- `doc/design_review.rst`: the faults found in the plan, in the first lane and in the signed-off lane, with the test or run that covers each.
- `doc/notes.rst`: design failures met on the way, with their cause and fix, and the crossed corners.
- `doc/logic.rst`: the training logic, its registers and its timing.
- `doc/datasheet.rst`: the datasheet, with every row at every corner (its table is written by `doc/datasheet_table.py` from a sign-off run's values).
