# paceq receive lane

paceq is a 1.6 Gb/s NRZ receive lane for the host-side electrical input of an optical module's retimer, on SKY130 at 1.8 V. A partial analog equaliser (a second-order bandpass beside a unity feedforward path, 4-bit gain) holds the first precursor down and removes most of the postcursor, and a 3-tap half-rate DFE removes the rest. StrongARM data and error slicers with trim DACs feed a 2:8 deserialiser that makes its own divided clocks. SystemVerilog logic calibrates the slicers, sweeps the equaliser code and adapts the taps and the error level by sign-sign LMS. A bit-by-bit C++17 link model runs that logic, Verilated, on parameters measured from transistor block runs at each corner, and the transistor lane then runs with the codes that the logic found and the sampling phase that the model found. The half-rate clocks come from the bench until an on-chip CDR replaces them.

Every block of the data path is a hand-written transistor subcircuit in `cells/`, one block a file, on the kit's devices. The lane holds 973 MOS devices. The AMI and IBIS models, the layout of the equaliser and the logic's flow are not built yet, and stand in `signoff/pending`.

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

Transistor figures are from the schematic, with junction areas and estimated wire loads. Nothing is extracted yet. Model figures come from the link model on parameters from the schematic's block runs at the same corner. The lane runs send 180 bits (16 preamble, 127 compared, 37 for the pipeline). A short run proves no low error rate, and ngspice's devices are silent in transient.

Runs: "lane C" is `signoff sim signoff/lane.toml lane --corner C`, "bench C" is `signoff sim signoff/lane.toml BENCH --corner C`, and "30 samples" adds `--samples 30`. Each was run on the tree that this README describes.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source and run |
|---|---|---|---|---|---|---|
| PRBS7 errors in 127 compared bits | 0 | 0 | 0 | 0 | 0 | schematic, lane C |
| Summer eye even / odd at the sampling instant (mV) | at least 50 at ss_hot and ss_cold | 295 / 309 | 349 / 350 | 414 / 478 | 240 / 229 | schematic, lane C |
| Model eye, both summers (mV) | at least 50 (project) | 335 | 348 | 449 | 214 | model, lane C |
| Model eye against the transistor eye (%) | at most 20 | 13.4 | 6.8 | 8.4 | 10.8 | model and schematic, lane C |
| Model instant from the transistor eye centre (UI) | at most 0.1 (project) | 0.027 | 0.048 | 0.041 | 0.031 | model and schematic, lane C |
| Latency, pad to 16-bit word (word clocks) | at most 5 | 1.87 | 1.88 | 1.88 | 1.86 | model with the RTL, lane C |
| Energy (pJ/bit) | at most 30 at tt | 9.65 | 8.69 | 8.52 | 10.77 | schematic, lane C |
| Peaking at 800 MHz, code 15 (dB) | at least 7 at tt | 9.11 | 8.92 | 11.04 | 8.64 | schematic, equaliser_ac C |
| Peaking at 800 MHz, code 0 (dB) | at most 1 at tt | -0.39 | -0.22 | 0.03 | -0.30 | schematic, equaliser_ac C |
| SDD11, 10 to 800 MHz (dB) | at most -12 | -19.3 | -16.2 | -17.0 | -19.7 | schematic, return_loss C |
| Slicer offset after trim, worst of 30 samples (mV) | at most 12 | 6.25 | 9.25 | 7.25 | 10.25 | schematic, slicer_offset C, 30 samples |
| Tap-one loop (ps) | at most 625 at ss_hot and ss_cold | | 338 | 357 | 211 | schematic, tap1_loop C |
| Taps 2 and 3 settled at the sample (%) | at least 90 at ss_hot and ss_cold (project) | | 99.8 / 99.9 | 100.0 / 100.5 | | schematic, tap1_loop C |
| Taps 2 and 3 held after the sample (ps) | at least 50 at ff_cold (project) | | | | 106 / 110 | schematic, tap1_loop C |
| Pad differential before the preamble (mV) | at most 2 (project) | 0.0005 | 0.0012 | 0.0009 | 0.0056 | schematic, lane C |
| Summer input with cal and PRBS (mV) | at most 1 (project) | 0.0013 | 0.0011 | 0.0014 | 0.0017 | schematic, cal_leak C |
| Settling after cal is released (ns) | at most 80 (project) | 32.5 | 30.9 | 28.8 | 29.9 | schematic, cal_release C |
| Summer compression at an EMF of 1.6 Vppd (dB) | at most 1 (project) | 0.57 | 0.62 | 0.55 | 0.66 | schematic, compression C |
| Least margin above saturation, tails and mirrors (mV) | at least 50 (project) | 221 | 105 | 122 | 324 | schematic, bias_op C |
| Logic bench failures / cases, reset unknowns, skew mismatches | 0 / at least 4, 0, 0 | 0 / 10, 0, 0 | | | | model with the RTL and Icarus, logic |
| Trained code and taps 1 / 2 / 3 | | 15, -2 / -14 / -5 | 12, 9 / -19 / -12 | 14, -12 / -30 / -11 | 11, -3 / -6 / 3 | model, lane C |
| Horizontal margin at 1e-12 (UI), stretch | at least 0.3 | 0.78 | 0.73 | 0.74 | 0.70 | model estimate, 2 ps rms jitter and 1 mV rms noise, lane C |
| log10 BER over the 18 dB channel, stretch | at most -12 | below -100 | below -100 | below -100 | -1.8 | model estimate, same noise and jitter, lane C; its front-end records are in doubt (pending model_channel_formula) |
| AMI eye height and width | within 20% | | | | | not built (pending) |

- The equaliser's offset is 1.29 mV σ at its output and 1.57 mV σ at the slicer input over 30 fixed-seed samples at tt (`make offset-mismatch`), outside calibration.
- The lane costs 0.86 CPU s a bit at tt and 1.14 to 1.34 at the other corners (lane C), against a target of 3. The hand-written deserialiser (323 MOS, 989 before) and the smaller DACs took the lane from 2224 to 973 devices.
- A 5 ps step ceiling with the default truncation tolerance moves the 127 eye samples at tt by at most 3.33 mV against the lane's own run, which already forces time points at every sampling instant (`make lane-step-check`).
- The figures of this table are design runs. Sign-off is `signoff run signoff/lane.toml`, whose own figures are in the note of each landing.

Plots: the channel's loss against its formula (`doc/figures/channel_loss.png`), the summer eyes of lane tt (`doc/figures/lane_eye_tt.png`, `make lane figures`), and the training trace of the model at tt (`doc/figures/training_trace.png`, `make trace`).

## Set-up

Two commands, from the project's root:

```
make lane      # runs the block runs, the model and the transistor lane at typical, and prints its figures
make test      # runs the tests of the measurement code, the channel, the model and the logic's build
```

`make setup` installs what they use (`.ci/install`). `make signoff` runs `signoff run signoff/lane.toml`, every bench at every corner.

The project needs the `signoff` command, which is installed on its machines and judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Documents

- `doc/design_review.rst`: the faults found in the plan and in the first lane, with the test or run that covers each.
- `doc/notes.rst`: design failures met on the way, with their cause and fix, and the crossed corners.
- `doc/logic.rst`: the training logic, its registers and its timing.
