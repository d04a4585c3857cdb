paceq receive lane
==================

paceq is a 1.6 Gb/s NRZ receive lane for the host-side electrical input of an
optical module's retimer, on SKY130 at 1.8 V. The input is terminated in
100 Ω with its centre tap at the lane's own common mode. A partial analog
equaliser (a second-order bandpass beside a unity feedforward path, 4-bit
gain) holds the first precursor down and removes most of the postcursor, and
a 3-tap half-rate DFE removes the rest. StrongARM data and error slicers with
7-bit trim DACs feed a 2:8 deserialiser, which makes the 200 MHz byte clock
and the 100 MHz word clock. The training logic calibrates the slicers, sweeps
the equaliser code, adapts the taps and the error level by sign-sign LMS, and
then tracks. The half-rate clocks come from outside the lane until an on-chip
CDR replaces them.

We use three sources for the figures below. "Transistors" are ngspice runs of
the hand-written subcircuits of every block, with the equaliser extracted
from its layout (capacitance only) and every other block on its schematic
with estimated wire loads. "Model" is the bit-by-bit C++17 link model around
the Verilated training logic, on parameters measured from transistor block
runs at the same corner. Where a row compares the two, it says so. A rate
from the model is an estimate and names the noise and jitter it assumes.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - padp, padn
     - in
     - Differential line input, AC-coupled on the board (100 nF), 100 Ω
       differential termination to the lane's common mode, ESD diodes to
       vdd and vss.
   * - clkp, clkn
     - in
     - 800 MHz half-rate clock, differential CMOS levels. The even slicers
       sample on clkp rising, the odd ones on clkn rising.
   * - iref
     - in
     - 50 µA reference current into the bias block.
   * - rstn
     - in
     - Active-low reset of the deserialiser's dividers and of the logic.
   * - cal
     - in
     - From the logic: turns the equaliser's pairs off while the slicers are
       trimmed.
   * - data0..7, error0..7
     - out
     - Data and error bytes on clk200, first bit in bit 0.
   * - clk200, clk100
     - out
     - Byte and word clocks from the deserialiser's dividers.
   * - vdd, vss
     - supply
     - 1.8 V, ground. One ground taps the substrate.

The logic's ports (codes, thresholds, trims, the register bus and the 16-bit
word) are listed in *Training logic*, section Ports.

Operating modes and training
----------------------------

After reset the logic holds every DAC at a safe value (code 0, taps and
thresholds 0). It then runs through these states, each wait bounded by a
register in word clocks:

- Calibrate: cal is asserted, so no data reaches the summers, and each of
  the four slicers moves its trim one step at a time until its output
  toggles. A trim at full scale or a time-out sets cal_fail and stops the
  sequencer with safe outputs.
- Settle: cal is released and the bias is given time to recover (the
  cal_release row bounds that recovery).
- Sweep: each of the 16 equaliser codes is set with the taps at zero, checked
  for a signal by adapting the level alone, then adapted (taps 1 to 3 and the
  level). The signal check lasts up to 128 × (majority_words + 6) word
  clocks, so every legal majority length can reach min_level. A code is
  eligible when enough data-1 samples were seen, its level passed min_level,
  neither the level nor a tap sat at full scale for more than an eighth of
  its adaptation, and its eye did not shut. A signal that appears during a
  sweep restarts it once (sweep_restarted).
- Choose: among eligible codes with |tap 1| inside tap1_bound, the one with
  the largest level is kept, and of equal levels the lower code. If none is
  inside the bound, no_code is set and the eligible code with the smallest
  |tap 1| is kept. If no code is eligible, none_eligible is set, code 0 is
  held with zero taps and the sweep repeats after retry_wait.
- Adapt and track: the logic adapts again at the kept code and then tracks,
  with the PRBS7 checker counting errors once it has locked. A tap or the
  level that sits at full scale in tracking sets full_scale_tracking. A shut
  or stuck eye (decisions all one value, or the error slicer never below the
  level, for 64 words in a row) sets shut_eye, and the logic waits and
  starts again instead of tracking.

Registers
---------

The register block sits on clk100 with a 6-bit address and 16-bit data. The
full table, with reset values and fields, is in *Training logic*, section
Registers.

.. list-table::
   :header-rows: 1

   * - Address
     - Registers
   * - 0x00 to 0x0A
     - control, status (state, cal_fail, no_code, none_eligible, prbs_lock,
       timeout, trim_end, write_refused, shut_eye, full_scale_tracking,
       sweep_restarted),
       eligible and full-scale flags, kept code, error count, level, taps,
       slicer trims
   * - 0x0B to 0x15
     - time-outs and thresholds of training: cal_timeout, cal_settle,
       code_settle, adapt_words, majority_words, min_ones, min_level,
       tap1_bound, retry_wait, cal_step_words, lock_timeout
   * - 0x20 to 0x3F
     - the level, tap values and flags recorded for each code in the sweep

Results
-------

.. include:: datasheet_rows.rst

"From" names the source of each figure. The figures are the worst over the
runs at each corner of ``signoff run signoff/lane.toml`` in CI on commit
e820d4b, with the slicer offset the worst of 30 fixed-seed mismatch samples.
An empty cell is a corner that the row does not name. The flow rows come from
the bench ``flow`` in the same run, reported under Logic implementation.

The lane runs send 180 bits (16 of preamble, 127 compared and 37 for the
pipeline). Such a short run shows the eye and the decisions, and proves no
low error rate. The error rates below come from the model's estimate.

Equaliser layout
----------------

The equaliser is drawn by ``layout/equaliser.py`` and passes the kit's
KLayout DRC deck, Magic's full rules and netgen's LVS, as
``signoff run signoff/equaliser.toml`` runs them. It is 82.0 by 254.4 µm
(20,864 µm²), with 1,643 fF of extracted wiring capacitance, of which about
390 fF lies between vdd and vss.

.. figure:: figures/equaliser_layout.png
   :width: 40%

   The equaliser's layout, metals as outlines.

IBIS and AMI models
-------------------

``ibis/paceq_rx.ibs`` describes the input with one Input model and a
differential pin pair. Its C_comp and clamp curves come from ngspice at tt
(typ), ss_hot (min) and ff_cold (max), written by ``ibis/generate.py``. The
clamps are swept with both pins driven in antiphase about the common mode,
so each pin shows its 50 Ω leg to the common mode and its ESD diodes, and a
reader sees the termination as straight clamp lines. C_comp is the input's
whole capacitance at 800 MHz, with the equaliser and summers behind the pads.
No syntax checker of the IBIS committee is available here, so the file has
been read only by pyibis-ami's parser.

.. list-table::
   :header-rows: 1

   * - Corner (column)
     - C_comp, whole input (fF)
     - Pad and ESD alone (fF)
     - Impedance from the clamps (Ω)
     - return_loss circuit at 1 MHz (Ω)
   * - tt (typ)
     - 956.7
     - 203.7
     - 109.89
     - 109.89
   * - ss_hot (min)
     - 975.5
     - 222.3
     - 128.24
     - 128.24
   * - ff_cold (max)
     - 943.3
     - 184.6
     - 92.92
     - 92.92

C_comp and the pad-alone values come from ``make ibis`` (schematic pads and
termination, extracted equaliser). The impedance columns are the
``ibis_check`` bench of the sign-off run, which holds their difference to 1%
(row ibis_impedance). C_comp is not flat: it moves by 7 to 10% from 400 MHz
to 1.6 GHz, and by 9% between codes 0 and 15 at tt. The min and max columns
of C_comp hold the smallest and largest of the three corners, as IBIS asks.
The kit's diodes have no series resistance, so the clamp tables reach very
large currents at 1.8 V of forward bias, and the file says so.

The AMI library (``libpaceq_rx.so`` with ``paceq_rx.ami``) is built from the
link model's own core. Its input is the pad voltage, and a model-specific
parameter ``corner`` selects tt, ss_hot, ss_cold or ff_cold.

AMI_Init trains the Verilated logic on PRBS7 through the impulse it is
given and returns that impulse through the equaliser at the kept code, with
the code, the taps (dfe_tap1 to dfe_tap3), the level and the sampling instant
in its output parameters. A training that fails, or ends with a shut eye, is
reported in its message and returned as ``trained 0``, never as trained. AMI_GetWave runs the equaliser switched by the
logic's code, the DFE, the slicers and the logic on the unequalised pad
waveform, and returns the summer output with clock times at the sampling
instants less half a UI. The library's front end is the response from the
pad voltage to each summer output at every code, measured by the block runs
with the pad driven through 50 Ω and no channel, and shipped as one
parameter file a corner. pyibis-ami 10.0.0 loads the library, runs AMI_Init
and one GetWave call over a whole waveform, and reads the clock times back
(tests of the project). The lane bench compares the library's output on the
lane's own pad waveform with the transistor summers (rows ami_eye_height
and ami_eye_width).

Eyes, margins and sensitivity from the model
--------------------------------------------

Every eye, margin and rate of the model is statistical over random data. The
residual ISI of the trained cursors, over the whole 64 ns pulse record, is
built as a distribution on a fine voltage grid, convolved with 1 mV rms of
Gaussian noise at the summer and averaged over 2 ps rms of Gaussian jitter on
the sampling instant. Each half uses its own records at its own clock path.
The model eye rows are the vertical opening at 1e-12 of each half, the
horizontal margin is the width of the bathtub at 1e-12, and the 18 dB row is
the rate at the instant through the 18 dB channel. The PRBS7 eye of the
compared bits is kept only for the comparison with the transistors.

The figures of the signed-off lane before this (model eye 317 / 317 mV at
tt, horizontal margin 0.77 UI, 18 dB rate below -1000) were taken over one
PRBS7 period on records cut at 9 ns, with the odd half a copy of the even
one. They are superseded.

The sensitivity is the least transmitter EMF from which every swing up to
the nominal 800 mVppd trains to tracking through the project channel and is
estimated error-free at 1e-12 with the same noise and jitter. It is a
project row of at most 400 mVppd at every corner. Below it the logic reports
a shut eye or no eligible code, and AMI_Init returns ``trained 0``.

.. figure:: figures/bathtub_tt.png
   :width: 70%

   Bathtub of the model at tt, same assumptions.

Logic implementation
--------------------

The training logic goes through the kit's stock OpenROAD flow on sky130hd
(``make flow`` and the bench ``flow``), with slow (ss_100C_1v60)
and fast (ff_n40C_1v95) Liberty, clk100 generated from clk200 with the divider
delay as source latency, and a 5% derate. In CI on commit e820d4b it gave
7,445 cells in 77,985 µm², 0.39 ns of setup slack and 0.12 ns of hold slack
over both corners, and no detailed-router violation. The word-clock loops of
the LMS, the slicer calibration, the sequencer and the PRBS checker each
carry a register stage, and the register read is a one-hot AND-OR. The flow
took 7.2 minutes of wall time and 20.6 CPU minutes in CI. Detailed routing
runs on every core and the steps before it on two.

Figures
-------

.. figure:: figures/channel_loss.png
   :width: 70%

   The project's 14 dB channel against its loss formula.

.. figure:: figures/lane_eye_ss_hot.png
   :width: 70%

   Summer eyes of the transistor lane at ss_hot.

.. figure:: figures/lane_eye_ss_cold.png
   :width: 70%

   Summer eyes of the transistor lane at ss_cold.

.. figure:: figures/training_trace.png
   :width: 70%

   Training trace of the model at tt.

Not met and not run
-------------------

- The row error_word_mismatches reads 3 error bits at ss_cold (0 at the other
  corners), so the lane's configuration ends in SIGNOFF OPEN. The three even
  bits have the summer 6 to 10 mV below the error slicer's measured level at
  the sampling instant and still read 1. Each lies at a dip of the summer
  that the slicer's window reads higher. The row stands in
  ``signoff/pending`` with its four attempts.
- CI on commit e820d4b took 26.0 minutes of wall time on 8 cores and 137.8
  CPU minutes, within its 30 minutes and 150 CPU minutes. The machine's load
  moves both, by up to a factor of two between runs of the same rows.
- The AMI kit for other platforms, the equaliser's antenna, current density
  and mirroring, the tap DAC's matching, headroom over the transient, the
  gain code's spacing and the supply and package are not built yet (design
  review V9 to V21 and V26, in ``signoff/pending``).
- The lane ran once at an EMF of 1.6 Vppd, at tt only (0 errors in 127 bits,
  eyes 544 / 581 mV), before the changes of this datasheet.
- The peaking rows were not run at ss_cold on the extracted equaliser; they
  are judged at tt.
- Only the equaliser is drawn. Every other block is simulated on its
  schematic with estimated wire loads.
- The lane runs are 180 bits long and prove no low error rate. The error
  rates in this datasheet are the model's estimates.
