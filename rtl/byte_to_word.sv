// Two received bytes joined into one word and handed to the clk100 domain.
module byte_to_word (
  input  logic        clk200,
  input  logic        clk100,
  input  logic        rst200_n,
  input  logic        rst100_n,
  input  logic [7:0]  rx_data,
  input  logic [7:0]  rx_error,
  output logic [15:0] word_data,
  output logic [15:0] word_error,
  output logic        word_valid
);

  // CLK200 SIDE
  logic        clk100_high;  // clk100 at the last clk200 falling edge
  logic [7:0]  first_data;
  logic [7:0]  first_error;
  logic        first_loaded;
  logic [15:0] hold_data;
  logic [15:0] hold_error;
  logic        hold_loaded;

  // clk100 is sampled as data on clk200 falling, 1.7 ns or more from either
  // of its own edges. It is high there exactly when the next clk200 rising
  // edge is the one at which clk100 falls, midway between clk100 rising
  // edges, so the holding register changes half a word clock away from the
  // clk100 capture.
  always_ff @(negedge clk200 or negedge rst200_n) begin
    if (!rst200_n) clk100_high <= 1'b0;
    else clk100_high <= clk100;
  end

  // clk100 toggles every clk200 period, so the sample one falling edge later
  // is the inverse of this one. The load is taken from that prediction, a
  // whole clk200 period ahead, so the half-period path from the falling edge
  // drives one flop rather than the enables of the whole holding register.
  logic load_next;  // clk100_high of the falling edge to come

  always_ff @(posedge clk200 or negedge rst200_n) begin
    if (!rst200_n) load_next <= 1'b0;
    else load_next <= !clk100_high;
  end

  always_ff @(posedge clk200 or negedge rst200_n) begin
    if (!rst200_n) begin
      first_data   <= '0;
      first_error  <= '0;
      first_loaded <= 1'b0;
      hold_data    <= '0;
      hold_error   <= '0;
      hold_loaded  <= 1'b0;
    end else begin
      first_data   <= rx_data;
      first_error  <= rx_error;
      first_loaded <= 1'b1;
      if (load_next) begin
        hold_data    <= {rx_data, first_data};
        hold_error   <= {rx_error, first_error};
        hold_loaded  <= first_loaded;
      end
    end
  end

  // CLK100 SIDE
  always_ff @(posedge clk100 or negedge rst100_n) begin
    if (!rst100_n) begin
      word_data  <= '0;
      word_error <= '0;
      word_valid <= 1'b0;
    end else begin
      word_data  <= hold_data;
      word_error <= hold_error;
      word_valid <= hold_loaded;
    end
  end

endmodule
