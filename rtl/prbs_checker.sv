// PRBS7 checker (x^7 + x^6 + 1) on the received words.
module prbs_checker (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        clear,        // error count to zero
  input  logic [15:0] word_data,
  input  logic        word_valid,
  output logic        lock,
  output logic [15:0] error_count   // saturating
);

  // Next 16 bits after a history of 7, history[6] the latest bit.
  function automatic logic [15:0] predict(input logic [6:0] history);
    logic [6:0]  h;
    logic [15:0] bits;
    h = history;
    for (int i = 0; i < 16; i++) begin
      bits[i] = h[1] ^ h[0];
      h       = {bits[i], h[6:1]};
    end
    return bits;
  endfunction

  // SEED AND PREDICTION
  logic        seeded;
  logic [6:0]  history;
  logic [1:0]  bad_words;     // consecutive words with more than two errors
  logic [15:0] expected;
  logic [8:0]  seed_check;   // bits 7 to 15 predicted from bits 0 to 6
  logic        seed_ok;
  logic [4:0]  errors;
  logic [4:0]  counted;      // errors of the word in the count stage
  logic        count_valid;
  logic [16:0] count_sum;

  assign expected   = predict(history);
  assign seed_check = 9'(predict(word_data[6:0]));
  assign seed_ok    = word_data[6:0] != 7'd0 && seed_check == word_data[15:7];
  assign count_sum  = {1'b0, error_count} + {12'd0, counted};

  popcount count_errors (.bits(expected ^ word_data), .count(errors));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      seeded      <= 1'b0;
      history     <= '0;
      bad_words   <= '0;
      lock        <= 1'b0;
      error_count <= '0;
    end else begin
      if (!enable) begin
        seeded    <= 1'b0;
        bad_words <= '0;
        lock      <= 1'b0;
      end else if (word_valid && !seeded) begin
        if (seed_ok) begin
          seeded  <= 1'b1;
          lock    <= 1'b1;
          history <= word_data[15:9];
        end
      end else if (word_valid) begin
        // The prediction runs on from its own bits, so one wrong bit is counted once.
        history <= expected[15:9];
        if (errors <= 5'd2) begin
          lock      <= 1'b1;
          bad_words <= '0;
        end else begin
          lock      <= 1'b0;
          bad_words <= bad_words + 2'd1;
          if (bad_words == 2'd3) seeded <= 1'b0;
        end
      end

      if (clear) error_count <= '0;
      else if (count_valid) error_count <= count_sum[16] ? 16'hffff : count_sum[15:0];
    end
  end

  // COUNT STAGE
  // The mismatches of a word are registered before they are added, so the
  // popcount and the 16-bit sum take a word clock each. A word reaches
  // error_count one word clock after it is checked.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      counted     <= '0;
      count_valid <= 1'b0;
    end else begin
      counted     <= errors;
      count_valid <= enable && word_valid && seeded && !clear;
    end
  end

endmodule
