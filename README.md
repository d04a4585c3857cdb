# paceq receive lane

paceq is a 1.6 Gb/s NRZ receive lane for the host-side electrical input of an optical module's retimer, on SKY130 at 1.8 V. A partial analog equaliser (a second-order bandpass beside a unity feedforward path, 4-bit gain) holds the first precursor down and removes most of the postcursor, and a 3-tap half-rate DFE removes the rest. StrongARM data and error slicers with trim DACs feed a 2:8 deserialiser that makes its own divided clocks. SystemVerilog logic calibrates the slicers, sweeps the equaliser code and adapts the taps and the error level by sign-sign LMS. A bit-by-bit C++17 link model runs that logic, Verilated, on parameters measured from transistor block runs at each corner, and the transistor lane then runs with the codes that the logic found and the sampling phase that the model found. The half-rate clocks come from the bench until an on-chip CDR replaces them.

Every block of the data path is a hand-written transistor subcircuit in `cells/`, one block a file, on the kit's devices. The lane holds 973 MOS devices. The equaliser is drawn (`layout/equaliser.py`), and every lane row simulates its extracted netlist. The product also carries an IBIS file (`ibis/paceq_rx.ibs`) and an AMI library built from the link model's core (`libpaceq_rx.so` with `ibis/paceq_rx.ami`). The logic goes through the kit's OpenROAD flow by `make flow`, which does not yet meet setup at the slow corner; `doc/datasheet.rst` is the datasheet.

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

Transistor figures are from ngspice runs with the equaliser extracted from its layout (capacitance only) and every other block on its schematic, with junction areas and estimated wire loads. Model figures come from the link model on parameters from the same block runs at the same corner. The lane runs send 180 bits (16 preamble, 127 compared, 37 for the pipeline). A short run proves no low error rate, and ngspice's devices are silent in transient.

Runs: "CI" is the sign-off run `signoff run signoff/lane.toml` of `.ci/run` on a fresh clone of the commit that carries this table, every bench at the corners its row names. "bench C" is a design run `signoff sim signoff/lane.toml BENCH --corner C` on the same cells, for corners that CI does not run.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source and run |
|---|---|---|---|---|---|---|
| PRBS7 errors in 127 compared bits | 0 | 0 | 0 | 0 | 0 | schematic, CI |
| Summer eye even / odd at the sampling instant (mV) | at least 50 at ss_hot and ss_cold | 296 / 308 | 350 / 349 | 427 / 482 | 239 / 251 | schematic, CI (lane bench) |
| Training reaches tracking in the model | yes (project) | yes | yes | yes | yes | model with the RTL, CI |
| Model eye, both summers, taps fed the sent bits (mV) | at least 50 (project) | 335 | 348 | 459 | 269 | model, CI |
| Model eye against the transistor eye (%) | at most 20 | 12.9 | 7.0 | 7.4 | 12.5 | model and schematic, CI |
| Model instant from the transistor eye centre (UI) | at most 0.1 (project) | 0.026 | 0.048 | 0.043 | 0.034 | model and schematic, CI |
| Latency, pad to 16-bit word (word clocks) | at most 5 | 1.87 | 1.88 | 1.88 | 1.86 | model with the RTL, CI |
| Energy (pJ/bit) | at most 30 at tt | 9.65 | 8.69 | 8.54 | 10.76 | schematic, CI (lane bench) |
| Peaking at 800 MHz, code 15 (dB) | at least 7 at tt | 9.11 | 8.92 | 11.04 | 8.64 | schematic, CI at tt, bench C |
| Peaking at 800 MHz, code 0 (dB) | at most 1 at tt | -0.39 | -0.22 | 0.03 | -0.30 | schematic, CI at tt, bench C |
| SDD11, 10 to 800 MHz (dB) | at most -12 | -19.3 | -16.2 | -17.0 | -19.7 | schematic, CI |
| Slicer offset after trim, worst of 30 samples (mV) | at most 12 | 6.25 | 9.25 | 7.25 | 10.25 | schematic, CI |
| Tap-one loop (ps) | at most 625 at ss_hot and ss_cold | | 338 | 357 | 211 | schematic, CI, bench ff_cold |
| Taps 2 and 3 settled at the sample (%) | at least 90 at ss_hot and ss_cold (project) | | 99.8 / 99.9 | 100.0 / 100.5 | | schematic, CI |
| Taps 2 and 3 held after the sample (ps) | at least 50 at ff_cold (project) | | | | 106 / 110 | schematic, CI |
| Pad differential before the preamble (mV) | at most 2 (project) | 0.0005 | 0.0012 | 0.0055 | 0.0066 | schematic, CI |
| Summer input with cal and PRBS (mV) | at most 1 (project) | 0.0015 | 0.0012 | 0.0015 | 0.0019 | schematic, CI |
| Settling after cal is released (ns) | at most 80 (project) | 32.5 | 30.9 | 28.8 | 29.9 | schematic, CI |
| Summer compression at an EMF of 1.6 Vppd (dB) | at most 1 (project) | 0.57 | 0.62 | 0.55 | 0.66 | schematic, CI |
| Least margin above saturation, tails and mirrors (mV) | at least 50 (project) | 221 | 105 | 122 | 324 | schematic, CI |
| Logic bench failures / cases, reset unknowns, skew mismatches | 0 / at least 4, 0, 0 | 0 / 10, 0, 0 | | | | model with the RTL and Icarus, CI |
| Trained code and taps 1 / 2 / 3 | | 15, -2 / -14 / -5 | 12, 9 / -19 / -12 | 14, -11 / -28 / -12 | 14, -4 / -7 / -1 | model, CI (lane bench) |
| Horizontal margin at 1e-12 (UI), stretch | at least 0.3 | 0.78 | 0.73 | 0.74 | 0.76 | model estimate, 2 ps rms jitter and 1 mV rms noise, CI |
| log10 BER over the 18 dB channel, stretch | at most -12 | below -100 | below -100 | below -100 | below -100 | model estimate, same noise and jitter, CI; its front-end records are in doubt (pending model_channel_formula) |
| AMI eye height and width | within 20% | | | | | not built (pending) |

- The equaliser's offset is 1.29 mV σ at its output and 1.57 mV σ at the slicer input over 30 fixed-seed samples at tt (`make offset-mismatch`), outside calibration.
- CI plants three faults in copies of the project, and each is caught: a bandpass highpass corner set too wide (peaking at code 15 falls to 3.7 dB), the level's full-scale flag left out of the logic (the logic bench fails 2 cases), and the tap DAC's sign steering wired to the opposite gates (the model eye reads -382 to -153 mV at the four corners).
- The lane costs 1.05 to 1.20 CPU s a bit at the four corners in CI, against a target of 3. The hand-written deserialiser (323 MOS, 989 before) and the smaller DACs took the lane from 2224 to 973 devices.
- A 5 ps step ceiling with the default truncation tolerance moves the 127 eye samples at tt by at most 3.33 mV against the lane's own run, which already forces time points at every sampling instant (`make lane-step-check`).

Plots: the channel's loss against its formula (`doc/figures/channel_loss.png`), the summer eyes of a lane run at tt on the schematic (`doc/figures/lane_eye_tt.png`, `make lane figures`), and the training trace of the model at tt (`doc/figures/training_trace.png`, `make trace`).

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
