// Sign-sign LMS of the three DFE taps and the error-slicer level.
module lms #(
  parameter logic [6:0]  LEVEL_START  = 7'd32,
  parameter int unsigned SETTLE_WORDS = 5
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,            // take the values below and clear the votes
  input  logic [6:0]        load_level,
  input  logic signed [5:0] load_tap1,
  input  logic signed [5:0] load_tap2,
  input  logic signed [5:0] load_tap3,
  input  logic              start,           // clear the votes and the sample count
  input  logic              run,
  input  logic              level_only,      // taps held, only the level adapts
  input  logic [7:0]        majority_words,
  input  logic [15:0]       word_data,
  input  logic [15:0]       word_error,
  input  logic              word_valid,
  output logic [6:0]        level,
  output logic signed [5:0] tap1,
  output logic signed [5:0] tap2,
  output logic signed [5:0] tap3,
  output logic [15:0]       ones_count,      // data-1 samples used, saturating
  output logic              shut             // the last SHUT_WORDS words were all stuck
);

  localparam logic signed [5:0] TAP_TOP = 6'sd31;
  localparam logic [3:0]        SETTLE  = 4'(SETTLE_WORDS + 1);  // words skipped, the staged one too
  localparam int unsigned       SHUT_WORDS = 64;                 // stuck words that shut the eye
  localparam int unsigned       SHUT_BITS  = $clog2(SHUT_WORDS) + 1;

  // Votes of one word: +1 for each agreeing pair, -1 for each other, on data-1 bits only.
  function automatic logic signed [6:0] word_vote(input logic [4:0] agreeing, input logic [4:0] ones);
    return $signed({1'b0, agreeing, 1'b0}) - $signed({2'b0, ones});
  endfunction

  function automatic logic signed [5:0] tap_step(input logic signed [5:0] tap, input logic signed [12:0] vote);
    if (vote > 0 && tap < TAP_TOP) return tap + 6'sd1;
    if (vote < 0 && tap > -TAP_TOP) return tap - 6'sd1;
    return tap;
  endfunction

  // BIT HISTORY
  logic [2:0] previous;  // bits 13 to 15 of the previous word

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) previous <= '0;
    else if (word_valid) previous <= word_data[15:13];
  end

  logic [15:0] late1;
  logic [15:0] late2;
  logic [15:0] late3;

  assign late1 = {word_data[14:0], previous[2]};
  assign late2 = {word_data[13:0], previous[2:1]};
  assign late3 = {word_data[12:0], previous};

  // VOTE STAGE
  // The votes of each word are registered before they are summed, so the
  // popcounts and the step logic take a word clock each. The stage adds one
  // word to the loop, so a move, a load or a start skips one more word than
  // SETTLE_WORDS: the word held in the stage left the slicers before the
  // change and would be counted with a stale sign.
  logic signed [6:0] level_word;
  logic signed [6:0] tap1_word;
  logic signed [6:0] tap2_word;
  logic signed [6:0] tap3_word;
  logic [4:0]        ones_word;
  logic              stuck_word;   // no data 0, or all follow the taps
  logic              stuck_below;  // no data 1 below the level
  logic              vote_valid;

  logic [4:0] ones_now;
  logic [4:0] level_agree;
  logic [4:0] tap1_agree;
  logic [4:0] tap2_agree;
  logic [4:0] tap3_agree;

  // SELF-SUSTAINED DECISIONS
  // A bit follows the taps when its decision takes the sign that the taps
  // alone put on the summer from the three decisions before it. The summer
  // subtracts the taps, so a negative sum gives a 1, and a history whose taps
  // cancel follows neither way. The signs are registered to keep the adders
  // out of the word path.
  logic signed [7:0] taps_same;       // tap2 and tap3 with the same sign of decision
  logic signed [7:0] taps_opposite;
  logic signed [7:0] sum_after_111;   // after decisions d(k-3), d(k-2), d(k-1)
  logic signed [7:0] sum_after_011;
  logic signed [7:0] sum_after_101;
  logic signed [7:0] sum_after_001;
  logic [7:0]        taps_give_one;   // by history {d(k-3), d(k-2), d(k-1)}
  logic [15:0]       follows_taps;

  assign taps_same     = 8'(tap2) + 8'(tap3);
  assign taps_opposite = 8'(tap2) - 8'(tap3);
  assign sum_after_111 = 8'(tap1) + taps_same;
  assign sum_after_011 = 8'(tap1) + taps_opposite;
  assign sum_after_101 = 8'(tap1) - taps_opposite;
  assign sum_after_001 = 8'(tap1) - taps_same;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) taps_give_one <= '0;
    else taps_give_one <= {sum_after_111 < 0, sum_after_001 > 0, sum_after_101 < 0, sum_after_011 > 0,
                           sum_after_011 < 0, sum_after_101 > 0, sum_after_001 < 0, sum_after_111 > 0};
  end

  // A complemented history has the opposite sum, so a decision of 0 follows
  // the taps when the complement of its history gives a 1.
  for (genvar k = 0; k < 16; k++) begin : follows
    assign follows_taps[k] = taps_give_one[{late3[k], late2[k], late1[k]} ^ {3{~word_data[k]}}];
  end

  popcount count_data  (.bits(word_data),                           .count(ones_now));
  popcount count_level (.bits(word_data & word_error),              .count(level_agree));
  popcount count_tap1  (.bits(word_data & ~(word_error ^ late1)),   .count(tap1_agree));
  popcount count_tap2  (.bits(word_data & ~(word_error ^ late2)),   .count(tap2_agree));
  popcount count_tap3  (.bits(word_data & ~(word_error ^ late3)),   .count(tap3_agree));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      level_word <= '0;
      tap1_word  <= '0;
      tap2_word  <= '0;
      tap3_word  <= '0;
      ones_word  <= '0;
      stuck_word <= 1'b0;
      stuck_below <= 1'b0;
      vote_valid <= 1'b0;
    end else begin
      level_word <= word_vote(level_agree, ones_now);
      tap1_word  <= word_vote(tap1_agree, ones_now);
      tap2_word  <= word_vote(tap2_agree, ones_now);
      tap3_word  <= word_vote(tap3_agree, ones_now);
      ones_word  <= ones_now;
      stuck_word <= word_data == '1 || follows_taps == '1;
      stuck_below <= (word_data & ~word_error) == '0;
      vote_valid <= word_valid;
    end
  end

  // VOTE WINDOW
  logic signed [12:0] level_vote;
  logic signed [12:0] tap1_vote;
  logic signed [12:0] tap2_vote;
  logic signed [12:0] tap3_vote;
  logic [7:0]         window;
  logic              level_rose;   // the level's last move was up
  logic [3:0]         settle;

  logic signed [12:0] level_sum;
  logic signed [12:0] tap1_sum;
  logic signed [12:0] tap2_sum;
  logic signed [12:0] tap3_sum;
  logic [6:0]         level_next;
  logic signed [5:0]  tap1_next;
  logic signed [5:0]  tap2_next;
  logic signed [5:0]  tap3_next;
  logic               window_end;
  logic               moved;
  logic [16:0]        ones_sum;

  assign level_sum  = level_vote + 13'(level_word);
  assign tap1_sum   = tap1_vote + 13'(tap1_word);
  assign tap2_sum   = tap2_vote + 13'(tap2_word);
  assign tap3_sum   = tap3_vote + 13'(tap3_word);
  assign window_end = ({1'b0, window} + 9'd1) >= {1'b0, majority_words};
  assign ones_sum   = {1'b0, ones_count} + {12'd0, ones_word};

  always_comb begin
    level_next = level;
    if (level_sum > 0 && level != 7'd127) level_next = level + 7'd1;
    if (level_sum < 0 && level != 7'd0) level_next = level - 7'd1;
  end

  assign tap1_next = tap_step(tap1, tap1_sum);
  assign tap2_next = tap_step(tap2, tap2_sum);
  assign tap3_next = tap_step(tap3, tap3_sum);
  assign moved     = level_next != level
                  || (!level_only && (tap1_next != tap1 || tap2_next != tap2 || tap3_next != tap3));

  // After a move, a load or a start the next SETTLE_WORDS words are skipped,
  // because new taps reach the word register only after the slicer,
  // deserialiser and 8:16 pipeline, and a vote on stale words overshoots.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      level      <= LEVEL_START;
      tap1       <= '0;
      tap2       <= '0;
      tap3       <= '0;
      level_vote <= '0;
      tap1_vote  <= '0;
      tap2_vote  <= '0;
      tap3_vote  <= '0;
      window     <= '0;
      settle     <= '0;
      ones_count <= '0;
      level_rose <= 1'b0;
    end else if (load || start) begin
      if (load) begin
        level <= load_level;
        tap1  <= load_tap1;
        tap2  <= load_tap2;
        tap3  <= load_tap3;
      end
      level_vote <= '0;
      tap1_vote  <= '0;
      tap2_vote  <= '0;
      tap3_vote  <= '0;
      window     <= '0;
      settle     <= SETTLE;
      ones_count <= '0;
      level_rose <= 1'b0;
    end else if (run && vote_valid) begin
      if (settle != 4'd0) begin
        settle <= settle - 4'd1;
      end else begin
        ones_count <= ones_sum[16] ? 16'hffff : ones_sum[15:0];
        if (window_end) begin
          level      <= level_next;
          level_rose <= level_next > level;
          if (!level_only) begin
            tap1 <= tap1_next;
            tap2 <= tap2_next;
            tap3 <= tap3_next;
          end
          level_vote <= '0;
          tap1_vote  <= '0;
          tap2_vote  <= '0;
          tap3_vote  <= '0;
          window     <= '0;
          settle     <= moved ? SETTLE : 4'd0;
        end else begin
          level_vote <= level_sum;
          tap1_vote  <= tap1_sum;
          tap2_vote  <= tap2_sum;
          tap3_vote  <= tap3_sum;
          window     <= window + 8'd1;
        end
      end
    end
  end

  // SHUT EYE
  // A word is stuck when every decision is 1, when no data-1 sample falls
  // below the level, which includes every decision 0, or when every decision
  // follows the taps. A run of stuck words is counted on every word whatever
  // run is, so a frozen lane is watched too. No data-1 sample below the level
  // is also how a level still climbing to the eye looks, which takes
  // majority_words + 6 words a step, so it counts only while the level's last
  // move was not up. A summer stuck above the level then shuts the eye once
  // the level has reached full scale.
  logic [SHUT_BITS-1:0] stuck_run;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) stuck_run <= '0;
    else if (load || start) stuck_run <= '0;
    else if (vote_valid) begin
      if (!(stuck_word || (stuck_below && !level_rose))) stuck_run <= '0;
      else if (!shut) stuck_run <= stuck_run + 1'b1;
    end
  end

  assign shut = stuck_run[SHUT_BITS-1];

endmodule
