// Reset test of the training logic: no output may be unknown after reset.
`timescale 1ps/1ps

module reset_test;

  localparam int HALF_200 = 2500;
  localparam int CLK100_LAG = 500;

  logic        clk200 = 1'b0;
  logic        clk100 = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  rx_data = 8'h00;
  logic [7:0]  rx_error = 8'h00;
  logic [5:0]  reg_addr = 6'h00;
  logic [15:0] reg_wdata = 16'h0000;
  logic        reg_write = 1'b0;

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

  paceq_logic dut (.*);

  // CLOCKS AND DATA
  always #HALF_200 clk200 = !clk200;

  always @(posedge clk200) clk100 <= #CLK100_LAG !clk100;

  logic [6:0] prbs = 7'h7f;

  always @(negedge clk200) begin
    for (int i = 0; i < 8; i++) begin
      rx_data[i] <= #200 prbs[6] ^ prbs[5];
      prbs = {prbs[5:0], prbs[6] ^ prbs[5]};
    end
    rx_error <= #200 rx_data ^ 8'h5a;
  end

  // OUTPUT CHECK
  logic [87:0] outputs;
  logic [87:0] unknown;   // bits ever seen unknown after release

  assign outputs = {reg_rdata, eq_code, tap1, tap2, tap3, threshold_data_even, threshold_data_odd,
                    threshold_error_even, threshold_error_odd, cal, word, word_valid};

  task automatic check_outputs();
    for (int i = 0; i < 88; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
  endtask

  int unknowns;

  initial begin
    unknown = '0;

    // Power up, then reset asserted away from any clock edge
    #(7 * HALF_200 + 1300);
    rst_n = 1'b0;
    #(8 * HALF_200 + 700);
    rst_n = 1'b1;

    // Outputs after release, on both clocks and every register address
    repeat (4) @(negedge clk100);
    for (int n = 0; n < 200; n++) begin
      @(negedge clk100);
      reg_addr = 6'(n);
      #1000;
      check_outputs();
    end

    // Reset asserted again in the middle of training
    #1234;
    rst_n = 1'b0;
    #3100;
    check_outputs();
    #7000;
    rst_n = 1'b1;
    repeat (64) begin
      @(negedge clk100);
      reg_addr = reg_addr + 6'd1;
      #1000;
      check_outputs();
    end

    unknowns = 0;
    for (int i = 0; i < 88; i++) unknowns += unknown[i];
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
