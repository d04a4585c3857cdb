Lane codes and clock delay at typical
=====================================

Until the training logic runs on the link model, the lane benches take their
equaliser code, tap codes, thresholds and bench clock delay from
``benches/lane_settings.toml``. The values come from a short sweep of the
transistor lane at tt, and stand on the pending list as not yet the logic's.

How they were found
-------------------

We first closed the lane on the behavioural stand-ins in
``benches/behavioural/`` (``make behavioural``), which fixed the signal
levels, the tap and threshold steps and the order of the deserialiser's bits.
On transistors, one run at code 8 with the clock about 450 ps after the data
sampled early on the pulse: the fitted precursor was zero and the first
postcursor 81 mV. Re-sampling that run's summer waveforms 50 ps apart showed
the largest main cursor about 150 to 200 ps later, with tap 2 and tap 3 of
the wrong sign. The five runs below followed (``make sweep``, each 180 bits
with 127 compared, on the schematic at tt). The cursors are the residual
after the DFE, fitted over the compared bits at the slicer clock edges.

.. list-table::
   :header-rows: 1

   * - Run
     - Code
     - Delay (ps)
     - Taps 1, 2, 3
     - Errors
     - Eye even / odd (mV)
     - Residual h-1, h0, h1, h2, h3 (mV)
   * - a
     - 8
     - 600
     - 12, -13, -8
     - 0
     - 312 / 313
     - 2, 191, -14, -2, 4
   * - b
     - 8
     - 650
     - 6, -13, -8
     - 0
     - 321 / 323
     - 7, 199, -11, -1, 5
   * - c
     - 5
     - 600
     - 17, -6, -3
     - 0
     - 251 / 260
     - 2, 178, -13, -12, -9
   * - d
     - 4
     - 600
     - 20, -4, -2
     - 0
     - 226 / 242
     - 2, 171, -14, -13, -11
   * - e
     - 6
     - 600
     - 15, -9, -5
     - 0
     - 282 / 286
     - 2, 184, -13, -8, -3

We kept run b: code 8, the clock 650 ps after the data, taps 6, -13 and -8
(2.57 mV a step at the summer output), data thresholds at zero and error
thresholds at +47 (about +188 mV, near the main cursor). Its residual first
postcursor of -11 mV says tap 1 is about four steps high, which costs little
eye and is left for the adaptation to find. The error slicers' outputs are not
compared by the lane bench.
