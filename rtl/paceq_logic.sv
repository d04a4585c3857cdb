// Training logic of the paceq receive lane.
module paceq_logic #(
  parameter logic [6:0]  LEVEL_START  = 7'd32,  // level at reset and while waiting
  parameter int unsigned SETTLE_WORDS = 5       // words skipped after a trim or LMS step
) (
  input  logic        clk200,
  input  logic        clk100,
  input  logic        rst_n,
  input  logic [7:0]  rx_data,
  input  logic [7:0]  rx_error,
  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,
  output logic [3:0]  eq_code,
  output logic [5:0]  tap1,
  output logic [5:0]  tap2,
  output logic [5:0]  tap3,
  output logic [7:0]  threshold_data_even,
  output logic [7:0]  threshold_data_odd,
  output logic [7:0]  threshold_error_even,
  output logic [7:0]  threshold_error_odd,
  output logic        cal,
  output logic [15:0] word,
  output logic        word_valid
);

  // RESETS
  logic rst200_n;
  logic rst100_n;

  reset_sync reset200 (.clk(clk200), .rst_n(rst_n), .rst_sync_n(rst200_n));
  reset_sync reset100 (.clk(clk100), .rst_n(rst_n), .rst_sync_n(rst100_n));

  // 8:16 STAGE
  logic [15:0] word_error;

  byte_to_word words (
    .clk200     (clk200),
    .clk100     (clk100),
    .rst200_n   (rst200_n),
    .rst100_n   (rst100_n),
    .rx_data    (rx_data),
    .rx_error   (rx_error),
    .word_data  (word),
    .word_error (word_error),
    .word_valid (word_valid)
  );

  // REGISTER BLOCK
  logic        enable;
  logic        restart;
  logic        freeze;
  logic [15:0] cal_timeout;
  logic [15:0] cal_settle;
  logic [15:0] code_settle;
  logic [15:0] adapt_words;
  logic [7:0]  majority_words;
  logic [15:0] min_ones;
  logic [6:0]  min_level;
  logic [4:0]  tap1_bound;
  logic [15:0] retry_wait;
  logic [7:0]  cal_step_words;
  logic [15:0] lock_timeout;

  logic [3:0]       state;
  logic             cal_fail;
  logic             no_code;
  logic             none_eligible;
  logic             timeout;
  logic             trim_end;
  logic             shut_eye;
  logic             full_scale_tracking;
  logic             sweep_restarted;
  logic [3:0]       kept_code;
  logic [15:0]      eligible;
  logic [15:0]      full_scale;
  logic [15:0][6:0] record_level;
  logic [15:0][5:0] record_tap1;
  logic [15:0][5:0] record_tap2;
  logic [15:0][5:0] record_tap3;

  logic              prbs_lock;
  logic [15:0]       error_count;
  logic [6:0]        level;
  logic signed [5:0] tap1_value;
  logic signed [5:0] tap2_value;
  logic signed [5:0] tap3_value;
  logic signed [7:0] trim_data_even;
  logic signed [7:0] trim_data_odd;
  logic signed [7:0] trim_error_even;
  logic signed [7:0] trim_error_odd;

  logic [5:0] tap1_coded;
  logic [5:0] tap2_coded;
  logic [5:0] tap3_coded;
  logic [7:0] trim_data_even_coded;
  logic [7:0] trim_data_odd_coded;
  logic [7:0] trim_error_even_coded;
  logic [7:0] trim_error_odd_coded;

  sign_magnitude #(.WIDTH(6)) tap1_code (.value(tap1_value), .coded(tap1_coded));
  sign_magnitude #(.WIDTH(6)) tap2_code (.value(tap2_value), .coded(tap2_coded));
  sign_magnitude #(.WIDTH(6)) tap3_code (.value(tap3_value), .coded(tap3_coded));
  sign_magnitude #(.WIDTH(8)) trim_data_even_code  (.value(trim_data_even),  .coded(trim_data_even_coded));
  sign_magnitude #(.WIDTH(8)) trim_data_odd_code   (.value(trim_data_odd),   .coded(trim_data_odd_coded));
  sign_magnitude #(.WIDTH(8)) trim_error_even_code (.value(trim_error_even), .coded(trim_error_even_coded));
  sign_magnitude #(.WIDTH(8)) trim_error_odd_code  (.value(trim_error_odd),  .coded(trim_error_odd_coded));

  registers control (
    .clk             (clk100),
    .rst_n           (rst100_n),
    .reg_addr        (reg_addr),
    .reg_wdata       (reg_wdata),
    .reg_write       (reg_write),
    .reg_rdata       (reg_rdata),
    .enable          (enable),
    .restart         (restart),
    .freeze          (freeze),
    .cal_timeout     (cal_timeout),
    .cal_settle      (cal_settle),
    .code_settle     (code_settle),
    .adapt_words     (adapt_words),
    .majority_words  (majority_words),
    .min_ones        (min_ones),
    .min_level       (min_level),
    .tap1_bound      (tap1_bound),
    .retry_wait      (retry_wait),
    .cal_step_words  (cal_step_words),
    .lock_timeout    (lock_timeout),
    .state           (state),
    .cal_fail        (cal_fail),
    .no_code         (no_code),
    .none_eligible   (none_eligible),
    .prbs_lock       (prbs_lock),
    .timeout         (timeout),
    .trim_end        (trim_end),
    .shut_eye        (shut_eye),
    .full_scale_tracking (full_scale_tracking),
    .sweep_restarted (sweep_restarted),
    .eligible        (eligible),
    .full_scale      (full_scale),
    .kept_code       (kept_code),
    .error_count     (error_count),
    .level           (level),
    .tap1            (tap1_coded),
    .tap2            (tap2_coded),
    .tap3            (tap3_coded),
    .trim_data_even  (trim_data_even_coded),
    .trim_data_odd   (trim_data_odd_coded),
    .trim_error_even (trim_error_even_coded),
    .trim_error_odd  (trim_error_odd_coded),
    .record_level    (record_level),
    .record_tap1     (record_tap1),
    .record_tap2     (record_tap2),
    .record_tap3     (record_tap3)
  );

  // SEQUENCER
  logic              cal_start;
  logic              cal_run;
  logic              cal_done;
  logic              cal_trim_end;
  logic              cal_timed_out;
  logic              lms_load;
  logic [6:0]        lms_load_level;
  logic signed [5:0] lms_load_tap1;
  logic signed [5:0] lms_load_tap2;
  logic signed [5:0] lms_load_tap3;
  logic              lms_start;
  logic              lms_run;
  logic              lms_level_only;
  logic [15:0]       ones_count;
  logic              shut;
  logic              prbs_enable;
  logic              prbs_clear;
  logic [3:0]        code;
  logic              cal_on;
  logic              taps_on;
  logic              trims_on;
  logic              level_on;

  sequencer #(.LEVEL_START(LEVEL_START), .SETTLE_WORDS(SETTLE_WORDS)) training (
    .clk            (clk100),
    .rst_n          (rst100_n),
    .enable         (enable),
    .restart        (restart),
    .freeze         (freeze),
    .cal_settle     (cal_settle),
    .code_settle    (code_settle),
    .adapt_words    (adapt_words),
    .majority_words (majority_words),
    .min_ones       (min_ones),
    .min_level      (min_level),
    .tap1_bound     (tap1_bound),
    .retry_wait     (retry_wait),
    .lock_timeout   (lock_timeout),
    .cal_start      (cal_start),
    .cal_run        (cal_run),
    .cal_done       (cal_done),
    .cal_trim_end   (cal_trim_end),
    .cal_timed_out  (cal_timed_out),
    .lms_load       (lms_load),
    .lms_load_level (lms_load_level),
    .lms_load_tap1  (lms_load_tap1),
    .lms_load_tap2  (lms_load_tap2),
    .lms_load_tap3  (lms_load_tap3),
    .lms_start      (lms_start),
    .lms_run        (lms_run),
    .lms_level_only (lms_level_only),
    .level          (level),
    .tap1           (tap1_value),
    .tap2           (tap2_value),
    .tap3           (tap3_value),
    .tap1_coded     (tap1_coded),
    .tap2_coded     (tap2_coded),
    .tap3_coded     (tap3_coded),
    .ones_count     (ones_count),
    .shut           (shut),
    .prbs_enable    (prbs_enable),
    .prbs_clear     (prbs_clear),
    .prbs_lock      (prbs_lock),
    .eq_code        (code),
    .cal            (cal_on),
    .taps_on        (taps_on),
    .trims_on       (trims_on),
    .level_on       (level_on),
    .state          (state),
    .cal_fail       (cal_fail),
    .no_code        (no_code),
    .none_eligible  (none_eligible),
    .timeout        (timeout),
    .trim_end       (trim_end),
    .shut_eye       (shut_eye),
    .full_scale_tracking (full_scale_tracking),
    .sweep_restarted (sweep_restarted),
    .kept_code      (kept_code),
    .eligible       (eligible),
    .full_scale     (full_scale),
    .record_level   (record_level),
    .record_tap1    (record_tap1),
    .record_tap2    (record_tap2),
    .record_tap3    (record_tap3)
  );

  // CALIBRATION
  slicer_calibration #(.SETTLE_WORDS(SETTLE_WORDS)) calibration (
    .clk             (clk100),
    .rst_n           (rst100_n),
    .start           (cal_start),
    .run             (cal_run),
    .cal_step_words  (cal_step_words),
    .cal_timeout     (cal_timeout),
    .word_data       (word),
    .word_error      (word_error),
    .word_valid      (word_valid),
    .trim_data_even  (trim_data_even),
    .trim_data_odd   (trim_data_odd),
    .trim_error_even (trim_error_even),
    .trim_error_odd  (trim_error_odd),
    .done            (cal_done),
    .trim_end        (cal_trim_end),
    .timed_out       (cal_timed_out)
  );

  // LMS
  lms #(.LEVEL_START(LEVEL_START), .SETTLE_WORDS(SETTLE_WORDS)) adaptation (
    .clk            (clk100),
    .rst_n          (rst100_n),
    .load           (lms_load),
    .load_level     (lms_load_level),
    .load_tap1      (lms_load_tap1),
    .load_tap2      (lms_load_tap2),
    .load_tap3      (lms_load_tap3),
    .start          (lms_start),
    .run            (lms_run),
    .level_only     (lms_level_only),
    .majority_words (majority_words),
    .word_data      (word),
    .word_error     (word_error),
    .word_valid     (word_valid),
    .level          (level),
    .tap1           (tap1_value),
    .tap2           (tap2_value),
    .tap3           (tap3_value),
    .ones_count     (ones_count),
    .shut           (shut)
  );

  // PRBS CHECKER
  prbs_checker prbs (
    .clk         (clk100),
    .rst_n       (rst100_n),
    .enable      (prbs_enable),
    .clear       (prbs_clear),
    .word_data   (word),
    .word_valid  (word_valid),
    .lock        (prbs_lock),
    .error_count (error_count)
  );

  // ERROR THRESHOLDS
  // The level is left out while cal is asserted, because the error slicers are
  // trimmed about zero input like the data slicers.
  logic signed [8:0] error_base;
  logic signed [8:0] error_even_sum;
  logic signed [8:0] error_odd_sum;
  logic signed [7:0] error_even;
  logic signed [7:0] error_odd;
  logic [7:0]        error_even_coded;
  logic [7:0]        error_odd_coded;

  assign error_base     = level_on ? $signed({2'b00, level}) : 9'sd0;
  assign error_even_sum = error_base + 9'(trim_error_even);
  assign error_odd_sum  = error_base + 9'(trim_error_odd);
  assign error_even     = error_even_sum > 9'sd127 ? 8'sd127 : error_even_sum[7:0];
  assign error_odd      = error_odd_sum > 9'sd127 ? 8'sd127 : error_odd_sum[7:0];

  sign_magnitude #(.WIDTH(8)) error_even_code (.value(error_even), .coded(error_even_coded));
  sign_magnitude #(.WIDTH(8)) error_odd_code  (.value(error_odd),  .coded(error_odd_coded));

  // OUTPUT REGISTERS
  always_ff @(posedge clk100 or negedge rst100_n) begin
    if (!rst100_n) begin
      eq_code              <= '0;
      tap1                 <= '0;
      tap2                 <= '0;
      tap3                 <= '0;
      threshold_data_even  <= '0;
      threshold_data_odd   <= '0;
      threshold_error_even <= '0;
      threshold_error_odd  <= '0;
      cal                  <= 1'b0;
    end else begin
      eq_code              <= code;
      tap1                 <= taps_on ? tap1_coded : 6'd0;
      tap2                 <= taps_on ? tap2_coded : 6'd0;
      tap3                 <= taps_on ? tap3_coded : 6'd0;
      threshold_data_even  <= trims_on ? trim_data_even_coded : 8'd0;
      threshold_data_odd   <= trims_on ? trim_data_odd_coded : 8'd0;
      threshold_error_even <= trims_on ? error_even_coded : 8'd0;
      threshold_error_odd  <= trims_on ? error_odd_coded : 8'd0;
      cal                  <= cal_on;
    end
  end

endmodule
