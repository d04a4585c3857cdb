// Skew test of the 8:16 stage: clk100 lag and rx_data launch time must not change the words.
`timescale 1ps/1ps

module skew_case #(
  parameter int CLK100_LAG   = 0,     // ps behind clk200 rising, 0 for the same time step
  parameter bit SIMULTANEOUS = 0,     // clk100 changes before the clk200 flops update
  parameter int LAUNCH       = 2501,  // ps after clk200 rising at which rx_data changes
  parameter int WORDS        = 400
) (
  input logic clk200,
  input logic clk100_reference,
  input logic clk100_simultaneous,
  input logic rst_n
);

  logic        clk100;
  logic [7:0]  rx_data = 8'h00;
  logic [7:0]  rx_error = 8'h00;
  logic [15:0] reg_rdata;
  logic [3:0]  eq_code;
  logic [5:0]  tap1;
  logic [5:0]  tap2;
  logic [5:0]  tap3;
  logic [7:0]  threshold_data_even;
  logic [7:0]  threshold_data_odd;
  logic [7:0]  threshold_error_even;
  logic [7:0]  threshold_error_odd;
  logic        cal;
  logic [15:0] word;
  logic        word_valid;

  paceq_logic dut (
    .clk200, .clk100, .rst_n, .rx_data, .rx_error,
    .reg_addr(6'h00), .reg_wdata(16'h0000), .reg_write(1'b0), .reg_rdata,
    .eq_code, .tap1, .tap2, .tap3,
    .threshold_data_even, .threshold_data_odd, .threshold_error_even, .threshold_error_odd,
    .cal, .word, .word_valid
  );

  // CLK100 AND BYTES
  generate
    if (SIMULTANEOUS) begin : simultaneous
      assign clk100 = clk100_simultaneous;
    end else if (CLK100_LAG == 0) begin : same_step
      assign clk100 = clk100_reference;
    end else begin : lagging
      logic delayed = 1'b0;
      always @(clk100_reference) delayed <= #CLK100_LAG clk100_reference;
      assign clk100 = delayed;
    end
  endgenerate

  logic [15:0] lfsr = 16'hace1;
  logic [7:0]  next_byte;

  always @(posedge clk200) begin
    for (int i = 0; i < 8; i++) begin
      next_byte[i] = lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10];
      lfsr = {lfsr[14:0], next_byte[i]};
    end
    rx_data  <= #LAUNCH next_byte;
    rx_error <= #LAUNCH ~next_byte;
  end

  // WORDS SEEN
  logic [15:0] words [WORDS];
  int          count = 0;

  always @(negedge clk100)
    if (word_valid === 1'b1 && count < WORDS) begin
      words[count] = word;
      count++;
    end

endmodule

module skew_test;

  localparam int WORDS = 400;

  logic clk200 = 1'b0;
  logic clk100_reference = 1'b0;
  logic clk100_simultaneous = 1'b0;
  logic rst_n = 1'b0;

  always #2500 clk200 = !clk200;
  always @(posedge clk200) clk100_reference <= !clk100_reference;
  always @(posedge clk200) clk100_simultaneous = !clk100_simultaneous;

  // CASES
  // The first runs clk100 in the same time step as clk200, after the clk200
  // flops have updated, with rx_data just after the falling edge. The others
  // lag clk100 and launch rx_data after the rising or the falling edge. The
  // last changes clk100 before the clk200 flops update, which would expose a
  // holding register loaded on the clk100 rising edge.
  skew_case #(.CLK100_LAG(0),   .LAUNCH(2501), .WORDS(WORDS)) case0 (.*);
  skew_case #(.CLK100_LAG(200), .LAUNCH(200),  .WORDS(WORDS)) case1 (.*);
  skew_case #(.CLK100_LAG(200), .LAUNCH(700),  .WORDS(WORDS)) case2 (.*);
  skew_case #(.CLK100_LAG(500), .LAUNCH(450),  .WORDS(WORDS)) case3 (.*);
  skew_case #(.CLK100_LAG(800), .LAUNCH(200),  .WORDS(WORDS)) case4 (.*);
  skew_case #(.CLK100_LAG(800), .LAUNCH(700),  .WORDS(WORDS)) case5 (.*);
  skew_case #(.CLK100_LAG(200), .LAUNCH(2700), .WORDS(WORDS)) case6 (.*);
  skew_case #(.CLK100_LAG(500), .LAUNCH(3200), .WORDS(WORDS)) case7 (.*);
  skew_case #(.CLK100_LAG(800), .LAUNCH(2950), .WORDS(WORDS)) case8 (.*);
  skew_case #(.CLK100_LAG(800), .LAUNCH(2501), .WORDS(WORDS)) case9 (.*);
  skew_case #(.SIMULTANEOUS(1), .LAUNCH(2501), .WORDS(WORDS)) case10 (.*);

  int mismatches;

  // A case missing words counts every missing word as a mismatch.
  `define COMPARE_CASE(name) \
    for (int k = 0; k < WORDS; k++) \
      if (k >= name.count || name.words[k] !== case0.words[k]) mismatches++;

  // Reset is released at least 1 ns from every clock edge of every case, so
  // all copies start on the same word.
  initial begin
    #16000;
    rst_n = 1'b1;
    #((WORDS + 20) * 10000);

    mismatches = 0;
    `COMPARE_CASE(case0)
    `COMPARE_CASE(case1)
    `COMPARE_CASE(case2)
    `COMPARE_CASE(case3)
    `COMPARE_CASE(case4)
    `COMPARE_CASE(case5)
    `COMPARE_CASE(case6)
    `COMPARE_CASE(case7)
    `COMPARE_CASE(case8)
    `COMPARE_CASE(case9)
    `COMPARE_CASE(case10)
    $display("skew_mismatches = %0d", mismatches);
    $finish;
  end

endmodule
