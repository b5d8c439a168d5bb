// PRBS31 self-synchronising checker

module prbs31_chk (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [15:0] word_i,
  input  logic        valid_i,
  output logic [4:0]  errors_o
);

  // history bit i is b(16t - 31 + i), the 31 bits before the present word
  logic [30:0] history_q;
  logic [15:0] predicted;
  logic [15:0] mismatch;
  logic [4:0]  count;

  always_comb begin
    for (int i = 0; i < 16; i++) begin
      predicted[i] = history_q[i] ^ history_q[i + 3];
    end
    mismatch = word_i ^ predicted;
    count = '0;
    for (int i = 0; i < 16; i++) begin
      count = count + 5'(mismatch[i]);
    end
  end

  // An all-zero state predicts zeros and would pass a dead pin, so count it as 16 errors.
  always_comb begin
    if (!valid_i || history_q == '0) begin
      errors_o = 5'd16;
    end else begin
      errors_o = count;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q <= '0;
    end else if (valid_i) begin
      history_q <= {word_i, history_q[30:16]};
    end
  end

endmodule
