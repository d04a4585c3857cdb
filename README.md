# paceq receive lane

paceq is a 1.6 Gb/s NRZ receive lane for the host-side electrical input of an optical module's retimer, on SKY130 at 1.8 V. A partial analog equaliser (a second-order bandpass beside a unity feedforward path, 4-bit gain) holds the first precursor down and removes most of the postcursor, and a 3-tap half-rate DFE removes the rest. StrongARM data and error slicers with trim DACs feed a 2:8 deserialiser that makes its own divided clocks. The half-rate clocks come from the bench until an on-chip CDR replaces them.

Every block of the data path is a hand-written transistor subcircuit in `cells/`, one block a file, on the kit's devices. This landing carries PRBS7 through the channel on those transistors at the typical corner. The training logic, the link model, the AMI and IBIS models, the layout of the equaliser and the logic's flow are not built yet, and stand in `signoff/pending`.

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

Every figure below is from the transistor schematic, with junction areas and estimated wire loads. Nothing is extracted yet and no model exists yet. "Full run" is `make signoff` (`signoff run signoff/lane.toml`, every corner, one thread a run), whose lane runs send 180 bits: 16 preamble bits, 127 compared bits and 37 for the pipeline. A short run proves no low error rate, and ngspice's devices are silent in transient.

| Row | Limit | Result | Run |
|---|---|---|---|
| PRBS7 errors at tt | 0 | 0 in 127 compared bits | full run |
| PRBS7 errors, every corner | 0 | 0 at tt, ss_hot and ff_cold; 15 at ss_cold (pending) | full run |
| Summer eye even / odd at the sampling instant | at least 50 mV at ss_hot and ss_cold | 348 / 360 mV at ss_hot; -16 / -1 mV at ss_cold (pending); 321 / 323 mV at tt | full run |
| Peaking at 800 MHz, code 15 | at least 7 dB | 10.2 dB at tt | `signoff sim signoff/lane.toml equaliser_ac --corner tt` |
| Peaking at 800 MHz, code 0 | at most 1 dB | -0.4 dB at tt | same |
| Slicer offset after trim, 30 samples | at most 12 mV | 10.6 mV worst (ff_cold), 0.1 mV best | full run |
| Tap-one loop, settling plus aperture plus skew | at most 625 ps | 323 ps at ss_hot, 344 ps at ss_cold | full run |
| SDD11, 10 to 800 MHz | at most -12 dB | -22.8 dB at tt, -17.6 dB at ss_hot (worst) | `signoff sim signoff/lane.toml return_loss --corner C` |
| Energy | at most 30 pJ/bit | 7.7 pJ/bit at tt | full run |
| Pad differential before the preamble (R9) | at most 2 mV | 0.003 mV worst | full run |
| Summer input with `cal` and PRBS (R5) | at most 1 mV | 0.04 to 0.23 mV; 1.09 mV at ss_hot (pending) | full run |
| Taps 2 and 3 settled at the sample (R1) | at least 90% | 98.8% or more at ss_hot and ss_cold | full run |
| Taps 2 and 3 held after the sample (R1) | at least 50 ps | 108 and 102 ps at ff_cold | full run |
| Deserialiser word order | 0 wrong bits | 0 at tt | full run |
| Latency, model and AMI agreement, logic, flow | | not built yet (pending) | |

The lane costs 7.0 CPU seconds a bit at tt and up to 9.2 at the other corners in the full run, against a target of 1, so that target is not met. In 20 ns trial runs at tt the deserialiser's standard cells took about a third of the CPU time (162 s without them against 257 s), and in 10 ns runs the channel ladder raised the Newton iterations per step from about 5 to 8. The codes and the clock delay come from the sweep in the note *Lane codes and clock delay at typical*, and the eyes of its run b are plotted in `doc/figures/lane_eye_tt.png`. The channel's loss against its formula is in `doc/figures/channel_loss.png`.
