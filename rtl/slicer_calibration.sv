// Offset trim of the two data slicers and the two error slicers.
module slicer_calibration #(
  parameter int unsigned SETTLE_WORDS = 5
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,            // trims to zero, first slicer next
  input  logic              run,
  input  logic [7:0]        cal_step_words,
  input  logic [15:0]       cal_timeout,
  input  logic [15:0]       word_data,
  input  logic [15:0]       word_error,
  input  logic              word_valid,
  output logic signed [7:0] trim_data_even,
  output logic signed [7:0] trim_data_odd,
  output logic signed [7:0] trim_error_even,
  output logic signed [7:0] trim_error_odd,
  output logic              done,
  output logic              trim_end,
  output logic              timed_out
);

  localparam logic signed [7:0] TRIM_TOP = 8'sd127;
  localparam logic [3:0]        SETTLE   = 4'(SETTLE_WORDS + 1);  // words skipped, the staged one too

  // SLICER UNDER TRIM
  logic [1:0] slicer;  // data even, data odd, error even, error odd
  logic [7:0] samples;
  logic [3:0] ones;
  // The eight samples count to 8 at most, so the top bit is always zero.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [4:0] sample_ones;
  /* verilator lint_on UNUSEDSIGNAL */

  popcount count_samples (.bits({8'd0, samples}), .count(sample_ones));

  always_comb begin
    case (slicer)
      2'd0:    samples = {word_data[14], word_data[12], word_data[10], word_data[8],
                          word_data[6], word_data[4], word_data[2], word_data[0]};
      2'd1:    samples = {word_data[15], word_data[13], word_data[11], word_data[9],
                          word_data[7], word_data[5], word_data[3], word_data[1]};
      2'd2:    samples = {word_error[14], word_error[12], word_error[10], word_error[8],
                          word_error[6], word_error[4], word_error[2], word_error[0]};
      default: samples = {word_error[15], word_error[13], word_error[11], word_error[9],
                          word_error[7], word_error[5], word_error[3], word_error[1]};
    endcase
  end

  // COUNT STAGE
  // The count of each word is registered before it is summed, so the sample
  // select and popcount take a word clock of their own. The stage adds one
  // word to the loop, so a step or a change of slicer skips one more word than
  // SETTLE_WORDS: the staged word was counted on the old trim or slicer.
  logic ones_valid;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ones       <= '0;
      ones_valid <= 1'b0;
    end else begin
      ones       <= 4'(sample_ones);
      ones_valid <= word_valid;
    end
  end

  logic signed [7:0] trim;

  always_comb begin
    case (slicer)
      2'd0:    trim = trim_data_even;
      2'd1:    trim = trim_data_odd;
      2'd2:    trim = trim_error_even;
      default: trim = trim_error_odd;
    endcase
  end

  // ONES AGAINST ZEROS
  logic signed [11:0] balance;
  logic signed [11:0] balance_sum;
  logic [7:0]         window;
  logic [3:0]         settle;
  logic [15:0]        elapsed;
  logic               stepped;    // at least one step taken on this slicer
  logic               last_up;
  logic               window_end;
  logic               up;
  logic signed [7:0]  trim_next;

  assign balance_sum = balance + $signed({8'd0, ones}) - 12'sd4;
  assign window_end  = ({1'b0, window} + 9'd1) >= {1'b0, cal_step_words};
  assign up          = balance_sum > 0;
  assign trim_next   = up ? trim + 8'sd1 : trim - 8'sd1;

  // STEPS
  // The trim stays where the majority first changed sides, so it ends within
  // one step of the offset from either direction.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slicer          <= '0;
      trim_data_even  <= '0;
      trim_data_odd   <= '0;
      trim_error_even <= '0;
      trim_error_odd  <= '0;
      balance         <= '0;
      window          <= '0;
      settle          <= SETTLE;
      elapsed         <= '0;
      stepped         <= 1'b0;
      last_up         <= 1'b0;
      done            <= 1'b0;
      trim_end        <= 1'b0;
      timed_out       <= 1'b0;
    end else if (start) begin
      slicer          <= '0;
      trim_data_even  <= '0;
      trim_data_odd   <= '0;
      trim_error_even <= '0;
      trim_error_odd  <= '0;
      balance         <= '0;
      window          <= '0;
      settle          <= SETTLE;
      elapsed         <= '0;
      stepped         <= 1'b0;
      last_up         <= 1'b0;
      done            <= 1'b0;
      trim_end        <= 1'b0;
      timed_out       <= 1'b0;
    end else if (run && !done && !trim_end && !timed_out) begin
      elapsed <= elapsed + 16'd1;
      if (({1'b0, elapsed} + 17'd1) >= {1'b0, cal_timeout}) timed_out <= 1'b1;

      if (ones_valid && settle != 4'd0) begin
        settle <= settle - 4'd1;
      end else if (ones_valid && !window_end) begin
        balance <= balance_sum;
        window  <= window + 8'd1;
      end else if (ones_valid) begin
        balance <= '0;
        window  <= '0;
        settle  <= SETTLE;
        if (stepped && up != last_up) begin
          timed_out <= 1'b0;
          elapsed   <= '0;
          stepped   <= 1'b0;
          slicer    <= slicer + 2'd1;
          if (slicer == 2'd3) done <= 1'b1;
        end else begin
          stepped <= 1'b1;
          last_up <= up;
          case (slicer)
            2'd0:    trim_data_even  <= trim_next;
            2'd1:    trim_data_odd   <= trim_next;
            2'd2:    trim_error_even <= trim_next;
            default: trim_error_odd  <= trim_next;
          endcase
          if (trim_next == TRIM_TOP || trim_next == -TRIM_TOP) trim_end <= 1'b1;
        end
      end
    end
  end

endmodule
