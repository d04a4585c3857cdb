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
- Releasing ``cal`` recharged the equaliser's grounded tail gates (0.45 pF
  and 39 tail units) from ``vbn``, which fell by 9% at ss_cold and took about
  105 ns to recover. The tails now stay on ``vbn`` in both states. While
  ``cal`` is asserted, PMOS devices from the supply lift each pair's source
  node to about 0.35 V below ``vdd`` and the cascodes turn off, so the pairs
  are cut off and the tails keep their current. The equaliser and each summer
  decouple ``vbn`` locally. ``vbn`` now dips 1.2% and settles within 1% in 6
  to 9 ns.
- The feedforward tail had 27 mV above saturation at ss_hot. Raising ``vcm``
  to 0.69 of the supply gave 68 mV but pushed the pair towards triode at the
  large swing. A pair of the same W/L at l=0.5 needs less gate-source voltage
  and leaves 105 mV with ``vcm`` at 2/3 of the supply.
- The bleed reference had 14 mV at ss_cold, with the PMOS diode at 100 µA.
  One reference unit into the same diode, with the bleeds at m=16, leaves
  122 mV.
- At 480 mV out the summer's main pair steered 90% of its 0.9 mA tail, which
  compressed by 1.0 to 1.4 dB at an EMF of 1.6 Vppd. Fourteen units a side
  (1.4 mA) with 500 Ω of degeneration leave 0.55 to 0.66 dB, and the output
  common mode falls by 0.13 V. A 48 µm pair also worked but cost 1.3 dB of
  top-code peaking.
- The feedforward pair at four times the area cost 0.66 dB of peaking through
  its drain junctions. Two fingers round one shared drain bring that back to
  about 0.4 dB.
- The equaliser's offset of 4.3 mV σ came mostly from the split bandpass
  tails. Tails of four times the area gave 2.9 mV, larger feedforward, load
  and degeneration devices 2.2 mV, and bandpass tails of about ten times the
  area (w=8 l=2 m=12) 1.29 mV σ at the equaliser output over 30 samples at tt.
  The top-code peaking at tt fell from 10.2 to 9.1 dB on the way.
- A 155 ns compression run took 7.5 minutes. A 19 ns run with an 83 MHz
  square wave agrees within 0.01 dB in 14 s.
- In an ngspice control block, ``state`` cannot name a vector (it is a
  command), and vectors made after an analysis vanish at the next ``op``, so
  they are made before the first analysis.
- The gain code crowded at the top: on the extracted equaliser codes 8 to 15
  spanned 1 dB, code 1 already peaked 2.8 dB at tt and 4.0 dB at ss_cold, and
  the smallest step was 0.08 to 0.10 dB. The binary array degenerated one
  bandpass pair, whose own 1/gm (118 Ω a side at tt) and series MIM limit the
  gain, so the gain followed G/(G + g0) with g0 near five array units. A MIM
  of four times the area raised code 15 by 0.7 dB on the schematic and left
  code 1 at 2.9 dB, and no set of non-binary weights helps, because every odd
  code still adds one LSB where the pair is already saturated. The bandpass
  pair is now four split-tail segments weighted 1, 2, 4 and 8, each with its
  own switch and series MIM, so their gains add and the bandpass gain is
  linear in the code. The steps run from 1.0 to 0.32 dB at tt on the present
  extraction with the segments added by hand, and code 15 keeps 8.57 dB.
- Built as its row reads (both pads through their board capacitors and pad
  cells, the unlumped extraction), the cal leak was 0.71 to 0.86 mV at an EMF
  of 800 mVppd and 1.43 to 1.71 mV at 1.6 Vppd. It doubles with the swing, so
  it is capacitive: the cut-off pairs pass the input to their source and drain
  nodes through their gate capacitance (at tt the feedforward sources carry
  52% of the input differential and the sum nodes 17%), and the layout couples
  those nodes onto the outputs (4 fF from each sum node to its own output, 0.1
  to 0.6 fF from the feedforward sources). A PMOS of 16 µm across the outputs,
  on only while ``cal`` is asserted, leaves 0.17 to 0.25 mV and 0.34 to 0.50
  mV. The outputs still rest at the supply under ``cal``, and the device costs
  about 0.1 dB at code 15.
- The new cal leak bench did not finish at ss_hot on the extraction: its first
  transient had run for 22 CPU minutes when it was stopped. Integrated by
  gear, as the compression bench is against ringing trapezoidal steps, the
  same deck finishes at every corner and reads the leak at tt within 0.03%.
- With gear a 5 ps step ceiling aborted at t = 1e-17 s with the time step too
  small (at ``vcal#branch``). A 20 ps ceiling runs at every corner, reads 0.4%
  below a 10 ps ceiling at tt and ss_hot, and halves the CPU.
- The AC deck, and the first version of the cal leak deck, filled vectors with
  zeros before their runs, so a run whose measurement failed still printed a
  figure of zero, which met the cal leak row. The cal leak deck now prints
  each run's figures from that run alone, and the AC deck prints its figures
  only when every code was measured.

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
- ``tap3_hold`` read the kickback balance of the load slicers, not tap 3. It
  is now read at the tap-pair gates, as the first of q or qb to leave its rail
  by 10% of the supply after the sampling edge.
- One threshold DAC for the 28 slicers of ``tap1_loop`` was pumped down by
  110 mV by their kickback. Each slicer group now has its own DAC.
- The input step of ``tap1_loop`` had reached only 7 to 9 mV 150 ps before
  the edge, because the chain is not settled 350 ps after the step. A first
  run up to the edge now scales it to 10 mV at the slicer.
- A hand-written latch pair of 16 MOS replaces the inverter and two kit
  latches (38 MOS) of ``tap_latch``. Its two-inverter clock delay keeps
  ``tap3_hold`` at 110 ps at ff_cold.
- A tap DAC gated from a 0.7·vdd reference failed. The tap node sits at 0.57
  to 0.81 V, because the tap pair is in triode at the summer's 1.28 V output,
  so cleared devices conducted while their bit was set. It is back to inverter
  gating, with hand-written inverters.
- The tap 3 hold read 31 ps while the tap latch shared a clock driver with a
  load slicer, whose kickback moved its edge. The latch has its own driver in
  the bench.
- Splitting the idle current of the clear bits through a fixed pair at the
  summer outputs, with the old 1 µm tap devices, left the tap tail at 0.48 V at
  full scale at ss_cold and the sinks 40 mV from triode. The full-scale
  current then followed the supply, and the summer rejected it by only 17 dB
  at 10 MHz. The tap devices are now lvt w=3 with two fingers, and the sign
  and most significant switches are wider.
- With the idle pair in place, the tail of the pair that carries the code
  still followed the decision's high level, and so the supply, while the tail
  of the other pair carried no current and stayed put. At ss_cold the
  trained taps gave 18.8 dB at 2 GHz. Two keep-alive units in each tail gave
  27 dB, four gave 29 dB, and six fell back to 27 dB at 800 MHz, so each tail
  now carries four.
- The tail of the active pair also saw the whole DAC behind it (sign switch,
  on node and the drains of the set sinks, about 60 fF at code 25) through
  switches in triode. A cascode on a quiet gate under each tap pair now keeps
  that capacitance off the tail. Larger cascodes were worse (16 dB at ss_hot
  for w=12 l=0.5, 27.6 dB for w=3 l=0.15), because their own drain capacitance
  sits on the tail, so they are the smallest that stay saturated at full
  scale (w=4 l=0.15).
- The first cascode bias, 0.35 V below the supply through a resistor and
  filtered at 40 MHz, let the DAC drains follow the supply below that
  frequency. Their gate overlap then carried 2.5% of the ripple onto vbn, and
  the set current followed vbn: 31 dB at 10 MHz. The bias is now a 55 kΩ drop
  from a DAC unit, filtered from 1 MHz by a 2.8 pF MOS capacitor, and each
  summer decouples vbn with 1 pF.
- An lvt idle pair went into triode at the outputs' low peaks of the 1.6 Vppd
  run and compressed the summer by 1.07 dB at ss_hot. A regular pair at
  w=12 l=0.5 stays saturated.
- The first idle pair and the 0.42 µm off switches left the sinks of the
  clear bits 12 mV into triode at code 0 at ss_hot. Wider off switches
  (0.84 µm, and 1.5 and 3 µm for the two upper bits) and the wider pair leave
  110 mV.
- The long-channel units keep 4.8 µA at ss_hot, where the old units fell to
  3.7 µA, so the summer's load current rose by about 230 µA there, its output
  common mode fell by 50 mV and compression reached 0.97 dB at ss_hot. Thirteen
  tail units instead of fourteen bring it to 0.86 dB, with the gain still
  above the old 1.25.
- The headroom row was met at the operating point while a summer tail was
  8 mV into triode at the 1.6 Vppd peak at ss_hot. Widening the tail at the
  same gate voltage cannot lower its Vdsat, since vbn is shared. Shorter and
  relatively wider units (w=3.2 l=0.3, the same current as w=4 l=0.5) gave
  24 mV more and the lvt main pair 63 mV more, so the least margin over the
  transient is 92 mV at ss_hot.
- With the idle port after the DAC outputs, the block runs' held state,
  which finds a tap DAC's outputs by their place in its port list, held the
  positive output at its warm value. The idle port now comes ahead of the
  outputs.

- In the HSPICE compatibility mode of the sign-off runs, a DC sweep solves
  every point as a new operating point (30 times the iterations of the
  default mode), and under mismatch the equaliser at code 0, whose cut-off
  array nodes float, sent every point into gmin stepping: 25 CPU s for one
  mismatch sample. A lone XSPICE inverter puts the sweep on ngspice's
  event-driven path, which starts each point from the last, and the equaliser
  runs at code 8. A sample now costs about 2.1 CPU s, with the same figures
  within 0.1 µV.
- The supply deck first held the decisions with slicers clocked high. The
  operating point settled at the StrongARM's metastable point, with the
  decisions at 0.4 to 1.6 V. The deck now drives them with copies of the
  SR latch's output stage, held in one state from vdd.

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
- Each decision of ``slicer_offset`` was a transient from a fresh operating
  point, where the slicer's held output ``q`` has no drive and settled at
  either rail or near 0.8 V. Through the summer's tap-2 pair that moves the
  slicer input by a few millivolts, so ``option noopiter`` moved one ss_hot
  sample by two trim codes, and one ff_cold sample read 11.25 mV after a
  one-code trim. Two small pull-downs on ``q`` and ``qb`` in the bench now set
  the previous decision before the first clock edge and are off before it.
  The trim walk starts at code 0 after a decision of 0 and takes each
  decision after its own last one, as the logic's walk does. The residual is
  found after a decision of 0 and of 1. Tap 2 adapts to the difference, so
  the offset is their mean, and the difference is printed as
  ``previous_decision_shift_mv``.
- Presetting ``q`` with a first decision on a large input, in the same run,
  left part of the 50 mV input step unsettled at the second edge and read a
  shift of -7.5 mV where the pull-downs read -4 mV (tt, sample 2).
- A walk started two codes short of the code that the raw offset predicts
  stopped at code 0 with 12.25 mV at ss_hot (sample 7): the threshold DAC's
  step from code 0 to -1 there is larger than the 14 mV raw offset, so the
  prediction overshot and the walk came back. The logic's walk from code 0
  ends at -1 with 1.75 mV. The bench walks from code 0 and has no raw search.
- The residual searches first spanned ±16 mV. At ss_cold (sample 25) the
  previous decision moved the threshold by -11.5 mV, and the search after a
  decision of 1 ran out of its range. Both now span ±32 mV in seven steps,
  with the same 0.5 mV resolution.
- The slicer benches held their input at a fixed 1.40 V while the summer
  output sits at 1.11 to 1.45 V over the corners. They now drive the slicers
  from the equaliser and a summer with its tap DACs. The decision at 10 mV
  went from 191 to 225 ps at tt and is 299 to 313 ps at the slow corners.
- The kit diodes of ``pad_esd`` carry an internal series resistance of about
  1 nΩ, an extra node behind a near-zero resistor. A 0.95 ns run of
  equaliser, summer and slicers with the pads took 2526 Newton iterations
  against 234 without. ``rs_int=0`` on both diodes, as the kit's own ESD
  variants have it, removes the node.
- Reading trim decisions at 0.7 ns caught high outputs at only 1.25 V at
  ss_hot, so the reads are back at 0.9 ns.
- The first rebuilt threshold DAC left 39 mV at code 0 at ss_hot. The sign
  change swaps its fixed and steered halves, so the step from 0 to -1 was
  twice the imbalance plus a step, up to 28 mV at the slicer, and 1 to 3 of
  30 trims missed the offset row. A cascode on the fixed halves and a local
  mirror from one summer tail unit mend it.
- Stacks of eight l=0.5 devices per threshold DAC source cost 712 MOS in the
  lane. One long device per bit gave ratios 5 to 13% off at ss_cold, because
  width and length effects differ by geometry. Bits 1 to 6 are now copies of
  one w=0.42 l=2 unit and bit 0 half a unit by length (35 MOS a DAC).
- Cleared devices at unequal current densities left the threshold DAC's step
  error at 0.41 LSB at ss_cold. One density for every cleared device and an
  8 µm sign crossbar bring it to 0.3 LSB.
- Units mirrored straight from ``vbn`` drew 17% less than the tail units at
  ss_hot and 23% more at ff_cold, and the threshold range fell to ±407 mV at
  ss_hot with low resistors. The unit current now comes from one summer tail
  unit through a local mirror, so the full scale follows res_high_po alone
  and the common mode follows the summer within 19 mV at every corner.
- The pull-downs set the previous decision on ``q`` alone, so the shift they
  measured was mostly the summer's tap-2 imbalance at code 0, not the
  slicer's memory. The bench now makes the previous decision with a 100 mV
  pulse at the summer one clock period earlier and prints the summer's part
  (``previous_decision_summer_mv``) apart from the slicer's own
  (``previous_decision_slicer_mv``).
- That real regeneration showed 7 to 16 mV of slicer hysteresis at ss_hot and
  ss_cold. The reset devices left about 7 mV of the last decision on the
  regeneration nodes at the next edge, the trim walk stopped a code late, and
  one sample at each slow corner read 13.75 and 12.75 mV against the 12 mV
  row. A PMOS equaliser across each node pair (w=1, on ``clk``) brings the
  slicer's part to -3.5 to -2.2 mV at ss_hot and -2.7 to -1.6 mV at ss_cold,
  and the worst samples to 10.75 and 10 mV (``signoff sim`` at those corners,
  30 samples each).
- Through the slicer, the error slicers switch 9 to 20% above their DAC's
  table (101 against 93 mV at code 20, tt), because the slicer's gain from
  its threshold pair is not one. The model takes their levels from a
  staircase at codes 0, 20 and 60. With the table's levels the lane counted
  12 to 15 error bits against the summer at tt.
- With levels from a climbing staircase the lane still counted 1 error bit at
  ss_hot and ff_cold and 4 at ss_cold against the summer. A staircase that
  also falls back (previous decisions 1) found the error slicers' own
  hysteresis to be only -1.1 to +1.3 mV (4.2 mV once), and its mean left 7 at
  ss_cold. The staircases read the summer a step's delay after the searches'
  step, 19 ps (even) and 26.5 ps (odd) after the sampling instant at ss_cold,
  which missed the kickback dip at the instant: 6 mV at code 20 and 22 mV at
  code 60 on the even half. The staircases are now read again at the
  instants that the searches give, and the offsets with them.
- The first sample of a staircase can still be on its way from rest (318 mV
  against the next 332 mV at ss_hot, code 60), and its midpoint read the
  level 5 mV low. A switch at a leg's first or last sample across a gap of
  more than 2.5 steps now counts as beyond the staircase. Near 340 mV the
  summer compresses, so two staircases one span apart stepped over the level
  in turn. Each turn back halves the move.
- Read at the searched instants, the lane still counted 3 error bits at
  ss_cold, even bits whose summer sat 6 to 10 mV below the level and read 1.
  The instant was not the cause: one level a half separated the lane's error
  bits almost exactly (255.1 to 256.9 mV even), and no shift of the instant
  from -20 to +40 ps, nor any window, brought the staircases there. The
  levels themselves moved with where the solver's 20 ps steps fell about the
  clock crossing, 25 ps before the instant. Two staircases of the even slicer
  at code 60 read 327.0 and 312.1 mV and the identical odd slicer 315.5 mV,
  and the 327 mV pulled the level interpolated at the trained code 49 up to
  266.5 mV. With time points forced every 6 ps from 24 ps before to 12 ps
  after each instant, the two slicers read 322.7 and 323.8 mV at code 60.
- The lane bench now measures each error slicer at its trained code by a
  staircase that climbs and falls, on the clocked deck of the block runs with
  that grid, and its transient forces the same grid about every slicer's
  instant. The levels at ss_cold are 256.7 and 260.6 mV, the lane's bits
  switch at 255.8 to 257.5 and 259.3 to 261.1 mV, and the row reads 0 at
  every corner (``signoff sim`` of the lane bench at each corner). The
  staircase costs 30 to 35 CPU s and the grid 24 CPU s of the ss_cold
  transient. The model's staircases at codes 0, 20 and 60 still run without
  the grid, so its error levels keep that step error.

Clock and deserialiser
----------------------

- The deserialiser first sampled each decision on its slicer's own edge after
  the clock tree, so its hold margin was the slicer delay less the tree delay,
  about 40 ps, and isolated ones were lost. Each decision is now sampled half a
  period later, in the middle of its valid window.
- The stand-in decisions of ``deserialiser_order`` came 60 to 110 ps sooner
  than a slicer's. A buffer after the stand-in flop restores the delay.
- The deserialiser's 45 kit cells held 989 of the lane's 2224 MOS and took
  about half its CPU. It is now hand-written C2MOS (323 MOS) with the same
  sampling, word order and launch edge. Its word outputs are dynamic while
  ``clk200`` is high and hold 1.75 V at worst before the next launch. Its
  reset is synchronous now, so reset needs the clocks running.
- The clock buffer's self-bias settles over tens of nanoseconds: at ss_cold
  the odd-even spacing is -20.6 ps at the first edges and -2.2 ps after
  30 ns. The block runs now make one run of 31.25 ns of running clock and
  hold its state in every clocked run. Holding the clock buffer's nodes alone
  left the clock paths 3.6 ps (even) and 5 ps (odd) late at tt, and every
  operating point then needed gmin stepping, so the whole state is held but
  for the DACs and the sources.

Training logic and model
------------------------

- With the transmitter idle, sign-sign LMS grew the taps on noise until the
  DFE fed itself (taps 10, -10, 10 and level 22 on the model, 11, -11, 11
  and level 20 in Icarus). The level passed its minimum at every code, so
  every code was eligible. Each code now first runs a level-only check with
  the taps held at zero, which must reach ``min_level``.
- The 8:16 stage first sampled ``clk100`` on the rising edge of ``clk200``,
  with only the divider delay as hold margin, and at zero skew its phase
  depended on event order. It now samples on the falling edge, with at least
  1.7 ns either way.
- The skew test first released reset between the ``clk100`` edges of
  different cases, so one case started a word early with a byte left from
  reset. Reset now comes at least 1 ns from every edge, and ``word_valid``
  waits for a received byte.
- Register writes right after reset were lost in the reset synchroniser. The
  model runs four word clocks after release before it writes.
- The skin-effect impulse of the loss formula falls as t^-1.5 and held 4.7%
  of its DC gain beyond 20 ns, so the model keeps 80 ns of it.
- The full-scale case first scaled whole pulses, which drove tap 2 to full
  scale too and hid the planted fault. It now lifts only the main cursor of
  the top four codes.
- Under the planted tap DAC sign fault at ff_cold, training reached its
  tracking state with all three taps at +29. The DFE fed itself, the slicers
  stuck at one rail and half the model's decisions were wrong, yet its eye
  read 172 mV, because the eye was taken on the model's own decisions and
  a stuck slicer still separates ones from zeros. The model then stopped,
  since no received word could be placed for the latency. The eye is now
  taken with the sent bits fed to the taps, as in an error-free DFE. Where
  every decision is right this is the same figure; under the fault it reads
  -153 mV. A training that fails or a word stream that cannot be placed is
  now a result: the model prints its figures with ``trained`` and leaves out
  the latency it could not measure.
- At an instant before the start of the pulse record the link generated
  bits only up to the last one that reached the instant, so the sample's own
  bit was read before it was sent and every sample counted as a zero. The
  centre search then found an eye open for more than one UI. Bits are now
  generated up to the sampled one at least.
- At a fifth of the nominal swing the lane reached tracking with every
  decision 0, the taps at -11 and the summer held down by the DFE, and
  reported a trained lane. The logic now detects a shut eye (status bit 11)
  and never tracks with it.
- A legal ``majority_words`` of 255 never reached tracking, since the signal
  check ended before the level could climb. The check now follows the
  majority length.
- Training at tt failed at 200 to 240, 300 and 340 mVppd of EMF and held at
  260, 280, 320 and 360, so a bisection for the sensitivity landed anywhere
  from 232 to 358 mVppd. Code 0 of each sweep started its level at 32,
  far above its main cursor below about 350 mVppd, so every data-1 sample
  fell below it, the taps walked negative as the level fell, and the false
  lock was kept for its large level. Code 0 now starts at ``min_level``,
  where its signal check leaves it, and every swing from 200 to 800 mVppd
  trains. The model still finds the sensitivity by steps down from the
  nominal EMF, then bisection.
- The first shut-eye watch missed a DFE that sustains its own pattern after
  the swing falls in TRACK (taps near 18, -23 and 6): no word was all 1 and
  data-1 samples still fell below the level. Every decision there follows
  the sign that the taps alone give from the three before it, which in
  healthy tracking holds for about half the bits, so a word of 16 such
  decisions is now stuck too. A ratio of the taps' sum to the level could
  not tell the two apart, since code 0 at the nominal swing trains with the
  same ratio.
- At ``majority_words`` 255 code 4 came out ineligible, because its level,
  carried in from code 3 below its eye, climbs one step in 261 word clocks
  and no data-1 sample fell below it for 64 words. That case now counts only
  while the level's last move was not up.
- The model's statistical eye at tt is 207 / 219 mV against a PRBS7 eye of
  294 / 303 mV on the same 64 ns records, and the 18 dB stretch estimate
  moved from -1770 (one PRBS7 period, 9 ns records) to -592.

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
- At ss_cold the lane made 15 errors. The clock delay had been chosen at tt,
  and the clock buffer is about 240 ps slower at ss_cold, so the slicers
  sampled late. The bench clock delay is now the model's instant less the
  clock path measured at each corner on the lane's loads, and ss_cold runs
  error-free.
- ngspice's setup grows faster than the device count (one threshold DAC
  1.5 s, four 9.5 s, the old whole lane 137 s). Each block-run deck is set up
  once in a pipe-mode ngspice process and changed with ``alter``.
- ``bypass=1`` sent the operating point of the decks without clocks to
  ``vbn`` of 0.05 V with 237 mA from the supply, and it moved the lane's
  summer samples by 41 to 64 mV. It is used only in the DC sweeps, after an
  operating point without it, and checked against that point at code 0.
- Code pins driven by B sources stopped the transients at the first time
  point, so the DC sweeps have their own deck with B sources.
- A 1 GΩ open path behind the channel's T line, and 100 nF of coupling on
  the front-end EMF, stopped transients at the pad diode. They are 1 MΩ and
  10 nF, which moves the tt pulse at code 0 by 1.8 mV of 374 mV.
- A 10 ps step ceiling stopped the clocked lane deck with a time step too
  small at the pad diode. The lane runs with a 20 ps ceiling and forces time
  points at every sampling instant. Against a tt run with a 5 ps ceiling and
  the default truncation tolerance, the 127 eye samples moved by at most
  3.33 mV (``make lane-step-check``). Those two runs were made without
  signoff's ngspice start-up file, so without the kit's compatibility mode
  (hsa) that CI uses; the target now passes that file, and the comparison
  has not been rerun.
- Because the pads are AC-coupled, a level held from the start reaches the
  summer as zero, and the first offset searches ran into the end of their
  window. Steps and staircases are now built as changes.
- An aperture from the EMF step times came out at 300 ps, from the finite
  summer edge. The summer's crossing times are compared instead, taken after
  the kickback of the slicers.
- With ``bypass=1`` single points of the full DAC sweeps settled at the
  code-0 output (threshold code 19 at tt, tap code -24 at ss_cold, dozens at
  ff_cold), and nothing caught them. The sweeps now run without ``bypass`` on
  a grid of codes (every code near zero, the binary carries and full scale),
  interpolated within 0.08 LSB of a full sweep, and a table must be monotonic
  and agree with the operating point at code 0.
- Each of the 21 clocked block runs spent two thirds of its time finding its
  operating point by gmin stepping. Guesses for every node, from one
  operating point of the same deck, let each run solve its own in a few
  iterations. The model bench fell from about 10 to 5 CPU minutes at tt, and
  the clocked figures moved by under 0.3 ps.
- ngspice 45 crashed (segfault) once in the model bench at ss_hot, in the
  front-end pulse transient that followed the channel pulse transient in the
  same process, after its sources had been altered; the same runs of the lane
  bench passed, and a rerun passed. Each pulse path now runs in a process of
  its own.
- Most DC sweep points failed to converge from their neighbour, and ngspice
  then tried a solve from scratch, which never converged, before gmin
  stepping. ``option noopiter`` skips that attempt. The tables are
  bit-identical and the sweeps about a quarter faster.
- The clocked deck's first operating point, with guesses for only part of
  the nodes, took 15 s at tt. With ``noopiter`` it takes 7 s and every node
  voltage is the same.
- Search decisions were read 1.1 ns after the clock edge, although the
  outputs settle by 530 ps at ss_cold. They are read at 800 ps now, with the
  same bisection. Tap settling for taps 1 and 2 and the deserialiser run's
  tail were shortened in the same way. The model bench took 14% less CPU at
  tt and 11% less at ss_cold, with its parameter file unchanged.
- The tt training sits on a tie between equaliser codes 12 (level 42) and 11
  (level 41). Pulse records scaled by 1.0001, or offsets moved by 16 µV,
  flip it, which moves the instant by 2.1 ps and the eye by 1.2%. Any change
  to the block runs shows up there first.
- A ±6 mV offset staircase instead of ±8 mV moved the ss_cold odd offset by
  2.1 mV, because the pick of fewest contradictions fell in another gap. The
  staircase stays at ±8 mV.
- The pad-referred front-end records carry about 1 mV rms of step-size
  error: a 20 ps ceiling against 10 ps gives 0.93 mV rms. Forced time points
  after each step with a 200 ps ceiling ran 3.5 times faster but moved them
  by 0.9 mV rms, so they are not used.
- The first lane runs outside signoff left out signoff's ngspice start-up
  file. Without its compatibility mode (hsa) the tt eyes came out 272 / 292
  mV against 283 / 291 mV, and the 1.6 Vppd eyes 521 / 555 mV. Runs outside
  signoff now point ``SPICE_USERINIT_DIR`` at the file that signoff wrote.

Large swing
~~~~~~~~~~~

The lane ran once at tt with the transmitter's EMF at 1.6 Vppd (±400 mV at
the core, design review L3), by ``make lane-large-swing``. The block runs
and their records stay at 0.8 Vppd. The model sees the larger EMF through
its pulse and front-end records doubled, a linear estimate, and the
transistor lane through its EMF source alone.

.. list-table::
   :header-rows: 1

   * -
     - 0.8 Vppd
     - 1.6 Vppd
   * - PRBS errors in 127 bits
     - 0
     - 0
   * - Summer eyes even / odd (mV)
     - 283 / 291
     - 544 / 581
   * - Summer peak (mV)
     - 337
     - 627
   * - Main cursor (mV)
     - 178
     - 345
   * - Trained code, taps 1 / 2 / 3
     - 14, 1 / -15 / -8
     - 14, 4 / -29 / -14

- The main cursor is 0.28 dB compressed and the summer peak 0.63 dB, from a
  least-squares cursor fit on the recorded summer samples. The precursor
  shrinks by a third and the second postcursor by 11%.
- What cursors -1 to 3 leave unexplained stays at 6.1% of the main cursor at
  both swings, so compression adds no ISI beyond what the DFE removes.
- The taps come from the linear model, which puts tap 2 at -29 of 31 and
  over-cancels the compressed second postcursor by 14 mV. Taps trained on the
  transistor pulse would sit near -24 (an estimate from the samples, not a
  run). Tap 2's headroom at this swing at the slow corners is not measured.
- This is one tt run with the codes of the RTL at commit f53d308. The other
  corners, a lane run with taps trained on the transistor pulse and the AMI
  comparison at this swing were not run.

- The first lane bench at ss_cold with the new summer and tap DACs, the
  package and the decoupling made 5 error bits that disagreed with the
  summer less the error slicer's level by 7 to 15 mV, all in the first 40
  compared bits. The summer outputs' common mode rose by 60 mV over the
  run's first 150 ns, and the equaliser's with it, because vbn, kicked by
  19 mV when the bench clock started, recovered with about 80 ns: the bias
  unit met its gate through 3.6 kΩ, chosen when vbn carried about 3 pF, and
  the tap DACs' long units now put 12 pF of gate on it. With about 100 Ω
  there, a replay of that run's first 60 ns held vbn within 0.1 mV and the
  summer's common mode within 10 mV, and ``cal_release`` at tt read 65.8 ns
  against 66.8 ns before (limit 80).

Supply
------

- With the lane fed through the package (1 nH and 0.5 Ω) and no decoupling
  in any cell, the on-chip supply moved by 93.5 mVpp over the compared bits
  at tt, mostly at 1.6 GHz and its harmonics from the two clock edges of a
  period, and the summer eyes came out at 273.7 / 310.0 mV against
  281.6 / 303.0 mV on an ideal supply. Every switching cell now carries MOS
  capacitors from vdd to vss and the threshold DACs carry a damped share
  (248 pF in all, 125 pF of it through 7.3 Ω in each DAC). The same run gave
  4.6 mVpp and eyes of 278.5 / 304.9 mV, and the lane bench at tt gives
  4.4 mVpp.
- The first lane bench at ss_cold with the package stopped in the block runs:
  a tap sweep point went into gmin stepping, which added every node's gmin
  current to the lane's and pulled vdd down through the package's 0.5 Ω, and
  one step overflowed in the model of a threshold DAC's ``res_xhigh_po``
  (``3.1e+251, 2 out of range for ^``). Where the sweeps finished through the
  package they took 494 CPU s at ss_cold against 260 s on an ideal supply.
  At DC the package is only its resistance, and the codes move the lane's
  current too little to move its drop, so the sweeps now hold vdd at the
  operating point's value from the board's source with the package shorted.
  Every tap and threshold table stayed within 2.3 µV of the sweeps through
  the package, and the sweeps took 157 s at ss_cold.
- The next lane bench at ss_cold stopped at the error slicers' staircase at
  code 60 (the staircase does not climb and then fall: its highest sample is
  1 of 26). The first level came straight from rest, a jump of about
  320 mV at the summer, and its first sample read 8 mV above the next one,
  above the top of a climb that spans about 10 mV at that level. A replay of
  that run with the package, on an ideal supply and on the cells of 2cf4185
  gave the same first sample within 0.1 mV, so the margin was already thin
  and the package only moved the staircase's centre. Every staircase now
  takes its first level a clock period before it is read, in the same run
  length.
- The third lane bench at ss_cold stopped in the same search: an error
  slicer never switched both ways at threshold code 60 within six
  staircases. Through the package (3.8 mV of DC drop and 1.8 mVpp of ripple
  in those runs) the even error slicer switched above 350 mV at the summer
  and the odd one near 327 mV, where on an ideal supply they lay within
  about 6 mV. At that level the summer is compressed and a staircase covers
  only about 0.6 of its span, and the shared staircase, centred between two
  slicers that wanted to move apart, moved neither far. The two slicers now
  take a staircase each while their centres lie more than half a span
  apart, as the staircases at the trained codes already did, and a code may
  take ten staircases.
- The kit's MOS model is quasi-static, so a long MOS capacitor shows no
  channel resistance in ngspice and cannot damp the package resonance in
  simulation. The damping is a ``res_high_po`` in series with each threshold
  DAC's capacitor instead; its heads set most of the 7.3 Ω, so it is wide
  (w=80) and short.
- The first AC runs for the supply rejection asked for the held decisions by
  ``.nodeset`` on the latch outputs. The operating point fell into gmin
  stepping (16 s at tt), which lost the guesses and ended with every SR latch
  and tap latch at its balanced point (0.83 V on both outputs), so the tap
  pairs were half on. Holding the slicer clocks high and setting the
  threshold DACs to full scale did not decide the state either: a StrongARM
  that has regenerated keeps its state at DC whatever its input, and the
  solver still chose. The held state is now the operating point of a 2 ps
  transient with the decisions and the slicers' regeneration nodes as
  initial conditions, and each AC run starts from every node of it with the
  clocks and decisions written over it. Its operating point then converges
  without gmin stepping, and the run checks that every decision sits within
  0.18 V of its rail.
- Dropping the deserialiser from the AC deck, whose C2MOS nodes float with
  the clock stopped, did not help: the operating point then failed gmin and
  source stepping. Dropping the clock buffer made it take three minutes.
  Both stay in the deck, the clock buffer with its outputs on spare nets and
  the slicer clocks held by the bench.
- With every slicer clock held in one phase, the summer whose own slicers had
  regenerated showed 18.9 dB of rejection against 31.0 and 33.5 dB for the
  summer whose slicers were reset, at tt on the summer and tap DAC of
  2cf4185. That phase ends before the summer's next sample, so each summer is
  judged in the phase before its own sample (clk0 low for the even summer,
  clk180 low for the odd one).
- The decoupling devices carry the kit's mismatch parameters, so each
  mismatch sample of ``slicer_offset`` now draws different values for the
  devices after them. At tt the four samples read 7.75, 0, 1.25 and 4.75 mV
  against 0.5, 3.25, 6.75 and 1.5 mV before. The summer's differential ahead
  of the edge, which capacitors on the bench's ideal supply cannot move,
  spread over -26 to 51 mV against -22 to 24 mV before, so the samples are
  other draws and not other offsets. The 30-sample row at every corner was
  not rerun.
- Recorded lane runs with 50 mVpp of 100 MHz on the board's supply (``make
  lane-ripple``, from each corner's quiet lane run on commit 4139e0d's cells
  and the same block runs and training). At tt: no PRBS error in 127 bits,
  summer eyes 305.8 / 315.7 mV against 302.7 / 316.3 mV on the quiet supply
  (a loss of 0.6 mV at most), 58.0 mVpp on the on-chip supply against
  3.8 mVpp, no error-bit mismatch. At ss_cold: no PRBS error, eyes 445.3 /
  459.9 mV, 57.5 mVpp on the on-chip supply, and 3 error bits that disagree
  with the summer less the error slicers' levels measured on the quiet
  supply, whose switching moves with vdd; the latency could not be read
  (the words are not held at one delay after their bits). The quiet lane at
  ss_cold of that recording was stopped by its 45-minute time-out with five
  other runs on the machine, after its block runs, so its eyes and the eye
  loss there are not known.

Equaliser layout
----------------

- Every port came out shorted to every other and to the substrate. The li
  that ties each end dummy to the guard ring ran to the far ring side, across
  the whole row. It now runs to the near side.
- LVS refused the schematic while it still held the estimated wire loads,
  which are ideal capacitors. They are gone, since the extraction brings the
  real ones.
- The end dummies carried mcons with no met1 over them (1274 markers of
  m1.4). Dummies now stop at li, which ties them to the ring.
- The via2 arrays across the 2 µm supply trunks overhung the ends of buses
  that stopped 0.3 µm past the trunk's centre line, and later the trunk ends
  overhung the widened straps (via2.4a, met2.2, met3.4). Buses now run 0.3 µm
  past the trunk's edges and trunks past the widest bus.
- Magic's latch-up rules (LU.2, LU.3) flagged the middle of every 56 µm row,
  more than 15 µm from the ring. A tap strip now crosses the ring between
  every two rows. The strip above the last row of a region stood too close
  to the ring's implant (nsdm.1, psdm.1) and doubled its licon grid
  (licon.2), so the ring serves the last row.
- Six gate contacts were open for want of npc, which sat at the height of
  the widest device in the row. Each unit has npc over its own gate contact,
  now one strip along each run of units of equal width, because two facing
  single-finger units left 0.19 µm between their pads (npc.2).
- The first extraction peaked 1.10 dB at code 0 and 7.99 dB at code 15,
  against -0.10 and 9.14 dB on the schematic. With ABAB interdigitation the
  source strips of the two sides stood 0.3 µm apart in every gap, putting
  72 fF across the degeneration and 13.5 fF across the bandpass tails, which
  gave the bandpass pair gain at code 0. The pairs are ABBA common-centroid
  now, and the two sides' buses are kept apart by vss lines (9.9 and 4.9 fF,
  0.39 dB at code 0).
- Code 15 then peaked only 7.70 dB, because the bandpass gates (43 fF each)
  and the outputs (40 fF each) ran on 110 µm trunks from resistors placed
  above the PMOS. The input resistors now sit between the bandpass and
  feedforward pairs and the loads directly above the cascodes (21 and 29 fF,
  8.6 dB at code 15).
- The cal_leak row read 0.70 mV at ss_hot on the extracted equaliser, against
  0.002 mV on the schematic, through about 5 fF from each sum node to its
  output. The output trunks now run beside static ones (bandgate, cal), which
  gives 0.46 to 0.56 mV at the four corners (`signoff sim` of bench cal_leak).
- Magic writes one instance a finger, so the extracted equaliser had 256
  MOS instances against 30 in the schematic, and a ``slicer_offset`` sample
  took 27 s against 10 s. ``layout/merge_parallel.py`` merges the parallel
  fingers into multiplied devices (and drops the dummies, whose terminals
  are one net). The peaking at tt is the same to eight digits, and a sample
  takes 17 s.
- The CI run with the extracted equaliser took 156 CPU minutes against a
  budget of 150, and a ``slicer_offset`` sample still took 19 s against 13 s
  on the schematic. The 243 coupling capacitors between signal nets filled
  the matrix. The 159 of them under 1 fF (51 fF in all) now go to ground at
  both ends, which keeps each net's capacitance: a sample takes 14 s, the
  peaking moves by 0.004 dB and the return loss by none.
- ``bias_op`` probes the tails by their schematic names, which Magic's
  extraction renumbers, so the headroom row found no device. The merged
  devices now take the names of their schematic instances.
- ``compression`` at tt never finished under signoff (30 minutes against
  about 20 s elsewhere). With the extracted equaliser's capacitance the
  trapezoidal steps rang from the first picoseconds, through the source and
  the coupling capacitor, until the step fell to 5e-24 s. It happened only
  with signoff's ``ngbehavior=hsa``. The deck now integrates by gear, and
  the row holds at 0.55 to 0.66 dB at the four corners.
- At ss_hot the unbalanced step flipped the even slicer with the summer
  crossing 47 ps after the balanced one, not before it as a boxcar aperture
  requires, and the block runs stopped. Behind the extracted equaliser the
  summer edge is slower, and the slicer at ss_hot still regenerates on the
  input after its clock edge, so it weighs the input after the crossing.
  No boxcar about the instant fits that, so the aperture reads zero there,
  and the searches file keeps the crossings.

- The equaliser fails Magic's antenna check on one net. The cal input
  arrives on a met3 trunk 205 µm long that reaches only the two gates of
  the cal inverter (0.225 µm² in all), and its sidewall gives a ratio of
  1542 against 400 on metal3. No diffusion ties the net down (bench
  ``antenna``). The layout's tie-down diodes below mend it.
- The equaliser has 32 cut clusters over the kit's limit at 105 °C at every
  corner, each a single via or via2 cut. In operation the worst is
  forward_tail's via2 onto its trunk (0.758 mA at tt, 279% of 0.271 mA).
  With cal asserted the lift devices carry the tail currents, and
  forward_tail's single via1 at the PMOS row takes 0.840 mA (513% of
  0.164 mA) (bench ``cut_current``). The layout's via arrays below mend
  it.
- Magic prints each antenna violation on stderr while the lines around it
  go to stdout, so the two captured apart put the violations outside the
  report and the check read none. Magic's output is now one stream.
- signoff voided the antenna bench's figure because the command never read
  ``$SIGNOFF_NETLIST``. Both checks now compare the devices of their own
  Magic extraction with that netlist and fail if they differ, so each reads
  the layout that signoff extracts.
- The first balance of the equaliser's nets was off by 0.38 mA on
  forward_p and forward_n. ngspice reports a BSIM4 drain current with the
  sign of the device's own orientation, and half of Magic's fingers are
  written with drain and source swapped, so their currents cancelled. The
  check now takes the magnitude and lets the current enter whichever end
  stands higher.
- The net on the lowpass resistors' heads was found on no conductor. A poly
  resistor's contact region in Magic reaches 0.08 µm into the drawn body,
  and the net's first tile lay there. A net that starts inside a resistor
  body is now the head nearest to that point.
- The enable net was off balance by 41 nA at tt, the junction and bulk
  terms that the check leaves out. Currents below 1 µA (0.6% of the
  smallest limit a cut) are now neglected, and what is left of a net's
  balance leaves through one of its islands.
- Magic's own ext2spice writes a 1 µm² diode as area=1e+12 perim=4e+06,
  which the kit reads through its scale of 1u as 1e12 µm², so a tie-down
  diode leaked 2 mA at 1.8 V in the operating point and the check stopped.
  The tech file's SI factors are now divided out, as signoff's netlist
  already has them, and a diode's size is part of the device comparison.
- The first run took 23 CPU s for 13 s of wall time, as numpy's solver ran
  on several threads and a regular expression was matched against every
  vector of every operating point for each device. signoff's runs set one
  thread, and the currents are now indexed once a mode (5.5 to 7.9 CPU s a
  corner).
- Magic's antenna check (the kit's ``antennacheck`` in batch) found the cal
  line at a ratio of 1542 against 400 on met3: two trunks of about 205 µm
  reach the inverter gates, 0.23 µm² in all, and nothing else. The codes,
  cal and vbn reach only gates inside the block and will arrive on long
  routes, so each has an n+ diffusion diode in the substrate (0.5 by
  0.5 µm, under the diode marker and out of the LVT implant) stacked under
  its trunk at the bottom of the block. The check now reads no violation,
  and so does the project's ``antenna`` bench. bandgate, enable and
  bleedgate need none, since each holds a drain diffusion.
- The project's ``cut_current`` bench found 32 cut clusters over the kit's
  limit at 105 °C on the old layout, among them forward_tail's single via1
  into the lift device at 513% with cal asserted. Every strap now carries
  the via1 cuts that its strip's current needs at three quarters of the
  limit, drain straps widen into landings below the diffusion, and each
  trunk is as wide as the via2 array at its crossings needs (1.2 µm for
  forward_tail, 0.8 µm for the outputs, sum nodes, feedforward sources and
  the largest bandpass segment). The script asserts every array against the
  largest operating-point current of its device. The bench reads no cluster
  over at the four corners, and 70% at worst (the feedforward sources'
  via2 at ff_cold).
- The fill blockage was first drawn as whole-block rectangles on the kit's
  seven waffle-drop layers. Magic then extracted no device at all: its GDS
  reader paints the diffusion blockage over poly, so every gate was lost.
  The metal blockages gave 610 via.5a markers (a met1 blockage beside a
  via1 reads as a broken enclosure) and over 1,500 met3.3d and met4.5b
  markers (the blockage counts as wide metal). Each blockage now covers the
  block less its own layers and a halo round them (0.3 µm, 0.5 µm for met3
  and met4), which is how Magic writes it.
- The two halves of a split bus level (a net on the left, its twin on the
  right) overlapped in the middle and shorted sump to sumn and
  bandsource_p to bandsource_n (LVS: 26 nets in the layout against 28).
  Each half now stops 0.1 µm from the centre line.
- Wide drain landings left their via1 arrays 0.065 µm inside the end of a
  bus that reached only 0.2 µm past the strap centre (m2.4_a in KLayout,
  met2.5 in Magic). Buses now cover each landing's width.
- The first extraction of the mirrored layout put band_p 3.2 fF above
  band_n (11%): the lowpass cap's top-plate line crossed to band_p's trunk
  on the far side while the bottom plate reached band_n's trunk close by.
  The two lines of a cap between twins now reach about equally far; the
  bottom plate's line stops 4 µm short, which makes up the plate's own
  capacitance to the substrate (about 1 fF, 4% of the net).
- outp and outn still differed by 2.4%. The common-centroid loads had the
  outn strips at both ends, beside the dummies on vss. The loads and the
  degeneration now mirror with each twin in place from a half such as
  (dummy, n, p, p, n), which keeps both centroids in the middle and puts
  one strip of each side beside a dummy.
- The lowpass cap moved next to the block caps shortened the bandpass gate
  nets by 3 fF, but its bottom plate then left band_n 5.3% above band_p.
  It stays above the high-pass caps.
- The last bleed row's outer bus sat beside the nwell tap strip while the
  first row's sat beside a bleedgate bus, which put 1.5 fF more on sumn. A
  static vdd bus now lies under the last row.
- cal_release settled in 41.5 ns at tt against 33.9 ns before the redraw:
  vbn's trunk lay beside forward_tail and its port line beside cal, both of
  which fall when cal is released, and no longer beside enable, which had
  partly cancelled them (21 fF). vbn now has static trunks and buses on
  both sides and its port line lies away from cal's (37.8 ns).
- The circuit's four bandpass segments first went into one row of tails
  84 µm wide, which ran into the guard ring (DRC at x = ±29.75 and vbn
  shorted to vss). Bit 3's tails have a row of their own and bits 0 to 2
  share the next.
- With the segments' pairs three rows below the input resistors the gate
  nets carried 38 fF and code 15 peaked 7.96 dB on the extraction at tt.
  The pairs and switches now sit right under the resistors (27 fF, 8.16 dB).
- Split bus levels for the tails of bits 0 to 2, each side on its own half
  and swapped in a second row, left each bandsource net in two pieces (LVS:
  46 nets against 40), since the trunks on the far side, which serve the
  block caps, met no bus of theirs. The tails' source buses run the whole
  width again and join the two trunks of each net.
- Those buses, ordered p0, p1, p2, vss, n2, n1, n0, left bandsource_p0 and
  bandsource_n0 6.9% apart: a twin's trunk reached farther down the stack
  than its own. Every trunk of a differential net now runs as far as its
  twin's mirror image.
- Vss shields between every bandsource bus of the tails (for symmetry) made
  code 0 peak 1.002 dB at ss_cold on the lane's extraction, against the
  1 dB row (0.08 dB on the schematic): every femtofarad from a bandsource
  net to a static net gives the bandpass pair gain at code 0. The buses are
  now grouped by side with vss only at the ends and between the sides
  (0.89 dB). Wider gaps round the bandsource trunks gave 0.82 dB but 9.6 µm
  more width, and were left out.
- With the trunks widened, the nwell's tap ring no longer reached vdd (LVS:
  a well with five pfet bodies off vdd): the supply straps ended at the
  ring while the trunks now lay outside it. Straps now run out to their
  trunks.
- The lvt implant over the bandpass pairs and switches stopped 0.8 µm
  inside the ring, 0.1 µm past their row's end dummies' gates, against the
  0.18 µm that the kit's KLayout rules ask under lvtn.4b. The kit's
  manufacturing deck, which signoff runs, checks only lvtn's width and
  spacing, so signoff's DRC passed it; the kit's other KLayout deck, with
  its front-end rules switched on, found it. The implant now reaches the
  ring's inner edge (0.9 µm past those gates), which no row's gates can
  come within the rule of, and Magic's extraction is unchanged by it.
- An extraction of the layout mirrored about its centre line moved
  bandsource_p2 and bandsource_n2 from 0.19% to 2.24% apart with no change
  of geometry but the mirror, so Magic's extraction itself reads about 1%
  of left-right difference on those nets. The small array nets (9 fF) sit
  at 2.6%.
- ``merge_parallel`` oriented every merged transistor by the alphabetical
  order of its drain and source, so the input pair came out turned round
  (a probe of its vds read -0.376 V), and it merged the resistor segments
  with m, which ngspice outside its compatibility mode turns into twice the
  end capacitance (peaking 0.30 dB low at 800 MHz in a deck of the
  equaliser alone at code 15). Only transistors are merged now, in the
  order of the schematic device they match, and the resistors keep their
  segments. The merged and Magic's netlists agree within 0.003 dB there.
- The two decoupling devices have one size and one set of nets, so their
  128 fingers first merged into one device named after the second. Fingers
  of parallel schematic devices now fill each device's count in turn.
- The first run of the merge test after a layout change compared a stale
  merged netlist with a fresh extraction (8.65 against 8.75 dB): ``signoff
  extract`` alone does not remake the lane's merged copy, ``make extracted``
  does.
- The redrawn equaliser moved the IBIS file's C_comp from 957 to 951 fF at
  tt, so ``make ibis`` no longer reproduced the shipped file; it is
  regenerated.

Front-end records, IBIS and AMI
-------------------------------

- The front-end block run drove a full-swing pulse (0.8 V EMF) straight at
  the pads, which took the summers to 0.54 V at code 0 and 0.75 V at code
  15, beyond their linear range. The records came out 8 to 27% low, and the
  loss formula through them missed the channel run's main cursor by 19% at
  code 15. The run now uses 0.1 V steps of alternating sign (4.5% at tt).
- A code change 1 ns before each bit left a slow transient in the pulse
  records, and the rest level was read at the middle of the ramp, so the
  record areas moved from 0.155 to 0.206 between codes. A second run with
  the EMF at rest is now subtracted, and the rest is read 50 ps before the
  ramp. The bandpass undershoot recovers with a time constant of about
  3.6 ns, so the records run for 20 ns.
- A run at a 10 ps ceiling with the EMF at rest stopped with "timestep too
  small" at a code change. The 20 ps and 200 ps ceilings run cleanly.
- The pad-referred front end is the summer's step response divided by the
  pad's, in the frequency domain, with a raised-cosine guard from 6 to
  10 GHz. The guard has no phase, so the records start 100 ps early.
- The library counts bits from the start of the wave it is given, and the
  first comparison read an 83% height error until the pad wave started on a
  bit boundary.
- pyibis-ami's ``AMIModelInitializer`` fails when the sample interval or the
  bit time are given to its constructor as plain floats; they are set
  through its properties. Its ``initialize`` drops AMI_Init's return value,
  so the tests call AMI_Init through ctypes to see a failure.
- The IBIS generator first negated the current of the probe between drive
  and pin, which put twice the diode current into the GND clamp. ngspice's
  i(v) already flows into the pin.
- Building the GND clamp as the pin current less a conducting diode (2e7 A
  at 10 digits) lost the 20 mA of the leg. Each pad now has its own supply
  and ground sources, and each table is built from its own currents.
- Five significant digits in the clamp tables moved the impedance that a
  reader sees by 0.1%. They have seven.
- With the platform ``Linux_gcc_x86_64`` pyibis-ami warned and dropped the
  AMI model from the IBIS model. The format allows only 32 or 64 after the
  compiler, so the file names ``Linux_clang_64`` and ``Windows_clang_64``.
- The library built by the host g++ needed GLIBC_2.38 and GLIBCXX_3.4.30,
  so it would not load on the older Linux releases that SI tools run on.
  zig now builds it against glibc 2.17 with its own libc++ linked in and
  only the three AMI functions exported. Without a version script libc++'s
  ``operator new`` and ``delete`` were exported as well.
- zig also built the Windows DLL, but it compiles the whole mingw runtime
  first, which took 200 of the 321 CPU s of a clean build. Debian's
  mingw-w64 builds the DLL in 29 CPU s with libstdc++ and winpthread linked
  in statically, and it then imports KERNEL32 and msvcrt alone. The DLL
  cannot leave Verilator's ``sc_time_stamp`` as a weak undefined symbol, so
  the logic is built with ``VL_TIME_CONTEXT``.
- libc++ and libstdc++ draw different sequences from
  ``std::normal_distribution``, so a library built by zig would have trained
  on other noise than the model. The model's deviates are now drawn by the
  polar method written out, which repeats libstdc++'s sequence exactly
  (10^6 draws compared), and ties in the statistical eye's sort are broken
  by value. The golden data of the test configurations came out
  byte-identical from the g++ and the zig builds.
- AMI_Init's impulse went through the equaliser alone, so a statistical
  flow saw a third less eye than GetWave. The trained taps are now deltas
  at the start of their cursors' windows, which a half-volt symbol turns
  into the taps' steps. On PRBS7 the statistical eye at 1e-12 was still 11
  to 35% below GetWave's, because 127 bits never put the channel's long
  tail against one victim. Over the patterns that do, the two agree within
  9.1%, and Init's pulse summed over GetWave's own PRBS7 bits within 5.1%.
- check-ami keeps a string's quotes when it reads a test configuration's
  parameter file and then quotes it again, so ``(corner "tt")`` reached the
  library as ``""tt""`` and Init failed. The files give their values
  unquoted.
- The kit's ESD diodes carry an internal series resistor of under 1 nohm.
  Left in the clamp sweep, it stalled ngspice for over ten minutes at tt
  (0.22 s without it), so the sweep keeps ``rs_int=0`` and adds the path's
  real resistance (contacts, well, wiring) as resistors.
- ``make ibis`` wrote 975.6 fF for a committed 975.5 fF at ss_hot. The
  committed file predated the lumping of sub-femtofarad couplings in the
  extracted equaliser, which moved C_comp from 975.529 to 975.551 fF.
  C_comp is now printed in whole fF, and every figure is rounded as a
  decimal from nine significant digits.
- The pads, ESD and termination alone have 204 fF, a fifth of the input's
  957 fF with the equaliser and summers behind it. C_comp is taken from the
  whole input, as the return_loss bench sees it.
- Ten-nanosecond slots left each pulse record on the recovery of the code
  before it, about 2.7 mV low at 9 ns for codes 2 to 15, and a code change
  1 ns before the bit still had a slow residue that took up to 10% off the
  area (code 8). Each slot now gives its code change 6 ns and holds its pulse
  alone.
- Cut at 9 ns, the records missed a quarter of the pulse area. Through the
  board's 100 nF coupling the channel's step at the pads keeps rising until
  about 130 ns (tt) and then droops, and it is within 0.5% of that peak only
  after about 62 ns, so the records run 64 ns. A separate 200 ns step at a
  500 ps ceiling gives the peak. From 9 ns on, runs at a 500 ps ceiling stayed
  within 0.02 mV of the 50 ps channel run, and within 0.04% of the front
  end's 20 ps run, so the front-end records take their tails from long slots
  at 500 ps. During a pulse the 500 ps ceiling was 30 mV off, so the channel
  run keeps 50 ps throughout.
- Code 0's pulse area came within 0.83% of the front end's DC gain times the
  channel's at tt, but the peaking codes came out 2.3 to 2.7% short (3.6% at
  ss_cold). The front end's gain is taken from small steps, while the pulse
  is full swing: at code 15 the summer's area against the pad's is 1.3% below
  the small-step gain, and the pad's own area is 0.95% below code 0's. The
  check holds code 0 to 2% and the peaking codes to 5%, which still catches
  a record cut short.

Logic flow
----------

- OpenSTA read ``set_clock_latency -min/-max`` on clk100 as early and late,
  which skewed clk100 against itself by 0.34 ns and broke hold at the reset
  synchroniser. One latency at the middle of the range (0.43 ns) with
  0.17 ns of uncertainty between the two clocks covers 0.26 to 0.6 ns.
- The platform's full-adder map made slow ripple chains of the vote counts
  (-10.6 ns before placement). The flow leaves ``ADDER_MAP_FILE`` empty.
- The hold check of the 8:16 crossing used a clk200 edge at which the
  holding register never loads. A hold multicycle from clk200 to clk100
  moves it to the right edge.
- The stock reports give the worst slack over both corners only, so the
  final report step writes each corner's slack as well.
- Setup missed by 2.37 ns at the slow corner from logic depth in the
  word-clock loops. Register stages now sit in the LMS votes, the
  calibration counts, the PRBS error sum, the sequencer's end of wait and the
  CHOOSE fetch. Each stage holds one word sampled before a change, which is
  skipped, so no loop votes on a stale sign.
- Popcounts written as a chain of 16 additions stayed 16 adders deep after
  synthesis. Balanced trees gained about 1 ns.
- The register read ran through two 4:1 multiplexers and a sign-magnitude
  negation. A one-hot AND-OR read of records stored in sign and magnitude
  replaced it.
- The flop that marks clk100's high half fed 33 load enables on a
  half-period path and failed by 0.03 ns. The load is now predicted one
  clk200 period ahead.
- A hold margin of 0.1 ns put 1 ns delay cells on the rx ports, which broke
  the half-period setup path. 0.05 ns does not. Port buffering picked
  clkdlybuf4s15_1, so it is told to use buf_4.
- Pin access took about 6 CPU minutes a call, a third of it in rows of
  abutting cells. One site of padding beside every cell removed that part.
- Global routing filled met1 and met2 to about 46%, and detailed routing
  started from 3,700 violations. Layer adjustments of 0.5 and 0.3 cut that
  by about a quarter.
- About ten antenna violations appear only after detailed routing and cost a
  second pin access and reroute. A 20% margin at global routing did not
  prevent them.

- The detailed router searched every pin's access points again (about
  150 CPU s on two threads) after global routing had already stored them. Run
  with ``-no_pin_access`` from the same global route, its first pass gave a
  byte-identical violation report (2,926 markers) and its later passes the same
  counts, so the flow now passes it in ``DETAILED_ROUTE_ARGS``.
- With ``-no_pin_access`` in the stock arguments, the reroute after the
  post-route antenna repair stopped with DRT-0218 (guide not connected) on
  the ten nets that had new diodes, because the diodes have no access points.
  The stock repair is skipped (``SKIP_ANTENNA_REPAIR_POST_DRT``) and
  ``flow/antenna.tcl`` runs the same loop after the first pass, rerouting with
  pin access.
- A core utilisation of 25% with a placement density of 0.45 left the
  detailed router's first pass at 2,907 violations against 2,926 at 40%. They
  are pin-access conflicts on met1 spread over every cell type, not
  congestion, so the larger die (528 by 528 µm against 418 by 418 µm) saved
  only about a tenth of each pass and is not used.
- Keeping global routes off met1 (adjustment 0.8) cut the violations left
  after the router's third pass from 833 to 240, but setup slack fell from
  0.39 to 0.22 ns while clocks were routed on met3 and above. Clocks allowed
  on met2 as well brought it back to 0.34 ns.
- Antenna repair at global routing with diodes only and a 30% margin put in
  86 diodes and still left 3 violations after detailed routing (met3
  side-area ratios of 452 to 696 against 400), each at a gate other than
  those the global router had protected, because the detailed router builds
  another tree. The stock jumpers and diodes are kept, and the post-route
  repair still runs in most runs (3 to 10 nets).
- ``check_antennas -report_violating_nets`` left its report file empty and is
  deprecated. ``-verbose`` writes the ratios to the log instead.

Block runs
----------

- Run alone outside ``signoff sim``, the DC sweeps at ff_cold took 40 CPU s
  with 25 fallbacks, against 323 s and 188 fallbacks with the kit's
  compatibility mode (``ngbehavior=hsa``) that signoff uses. Any reproduction
  must set it.
- At ff_cold in that mode the tap sweeps' points fail from their neighbour
  and dynamic gmin stepping then fails too before true gmin stepping finds
  them. A larger ``itl2`` (400) took 946 s and a smaller one (10) 934 s, a
  ``gshunt`` of 1e-12 took 405 s and moved the tables by 0.1 µV, and holding
  the slicers' spare outputs, which sit at their metastable 0.837 V, changed
  nothing (400 s).
- Plain gmin stepping in ten steps (``gminsteps=10``) took 138 s, but moved
  several threshold sweep points by up to 0.36 mV; on the tap sweeps alone it
  took 95.5 s with the tap tables within 21 nV. It was not taken: the lone
  XSPICE gate of the tap DAC benches, put in the sweep deck, starts each
  sweep point from the last. At tt the sweeps took 110 CPU s against 916 s
  without it in the same standalone run (855 s in a model bench), with
  every tap table within 0.23 µV and every threshold table within 18 µV.
- The model and lane benches made the same block runs at each corner, which
  cost about 25 CPU minutes a corner each on the new cells with four or five
  runs on the machine. Both now step the front end at all sixteen codes, and
  whichever starts second at a corner waits for the other's copy, kept in
  the sign-off run's own folder under a digest of the models, cells, code
  and corner, and takes it with its decks pointed at its own folder.
- At ff_cold the channel pulse run at rest took about 400 CPU s against 33 s
  at tt. In a replay of its first 175 ns (337 CPU s) the solver crept
  through the first nanosecond in steps of about 0.5 ps while no node moved
  by more than 50 µV; the same deck without the altered source levels ran
  1.5 ns in 16 steps. The cause was not found, and it costs about 10 CPU
  minutes at ff_cold.

CI time
-------

- CI on 73c438a took 43 minutes of wall time and 217 CPU minutes on 8
  cores, against 30 minutes and 150 CPU minutes. The planted tap DAC fault
  reran the model bench at all four corners after every other run had
  ended, and the flow ran on two threads as the 137th of 158 runs, so it
  started 13 minutes in and ended last. The planted fault now names a
  model row at tt alone and reruns one model bench. It was the model eye at
  tt until the logic learnt to report a shut eye: under the fault the
  training now fails, the model leaves its eyes out, and the fault names
  ``model_trained_tt``. The tap tables first refused a table that rises with
  the code, which stopped the block runs under the fault with no figure at
  all. A DAC steered the wrong way is a fault of the circuit, not of the
  measurement, so the table is now kept as measured.
- The lane bench stepped the front end at all sixteen codes, although its
  searches use code 0 alone and the other codes feed only the model's 18 dB
  estimate. It now steps code 0 alone, and the model reads a parameter file
  with the front end at code 0 alone but refuses another channel on it.
  Every other record of the lane's parameter file at tt was the same to the
  last digit as the model bench's, and so were the trained codes.
- Every operating point of the slicer offset bench ends in gmin stepping
  after a failed direct attempt. ``noopiter`` skips the attempt: a sample
  took 12.9 s against 16.4 s, and all 120 samples of the four corners gave
  the same figures.
- The flow now routes on every core and places on two. Placement on eight
  threads took 448 CPU seconds against 53 on two for the same result, while
  detailed routing took 20 CPU minutes either way. nproc follows
  ``OMP_NUM_THREADS``, which signoff sets to 1 for every command, so the
  first CI of this change routed on one thread and was stopped.
- The block runs were first made to run side by side in every bench (the
  sweeps, the channel and front-end paths, and the clocked runs from a
  front-end run at code 0 of their own). A transient in a new ngspice
  process came out the same to the last digit as in a session after other
  runs, and the parameter file at tt was unchanged. That CI took 30.1
  minutes and 190 CPU minutes, and every run was two to three times slower
  than alone (a slicer sample 26 s against 12.9 s, ``tap1_loop`` 421 s
  against 130 s). On this machine processes beyond the cores cost CPU time
  of their own: sixteen slicer samples at once took 475 CPU seconds and 64 s
  of wall time, two groups of eight 264 CPU seconds and 42 s. The block runs
  now go side by side only when six cores are idle, as for the planted fault
  at the end of CI, and one after another otherwise.
- ``bypass=1`` on the lane's transient saved a quarter of its time at tt but
  moved eye samples by up to 3.8 mV and the pad before the preamble from
  0.0006 to 0.53 mV, so it is not used.
- Detailed routing starts from about 2,700 violations spread over the whole
  die, mostly met1 pin-access conflicts under other nets' met1 wires, and
  every routing window is redone in each of four iterations. No setting
  tried (cell bans, a global-route antenna margin, diodes alone, routing on
  met2 and above) brought it far from 20 CPU minutes.
- With all of this, CI on 693f24a took 24.3 minutes of wall time and 154.6
  CPU minutes on 8 cores (the flow 10 minutes, the planted faults 3), and
  every row's figure but the flow's slack equals the CI of 73c438a to the
  datasheet table's digits. The CPU time is still over its 150 minutes, and
  ``signoff/pending`` keeps it open.
- CI on 3c3ced6 gave the same rows in 12.9 minutes and 81.9 CPU minutes.
  The lane ran at 0.39 to 0.44 CPU s a bit there against 1.12 to 1.27 on
  693f24a, so the machine's own load about halves or doubles CI's CPU time.
- The 64 ns records, the warm clock run, the error slicers' staircases and
  the sensitivity search roughly doubled the block runs (204 to 432 CPU s at
  tt). The runs at rest at a 500 ps ceiling took back about 35 s a set. CI
  on e820d4b took 26.0 minutes and 137.8 CPU minutes (the lane's signoff run
  1490 s and 135.7 CPU minutes, the flow 7.2 minutes and 20.6 CPU minutes,
  the faults 224 s), within both limits, and CI on 860f7de 23.8 minutes and
  142.8 CPU minutes. The model bench at ff_cold ran last among the rows and
  set the wall time.
- The portable AMI build, the kit's tests and the lane's trained-code
  staircases with their forced time points added about 5 CPU minutes. CI on
  5dcc4ba took 151.9 CPU minutes (the lane's signoff run 147.6), and CI on
  7b7a8a1, which only left out the sensitivity search where no row reads it
  (about 1.4 CPU minutes), took 139.4 (134.8). The block runs' own CPU times
  moved by up to 10% between the two at the same corner. At ff_cold the DC
  sweeps take 150 CPU s against 40 s at tt, because 191 sweep points fall
  back to gmin stepping there.
- The same route (the same violation count at every pass) took 1,668 CPU s
  on eight threads in the sign-off bench against 1,309 s on two in a trial:
  the first pass 362 s against 265 s, the second 286 s against 211 s. The
  flow keeps eight threads for routing, because on two its wall time went
  from 12 to 18 minutes and it starts late in CI.
- CI on 43fc5a6, the first with the redrawn equaliser and the new summer and
  tap DACs, took 82 minutes of wall time and 484.6 CPU minutes, the lane's
  signoff run 472.1 of them, and failed; its test of the IBIS file failed
  as well, since the file had not been regenerated for the summer's lvt
  pair. With two other ngspice runs beside it, the model bench at tt then took 2,023 CPU s,
  855 s of it in the DC sweeps, against 432 s for all its block runs before
  the new cells.
- CI on c389a67 took 78.8 minutes of wall time and 492.3 CPU minutes, the
  lane's signoff run 480.7 of them, and ended in SIGNOFF FAIL for the lane.
  The block runs meant to be shared between the model and lane benches were
  made by both at every corner: the key hashed the whole netlist, and
  signoff heads each bench's netlist with a comment naming the bench. The
  key now leaves comment lines out (tested, not yet run in CI). The lane
  bench at ss_cold took about 40 minutes of wall time beside the other
  corners' runs, most of it in the error slicers' staircases (14 runs at
  ss_cold against about 6 at tt), past its old 45-minute time-out.

Crossed corners
---------------

Each block's shortest bench ran once at four crossed corners of
``benches/crossed.toml``, outside CI: ss_cold_hv (ss, -40 °C, 1.89 V, high
res and cap), ff_hot_lv (ff, 105 °C, 1.71 V, low res and cap), ss_hot_lowrc
(ss, 105 °C, 1.71 V, low res and cap) and ff_cold_highrc (ff, -40 °C,
1.89 V, high res and cap). No block stopped working and no row was missed.
The whole lane was not run at these corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_hv
     - ff_hot_lv
     - ss_hot_lowrc
     - ff_cold_highrc
   * - Peaking, code 15 / code 0 (dB)
     - 11.05 / -0.08
     - 7.02 / -0.53
     - 7.22 / -0.47
     - 10.63 / -0.46
   * - SDD11 (dB)
     - -17.1
     - -20.0
     - -19.9
     - -17.2
   * - Least margin above saturation (mV)
     - 234
     - 204
     - 154
     - 282
   * - Summer input with cal (mV)
     - 0.0012
     - 0.0015
     - 0.0008
     - 0.0022
   * - Settling after cal (ns)
     - 32.5
     - 31.5
     - 30.3
     - 33.2
   * - Compression at 1.6 Vppd (dB)
     - 0.52
     - 0.59
     - 0.67
     - 0.49
   * - Slicer decision at 10 mV (ps)
     - 241
     - 214
     - 305
     - 175
   * - Tap-one loop (ps)
     - 289
     - 248
     - 339
     - 215
   * - Taps 2 / 3 settled (%)
     - 98.8 / 99.8
     - 98.3 / 99.0
     - 99.6 / 99.8
     - 97.0 / 97.6
   * - Taps 2 / 3 held (ps)
     - 153 / 168
     - 135 / 134
     - 191 / 212
     - 105 / 110
   * - Clock duty clk0 / clk180 (%), skew (ps)
     - 50.43 / 51.11, 9.6
     - 49.74 / 50.12, 0.9
     - 49.50 / 50.14, 2.3
     - 50.16 / 50.50, 4.1
   * - Deserialiser wrong bits
     - 0
     - 0
     - 0
     - 0
   * - Tap DAC step / full scale (mV)
     - 2.31 / 70.3
     - 2.64 / 79.4
     - 1.88 / 56.5
     - 3.42 / 103.9
   * - Threshold DAC full scale / first step at the slicer (mV)
     - 744 / 5.73
     - 656 / 5.45
     - 552 / 4.41
     - 865 / 7.46

- At the low-RC corners the bandpass centre moves up, so the peaking at
  800 MHz falls to about 7 dB and the summer gain to 1.05 to 1.12.
- The tap DAC spans ±56.5 mV at ss_hot_lowrc against ±64 mV planned at
  ff_cold. Its units are those of the first design.
- The threshold DAC's first step reaches 7.5 mV at the slicer at
  ff_cold_highrc, which leaves about 4.5 mV of the 12 mV offset row for the
  rest of the trim residual.
- The crossed slicer_decision and tap1_loop runs used the threshold DAC from
  before its last change (the local mirror from a summer tail unit).
