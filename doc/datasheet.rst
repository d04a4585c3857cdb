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
     - 800 MHz half-rate clock. Every clocked run here used 600 mVppd
       differential from 50 Ω per side, with 75 ps ramps (60 ps from 10 to
       90%). The pins are AC-coupled (0.5 pF) into self-biased inverters, so a
       full-swing CMOS clock is also meant, but none was run, and the clock
       paths below were not measured with one. The even slicers sample
       ``clock_path_even_ps`` after clkp's rising crossing and the odd ones
       ``clock_path_odd_ps`` after clkn's. In the shipped corner data
       (transistor block runs, ``make ami-params``) these are 275 and 273 ps
       at tt, 359 and 356 ps at ss_hot, 527 and 525 ps at ss_cold and 209 and
       202 ps at ff_cold. clkp must therefore rise that long before the even
       sampling instant.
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
c389a67, which failed (see Not met and not run); a row whose cells read
"not run" or stay empty at a corner it names was voided there, with the slicer offset the worst of 30 fixed-seed mismatch samples.
An empty cell is a corner that the row does not name. The flow rows come from
the bench ``flow`` in the same run, reported under Logic implementation.

The lane runs send 180 bits (16 of preamble, 127 compared and 37 for the
pipeline). Such a short run shows the eye and the decisions, and proves no
low error rate. The error rates below come from the model's estimate.

Equaliser layout
----------------

The equaliser is drawn by ``layout/equaliser.py`` and passes the kit's
KLayout DRC deck, Magic's full rules and netgen's LVS, as
``signoff run signoff/equaliser.toml`` runs them, with the project's own
checks beside them: Magic's antenna check (no violation, with tie-down
diodes on cal, vbn and the four code lines), every contact and via array
against its DC current at 105 °C (none over; the worst at 70% of the limit
derated from the kit's 90 °C figure) and the balance of each differential
pair's extracted capacitance (the worst 2.6%, against 3%). It is 95.2 by
395.9 µm (37,685 µm²), with 2,673 fF of extracted wiring capacitance, and it
carries 30 pF of decoupling.

.. figure:: figures/equaliser_layout.png
   :width: 40%

   The equaliser's layout, metals as outlines.

IBIS and AMI models
-------------------

``ibis/paceq_rx.ibs`` (IBIS 8.0) describes the input with one Input model
and a differential pin pair. Its C_comp and clamp curves come from ngspice
at tt (typ), ss_hot (min) and ff_cold (max), written by ``ibis/generate.py``,
and ``make ibis`` reproduces the committed file byte for byte. The clamps are
swept with both pins driven in antiphase about the common mode, so each pin
shows its 50 Ω leg to the common mode and its ESD diodes, and a reader sees
the termination as straight clamp lines. C_comp is the input's whole
capacitance at 800 MHz, with the equaliser and summers behind the pads. No
syntax checker of the IBIS committee is available here, so the file has been
read only by pyibis-ami's parser and check-ami.

.. list-table::
   :header-rows: 1

   * - Corner (column)
     - C_comp, whole input (fF)
     - Pad and ESD alone (fF)
     - Impedance from the clamps (Ω)
     - return_loss circuit at 1 MHz (Ω)
   * - tt (typ)
     - 951
     - 204
     - 109.89
     - 109.89
   * - ss_hot (min)
     - 960
     - 222
     - 128.24
     - 128.24
   * - ff_cold (max)
     - 946
     - 185
     - 92.92
     - 92.92

C_comp and the pad-alone values come from ``make ibis`` (schematic pads and
termination, extracted equaliser). The impedance columns are the
``ibis_check`` bench of the sign-off run, which holds their difference to 1%
(row ibis_impedance). C_comp is not flat: it moves by 7 to 11% from 400 MHz
to 1.6 GHz (``make ibis``); its change between gain codes was not
measured on the segmented equaliser. The min and max columns
of C_comp hold the smallest and largest of the three corners, as IBIS asks.

The kit's diode models carry no series resistance, so the sweep adds each
diode's path: its contacts, the well between the junction and its guard
ring, and the wiring from the pad, from the kit's sheet and contact values at
the corner. The pad cell is not drawn, so the contact counts and the wiring
are estimates, and the well term takes only the gap to the guard ring, which
errs towards more current.

.. list-table::
   :header-rows: 1

   * - Corner
     - Diode to vdd (Ω)
     - Diode to ground (Ω)
   * - tt
     - 13.6
     - 49.7
   * - ss_hot
     - 20.3
     - 54.1
   * - ff_cold
     - 7.6
     - 46.3

The tables run from -1.92 to 3.78 V, -Vdd to 2·Vdd of every column. Their
largest entry is 0.131 A (ff_cold, POWER clamp at -1.92 V), and the generator
refuses any entry above 0.28 A, which the smaller junction's 28.3 µm of
perimeter carries for about 100 ns at 10 mA/µm. The kit documents no current
rating for these diodes, so that bound is an estimate.

AMI kit
-------

The AMI model is built from the link model's own core and the Verilated
logic. ``make ami-kit`` leaves one folder, ``build/ami-kit/paceq_rx``, which
a board team receives whole:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``paceq_rx.ibs``
     - IBIS 8.0 file with both executables and two AMI test configurations
   * - ``paceq_rx.ami``
     - AMI parameters
   * - ``libpaceq_rx.so``
     - Linux x86-64, glibc 2.17 or later, C++ runtime linked in (zig)
   * - ``paceq_rx.dll``
     - Windows x86-64, imports KERNEL32 and msvcrt alone (mingw-w64)
   * - ``paceq_rx_<corner>.params``
     - corner data for tt, ss_hot, ss_cold and ff_cold
   * - ``paceq_rx_tc_*``
     - inputs and golden outputs of the test configurations

The libraries export AMI_Init, AMI_GetWave and AMI_Close alone. Their
symbol versions and imports are checked by the tests. The Linux library is
loaded and run by pyibis-ami here, while the DLL has not been run, as no
Windows system is available.

.. list-table:: Parameters
   :header-rows: 1

   * - Name
     - Usage
     - Values
   * - ``corner``
     - In, Corner
     - tt (typ), ss_hot (min), ff_cold (max), from the simulator's corner
   * - ``corner_name``
     - In
     - ibis (the default, which follows ``corner``), tt, ss_hot, ss_cold, ff_cold
   * - ``DLL_Path``
     - In, reserved
     - folder in which the corner data are looked for first
   * - ``eq_code``
     - Out
     - trained equaliser code, 0 to 15
   * - ``dfe_tap1`` to ``dfe_tap3``
     - Out
     - trained tap codes, -31 to 31
   * - ``level``
     - Out
     - error slicers' level code
   * - ``instant_ps``
     - Out
     - the slicers' sampling instant from the start of the bit at the
       channel input. clkp (clkn) leads it by the clock path given in Pins.
   * - ``trained``
     - Out
     - 1 when training reached tracking with the eye open

The corner data are the .ami's Supporting_Files. The library reads them from
the folder that the simulator passes as DLL_Path and otherwise from its own
folder, so a copied or linked kit works. ss_cold has no IBIS column and is
chosen by ``corner_name``. A parameter that the .ami does not declare, an
unknown value or a garbled parameter string fails AMI_Init with a message
that names it.

AMI_Init trains the Verilated logic on PRBS7 through the impulse it is given
and returns that impulse through the equaliser at the kept code, with each
trained tap added at its cursor: a delta at the start of the cursor's window,
so that a half-volt symbol gives the tap's step there. A training that fails,
or ends with a shut eye, is reported in its message and returned as
``trained 0``, never as trained. AMI_GetWave runs the equaliser switched by
the logic's code, the DFE, the slicers and the logic on the unequalised pad
waveform, and returns the summer output with clock times at the sampling
instants less half a UI. No clock time is negative, so a bit whose instant
lies within half a UI of the wave's start has none. The library's front end
is the response from the pad voltage to each summer output at every code,
measured by the block runs with the pad driven through 50 Ω and no channel.

The statistical and time-domain flows agree within the test's 10% but over
18 dB, where Init's statistical eye lies 11.8% above GetWave's; that case is
a listed miss of the test and stands in ``signoff/pending``. On impulses from
the loss formula (pytest ``tests/test_ami_eyes.py``, shipped tt data of the
repaired cells):

.. list-table::
   :header-rows: 1

   * - Channel at 800 MHz
     - Init's statistical eye at 1e-12 (mV)
     - GetWave's eye over the worst patterns (mV)
     - Init's pulse over PRBS7 against GetWave (%)
   * - 10 dB
     - 402.9
     - 379.4
     - +2.3
   * - 14 dB
     - 246.4
     - 247.0
     - +3.2
   * - 18 dB
     - 138.4
     - 123.8
     - +2.6
   * - 14 dB with a 15% echo 1.5 ns later
     - 227.4
     - 212.3
     - +3.5

The statistical eye reaches every pattern of the channel's long tail, so
GetWave's eye is read over patterns that put each cursor against a victim.
On PRBS7 alone GetWave's eye is 13 to 53% larger, because 127 bits never
line the tail up. The lane bench compares the library's output on the lane's
own pad waveform with the transistor summers (rows ami_eye_height and
ami_eye_width).

A board team checks its installation with the test configurations, which run
AMI_Init and AMI_GetWave at tt on a 14 dB impulse and a 256-bit PRBS7 wave:

.. code-block:: none

   check-ami paceq_rx.ibs --tol-ir 1000 --tol-wave 1e-6

The impulse is in 1/s with a peak near 1e9, so its tolerance is a millionth
of that. ``make test`` runs the same command on a copy of the kit, and the
golden data come from ``make ami-test-configurations``.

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
delay as source latency, and a 5% derate. In CI on commit 7b7a8a1 it gave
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

- CI on commit c389a67 ended in SIGNOFF PASS for the equaliser's
  configuration and SIGNOFF FAIL for the lane's, in 78.8 minutes of wall
  time on 8 cores and 492.3 CPU minutes, against 30 minutes and 150 CPU
  minutes. The lane bench at ff_cold stopped in its supply-rejection run (a
  held decision at 0.666 V instead of 0 V), so every lane row at ff_cold is
  void there, although its transient made no error; the slicer offset after
  trim reached 13, 15, 17.5 and 12.5 mV at tt, ss_hot, ss_cold and ff_cold
  (limit 12, 5 of 120 samples over); and one error bit disagreed with the
  summer at ss_cold by 5.6 mV against the row's 5 mV. Each stands in
  ``signoff/pending``. The CI of 7b7a8a1, before the review's repairs, ended
  in SIGNOFF PASS for both in 25.2 minutes and 139.4 CPU minutes.
- The AMI library's statistical eye lies 11.8% above its GetWave eye over
  18 dB on the shipped tt data, against the test's 10%.
- The AMI DLL has been built and its imports and exports read, but it has not
  been run, as no Windows system is available. The Linux library has not
  been run on a glibc 2.17 system either; only its symbol versions show that
  it needs nothing newer.
- The lane ran once at an EMF of 1.6 Vppd, at tt only (0 errors in 127 bits,
  eyes 544 / 581 mV), before the changes of this datasheet.
- The peaking rows were not run at ss_cold on the extracted equaliser; they
  are judged at tt.
- Only the equaliser is drawn. Every other block is simulated on its
  schematic with estimated wire loads.
- The lane runs are 180 bits long and prove no low error rate. The error
  rates in this datasheet are the model's estimates.
