// Training sequencer with the equaliser code sweep and the choice of code.
module sequencer #(
  parameter logic [6:0]  LEVEL_START  = 7'd32,
  parameter int unsigned SETTLE_WORDS = 5
) (
  input  logic                    clk,
  input  logic                    rst_n,

  // CONTROL REGISTERS
  input  logic                    enable,
  input  logic                    restart,
  input  logic                    freeze,
  input  logic [15:0]             cal_settle,
  input  logic [15:0]             code_settle,
  input  logic [15:0]             adapt_words,
  input  logic [7:0]              majority_words,
  input  logic [15:0]             min_ones,
  input  logic [6:0]              min_level,
  input  logic [4:0]              tap1_bound,
  input  logic [15:0]             retry_wait,
  input  logic [15:0]             lock_timeout,

  // CALIBRATION
  output logic                    cal_start,
  output logic                    cal_run,
  input  logic                    cal_done,
  input  logic                    cal_trim_end,
  input  logic                    cal_timed_out,

  // LMS
  output logic                    lms_load,
  output logic [6:0]              lms_load_level,
  output logic signed [5:0]       lms_load_tap1,
  output logic signed [5:0]       lms_load_tap2,
  output logic signed [5:0]       lms_load_tap3,
  output logic                    lms_start,
  output logic                    lms_run,
  output logic                    lms_level_only,
  input  logic [6:0]              level,
  input  logic signed [5:0]       tap1,
  input  logic signed [5:0]       tap2,
  input  logic signed [5:0]       tap3,
  input  logic [5:0]              tap1_coded,     // the same taps in sign and magnitude
  input  logic [5:0]              tap2_coded,
  input  logic [5:0]              tap3_coded,
  input  logic [15:0]             ones_count,
  input  logic                    shut,

  // PRBS CHECKER
  output logic                    prbs_enable,
  output logic                    prbs_clear,
  input  logic                    prbs_lock,

  // OUTPUT CONTROL
  output logic [3:0]              eq_code,
  output logic                    cal,
  output logic                    taps_on,
  output logic                    trims_on,
  output logic                    level_on,

  // STATUS AND RECORDS
  output logic [3:0]              state,
  output logic                    cal_fail,
  output logic                    no_code,
  output logic                    none_eligible,
  output logic                    timeout,
  output logic                    trim_end,
  output logic                    shut_eye,
  output logic                    full_scale_tracking,
  output logic                    sweep_restarted,
  output logic [3:0]              kept_code,
  output logic [15:0]             eligible,
  output logic [15:0]             full_scale,
  output logic [15:0][6:0]        record_level,
  output logic [15:0][5:0]        record_tap1,    // sign and magnitude
  output logic [15:0][5:0]        record_tap2,
  output logic [15:0][5:0]        record_tap3
);

  localparam logic [3:0] RESET        = 4'd0;
  localparam logic [3:0] CALIBRATE    = 4'd1;
  localparam logic [3:0] CAL_SETTLE   = 4'd2;
  localparam logic [3:0] SWEEP_SETTLE = 4'd3;
  localparam logic [3:0] SWEEP_ADAPT  = 4'd4;
  localparam logic [3:0] CHOOSE       = 4'd5;
  localparam logic [3:0] READAPT      = 4'd6;
  localparam logic [3:0] TRACK        = 4'd7;
  localparam logic [3:0] RETRY_WAIT   = 4'd8;
  localparam logic [3:0] FAIL         = 4'd9;
  localparam logic [3:0] IDLE         = 4'd10;

  localparam logic signed [5:0] TAP_TOP = 6'sd31;

  function automatic logic signed [5:0] from_sign_magnitude(input logic [5:0] coded);
    return coded[5] ? -$signed({1'b0, coded[4:0]}) : $signed({1'b0, coded[4:0]});
  endfunction

  // WORD CLOCK COUNT
  logic [15:0] count;
  logic [15:0] limit;
  logic        wait_over;
  logic        adapting;   // second phase of READAPT
  logic        checking;   // second phase of SWEEP_SETTLE

  // Length of the wait in a phase, for the present state and, a word clock
  // ahead, for the next one. The limits come in as arguments so that every
  // simulator sees them in the sensitivity of the assignments.
  function automatic logic [15:0] wait_limit(input logic [3:0] phase, input logic check, input logic adapt,
                                             input logic [15:0] cal_words, input logic [15:0] settle_words,
                                             input logic [15:0] check_length, input logic [15:0] adapt_length,
                                             input logic [15:0] retry_words, input logic [15:0] timeout_words);
    case (phase)
      CAL_SETTLE:   return cal_words;
      SWEEP_SETTLE: return check ? check_length : settle_words;
      SWEEP_ADAPT:  return adapt_length;
      READAPT:      return adapt ? adapt_length : settle_words;
      RETRY_WAIT:   return retry_words;
      default:      return timeout_words;
    endcase
  endfunction

  // The signal check allows 128 level steps, each of majority_words counted
  // words plus the skipped ones, so every majority length can reach any
  // min_level on a line with a signal.
  logic [15:0] check_words;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) check_words <= '0;
    else check_words <= {9'(majority_words) + 9'(SETTLE_WORDS + 1), 7'd0};
  end

  assign limit = wait_limit(state, checking, adapting, cal_settle, code_settle, check_words, adapt_words, retry_wait,
                            lock_timeout);

  // CODE SWEEP
  logic [3:0]        code;
  logic              at_full_scale;
  logic              long_full_scale;
  logic              code_full_scale;
  logic              code_eligible;
  logic              signal_found;   // the level check of this code passed
  logic              check_missed;   // a level check of this sweep failed
  logic              sweep_shut;     // a code of this sweep ended with the eye shut
  logic [15:0]       full_scale_words;
  logic [6:0]        carry_level;    // values the next adaptation starts from
  logic signed [5:0] carry_tap1;
  logic signed [5:0] carry_tap2;
  logic signed [5:0] carry_tap3;

  // A code or a tracking lane is at full scale when a tap or the level sits
  // there for more than an eighth of adapt_words, or when a code ends there.
  assign at_full_scale   = level == 7'd127
                        || tap1 == TAP_TOP || tap1 == -TAP_TOP
                        || tap2 == TAP_TOP || tap2 == -TAP_TOP
                        || tap3 == TAP_TOP || tap3 == -TAP_TOP;
  assign long_full_scale = full_scale_words > {3'd0, adapt_words[15:3]};
  assign code_full_scale = at_full_scale || long_full_scale;
  assign code_eligible   = signal_found && !code_full_scale && !shut && ones_count >= min_ones
                        && level >= min_level;

  // CHOICE
  logic [4:0] scan;            // fetch at 0 to 15, compare at 1 to 16, pick at 17, done at 18
  logic       bound_found;
  logic [3:0] bound_code;
  logic [6:0] bound_level;
  logic       any_found;
  logic [3:0] any_code;
  logic [4:0] any_magnitude;
  logic [3:0] scan_code;       // the code under scan, then the kept code
  logic [4:0] scan_magnitude;
  logic [3:0] pick;
  logic [3:0] fetched_code;    // the record fetched in the word clock before
  logic [6:0] fetched_level;
  logic [4:0] fetched_magnitude;
  logic       fetched_eligible;

  logic [15:0][4:0] record_magnitude;

  // scan_code is a register that steps with the scan and then takes the kept
  // code, so one record mux serves the scan and the load, and the pick is
  // not in front of the mux. The record under scan is fetched into registers
  // a word clock before it is compared, so the mux and the compares each
  // have a word clock. The fetch and the pick cost CHOOSE two word clocks.
  for (genvar n = 0; n < 16; n++) begin : magnitudes
    assign record_magnitude[n] = record_tap1[n][4:0];
  end

  assign scan_magnitude = record_magnitude[scan_code];
  assign pick           = bound_found ? bound_code : any_code;

  // NEXT STATE
  // A check that passes after a failed one in the same sweep means that a
  // signal appeared during the sweep, and the sweep starts again at code 0,
  // once a sweep.
  logic [3:0] next_state;
  logic       restart_sweep;

  assign restart_sweep = state == SWEEP_SETTLE && checking && level >= min_level && check_missed && !sweep_restarted;

  always_comb begin
    next_state = state;
    case (state)
      RESET:        next_state = CALIBRATE;
      CALIBRATE:    if (cal_trim_end || cal_timed_out) next_state = FAIL;
                    else if (cal_done) next_state = CAL_SETTLE;
      CAL_SETTLE:   if (wait_over) next_state = SWEEP_SETTLE;
      SWEEP_SETTLE: if (restart_sweep) next_state = SWEEP_SETTLE;
                    else if (checking && (level >= min_level || wait_over)) next_state = SWEEP_ADAPT;
      SWEEP_ADAPT:  if (wait_over) next_state = code == 4'd15 ? CHOOSE : SWEEP_SETTLE;
      CHOOSE:       if (scan == 5'd18) next_state = any_found ? READAPT : RETRY_WAIT;
      READAPT:      if (adapting && shut) next_state = RETRY_WAIT;
                    else if (adapting && wait_over) next_state = TRACK;
      RETRY_WAIT:   if (wait_over) next_state = SWEEP_SETTLE;
      TRACK:        if (shut) next_state = RETRY_WAIT;
      IDLE:         next_state = RESET;
      default:      next_state = state;
    endcase
    if (restart) next_state = RESET;
    if (!enable) next_state = IDLE;
  end

  logic entering;
  logic readapt_turn;   // READAPT moves from settling to adapting
  logic check_turn;     // SWEEP_SETTLE moves from settling to the level check
  logic restart_count;  // the count starts again from zero
  logic adapting_next;
  logic checking_next;

  assign entering      = next_state != state || (restart_sweep && next_state == SWEEP_SETTLE);
  assign readapt_turn  = state == READAPT && next_state == READAPT && !adapting && wait_over;
  assign check_turn    = state == SWEEP_SETTLE && next_state == SWEEP_SETTLE && !checking && wait_over;
  assign restart_count = entering || readapt_turn || check_turn;
  assign adapting_next = !entering && (adapting || readapt_turn);
  assign checking_next = !entering && (checking || check_turn);

  // The ends of SWEEP_ADAPT and CHOOSE are decoded from the state and not
  // from next_state, because they enable every record flop.
  logic record_turn;
  logic choice_turn;

  assign record_turn = state == SWEEP_ADAPT && wait_over && enable && !restart;
  assign choice_turn = state == CHOOSE && scan == 5'd18 && enable && !restart;

  // wait_over is a register, worked out a word clock ahead, so the state
  // decode does not wait for the 16-bit compare. A limit written during a
  // wait therefore takes effect one word clock late.
  logic [15:0] count_next;
  logic        wait_over_next;

  assign count_next = count == 16'hffff ? count : count + 16'd1;

  assign wait_over_next = restart_count ? wait_limit(next_state, checking_next, adapting_next, cal_settle, code_settle,
                                                   check_words, adapt_words, retry_wait, lock_timeout) <= 16'd1
                        : ({1'b0, count_next} + 17'd1) >= {1'b0, limit};

  // BLOCK CONTROL
  logic safe;

  assign safe       = state == RESET || state == FAIL || state == IDLE;
  assign cal        = state == CALIBRATE;
  assign cal_start  = state == RESET;
  assign cal_run    = state == CALIBRATE;
  assign taps_on    = state == SWEEP_SETTLE || state == SWEEP_ADAPT || state == CHOOSE
                   || state == READAPT || state == TRACK;
  assign trims_on   = !safe;
  assign level_on   = !safe && state != CALIBRATE;
  assign eq_code    = (state == READAPT || state == TRACK) ? kept_code
                    : (state == SWEEP_SETTLE || state == SWEEP_ADAPT || state == CHOOSE) ? code
                    : 4'd0;

  // Each code first looks for a signal by adapting the level alone from zero
  // with the taps held at zero. On an idle line the full LMS grows taps from
  // noise until the DFE feeds itself, and its level then shows a false signal.
  logic load_check;
  logic load_carry;
  logic load_record;

  assign load_check  = entering && next_state == SWEEP_SETTLE;
  assign load_carry  = entering && next_state == SWEEP_ADAPT;
  assign load_record = entering && next_state == READAPT;

  assign lms_load       = safe || state == CALIBRATE || state == CAL_SETTLE || state == RETRY_WAIT
                       || load_check || load_carry || load_record;
  assign lms_load_level = load_record ? record_level[scan_code]
                        : load_carry ? carry_level
                        : load_check ? 7'd0
                        : LEVEL_START;
  assign lms_load_tap1  = load_record ? from_sign_magnitude(record_tap1[scan_code])
                        : load_carry ? carry_tap1 : 6'sd0;
  assign lms_load_tap2  = load_record ? from_sign_magnitude(record_tap2[scan_code])
                        : load_carry ? carry_tap2 : 6'sd0;
  assign lms_load_tap3  = load_record ? from_sign_magnitude(record_tap3[scan_code])
                        : load_carry ? carry_tap3 : 6'sd0;
  assign lms_start      = (entering && next_state == TRACK) || readapt_turn || check_turn;

  // The last word clock of each phase takes no vote, so a record holds the
  // values the next code starts from.
  assign lms_run = (state == SWEEP_SETTLE && checking && !entering)
                || (state == SWEEP_ADAPT && !entering)
                || (state == READAPT && adapting && !entering)
                || (state == TRACK && !entering && !freeze);
  assign lms_level_only = state == SWEEP_SETTLE;

  assign prbs_enable = state == TRACK;
  assign prbs_clear  = entering && next_state == TRACK;

  // STATE REGISTERS
  logic locked_once;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= RESET;
      count         <= '0;
      wait_over     <= 1'b0;
      adapting      <= 1'b0;
      checking      <= 1'b0;
      code          <= '0;
      signal_found  <= 1'b0;
      carry_level   <= LEVEL_START;
      carry_tap1    <= '0;
      carry_tap2    <= '0;
      carry_tap3    <= '0;
      scan          <= '0;
      scan_code     <= '0;
      fetched_code      <= '0;
      fetched_level     <= '0;
      fetched_magnitude <= '0;
      fetched_eligible  <= 1'b0;
      bound_found   <= 1'b0;
      bound_code    <= '0;
      bound_level   <= '0;
      any_found     <= 1'b0;
      any_code      <= '0;
      any_magnitude <= '0;
      kept_code     <= '0;
      cal_fail      <= 1'b0;
      no_code       <= 1'b0;
      none_eligible <= 1'b0;
      timeout       <= 1'b0;
      trim_end      <= 1'b0;
      shut_eye      <= 1'b0;
      full_scale_tracking <= 1'b0;
      sweep_restarted     <= 1'b0;
      check_missed  <= 1'b0;
      sweep_shut    <= 1'b0;
      full_scale_words    <= '0;
      locked_once   <= 1'b0;
      eligible      <= '0;
      full_scale    <= '0;
      record_level  <= '0;
      record_tap1   <= '0;
      record_tap2   <= '0;
      record_tap3   <= '0;
    end else begin
      state <= next_state;

      if (restart_count) count <= '0;
      else count <= count_next;
      wait_over <= wait_over_next;

      // Flags
      if (state == RESET) begin
        cal_fail      <= 1'b0;
        no_code       <= 1'b0;
        none_eligible <= 1'b0;
        timeout       <= 1'b0;
        trim_end      <= 1'b0;
        shut_eye      <= 1'b0;
        full_scale_tracking <= 1'b0;
        sweep_restarted     <= 1'b0;
        kept_code     <= '0;
      end
      if (state == CALIBRATE && next_state == FAIL) begin
        cal_fail <= 1'b1;
        trim_end <= cal_trim_end;
        timeout  <= cal_timed_out;
      end

      // Sweep
      // The first code starts from min_level, where its passed check leaves the
      // level. From LEVEL_START, far above the main cursor at a small swing, the
      // taps walk negative while the level falls, and the code can settle with
      // the eye shut but a large level.
      if (entering && next_state == SWEEP_SETTLE) begin
        code <= state == SWEEP_ADAPT ? code + 4'd1 : 4'd0;
        if (state == SWEEP_ADAPT) begin
          carry_level <= level;
          carry_tap1  <= tap1;
          carry_tap2  <= tap2;
          carry_tap3  <= tap3;
        end else begin
          carry_level <= min_level;
          carry_tap1  <= '0;
          carry_tap2  <= '0;
          carry_tap3  <= '0;
        end
      end
      if (entering && next_state == SWEEP_SETTLE && state != SWEEP_ADAPT) begin
        check_missed <= 1'b0;
        sweep_shut   <= 1'b0;
        sweep_restarted <= restart_sweep;
      end
      if (state == SWEEP_SETTLE && entering) signal_found <= level >= min_level;
      if (state == SWEEP_SETTLE && next_state == SWEEP_ADAPT && level < min_level) check_missed <= 1'b1;
      if (record_turn) begin
        record_level[code] <= level;
        record_tap1[code]  <= tap1_coded;  // records keep the taps as they are read
        record_tap2[code]  <= tap2_coded;
        record_tap3[code]  <= tap3_coded;
        eligible[code]     <= code_eligible;
        full_scale[code]   <= code_full_scale;
        if (shut) sweep_shut <= 1'b1;
      end

      // Full-scale count over SWEEP_ADAPT, and over TRACK from its entry
      if (entering && (next_state == SWEEP_ADAPT || next_state == TRACK)) full_scale_words <= '0;
      else if ((state == SWEEP_ADAPT || state == TRACK) && at_full_scale && full_scale_words != 16'hffff)
        full_scale_words <= full_scale_words + 16'd1;

      // Choice
      if (entering && next_state == CHOOSE) begin
        scan        <= '0;
        scan_code   <= '0;
        bound_found <= 1'b0;
        any_found   <= 1'b0;
      end else if (state == CHOOSE && scan == 5'd17) begin
        scan      <= 5'd18;
        scan_code <= pick;
      end else if (state == CHOOSE && scan != 5'd18) begin
        scan      <= scan + 5'd1;
        scan_code <= scan_code + 4'd1;
        if (scan != 5'd0 && fetched_eligible) begin
          if (fetched_magnitude <= tap1_bound
              && (!bound_found || fetched_level > bound_level)) begin
            bound_found <= 1'b1;
            bound_code  <= fetched_code;
            bound_level <= fetched_level;
          end
          if (!any_found || fetched_magnitude < any_magnitude) begin
            any_found     <= 1'b1;
            any_code      <= fetched_code;
            any_magnitude <= fetched_magnitude;
          end
        end
      end

      // Record fetch
      fetched_code      <= scan_code;
      fetched_level     <= record_level[scan_code];
      fetched_magnitude <= scan_magnitude;
      fetched_eligible  <= eligible[scan_code];

      if (choice_turn) begin
        kept_code     <= any_found ? scan_code : 4'd0;
        no_code       <= any_found && !bound_found;
        none_eligible <= !any_found;
        if (!any_found && sweep_shut) shut_eye <= 1'b1;
      end

      // Phases
      adapting <= adapting_next;
      checking <= checking_next;

      // Shut eye and full scale
      if (entering && next_state == TRACK) begin
        shut_eye            <= 1'b0;
        full_scale_tracking <= 1'b0;
      end
      if (((state == READAPT && adapting) || state == TRACK) && shut) shut_eye <= 1'b1;
      if (state == TRACK && long_full_scale) full_scale_tracking <= 1'b1;

      // Track
      if (entering && next_state == TRACK) locked_once <= 1'b0;
      else if (state == TRACK && prbs_lock) locked_once <= 1'b1;
      if (state == TRACK && wait_over && !locked_once && !prbs_lock) timeout <= 1'b1;
    end
  end

endmodule
