Design notes
============

Each entry is a failure met while the lane was designed, with its cause and
the fix that is now in the tree.

Channel
-------

- The first ladder fit was 8.6 dB off the loss formula at 3.2 GHz. Its
  dielectric corners reached 100 GHz and the fit band 20 GHz, so the
  high-corner R-L blocks were nearly pure inductance in band and each lumped
  section stopped behaving like a short piece of line. The corners now stop at
  10 GHz, the band at 5 GHz, and the targets are corrected against the exact
  cascade, which leaves 0.05 dB.
- Skin loss only in the series arms and dielectric loss only in the shunt arms
  cannot hold 50 Ω without several nanoseconds of line delay at this loss. Each
  shunt R-C branch is therefore the dual of a series R-L block, so every arm
  carries half of both terms and the ladder stays at 50 Ω with little delay.
- A ladder of 10 sections cost 28 s of CPU for the lane's 125 ns run of the
  channel alone. Eight sections keep 0.05 dB and cost 18 s.

Front end
---------

- The feedforward pair on ``nfet_01v8`` needed 0.86 V from gate to source, so
  its degenerated tail went into triode and the DC gain was -5.7 dB. It is now
  ``nfet_01v8_lvt``, w=240 l=0.25.
- Cascode gates at 1.2 V pinned the sum nodes at 0.43 V. The gates now follow
  the supply, and fall to ground while ``cal`` is asserted.
- The PMOS bleed reference at w=2 l=2 could not carry its 50 µA. At w=12 l=2 it
  does, with half the mismatch.
- Code 0 peaked by 0.8 dB at tt and 1.7 dB at ss_hot. The bandpass tails sat at
  the edge of saturation, and their output conductance gave the pair gain at
  code 0. A bandpass gate bias of 1.29 V instead of 1.14 V leaves 0.02 dB at tt
  and 0.35 dB at ss_hot.
- The top code reached only 8.9 dB, because the input RC network passed only
  0.6 of the signal at 800 MHz. A 0.5 pF high-pass capacitor into 5 kΩ and a
  smaller low-pass capacitor give 10.6 dB.
- The kit's mismatch model divides by ``mult`` and ignores ``m``, so devices
  written with ``m=N`` alone were simulated with the mismatch of one finger.
  Every ``m=N`` now carries ``mult=N`` too.
- The pad came out at 295 fF with 100 µm² diodes. Diodes of 50 µm² and 90 fF
  of pad metal give 200 fF.
- The equaliser's output offset is 4.3 mV σ over 30 samples at tt, against the
  1 mV σ of the plan. The split bandpass tails give about 2.6 mV of it. Coupling
  the bandpass output through a capacitor removed that part but loaded the sum
  node and cost 1 dB at code 0, so it was taken out again. The offset stays
  open, on the pending list.

Summer and taps
---------------

- A plain sign-and-magnitude tap DAC moved the summer's common mode by about
  130 mV across the code range. Every DAC now draws its full current: an off bit
  splits its current evenly between the two tap pairs, and the spare least
  significant unit goes to the supply.
- Regular-threshold tap pairs left the DAC node at 0.48 V, which pushed the
  mirror towards triode and compressed full scale to 72 mV. Low-threshold tap
  devices and 3 µm sign switches restore 77 mV.
- The first summer gain was 0.78, with 8 µm input devices at about 1 V from gate
  to source. 24 µm devices and 416 Ω of degeneration give 1.21.
- The first ``tap1_loop`` took 8.5 minutes of CPU with a 1 ps step and 22 gates
  in each DAC's decoder. Six inverters on a shared enable node and a 5 ps step
  bring it to about 2.5 minutes.
- The tap 2 and tap 3 hold times first read 6 to 8 ps, because the reference
  summer's load slicers decided the other way and their kickback did not
  cancel. The reference summer now holds the same tap-1 state.
- The tap 3 hold read 31 ps while the tap latch shared a clock driver with a
  load slicer, whose kickback moved its edge. The latch has its own driver in
  the bench.

Slicers
-------

- A NAND latch with the regeneration nodes on the kit cell's A inputs gave more
  than 60 mV of hysteresis, because the load changed with the held state. On
  the B inputs it still moved the trip point by ±2.5 mV with the previous
  decision, which an alternating input hid and a bisection from each held state
  found. The regeneration nodes now drive only two inverters, followed by
  push-pull set and reset drivers and small keepers, which leave under 0.1 mV.
- Regular-threshold PMOS in the NAND latch gave 10 to 20 mV of hysteresis.
- Reset PMOS at w=0.6 left 40 mV of the last decision at the next edge. They
  are w=1.
- The decision took 280 ps at 10 mV with the NAND latch. Low-threshold latch
  NMOS and the new output stage give 191 ps at tt.
- A first inverter with a higher trip point fired on the common-mode dip of the
  regeneration nodes. It is balanced again.
- The threshold DAC with single w=0.42 sources and ``m`` without ``mult`` had a
  26 mV step at the carry from code 15 to 16 and a 25 mV offset at code 0.
  Stacks of four 1.68 µm devices, with ``mult``, fix both.
- Steering with series and parallel switches, to save logic, gave a 1 to 3 mV
  jump at code 0 from unequal switch drops. One switch per side is kept.
- The residual search stopped at its ±8 mV window edge in that case and printed
  7.875 mV as if it were a result. The window is ±16 mV now, and a result at the
  edge prints nothing, so the run fails.
- In ngspice's ``let``, ``>`` redirects output to a file. ``gt`` is needed.

Clock and deserialiser
----------------------

- The deserialiser first sampled each decision on its slicer's own edge after
  the clock tree, so its hold margin was the slicer delay less the tree delay,
  about 40 ps, and isolated ones were lost. Each decision is now sampled half a
  period later, in the middle of its valid window.
- The stand-in decisions of ``deserialiser_order`` came 60 to 110 ps sooner
  than a slicer's. A buffer after the stand-in flop restores the delay.

Lane bench
----------

- ngspice writes a breakpoint twice in ``wrdata`` output, so the first reader
  refused the lane's waveform for a time that did not increase. Equal times now
  keep the later row, and a time that goes back is still refused.
- The first transistor lane run took over 25 minutes of CPU and was stopped by
  its time-out. Every timepoint needed about 8 Newton iterations of 2,100
  devices, with ``reltol=1e-4`` and a 2 ps ceiling on the step. KLU, the
  default ``reltol``, a 20 ps ceiling and ``trtol=15`` bring a 180-bit run to
  about 21 minutes at tt. A ladder of 4 sections instead of 8, with 0.21 dB of
  fit error, saved a further quarter of the transient time.
- The clock source first started at its low level, so the clock buffer's
  coupling capacitors charged for tens of nanoseconds and moved the duty cycle
  through the first bits. The clock now starts at its mean.
- At ss_cold the lane makes 15 errors. The clock delay was chosen at tt, and the
  clock buffer is about 240 ps slower at ss_cold, so the slicers sample late:
  the fitted precursor is 103 mV against 7 mV at tt. The correction of the bench
  delay by the clock path at each corner (finding R2) comes with the model.

