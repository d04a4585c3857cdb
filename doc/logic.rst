Training logic
==============

The training logic is synthesisable SystemVerilog in ``rtl/``, with the top
module ``paceq_logic``. The 8:16 stage runs on clk200. Everything else runs on
the word clock clk100: the training sequencer, the slicer offset calibration,
sign-sign LMS of the three taps and the error-slicer level, the PRBS7 checker
and the register block. ``rst_n`` is asserted asynchronously and released by a
two-flop synchroniser in each clock domain, and every output is known once
reset is released.

Every DAC control (eq_code, the taps, the four thresholds and cal) is a flop
on clk100, so a decision inside the logic reaches the analog blocks one word
clock later.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Width
     - Clock
     - Use
   * - clk200, clk100
     - in
     - 1
     -
     - From the deserialiser. clk100 is clk200/2 and toggles 0.2 to 0.8 ns
       after a clk200 rising edge.
   * - rst_n
     - in
     - 1
     - async
     - Asserted asynchronously, released synchronously inside.
   * - rx_data, rx_error
     - in
     - 8
     - clk200
     - First bit received in bit 0. Even bits come from the even slicers.
       Sampled on clk200 rising.
   * - reg_addr, reg_wdata, reg_write
     - in
     - 6, 16, 1
     - clk100
     - Register access. A write takes effect at the clk100 rising edge.
   * - reg_rdata
     - out
     - 16
     - clk100
     - Combinational read of reg_addr.
   * - eq_code
     - out
     - 4
     - clk100
     - Equaliser code.
   * - tap1, tap2, tap3
     - out
     - 6 each
     - clk100
     - Sign (bit 5, 1 is negative) and magnitude (bits 4:0).
   * - threshold_data_even, threshold_data_odd, threshold_error_even,
       threshold_error_odd
     - out
     - 8 each
     - clk100
     - Sign (bit 7, 1 is negative) and magnitude (bits 6:0).
   * - cal
     - out
     - 1
     - clk100
     - Equaliser pairs off during calibration.
   * - word, word_valid
     - out
     - 16, 1
     - clk100
     - Received word, word[0] the first bit.

The top module has two parameters. ``LEVEL_START`` (32) is the level
register's reset value and the level held through calibration and
RETRY_WAIT. ``SETTLE_WORDS`` (5) is the number of words ignored after each
trim step, each LMS move and each load of the LMS, besides the word held in
the calibration's count stage or the LMS vote stage.

8:16 stage
----------

The deserialiser launches rx_data and rx_error on clk200 falling edges. The
stage registers each byte on clk200 rising and joins two bytes in a 16-bit
holding register. The holding register loads on the clk200 rising edge at
which clk100 then falls, midway between clk100 rising edges, and a clk100
register takes it half a word clock later. The clk100 capture therefore has
half a word-clock period of setup margin plus the clk100 lag, and half a
period less the lag of hold margin.

To find that edge the stage samples clk100 as data on clk200 falling, where
it is 1.7 ns or more from any of its own edges. When clk100 is high there,
the next clk200 rising edge is the midway edge. Because clk100 toggles every
clk200 period, the sample at one falling edge is the inverse of the sample
at the next, so a clk200 rising flop predicts the load one period ahead.
The half-period path from the falling-edge flop then ends at that one flop
and not at the enables of the whole holding register. This puts the
following requirements on the clocks and the data:

- clk100 must change at least a setup time before clk200 falls, so any lag
  from zero up to about 2 ns after clk200 rises is accepted, and the lag of
  0.2 to 0.8 ns qualifies at every corner. A simulation may change clk100 in
  the same time step as clk200 rises, before or after the clk200 flops.
- rx_data and rx_error must be stable across the setup and hold window of
  clk200 rising. A launch on clk200 falling, or 0.2 to 0.7 ns after clk200
  rising, both qualify and give the same words.
- The flow's SDC declares clk100 as generated from clk200 with the divider
  delay as source latency. The path from the clk100 pin to the flop on
  clk200 falling is then timed as data, with at least 1.7 ns of margin on each
  side.

A word appears on ``word`` half a word clock (plus the clk100 lag) after its
later byte is sampled on clk200, and one word clock after its earlier byte.

Sequencer
---------

The sequencer state is status bits 3:0. Waiting states count word clocks
against their own register, and a wait of N lasts N word clocks (at least
one). The end of a wait is registered one word clock ahead, so a limit
written during a wait takes effect one word clock late.

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - Action
     - Leaves for
   * - 0
     - RESET
     - Safe outputs (eq_code 0, taps 0, thresholds 0, cal 0). Clears the
       trims and the status flags, and loads the start level.
     - CALIBRATE
   * - 1
     - CALIBRATE
     - cal asserted, taps and eq_code 0. Trims the four slicers in turn.
     - CAL_SETTLE when all four toggled, FAIL on a trim at full scale or on
       cal_timeout
   * - 2
     - CAL_SETTLE
     - cal released, waits cal_settle.
     - SWEEP_SETTLE at code 0
   * - 3
     - SWEEP_SETTLE
     - Sets the code with zero taps and waits code_settle. Then checks for a
       signal by adapting the level alone from zero, for at most 128 level
       steps.
     - SWEEP_ADAPT when the level reaches min_level or the check times out.
       SWEEP_SETTLE at code 0 when the check passes after a failed one, once
       a sweep.
   * - 4
     - SWEEP_ADAPT
     - Loads the level and taps that the previous code ended with, runs the
       LMS for adapt_words, then records the code.
     - SWEEP_SETTLE at the next code, CHOOSE after code 15
   * - 5
     - CHOOSE
     - Fetches the 16 records one per word clock and compares each a word
       clock after its fetch, then takes the kept code in one more.
     - READAPT, or RETRY_WAIT when no code is eligible
   * - 6
     - READAPT
     - Sets the kept code with its recorded level and taps, waits
       code_settle, then runs the LMS for adapt_words.
     - TRACK, or RETRY_WAIT on a shut eye
   * - 7
     - TRACK
     - LMS runs unless freeze is set. The PRBS checker runs.
     - RETRY_WAIT on a shut eye, else stays
   * - 8
     - RETRY_WAIT
     - Code 0 with zero taps, waits retry_wait.
     - SWEEP_SETTLE at code 0
   * - 9
     - FAIL
     - Safe outputs. The sequencer stays here until a restart.
     - stays
   * - 10
     - IDLE
     - Entered from any state when enable is 0. Safe outputs.
     - RESET when enable is 1

A write of 1 to control.restart sends the sequencer to RESET from any state.
Control.enable keeps its written value, so a restart is a write of 0x0003.

Calibration
-----------

Calibration runs with cal asserted and the taps at zero, so no data reaches
the summers. While cal is asserted the error thresholds carry their trims
alone, without the level, because the error slicers are trimmed about zero
input like the data slicers. The slicers are trimmed in the order data even,
data odd, error even, error odd, each from trim 0:

- After each step, SETTLE_WORDS words are ignored. A new trim reaches the
  word register only through the output flop, the slicer, the deserialiser
  and the 8:16 stage, about four word clocks, and a count over older words
  would carry the loop past the offset.
- The ones among the slicer's eight samples of a word are counted in a
  register stage of their own, to keep the popcount out of the step logic.
  The word held in that stage at a step was sampled on the old trim or
  slicer and is ignored as well.
- The slicer's eight samples in each of the next cal_step_words words are
  counted. More ones than zeros steps the trim up, otherwise down.
- The slicer is done at the first step whose direction differs from the one
  before. That step is not taken, so the trim stays where the majority first
  changed sides and ends within one step of the offset from either side.
- A step that reaches +127 or -127 sets cal_fail and trim_end. A slicer that
  takes cal_timeout word clocks without a toggle sets cal_fail and timeout.

One step costs SETTLE_WORDS + 1 + cal_step_words word clocks (8 at reset),
so a trim needs 1016 word clocks to reach full scale. cal_timeout is 1024 at
reset so that a slicer stuck at one value ends on trim_end rather than on
the time-out.

Sign-sign LMS
-------------

Every bit k of a word whose data decision d(k) is 1 gives one vote to the
level and to each tap. The level vote is +1 when the error sample e(k) is 1
and -1 otherwise. The vote of tap j is +1 when e(k) equals d(k-j) and -1
otherwise. The bits d(k-1) to d(k-3) follow the bit order of the word and
reach back into the previous word. After majority_words counted words the
level and the taps move one step by the sign of their vote, with no move on
a tie. Taps clamp at +31 and -31, the level at 0 and 127.

The votes of each word are registered before they are summed, so the
popcounts and the step logic take a word clock each. After a window in which
anything moved, the next SETTLE_WORDS words are ignored for the same reason
as in calibration, and so is the word held in the vote stage at the move,
because it left the slicers before the move and would vote with a stale
sign. With majority_words at 4 a vote takes 10 word clocks, so adapt_words
at 1024 allows about 100 steps at each code. The count of data-1 samples in
the counted words saturates at 65535 and serves the eligibility check.

Sweep and choice
----------------

At each code the logic first looks for a signal. With the taps held at zero
it adapts the level alone, starting from zero, and the check passes as soon
as the level reaches min_level. Each level step takes majority_words + 6
word clocks (the counted words, the skipped words and the word in the vote
stage), so the check lasts at most 128 times (majority_words + 6) word
clocks. Any min_level can then be reached with every legal majority_words,
and a check that has not passed by then fails, so the code is not eligible.
We need this check because sign-sign LMS on an idle line grows the taps from
noise until the DFE feeds itself with a self-sustained pattern, and the
level then rides on that pattern and passes min_level at every code. With
zero taps an idle line leaves the level near the noise. On a line with a
signal the check costs about 10 word clocks per level step, so about 90 word
clocks a code with min_level at 8.

A check that passes after a failed one in the same sweep means that a signal
appeared during the sweep. The sweep then starts again at code 0 with the
start values and sets sweep_restarted, so a code is never kept from the part
of a sweep that saw the signal. This happens once a sweep, because on a long
line the lowest codes can fail their checks with the signal present, and a
second restart would then never end. sweep_restarted is cleared when a new
sweep starts after CAL_SETTLE or RETRY_WAIT.

The full adaptation of the first code of a sweep starts with the level at
min_level, where its passed check leaves it, and zero taps. Each later
code starts from the values the previous code ended with. The last word
clock of SWEEP_ADAPT takes no vote, so the record holds exactly those
values. At the end of each code the logic records its level, its taps, its
eligibility and its full-scale flag:

- The code is at full scale when the level is 127 or any tap is +31 or -31
  for more than adapt_words/8 word clocks of its adaptation, or at its end.
  A tap that dithers between 30 and 31 is caught even when its last value
  is 30.
- The code is eligible when its signal check passed, its count of data-1
  samples is at least min_ones, its level is at least min_level, it is
  not at full scale and its eye is not shut at the end of its adaptation.

CHOOSE then scans the records from code 0 to 15:

- Among eligible codes with abs(tap1) at most tap1_bound, the one with the
  largest level is kept. Levels are whole steps, so codes whose levels
  differ by less than a step are equal, and the lowest of them is kept.
- If codes are eligible but none is inside the bound, no_code is set and the
  eligible code with the smallest abs(tap1) is kept, again the lowest code on
  a tie.
- If no code is eligible, none_eligible is set, the lane holds code 0 with
  zero taps for retry_wait word clocks, and the sweep starts again.

READAPT then loads the kept code's recorded level and taps, waits
code_settle and adapts for adapt_words before TRACK, so the kept code never
runs with taps from another code.

Shut eye
--------

At a small swing the DFE can feed its own decisions into a stuck state. The
taps then hold the summer on one side of the data threshold, every decision
takes one value and the LMS, which only counts data-1 samples, has nothing
left to vote on. The logic therefore watches every word from the vote
stage. A word is stuck in any of three cases:

- All its data decisions are 1.
- None of its data-1 samples has the error slicer below the level, which
  includes a word of all 0. This case counts only while the level's last
  move was not up, because a level still climbing to the eye looks the same:
  at majority_words 255 a level step takes 261 word clocks, and a code whose
  level was carried in below its eye shut it after 64 words and was not
  eligible. A summer held above the level still shuts the eye once the level
  has climbed to full scale.
- Every one of its 16 decisions follows the taps, that is, takes the sign
  that the three taps alone put on the summer from the three decisions
  before it. A decision whose history makes the taps cancel follows neither
  way, so zero taps never make a word stuck.

64 stuck words in a row shut the eye. The count starts again at every load
and start of the LMS.

- A code whose eye is shut at the end of its adaptation is not eligible.
- When no code is eligible and a code of that sweep ended with its eye shut,
  shut_eye is set along with none_eligible.
- A shut eye while READAPT adapts, or in TRACK, sets shut_eye and sends the
  sequencer to RETRY_WAIT, so it never stays in TRACK with a shut eye.
- shut_eye is cleared by RESET and on entry to TRACK.

A lane is trained when it is in TRACK with neither cal_fail nor shut_eye.
An idle line also sets shut_eye with none_eligible, because its decisions
are stuck at one value once the taps grow from noise. On the 14 dB channel
at tt a tenth of the nominal swing sets it, and the nominal swing never does.
A fifth of the nominal swing trains, with the eye open by about 20 mV at the
trained settings.

The third case catches a DFE that sustains a pattern of its own. When the
swing falls to a tenth in TRACK, the LMS moves the taps to about 18, -23 and
8 while the level falls to 26. The sum of the taps then outweighs the main
cursor at the summer, and each decision is set by the three before it. Those
words hold both decision values and some data-1 samples below the level, so
the first two cases never see them. The eye is shut by about 100 mV, half
the decisions are wrong and prbs_lock is lost.

A comparison of the taps' sum with the level does not separate this state
from a healthy one. At code 0 on the nominal swing the taps sum to 33 steps
against a level of 18, about 84 mV against 83 mV at the summer, with the eye
open. That is the same ratio as in the stuck state, because a DFE is meant
to cancel a first post-cursor as large as the main cursor. The decisions
themselves do separate the two. On a line with data about half the bits
follow the taps, while in the self-sustained state all of them do.

We measured with the bench's settings on ``model/params/tt.txt``, with
1 mV of noise, counting the bits and the words whose 16 bits all follow the
taps at each word clock.

.. list-table::
   :header-rows: 1

   * - Swing, of nominal
     - State
     - Level
     - Taps
     - Bits that follow
     - Longest run of words that follow
   * - 1.0
     - TRACK
     - 37
     - 6, -12, -5
     - 0.495
     - 0
   * - 0.5
     - TRACK
     - 19
     - 2, -6, -2
     - 0.494
     - 0
   * - 0.2
     - TRACK
     - 8
     - 1, -2, -1
     - 0.495
     - 0
   * - 0.2
     - SWEEP_ADAPT, all codes
     -
     -
     - 0.499
     - 1
   * - 0.1, dropped in TRACK
     - TRACK
     - 26
     - 18, -23, 8
     - 1.000
     - 8191 of 8192

With the third case the lane leaves TRACK 70 word clocks after the swing
falls to a tenth, and 90 word clocks after it falls to 0.15 of nominal.
A fall to 0.2 was already caught by the first two cases, after 126 word
clocks, and falls to 0.25, 0.3 and 0.5 keep the lane in TRACK with
prbs_lock, as before. Started at a tenth, the sweep sees runs of up to 380
such words at some codes, which were already not eligible. The bench gives the
same results in every other case as without the third case.

The follow test needs the sign of the taps' sum for each of the eight
histories. Four sums serve all eight, because a complemented history has
the opposite sum, and their signs are registered from the taps. The word
path gains an XOR, one 8:1 select per bit and a 16-bit AND ahead of the
stuck_word flop, about as deep as the popcounts that feed the vote flops
from the same word. We have not run the flow on this change, so the slack
under Verification is from before it.

Like the first case, the third assumes data with transitions, such as the
PRBS7 of training. A repeating pattern that the taps happen to predict for
64 words, such as 1010 with a large positive tap 1, would shut the eye as well.

Swing range
-----------

At a small swing the first code of a sweep used to start its adaptation
from LEVEL_START. With the level far above the main cursor, every data-1
sample falls below the level. The taps then walk negative while the level
falls, and the code settles near level 19 and tap1 -13 with the eye shut.
That record can be eligible and has the largest level, so CHOOSE keeps it
and READAPT ends on a shut eye, sweep after sweep. When it is not kept, the
next codes still start from its values, and at the lowest swings the whole
sweep stays in that state. Whether training failed therefore depended on
small differences in the records, and success was not monotonic in swing.
The first code now starts from min_level, where its signal check has just
put the level, and no longer from far above its main cursor.

We ran the link model on the tt block runs, with the pulse and front-end
records scaled to each swing from 200 to 800 mVppd in 20 mV steps, with
1 mV of noise and 2 ps of jitter. The bench's swing_range case runs the same
swings through the link amplitude on ``model/params/tt.txt`` and asks for
TRACK at the first sweep and a PRBS lock without errors.

.. list-table::
   :header-rows: 1

   * - Run
     - Fails from LEVEL_START, mVppd
     - Fails from min_level, mVppd
   * - Link model, scaled block runs
     - 200, 220, 240, 300, 340
     - none
   * - Bench swing_range
     - 200, 220, 360
     - none

With the change every swing from 200 to 800 mVppd trains, so success is
monotonic in swing over that range. In the link model the lane trains down
to 140 mVppd. At 100 and 120 mVppd no code passes the eligibility check and
the sweep repeats.

Full scale in tracking
----------------------

In TRACK the logic counts the word clocks at which the level is 127 or a tap
is +31 or -31, from the entry to TRACK. More than adapt_words/8 of them set
full_scale_tracking, which stays set until RESET or the next entry to TRACK.
The lane keeps tracking, since the eye can still be open with one tap
clamped, but its margin is below what the records promised.

PRBS7 checker
-------------

The checker runs in TRACK only and follows x^7 + x^6 + 1, where bit n is bit
n-6 XOR bit n-7 in received order. Its rule is:

- Unseeded, it takes a word as seed when bits 7 to 15 of that word follow
  from bits 0 to 6 by the recurrence and bits 0 to 6 are not all zero. The
  last seven bits become its state and prbs_lock is set.
- Seeded, it predicts the 16 bits of each word from its own state, so a wrong
  received bit is counted exactly once, and adds the mismatches to
  error_count one word clock later, through a register stage. error_count
  saturates at 65535.
- A word with at most two mismatches sets prbs_lock. A word with more clears
  prbs_lock, and the fourth such word in a row unseeds the checker, which then
  seeds again from the next consistent word.
- error_count is cleared on entry to TRACK. If the checker has not locked
  within lock_timeout word clocks of that entry, status timeout is set.

Registers
---------

The address is 6 bits and the data 16 bits. A write is taken on clk100 when
reg_write is high. A write to a read-only or reserved address, or of a value
outside a field's range, leaves the register unchanged and sets
write_refused, which stays set until an accepted write to control. Taps and
trims read as sign and magnitude, like the ports.

.. list-table::
   :header-rows: 1

   * - Addr
     - Name
     - Access
     - Reset
     - Fields and range
   * - 0x00
     - control
     - RW
     - 0x0001
     - 0 enable, 1 restart (reads 0), 2 freeze. Bits 15:3 must be 0.
   * - 0x01
     - status
     - RO
     - 0
     - 3:0 state, 4 cal_fail, 5 no_code, 6 none_eligible, 7 prbs_lock,
       8 timeout, 9 trim_end, 10 write_refused, 11 shut_eye,
       12 full_scale_tracking, 13 sweep_restarted
   * - 0x02
     - eligible
     - RO
     - 0
     - Bit n is set when code n was eligible when last recorded.
   * - 0x03
     - full_scale
     - RO
     - 0
     - Bit n is set when code n was at full scale when last recorded.
   * - 0x04
     - kept_code
     - RO
     - 0
     - 3:0
   * - 0x05
     - error_count
     - RO
     - 0
     - PRBS mismatches in TRACK, saturating
   * - 0x06
     - level
     - RO
     - 32
     - 6:0 current level
   * - 0x07
     - taps12
     - RO
     - 0
     - 5:0 tap1, 13:8 tap2
   * - 0x08
     - tap3
     - RO
     - 0
     - 5:0 tap3
   * - 0x09
     - trim_data
     - RO
     - 0
     - 7:0 even, 15:8 odd
   * - 0x0A
     - trim_error
     - RO
     - 0
     - 7:0 even, 15:8 odd
   * - 0x0B
     - cal_timeout
     - RW
     - 1024
     - Word clocks per slicer, 1 to 65535
   * - 0x0C
     - cal_settle
     - RW
     - 16
     - Word clocks after cal is released, 0 to 65535
   * - 0x0D
     - code_settle
     - RW
     - 8
     - Word clocks after a code change, 0 to 65535
   * - 0x0E
     - adapt_words
     - RW
     - 1024
     - Word clocks of LMS at each code, 1 to 65535
   * - 0x0F
     - majority_words
     - RW
     - 4
     - Counted words per vote, 1 to 255
   * - 0x10
     - min_ones
     - RW
     - 256
     - Data-1 samples needed for eligibility, 0 to 65535
   * - 0x11
     - min_level
     - RW
     - 8
     - Least level for eligibility, 0 to 127
   * - 0x12
     - tap1_bound
     - RW
     - 31
     - Bound on abs(tap1), 0 to 31
   * - 0x13
     - retry_wait
     - RW
     - 1024
     - Word clocks before a new sweep when no code is eligible, 0 to 65535
   * - 0x14
     - cal_step_words
     - RW
     - 2
     - Counted words per trim step, 1 to 255
   * - 0x15
     - lock_timeout
     - RW
     - 256
     - Word clocks in TRACK for the checker to lock, 1 to 65535
   * - 0x16 to 0x1F
     - reserved
     -
     -
     - Read 0, a write is refused.
   * - 0x20 + n
     - code_record n
     - RO
     - 0
     - 6:0 level, 13:8 tap1, 14 eligible, 15 full scale
   * - 0x30 + n
     - code_taps n
     - RO
     - 0
     - 5:0 tap2, 13:8 tap3

The records, eligible and full_scale keep the last sweep's values until a
code is recorded again. Reset clears them, a restart does not.

Training time
-------------

With the reset values a whole training on a line with a signal takes about
19,000 word clocks:

- Calibration takes 8 word clocks for each step of each slicer plus one
  more window at the toggle, so an offset of n trim steps costs about
  8 (n + 2) word clocks a slicer.
- The sweep takes 16 times (8 + 1024) word clocks, or 16,512, plus about
  90 word clocks a code for the signal check.
- On an idle line each code takes another 1280 word clocks for the check, so
  a sweep takes about 37,000 word clocks before retry_wait.
- With majority_words at 255 a level step takes 261 word clocks, so the
  check takes about 2100 word clocks a code and a sweep about 50,000.
- CHOOSE takes 19 word clocks and READAPT 1032.

Verification
------------

.. list-table::
   :header-rows: 1

   * - Check
     - Command
     - Result
   * - Verilator lint
     - ``make rtl-lint``
     - No warning with -Wall
   * - Yosys synthesis with read_slang
     - ``make rtl-synth``
     - 7385 generic cells, of which 1127 flops
   * - Reset test, Icarus
     - ``make reset-test``
     - reset_unknowns = 0 over 88 output bits and all 64 read addresses
   * - Skew test, Icarus
     - ``make reset-test``
     - skew_mismatches = 0 over 400 words in 10 cases against the reference
   * - Stock ORFS flow on sky130hd, slow and fast corners, 5% derate
     - ``make flow``, bench ``flow`` in CI
     - Setup slack 0.40 ns and hold slack 0.08 ns, no detailed-router
       violation, 7,176 cells in 75,998 µm² (flow bench at 18c3474)

The reset test releases reset, reads every register address, asserts reset
again in the middle of training and checks every output bit for X or Z
after each release. The skew test runs the same byte stream through eleven
copies of the logic. The reference changes clk100 in the same time step as
clk200 rises, after the clk200 flops have updated, with rx_data changing
just after clk200 falls. Nine copies lag clk100 by 0.2, 0.5 or 0.8 ns and
change rx_data 0.2 to 0.7 ns after clk200 rises or up to 0.7 ns after it
falls. The last changes clk100 before the clk200 flops update. Every copy
must deliver the same 400 words. On copies of the stage with a planted slip
the test fails: capturing rx_data directly on clk100 gives 1995 mismatches,
loading the holding register on the other clk200 edge gives 400, and
sampling clk100 on clk200 rising gives 400.

The self-checking bench that closes the loops around the link model is
written in C++ on the Verilated logic, and its cases are described with the
model.
