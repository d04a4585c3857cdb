Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification, its locked limits and the plan. They worked concrete cases by
hand and reported only faults that they could show. A second reading of the
plan against the specification added S1 to S4. Every finding below changed the
plan, and each names the test or run that covers it, or the later part that
will bring that test.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Tap 2 taken from an edge flop: at the slow corners the kit's flop needs
       0.45 to 0.6 ns from clock to output, so the tap is only 50 to 70%
       settled at the sample and the eye loses 15 to 40 mV.
     - Blocks the eye and PRBS rows at slow corners.
     - Tap 2 comes from the summer's own half's SR latch. Tap 3 comes from the
       other half's SR latch through a level latch that is open while the
       summer's own clock is high. No edge flop is in a tap path.
     - ``tap1_loop`` prints the settling of taps 2 and 3 at the even sampling
       instant and their earliest change after it, as project rows.
   * - R2
     - The clock path through ``clock_buffer`` (0.35 to 0.6 ns) was in no model
       parameter, so the transistors would sample 0.2 to 0.9 UI away from the
       model's instant.
     - Blocks the model and AMI rows.
     - The model's pulse is taken at the summer output, the clock path is
       measured at each corner on the lane's loads, and the bench clock delay
       is the model's instant less the clock path (A1).
     - ``sampling_offset``, the model's instant against the centre of the
       transistor eye, as a project row of at most 0.1 UI at every corner.
       The clock-path search has a known-answer test (an added delay moves
       it by that amount).
   * - R3
     - A 6-bit threshold DAC (±252 mV) could not hold level plus trim at the
       top codes, and shrinks 17% at ``ff_cold``.
     - Blocks training at ``ff_cold``.
     - 7-bit magnitude, ±508 mV in 4 mV steps. A code whose level or tap is at
       full scale is not eligible.
     - ``threshold_dac`` has 7 bits; ``threshold_dac_step`` prints its step
       and full scale. The logic bench case comes with the logic.
   * - R4
     - The sweep ended holding the last code's taps, so a kept code below the
       top ran with taps 16 to 23 mV off.
     - Blocks the eye and PRBS rows when the bound on tap 1 bites.
     - The logic sets the kept code and adapts again before it tracks.
     - Logic bench cases with a bound below the top codes' tap one and with
       bound zero.
   * - R5
     - A transmission gate across the summer inputs during calibration leaked
       29% of live data, and the trim stopped on data.
     - Degrades margin unseen by any row.
     - ``cal`` turns both equaliser tails off. The summers stay biased with
       their inputs at the load level.
     - ``cal_leak`` prints the differential at the summer input with PRBS
       applied and ``cal`` asserted, as a project row of at most 1 mV.
   * - R6
     - The bandpass pair's offset reached the equaliser output at its full
       gain, 11 to 35 mV σ, outside calibration and changing with the code.
     - Degrades margin unseen by any row.
     - A MIM capacitor in series with the triode array between the split
       tails, so the bandpass pair has no gain at DC.
     - The capacitor is in ``equaliser``. ``make offset-mismatch`` runs
       equaliser and summer over 30 samples at codes 0 and 15: 1.29 mV σ at
       the equaliser output at tt.
   * - R7
     - ``clk100`` lags ``clk200`` by a divider delay that the flow's SDC did
       not see, so the 8:16 register could mix bytes.
     - Degrades margin unseen by any row.
     - The deserialiser launches on the falling edge of ``clk200``. The 8:16
       stage loads midway between ``clk100`` edges.
     - ``deserialiser_order`` checks the word order on transistors. The Icarus
       skew test (``logic_skew``) gives the same words with ``clk100`` 0.2 to
       0.8 ns late and ``rx_data`` changing 0.2 to 0.7 ns after ``clk200``.
   * - R8
     - The model bench had no row that a circuit slip could move, so the
       circuit fault would have landed on the slow lane bench.
     - Degrades CI time.
     - The model bench prints its own eye at every corner.
     - ``model_eye_even`` and ``model_eye_odd`` on the model bench at every
       corner. The planted tap DAC fault moves ``model_trained_tt``, the
       training at tt alone, so it reruns one model bench. Under the fault
       the DFE feeds itself, the logic reports a shut eye and the training
       fails, so the model prints ``trained = 0`` and leaves its eyes out
       (until 693f24a the fault moved the eye at tt, which read -358 mV).
       ``model_trained`` holds the training at every corner. CI prints the
       wall and CPU time of each part.
   * - R9
     - The 100 nF coupling has a 10 µs time constant, so a transmitter that
       starts on its first bit shifts the pad by about 190 mV for the whole
       run. 160 bits left no room for the pipeline.
     - Blocks the PRBS rows.
     - The transmitter holds zero differential until the first preamble bit,
       and the lane runs at least 180 bits.
     - ``lane`` prints the pad differential before the preamble as a project
       row, and runs 192 bits.
   * - R10
     - The first budget used a zero-phase dielectric term, so its precursor
       was too large and its tail too small.
     - Cosmetic.
     - Cursors recomputed minimum-phase, linear range ±350 mV.
     - The model's measured pulses replace the budget.
   * - S1
     - In a time-domain AMI flow, ``AMI_GetWave`` receives the unequalised
       waveform, so an equaliser that exists only in ``AMI_Init`` is never
       applied. The board tool would show the pad eye through the DFE, and
       the code sweep would change nothing.
     - Blocks the AMI rows for any user of GetWave.
     - The equaliser, switched by the logic's code, runs inside
       ``AMI_GetWave``. The AMI comparison feeds GetWave the unequalised pad
       waveform.
     - ``ami_eye_height`` and ``ami_eye_width`` on the lane bench, which
       feeds GetWave the lane's own pad waveform, and the GetWave tests of
       the library (one call over a whole wave, clock times read back).
   * - S2
     - IBIS clamp curves are DC sweeps of one pad. With the termination's
       centre tap held only by a weak bias source, the swept pad drags the
       centre tap, so the curve shows no 50 Ω and a board tool sees a nearly
       open receiver.
     - Blocks board use of the IBIS file.
     - The clamp sweeps drive both pins in antiphase about the common mode,
       so the centre tap stays put and each pin shows its 50 Ω leg to the
       common mode as straight clamp lines beside its ESD diodes. The file's
       impedance is checked against the ``return_loss`` circuit.
     - ``ibis_impedance`` (bench ``ibis_check`` at tt, ss_hot and ff_cold),
       and a test that the file parses in pyibis-ami's IBIS parser.
   * - S3
     - Training with an idle host transmitter: no sample has a data bit of 1,
       so LMS never updates, every code records its starting level, and an
       arbitrary code is kept with no flag.
     - Blocks the eye and PRBS rows after a start with no signal.
     - A code becomes eligible only after a minimum count of data-1 samples
       and above a minimum level. With no eligible code a flag is set and the
       sweep repeats.
     - The logic bench case with no signal at start, then signal (A5).
   * - S4
     - ``tap1_loop`` measured only the settling to the other summer, so a
       result of 610 ps would pass although the next slicer's aperture and the
       clock skew push the loop past one UI.
     - Blocks correct sign-off of the tap-one loop.
     - ``close_ps`` is the measured settling plus the next slicer's aperture
       and the clk0 to clk180 skew, all measured at the corner and held to the
       unchanged 625 ps.
     - ``tap1_loop`` prints the sum and its three parts. The aperture is the
       latest arrival before the clock crossing that the next slicer still
       resolves, found with sixteen copies of it. The skew is that of the
       bench's clock drivers; ``clock_duty`` measures the clock buffer's own.

Review of the first lane
------------------------

The first lane was read as a designer would read it at a review: every cell,
the lane deck and the block decks, and the waveforms of a 180-bit run at tt.
Short decks were run at the four corners and at ff with 1.71 V and 105 °C,
and 20 ns cuts of the lane deck were run with one change each to find where
the CPU goes. A later reading of the changed plan added A1 to A5.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The slicer benches held the slicer input at a fixed 1.40 V, but the
       summer output sits between 1.29 V (ss_hot) and 1.53 V (ff_cold), so
       the trim search and the threshold DAC step were judged at an operating
       point the lane never has.
     - Blocks the slicer offset row at the corners.
     - Every slicer bench is driven from a summer instance with its tap DACs,
       fed by the equaliser at that corner.
     - ``slicer_offset`` (30 samples) and ``threshold_dac_step`` at every
       corner with the summer as the driver.
   * - L2
     - ``cal`` grounded the equaliser's tail gates. On release they
       recharged from ``vbn``, which fell from 0.880 to 0.804 V at ss_cold
       and took about 10 word clocks to recover, so LMS would adapt on a
       collapsed summer.
     - Blocks training at the slow corners.
     - The tail gates stay on ``vbn``, each block decouples ``vbn`` locally,
       and the sequencer waits ``cal_settle`` word clocks after ``cal``.
     - ``cal_release`` prints the settling of ``vbn`` and the summer current
       as a project row at every corner. A logic bench case checks the wait.
   * - L3
     - With an EMF of 1.6 Vppd at code 0 the summer output was 0.9 to 1.2 dB
       compressed, and the lane was only run at 800 mVppd.
     - Degrades margin unseen by any row.
     - The summer runs 1.4 mA with 500 Ω of degeneration.
     - ``compression`` prints the compression at every corner as a project
       row of at most 1 dB. ``make lane-large-swing`` ran the lane at tt with
       an EMF of 1.6 Vppd: 0 errors in 127 bits, summer eyes 544 / 581 mV,
       main cursor 0.28 dB compressed (design notes, Large swing).
   * - L4
     - The equaliser's feedforward tail had 37 mV above saturation at
       ss_hot and its bleed reference 14 mV at ss_cold.
     - Degrades margin at the slow corners.
     - At least 50 mV above saturation on every tail and mirror.
     - ``bias_op`` prints the least margin in both ``cal`` states as a
       project row at every corner.
   * - L5
     - ``tap3_hold`` measured the kickback balance of the reference summer,
       not tap 3.
     - A row that can pass or fail for the wrong reason.
     - Tap 3 is measured at the tap latch output with the clock loads of
       the lane.
     - ``tap1_loop``'s ``tap3_hold``.
   * - L6
     - The lane had 3 fF on each clock and 6 fF on the equaliser outputs, so
       the clock path would be measured on the wrong load.
     - Degrades the model's clock-path figure.
     - Estimated wire loads on every net between cells in the lane deck,
       and the same loads in the block benches.
     - The model's clock-path block run uses the lane's loads.
   * - L7
     - The lane cost 6.8 CPU s a bit, most of it in the deserialiser's kit
       cells and the DAC sources, so CI could not hold the model bench and
       the faults within 30 minutes.
     - Degrades CI time.
     - A hand-written deserialiser and DACs with fewer devices, and the
       default ``trtol``.
     - The lane prints ``cpu_seconds_per_bit`` at every corner. CI prints
       the wall time of each part.
   * - L8
     - Eye samples interpolated between time points 20 ps apart during the
       slicer kickback were up to 11 mV off a 5 ps reference.
     - The model eye row would compare against a figure with its own error.
     - Bound the interpolation error, forcing time points at the sampling
       instants if needed.
     - One recorded comparison against a 5 ps, default-``trtol`` run, in the
       design notes.
   * - A1
     - The model's pulse ends at the summer output, so adding the summer
       delay to the bench clock delay would sample 0.07 to 0.10 UI late at
       the slow corners.
     - Blocks the instant, model eye and AMI rows.
     - The bench clock delay is the model's instant less the clock path,
       with nothing added.
     - ``sampling_offset`` at every corner, and a known-answer test of the
       delay arithmetic.
   * - A2
     - A cal steering pair in series with each equaliser tail would drop 28
       to 45 mV where the feedforward tail has 37 mV to spare.
     - Blocks the headroom row and degrades peaking at ss_hot.
     - Nothing in series with a tail. A cal-gated device from ``vdd`` lifts
       each pair's source node so both pairs cut off while the tails run.
     - ``bias_op`` in both ``cal`` states, and ``cal_release``.
   * - A3
     - Every model parameter is referred to the transmitter EMF, but an AMI
       receiver's input is the pad voltage, so reusing the EMF front end
       would halve the AMI eye through a second divider.
     - Blocks both AMI rows.
     - The AMI front end is the response from the pad voltage to each
       summer output at every code, from a block run that drives the pad
       through 50 Ω with no channel.
     - ``test_init_reproduces_model_pulse``: AMI_Init on the pad impulse of
       the project's channel gives the model's summer pulse within 10% at
       its peak (5.1% at tt).
   * - A4
     - The AMI rows include ss_cold, which no IBIS typ, min or max column
       carries.
     - Blocks the AMI rows at ss_cold.
     - A model-specific parameter ``corner`` selects tt, ss_hot, ss_cold or
       ff_cold, from parameter files shipped beside the library.
     - The lane bench loads the shipped library with its own corner for the
       AMI rows at tt, ss_hot and ss_cold, and a library test checks that
       each corner reads its own file.
   * - A5
     - With the transmitter idle, sign-sign LMS grows the taps on noise
       until the DFE feeds itself, so every code looks alike and one is kept
       on noise.
     - Blocks the eye rows after a start without signal.
     - A code is eligible only after a minimum count of data-1 samples and
       a level reached with the taps held at zero. With none eligible the
       logic flags it, holds code 0 with zero taps and sweeps again.
     - The logic bench case with no signal at start, then signal.

Review of the signed-off lane
-----------------------------

The signed-off lane was read again as a design review would read it, with
short decks and small programs at one corner at a time, and channels the
project had never run. V1 to V8 and V22 to V25 below concern the model, the
logic and the lane's measurements, and V9 to V12 the AMI kit and the IBIS
file. V13 to V17 concern the equaliser's layout and the project's own
antenna and current checks, V18 to V21 the front end's and the DFE's
circuits, V26 the supply, and V27 the clock pins' description.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The pulse records stopped 9 ns after the source bit, where the
       channel's step at the pads is at 94% of its final value, so a
       quarter of the tail was missing and the model's eye was flattered.
     - Misleads the model eye, the stretch rows and the lane's phase.
     - The records run 64 ns. Through the board's 100 nF coupling the step
       at the pads rises until about 130 ns, and it is within 0.5% of that
       peak only after about 62 ns. Each code's slot now has 6 ns for its
       code change to settle and holds its pulse alone (design notes,
       Model records).
     - The block runs fail unless the channel's step is within 0.5% of its
       peak at the record's end, and unless each pulse record's area equals
       the front end's DC gain times the channel's, within 2% at code 0 and
       5% at the peaking codes (``check_pulse_areas``, with tests of a
       known answer, a factor of two and a garbled record). Every run
       writes each record's area error to ``pulse_checks.txt``.
   * - V2
     - Eye, bathtub and rate were taken over one PRBS7 period, which
       averages the long tail away.
     - Misleads the stretch rows.
     - Every margin, bathtub and rate is statistical: the distribution of
       the residual ISI over the whole record from the trained cursors,
       convolved with the stated Gaussian noise and averaged over the
       Gaussian jitter of the instant. The PRBS7 eye of the compared bits
       stays for the comparisons with the transistors
       (``eye_prbs_even_mv``, ``eye_prbs_odd_mv``).
     - Known-answer tests in ``model_test`` on a pulse of five cursors, one
       of them 40 UI late, against every pattern in closed form: the eye
       with and without noise, the rate, the bathtub width at two noise
       levels, jitter against an independent integration, tap sign and
       settling, a missing cursor and twice the amplitude. The model eye
       rows and both stretch rows are statistical in CI.
   * - V3
     - The odd summer's records were the even one's, and the odd–even
       clock skew was read but never used.
     - Misleads the model eye and the AMI rows.
     - Each half samples its own records at its own clock path (the model's
       instant plus the clock path difference), in training, in both eyes
       and in the AMI library's GetWave.
     - Tests that a change to the odd records, or to the skew, moves only
       the odd eye, and a change to the even records only the even eye.
   * - V4
     - A legal ``majority_words`` of 128 or 255 never reached tracking,
       because the signal check ended before the level could climb.
     - Blocks training for legal register values.
     - The signal check lasts up to 128 × (``majority_words`` + 6) word
       clocks.
     - Logic bench case ``majority_255``.
   * - V5
     - Full scale was judged from each code's last sample, so a tap that
       sat at full scale for most of tracking went unflagged.
     - Degrades margin unseen.
     - A code is at full scale when the level or a tap sits there for more
       than an eighth of its adaptation. In tracking the same count sets
       ``full_scale_tracking`` (status bit 12).
     - Logic bench cases ``full_scale_in_tracking`` and
       ``full_scale_count``.
   * - V6
     - A signal that appeared during a sweep left the early codes
       ineligible, so the code was chosen from part of the sweep.
     - Degrades margin unseen.
     - A signal check that passes after a failed one in the same sweep
       restarts the sweep once, and sets ``sweep_restarted`` (bit 13).
     - Logic bench case ``signal_mid_sweep``: the kept code equals that of
       a clean start.
   * - V7
     - At a fifth of the specified swing the logic reached tracking with
       every decision 0 and the DFE holding the summer down, and reported a
       trained lane. No sensitivity was stated.
     - Misleads. Blocks use at small swings.
     - A word whose decisions are all 1, whose data-1 samples never put
       the error slicer below the level (while the level is not climbing),
       or whose 16 decisions all follow the sign that the taps alone give,
       is stuck, and 64 stuck words shut the eye: the code is not eligible,
       and in readaption or tracking ``shut_eye`` (bit 11) is set and the
       logic waits and starts again. Code 0 of a sweep starts its level at
       ``min_level`` instead of 32, which kept a false lock at code 0 and
       made training fail at some swings between 200 and 340 mVppd.
       The model prints ``sensitivity_mvppd``, the least EMF from which
       every swing up to the nominal trains and is estimated error-free at
       1e-12 with 1 mV rms noise and 2 ps rms jitter, and AMI_Init reports
       an untrained lane in its message and returns ``trained 0``.
     - The project row ``sensitivity`` (at most 400 mVppd) at every corner.
       Logic bench cases ``shut_eye`` (a tenth of the swing shuts, a fifth
       trains with its eye open, a swing dropped to a tenth in tracking
       leaves it) and ``swing_range`` (every swing from 200 to 800 mVppd in
       20 mVppd steps trains). A pyibis-ami test of AMI_Init on a
       tiny impulse.
   * - V8
     - The model took a NaN noise or jitter, read a file named as a pulse
       as a step, and accepted records of two samples. The lane script
       read a failed training's rate as a figure.
     - Misleads.
     - Options are checked, ``--channel step:FILE`` names what it reads and
       refuses a response that returns to zero, and a record must reach
       5 UI past its peak and end below a tenth of it. A training that
       fails prints ``trained = 0`` and leaves out every figure that
       depends on it, so every row on those figures fails. The lane bench
       then stops before the transistor run.
     - C++ and pytest tests for each bad input, for a failed training in
       the model and in ``benches/lane.py``, and for the 18 dB run that
       gives no rate when its training fails.
   * - V9
     - The AMI library needed GLIBC_2.38 and GLIBCXX_3.4.30, so it could not
       load on RHEL 8 or 9, SLES 15 or Ubuntu 22.04, and there was no
       Windows library.
     - Blocks the AMI model for most board teams.
     - zig (PyPI) builds the Linux library against glibc 2.17 with libc++
       linked in, and Debian's mingw-w64 builds a Windows x86-64 DLL from
       the same source with its runtimes linked in. Both export the three
       AMI functions alone. The model draws its noise by a written-out
       polar method, so every C++ library trains on the same noise.
     - ``tests/test_ami_kit.py`` reads the Linux library's symbol versions
       (nothing above GLIBC_2.17, no GLIBCXX or CXXABI, no C++ runtime
       needed) and the DLL's imports (KERNEL32 and msvcrt) and exports,
       with known answers on small libraries that it builds, and
       pyibis-ami loads the Linux library from a copied kit. Neither
       library has run on its target system, since neither is here.
   * - V10
     - AMI_Init's impulse carried the equaliser but not the DFE, so a
       statistical flow saw 35% less eye than GetWave at 14 dB.
     - Misleads board teams.
     - Each trained tap is a delta at the start of its cursor's window, the
       unsettled part two cursors on, so the returned impulse gives the
       taps' steps for a half-volt symbol.
     - ``tests/test_ami_eyes.py`` on impulses that the loss formula gives
       at 10, 14 and 18 dB and at 14 dB with a 15% echo: Init's
       statistical eye at 1e-12 is within 0.7, 6.4, 9.1 and 1.1% of
       GetWave's eye over the patterns that put every cursor against a
       victim, and Init's pulse summed over a PRBS7 stream within 2.4 to
       5.1% of GetWave's eye on it. A test with a known post-cursor shows
       the tap in Init's pulse.
   * - V11
     - The corner data were found only beside the library, no build left a
       folder to hand over, the returned parameters were undeclared, the
       corner was not the IBIS corner, and a misspelt parameter fell back
       to tt silently.
     - Blocks ordinary use.
     - ``make ami-kit`` leaves ``build/ami-kit/paceq_rx`` with the .ibs,
       the .ami, both libraries, the corner data and the test
       configurations. The .ami lists the corner data as
       Supporting_Files, which the library reads from DLL_Path or beside
       itself. ``corner`` follows the IBIS corner (typ tt, min ss_hot,
       max ff_cold) and ``corner_name`` names ss_cold. Every returned
       parameter is declared Usage Out. An unknown name, value or a
       garbled string fails AMI_Init with a message, and no clock time is
       negative.
     - pytest: the kit from a copied folder (pyibis-ami and check-ami),
       DLL_Path from another folder, each IBIS corner and ss_cold by name,
       seven misspelt or garbled strings, the declared outputs against
       those returned, and a front end whose first instant lies within
       half a UI of the wave's start.
   * - V12
     - The clamp tables reached -4.1e7 A at -1.8 V, the max column did not
       span -Vdd to 2·Vdd, and ``make ibis`` did not reproduce the
       committed file.
     - Misleads; a simulator can fail to converge.
     - The sweep puts each ESD diode's path resistance (its contacts, the
       well to its guard ring and the wiring, from the kit's sheet and
       contact values) in series, 13.6 and 49.7 ohm at tt. The tables run
       from -1.92 to 3.78 V. Figures are rounded as decimals and C_comp is
       given in whole fF. The file is IBIS 8.0 with a Windows executable
       and two AMI test configurations at tt.
     - ``tests/test_ibis_generate.py`` regenerates the file and compares it
       byte for byte, and bounds every entry by the junctions' 0.28 A (the
       largest is 0.131 A). check-ami passes both test configurations from
       a copied kit in ``make test``, and fails on a changed golden sample
       or missing corner data.
   * - V13
     - The equaliser's cal line, a 205 µm met3 trunk onto the two gates of
       the cal inverter with no diffusion on the net, read a ratio of 1542
       against 400 in Magic's antenna check. signoff runs no antenna rules.
     - Blocks tape-out.
     - An n+ diffusion diode (``diode_pw2nd_05v5``, 0.5 by 0.5 µm) in the
       substrate under the trunk of each net that reaches only gates and
       arrives on a long route: cal, vbn and the four codes. bandgate,
       enable and bleedgate already hold a drain diffusion. The project
       runs its own antenna check on every drawn block
       (``layout/antenna_check.py``: Magic's ``antennacheck`` with the kit's
       rules on the flat layout, every line of its report read).
     - The project row ``antenna_violations`` (0 violations). It read 1
       (cal, metal3, 1542 against 400) on the old layout. Tests: a gate on a
       long met1 and met2 line fails on both layers with the ratio its
       geometry gives, the same gate with a tie-down diode passes, and a
       missing Magic, a run without a report and a garbled line each fail.
   * - V14
     - Every DC path in the equaliser changed layer through a single via2 or
       via cut: forward_tail carried 0.758 mA through one via2, the outputs
       and sum nodes 0.542 mA, the bandpass sources 0.513 mA, and each
       cascode drain 0.271 mA through one via. With cal asserted the lift
       devices took 0.840 mA through one via (513% of the limit at 105 °C).
     - Blocks tape-out (electromigration).
     - Every contact and via array is sized for the largest DC current of
       its device over the four corners, both cal states and codes 0 and
       15, at three quarters of the kit's limit a cut derated to 105 °C by
       Black's equation (0.565 of the kit's figure at 90 °C; licon takes
       mcon's, since the kit gives none). The project's own check
       (``layout/current_check.py``) places every device current of Magic's
       extraction on the drawn diffusion or resistor head and solves
       Kirchhoff's laws over each net's shapes and cut clusters.
     - The project row ``cut_overcurrent`` (0 clusters over the limit at
       every corner; the worst is at 70%). It read 32 clusters over on the
       old layout. Tests: a resistor between a driven port and ground
       carries its known current through every cluster, one via fails and
       two pass, clusters of 1 and 3 cuts share a current as 1 to 3 in both
       orders, and a missing techlef line, operating point or device place
       each fail.
   * - V15
     - The routing was not mirrored, and the extracted p and n nets differed
       by 11% (feedforward sources), 8.6% (array) and 5% (inputs, outputs).
     - Degrades margin slightly.
     - Trunks in mirrored slots, each with its twin or a static net on the
       other side, mirrored bus orders, caps' tabs alike, every trunk of a
       pair as long as its twin's.
     - The project row ``pair_balance`` prints each of the 14 pairs'
       mismatch of extracted capacitance and the worst (2.6%, against at
       most 3%), with tests of its reading.
   * - V16
     - ``merge_parallel`` put m on res_high_po, whose end capacitance then
       doubles outside ngspice's compatibility mode, and turned the input
       pair round (its vds read -0.376 V).
     - Latent; misleads a later bench.
     - Only transistor fingers are merged, in the drain and source order of
       the schematic device. Resistors keep their segments.
     - ``tests/test_merge_parallel.py``: merged and Magic's netlists in the
       default mode agree within 0.003 dB at 800 MHz (against 0.01 dB), and
       the input pair's vds reads +0.376 V.
   * - V17
     - No fill blockage over the analog core, li-only substrate strips
       (about 380 Ω at their middle), and load and degeneration centroids
       5 µm apart.
     - Degrades matching after chip fill.
     - The kit's fill-blockage layers over the block, met1 with an mcon at
       every licon on the substrate strips, common-centroid loads and
       degeneration, and the ports at the edges facing their neighbours
       (inputs at the bottom, outputs at the right, codes, cal and vbn at
       the left).
     - DRC and LVS in the equaliser's configuration; the layout figure.
   * - V18
     - Driven as the row reads, through both pads, their board capacitors
       and pad cells on Magic's unlumped extraction, the cal leak was 0.71 to
       0.86 mV at an EMF of 800 mVppd and 1.43 to 1.71 mV at 1.6 Vppd. It is
       capacitive: the cut-off pairs pass the input to their source and
       drain nodes, which couple onto the outputs.
     - A met row that fails as stated.
     - A PMOS of 16 µm across the equaliser outputs, gated by ``enable``, so
       it conducts only while cal is asserted. The outputs still rest at the
       supply under cal, so the slicers are trimmed at the same common mode.
     - ``cal_leak`` and ``cal_leak_large`` (at most 1 mV each) in the
       equaliser's configuration at every corner, on Magic's extraction,
       both pads in antiphase through their board capacitors at both swings.
       Tests run the deck's measurement on known leaks.
   * - V19
     - At code 0 a tap DAC's two idle halves were swapped between outp and
       outn at every decision, so their unit mismatch became a random tap of
       3.6 mV σ (tt) and 3.9 mV σ (ss_cold) for tap 2, 5.2 mV σ for all
       three, with non-monotonic steps in 2 of 12 samples.
     - Degrades margin unseen.
     - A clear bit's current goes to the summer's ``idle`` node, and a fixed
       pair beside the tap pairs splits it between the outputs, so it never
       passes a decision's pair. The units are w=1.95 l=4 (1.3 mV σ of
       threshold), 31 of them and a dummy placed common-centroid.
     - ``tap_dac_mismatch``, 30 fixed-seed samples at every corner:
       ``tap1_flip_code0`` to ``tap3_flip_code0`` (σ at most 1 mV) and
       ``tap_dac_step_largest`` and ``tap_dac_step_smallest`` (every step of
       each sign of the three DACs within 0.5 to 1.5 of the sample's own
       full scale over 31).
   * - V20
     - The headroom row was judged at the operating point only. At the
       1.6 Vppd peak at ss_hot a summer tail was 8 mV into triode.
     - A met row that fails at the signal's peak.
     - Shorter and relatively wider tail units (w=3.2 l=0.3) and an lvt main
       pair, which lifts the sources by its lower threshold. Widening the
       tails alone cannot lower Vdsat, because they share vbn with the bias
       unit.
     - ``compression`` prints the least Vds less Vdsat of every tail and
       mirror of both summers and their DACs over the 1.6 Vppd transient, as
       the project row ``headroom_peak`` (at least 50 mV, every corner).
   * - V21
     - Codes 8 to 15 spanned 1 dB, code 1 already peaked 2.8 dB at tt, and
       code 0 peaked 0.88 dB at ss_cold. The binary array degenerated one
       bandpass pair, whose own 1/gm and series MIM saturated the gain.
     - Degrades range.
     - Four split-tail bandpass segments weighted 1, 2, 4 and 8, each
       switched by its code bit through its own triode switch and series
       MIM. Their gains add, so the bandpass gain is linear in the code.
     - ``equaliser_ac`` prints the peaking at every code. Project rows
       ``peak_step_largest`` (at most 1.5 dB at tt), ``peak_step_smallest``
       (at least 0.2 dB at tt) and ``peaking_zero_magnitude`` (at most 1 dB
       at every corner), with tests of the deck's measurement.
   * - V26
     - Every bench drove vdd from an ideal source and no cell decoupled vdd
       to vss. Fed through a package of 1 nH and 0.5 Ω, the lane's own clock
       buffer and slicers put 93.5 mVpp on the on-chip supply at tt, mostly
       at 1.6 GHz, and moved the summer eyes by 8 and 7 mV. The summers
       rejected the supply by only 14 to 25 dB from 0.8 to 2 GHz, because the
       tail of the conducting tap device followed the decision's high level,
       and the threshold DACs' reference pair was decoupled to vss while the
       summer outputs hang from vdd.
     - Degrades margin unseen.
     - The lane bench and every block run feed vdd through the package from
       the board's source at the corner's vdd, and the energy row reads the
       board's current. The clock buffer, deserialiser, slicers, tap latches
       and bias carry 123 pF of MOS capacitors from vdd to vss, each
       threshold DAC 31 pF through 7.3 Ω, so that the four resistors damp
       the package resonance, each summer 15 pF and the equaliser 30 pF. The
       threshold DACs' reference pair is decoupled to vdd. Both tails of a
       tap are balanced by four keep-alive units that hold the idle pair on,
       a cascode on a quiet, filtered gate keeps the DAC off the tails, and
       vbn carries 1 pF in each summer.
     - The project rows ``supply_rejection`` (at least 26 dB from 1 MHz to
       2 GHz, AC runs of the lane at the trained codes with the slicer
       clocks held before each summer's sample and every decision at 1 and
       at 0) and ``supply_ripple`` (at most 40 mVpp on the on-chip supply
       over the compared bits), at every corner. ``make lane-ripple`` runs
       the lane with 50 mVpp of 100 MHz on the board's supply against the
       same lane without it, ``make supply-impedance`` plots the supply's
       impedance and the rejection, and ``make summer-supply`` runs one
       summer with its DACs and latches at every decision state. Tests of
       the peak to peak, the rejection (worst of both orders, band edges, a
       factor of 2), the impedance against a known network, the eye loss,
       the held decisions and the decks.
   * - V22
     - The clock path and the odd–even spacing were measured 1.25 ns after
       the bench clock started, while the clock buffer's self-bias was
       still moving (-20.6 ps of spacing at ss_cold, against -2.2 ps after
       30 ns).
     - Degrades the instant row unseen.
     - The block runs make one run of 31.25 ns of running clock, and every
       clocked run holds its state as initial conditions, with the clock
       continuing in phase. The lane sends its first preamble bit at 32 ns.
     - At tt and ss_cold the clock paths from the held state agreed with a
       run that first ran 31.25 ns literally within 0.10 ps. ``clock_duty``
       prints delay and spacing at the first edges, after 30 ns and their
       spread over the lane's window.
   * - V23
     - The error slicers were seen only through their DAC's table, and the
       lane never saved the error words.
     - Hides a class of faults (a swapped threshold pair).
     - Each error slicer's switching level is found through the slicer by a
       staircase that climbs and falls back at codes 0, 20 and 60, read at
       the sampling instants that the searches give. They switch 9 to 20%
       above the DAC's table. The model interpolates them, and the lane
       saves ``error0..7``.
     - The project row ``error_word_mismatches``: error bits against the
       sign of the summer less the measured level, where the two differ by
       more than 5 mV, with each error slicer's level measured at its
       trained code on time points forced about the instants (design notes,
       Slicers). Tests of the count (a flipped bit, a sample within 5 mV,
       swapped halves and levels, a slip), of the staircase's two legs, of
       the forced grid and of a swapped threshold pair.
   * - V24
     - ``slicer_offset`` set the previous decision with pull-downs, so its
       previous-decision shift was mostly the summer's tap-2 imbalance, and
       the model's tap tables subtracted code 0.
     - Misleads.
     - The previous decision comes from a regeneration one clock period
       earlier in the same run, and the bench prints the summer's part of
       the shift apart from the slicer's own. The tap tables are half the
       difference between the two decisions at every code. The real
       regeneration showed up to 16 mV of slicer hysteresis at the slow
       corners, which pushed two samples over the offset row. Equalisers
       across both node pairs during reset bring it to 2 to 3.5 mV (design
       notes, Slicers).
     - ``slicer_offset`` at every corner (30 samples),
       ``previous_decision_slicer_mv`` and ``previous_decision_summer_mv``.
   * - V25
     - The lane's word alignment was free, so a slip of the whole stream
       passed, and its latency was never compared with the model's.
     - Minor.
     - The lane compares its own pad-to-word time with the model's
       prediction from its parameters, in whole bits.
     - The project row ``latency_difference`` (zero bits at every corner),
       and a test that a one-bit slip gives 1.
   * - V27
     - clkp placed at ``instant_ps``, as the datasheet read, samples 359 ps
       late at ss_hot, and the model's PRBS checker never locked.
     - Misleads.
     - The pins and AMI rows give the bench clock and the clock path.
     - The shipped corner data's clock paths.
