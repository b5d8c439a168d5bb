// Receive gearbox 4:16 with bit slip

module rx_gear #(
  parameter int unsigned Lanes = 8
) (
  input  logic                 clk250_i,
  input  logic                 clk62_i,
  input  logic                 rst_ni,
  input  logic [4*Lanes-1:0]   nibble_i,
  input  logic                 nibble_valid_i,
  input  logic                 capture_i,
  input  logic [4*Lanes-1:0]   slip_i,
  output logic [16*Lanes-1:0]  raw_o,
  output logic                 raw_valid_o,
  output logic [16*Lanes-1:0]  aligned_o
);

  logic [16*Lanes-1:0] shift_q;
  logic [16*Lanes-1:0] hold_q;
  logic                hold_valid_q;
  logic [2:0]          count_q;
  logic [16*Lanes-1:0] raw_q;
  logic                raw_valid_q;
  logic [16*Lanes-1:0] previous_q;
  logic [16*Lanes-1:0] aligned_q;

  // collect nibbles, oldest at bit 0
  always_ff @(posedge clk250_i or negedge rst_ni) begin
    if (!rst_ni) begin
      shift_q <= '0;
    end else if (nibble_valid_i) begin
      for (int l = 0; l < Lanes; l++) begin
        shift_q[16*l +: 16] <= {nibble_i[4*l +: 4], shift_q[16*l + 4 +: 12]};
      end
    end
  end

  // hold the word for the clk62 edge two cycles later
  always_ff @(posedge clk250_i or negedge rst_ni) begin
    if (!rst_ni) begin
      hold_q       <= '0;
      hold_valid_q <= 1'b0;
      count_q      <= '0;
    end else if (capture_i) begin
      hold_q       <= shift_q;
      hold_valid_q <= count_q >= 3'd4;
      count_q      <= {2'b0, nibble_valid_i};
    end else if (nibble_valid_i && count_q < 3'd4) begin
      count_q <= count_q + 1'b1;
    end
  end

  // take the word into clk62
  always_ff @(posedge clk62_i or negedge rst_ni) begin
    if (!rst_ni) begin
      raw_q       <= '0;
      raw_valid_q <= 1'b0;
      previous_q  <= '0;
    end else begin
      raw_q       <= hold_q;
      raw_valid_q <= hold_valid_q;
      previous_q  <= raw_q;
    end
  end

  // slip each lane by 0 to 15 bits
  always_ff @(posedge clk62_i or negedge rst_ni) begin
    if (!rst_ni) begin
      aligned_q <= '0;
    end else begin
      for (int l = 0; l < Lanes; l++) begin
        aligned_q[16*l +: 16] <= 16'({raw_q[16*l +: 16], previous_q[16*l +: 16]} >> slip_i[4*l +: 4]);
      end
    end
  end

  assign raw_o       = raw_q;
  assign raw_valid_o = raw_valid_q;
  assign aligned_o   = aligned_q;

endmodule
