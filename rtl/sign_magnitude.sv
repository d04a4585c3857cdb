// Conversion of a two's complement value to sign and magnitude.
module sign_magnitude #(
  parameter int WIDTH = 6
) (
  input  logic signed [WIDTH-1:0] value,  // never the most negative code
  output logic        [WIDTH-1:0] coded
);

  logic [WIDTH-2:0] low;

  assign low   = value[WIDTH-2:0];
  assign coded = value[WIDTH-1] ? {1'b1, -low} : {1'b0, low};

endmodule
