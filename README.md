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

Tap 1 of each summer is the other half's slicer latch, tap 2 its own half's, and tap 3 the other half's through a level latch that is open while the summer's own clock is high. No edge flop is in a tap path. `cells/lane.spice` wires the leaves together, and every bench includes it.

## Results

RESULTS_TABLE

## Sign-off

The project needs the `signoff` command, which judges every row of the specification from the project's benches. Only a run whose last line is SIGNOFF PASS is signed off. While rows or parts stand in `signoff/pending`, the verdict is SIGNOFF OPEN.

## Use

Two commands set up a fresh machine and run:

| Command | What it does |
|---|---|
| `make lane` | installs what the benches need, then runs the whole transistor lane at typical through `signoff sim` and prints its figures |
| `make test` | installs what the tests need, then runs the tests of the channel, the PRBS generator and the lane's measurement code |

`make signoff` runs `signoff run signoff/lane.toml` at every corner, as CI does. `make sweep` runs the lane at typical over equaliser codes and clock delays, and `make behavioural` runs the lane script on the behavioural stand-ins in `benches/behavioural/`. `make channel` and `make figures` regenerate the channel netlist and its plot.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a block, and `lane.spice` |
| `channel/` | the RLGC ladder with its fit script, and the bench transmitter |
| `benches/` | ngspice decks, the lane script and its measurement code |
| `signoff/` | `lane.toml`, the copied limits and `pending` |
| `doc/` | design review, design notes and figures |
| `tests/` | tests of the measurement code, with their cases |
