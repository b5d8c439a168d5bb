// Transmit gearbox 16:4

module tx_gear #(
  parameter int unsigned Lanes = 8
) (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 load_i,
  input  logic [16*Lanes-1:0]  word_i,
  output logic [4*Lanes-1:0]   d_o
);

  logic [4*Lanes-1:0]  nibble_q;
  logic [12*Lanes-1:0] rest_q;

  // send nibble 0 of the loaded word first, then shift the rest down
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      nibble_q <= '0;
      rest_q   <= '0;
    end else begin
      for (int l = 0; l < Lanes; l++) begin
        if (load_i) begin
          nibble_q[4*l +: 4] <= word_i[16*l +: 4];
          rest_q[12*l +: 12] <= word_i[16*l + 4 +: 12];
        end else begin
          nibble_q[4*l +: 4] <= rest_q[12*l +: 4];
          rest_q[12*l +: 12] <= {4'b0, rest_q[12*l + 4 +: 8]};
        end
      end
    end
  end

  // Launch the bits on clk250 falling, half a cycle after the nibble register, so that they
  // settle well inside the window of txser's ph2 capture one cycle later at every corner.
  logic [4*Lanes-1:0] d_q;

  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      d_q <= '0;
    end else begin
      d_q <= nibble_q;
    end
  end

  assign d_o = d_q;

endmodule
