// Number of ones in a 16-bit word, as a balanced adder tree four adders deep.
module popcount (
  input  logic [15:0] bits,
  output logic [4:0]  count
);

  // Synthesis does not rebalance a chain of sixteen additions.
  logic [7:0][1:0] pairs;
  logic [3:0][2:0] quads;
  logic [1:0][3:0] octets;

  always_comb begin
    for (int i = 0; i < 8; i++) pairs[i] = {1'b0, bits[2*i]} + {1'b0, bits[2*i+1]};
    for (int i = 0; i < 4; i++) quads[i] = {1'b0, pairs[2*i]} + {1'b0, pairs[2*i+1]};
    for (int i = 0; i < 2; i++) octets[i] = {1'b0, quads[2*i]} + {1'b0, quads[2*i+1]};
    count = {1'b0, octets[0]} + {1'b0, octets[1]};
  end

endmodule
