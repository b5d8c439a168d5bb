// PRBS31 word generator

module prbs31_gen #(
  parameter int unsigned Lane = 0
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        inject_i,
  output logic [15:0] word_o
);

  `include "prbs31_offsets.svh"

  logic [30:0] state_q;
  logic [15:0] network;
  logic [15:0] word_q;

  // step the sub-sequence state once a word
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= LaneSeed[31*Lane +: 31];
    end else begin
      state_q <= {state_q[0] ^ state_q[3], state_q[30:1]};
    end
  end

  // cycle-and-add networks
  always_comb begin
    for (int k = 0; k < 16; k++) begin
      network[k] = ^(state_q & SubsequenceMask[31*k +: 31]);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_q <= '0;
    end else begin
      word_q <= network ^ {15'b0, inject_i};
    end
  end

  assign word_o = word_q;

endmodule
