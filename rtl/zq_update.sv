// Background ZQ update

module zq_update #(
  parameter int unsigned Lanes = 8
) (
  input  logic                clk_i,
  input  logic                rst_ni,

  // control
  input  logic                enable_i,
  input  logic [11:0]         interval_i,
  input  logic [Lanes-1:0]    lanes_i,

  // bring-up and its ZQ engine on the replica bus
  input  logic                busy_i,
  input  logic [5:0]          replica_code_i,
  input  logic                search_busy_i,
  input  logic                search_done_i,
  input  logic                search_fault_i,
  output logic                search_o,

  // word that tx_gear serialises across the present clk62 edge
  input  logic [16*Lanes-1:0] word_i,

  // driver code and status
  output logic [5:0]          code_o,
  output logic [5:0]          target_o,
  output logic                fault_o,
  output logic [7:0]          steps_o
);

  logic [19:0] timer_q;
  logic        busy_q;
  logic        search_q;
  logic [5:0]  code_q;
  logic [5:0]  target_q;
  logic        fault_q;
  logic [7:0]  steps_q;

  // tx_gear launches its bits on clk250 falling, so bit 15 of the last word and bits 0 and 1
  // of this one leave the serialiser from one UI before this clk62 edge to two UI after it,
  // and a code that changes at the edge reaches the driver while its pull-down is off.
  logic [Lanes-1:0] last_bit_q;
  logic             pins_high;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      last_bit_q <= '0;
    end else begin
      for (int l = 0; l < Lanes; l++) begin
        last_bit_q[l] <= word_i[16*l + 15];
      end
    end
  end

  always_comb begin
    pins_high = 1'b1;
    for (int l = 0; l < Lanes; l++) begin
      if (lanes_i[l] && {word_i[16*l +: 2], last_bit_q[l]} != 3'b111) begin
        pins_high = 1'b0;
      end
    end
  end

  logic timer_due;

  assign timer_due = timer_q == {interval_i, 8'hff};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      timer_q  <= '0;
      busy_q   <= 1'b0;
      search_q <= 1'b0;
      code_q   <= 6'd32;
      target_q <= 6'd32;
      fault_q  <= 1'b0;
      steps_q  <= '0;
    end else begin
      search_q <= 1'b0;
      busy_q   <= busy_i;

      // The driver follows bring-up, so both buses leave it equal. It follows one cycle
      // longer, because bring-up sets its last code in the cycle that busy_i falls.
      if (busy_i || busy_q) begin
        timer_q  <= '0;
        code_q   <= replica_code_i;
        target_q <= replica_code_i;
        fault_q  <= 1'b0;
      end else begin
        // start a search every interval while the engine is idle
        if (!enable_i || search_busy_i || search_q) begin
          timer_q <= '0;
        end else if (timer_due) begin
          timer_q  <= '0;
          search_q <= 1'b1;
        end else begin
          timer_q <= timer_q + 1'b1;
        end

        // a search that hit an end of the range keeps the last target
        if (search_done_i) begin
          fault_q <= search_fault_i;
          if (!search_fault_i) begin
            target_q <= replica_code_i;
          end
        end

        // one step toward the target, only with every selected pin high
        if (enable_i && code_q != target_q && pins_high) begin
          code_q <= code_q < target_q ? code_q + 6'd1 : code_q - 6'd1;
          if (steps_q != 8'hff) begin
            steps_q <= steps_q + 8'd1;
          end
        end
      end
    end
  end

  assign search_o = search_q;
  assign code_o   = code_q;
  assign target_o = target_q;
  assign fault_o  = fault_q;
  assign steps_o  = steps_q;

endmodule
