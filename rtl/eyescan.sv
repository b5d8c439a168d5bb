// Eye scan point engine

module eyescan #(
  parameter int unsigned Lanes = 8,
  parameter logic [5:0] ResetVref = 6'd28
) (
  input  logic                clk_i,
  input  logic                rst_ni,
  input  logic [8:0]          dly_i,
  input  logic [5:0]          vref_i,
  input  logic                restart_i,
  input  logic                count_i,
  input  logic [15:0]         words_i,
  input  logic                running_i,
  input  logic                word_valid_i,
  input  logic [5*Lanes-1:0]  word_errors_i,
  output logic [8:0]          dly_o,
  output logic [5:0]          vref_o,
  output logic                rx_rst_no,
  output logic                busy_o,
  output logic                done_o,
  output logic                pass_o,
  output logic                no_strobe_o,
  output logic [16*Lanes-1:0] errors_o
);

  localparam int unsigned ResetCycles      = 16;
  localparam int unsigned FillTimeout      = 64;
  localparam int unsigned SettleCycles     = 8;
  localparam int unsigned LargeStep        = 8;
  localparam int unsigned ResetDiscard     = 4;
  localparam int unsigned ReferenceDiscard = 8;
  localparam int unsigned TimerBits        = $clog2(FillTimeout + 1);

  typedef enum logic [2:0] {
    Idle,
    Reset,
    Fill,
    Settle,
    Discard,
    Count
  } state_e;

  state_e                 state_q;
  logic [TimerBits-1:0]   timer_q;
  logic [3:0]             discard_q;
  logic [15:0]            words_q;
  logic [8:0]             dly_q;
  logic [5:0]             vref_q;
  logic                   rx_rst_nq;
  logic                   restart_q;
  logic                   count_q;
  logic                   done_q;
  logic                   no_strobe_q;
  logic [16*Lanes-1:0]    errors_q;
  logic [6:0]             step;
  logic                   large_step;
  logic                   any_error;

  assign step       = {1'b0, vref_i} - {1'b0, vref_q};
  assign large_step = $signed(step) > $signed(7'(LargeStep)) || $signed(step) < -$signed(7'(LargeStep));

  always_comb begin
    any_error = 1'b0;
    for (int l = 0; l < Lanes; l++) begin
      any_error = any_error | (errors_q[16*l +: 16] != '0);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= Reset;
      timer_q     <= '0;
      discard_q   <= '0;
      words_q     <= '0;
      dly_q       <= '0;
      vref_q      <= ResetVref;
      rx_rst_nq   <= 1'b0;
      restart_q   <= 1'b0;
      count_q     <= 1'b0;
      done_q      <= 1'b0;
      no_strobe_q <= 1'b0;
      errors_q    <= '0;
    end else begin
      done_q <= 1'b0;
      if (restart_i) begin
        restart_q <= 1'b1;
      end
      if (count_i) begin
        count_q <= 1'b1;
      end

      unique case (state_q)
        Idle: begin
          timer_q   <= '0;
          discard_q <= '0;
          if (restart_q || restart_i || dly_i != dly_q) begin
            rx_rst_nq   <= 1'b0;
            restart_q   <= 1'b0;
            no_strobe_q <= 1'b0;
            state_q     <= Reset;
          end else if (vref_i != vref_q) begin
            vref_q <= vref_i;
            if (large_step) begin
              state_q <= Settle;
            end else begin
              state_q <= Discard;
            end
          end else if (count_q || count_i) begin
            count_q  <= 1'b0;
            words_q  <= '0;
            errors_q <= '0;
            state_q  <= Count;
          end
        end

        // move the delay code a cycle after des24 and the FIFO enter reset, so no runt clock reaches them
        Reset: begin
          timer_q <= timer_q + 1'b1;
          if (timer_q == TimerBits'(1)) begin
            dly_q  <= dly_i;
            vref_q <= vref_i;
          end
          if (timer_q == TimerBits'(ResetCycles - 1)) begin
            rx_rst_nq <= 1'b1;
            timer_q   <= '0;
            state_q   <= Fill;
          end
        end

        // wait for data, then discard words of the new point
        Fill, Discard: begin
          timer_q <= timer_q + 1'b1;
          if (word_valid_i && running_i) begin
            discard_q <= discard_q + 1'b1;
          end
          if (state_q == Fill && discard_q == 4'(ResetDiscard)) begin
            state_q <= Idle;
          end else if (state_q == Discard && discard_q == 4'(ReferenceDiscard)) begin
            state_q <= Idle;
          end else if (timer_q == TimerBits'(FillTimeout)) begin
            no_strobe_q <= 1'b1;
            if (count_q || count_i) begin
              count_q  <= 1'b0;
              errors_q <= '1;
              done_q   <= 1'b1;
            end
            state_q <= Idle;
          end
        end

        Settle: begin
          timer_q <= timer_q + 1'b1;
          if (timer_q == TimerBits'(SettleCycles - 1)) begin
            timer_q <= '0;
            state_q <= Discard;
          end
        end

        // count the errors of every lane, saturating
        Count: begin
          for (int l = 0; l < Lanes; l++) begin
            if (errors_q[16*l +: 16] > 16'hffff - 16'(word_errors_i[5*l +: 5])) begin
              errors_q[16*l +: 16] <= 16'hffff;
            end else begin
              errors_q[16*l +: 16] <= errors_q[16*l +: 16] + 16'(word_errors_i[5*l +: 5]);
            end
          end
          words_q <= words_q + 1'b1;
          if (words_q + 1'b1 >= words_i) begin
            done_q  <= 1'b1;
            state_q <= Idle;
          end
        end

        default: state_q <= Idle;
      endcase
    end
  end

  assign dly_o       = dly_q;
  assign vref_o      = vref_q;
  assign rx_rst_no   = rx_rst_nq;
  assign busy_o      = state_q != Idle || restart_q || count_q || restart_i || count_i
                       || dly_i != dly_q || vref_i != vref_q;
  assign done_o      = done_q;
  assign pass_o      = !any_error;
  assign no_strobe_o = no_strobe_q;
  assign errors_o    = errors_q;

endmodule
