// Bring-up sequencer

module bringup #(
  parameter int unsigned Lanes = 8,
  parameter logic [15:0] FrameWord = 16'h0F35,
  parameter logic [5:0] ResetVref = 6'd28
) (
  input  logic                clk_i,
  input  logic                rst_ni,

  // control
  input  logic                start_i,
  input  logic [3:0]          skip_i,
  input  logic [5:0]          train_vref_i,
  input  logic [1:0]          coarse_i,
  input  logic [15:0]         words_i,
  output logic                busy_o,
  output logic                done_o,
  output logic [3:0]          step_o,
  output logic [7:0]          status_o,

  // ZQ, on the replica leg's code bus
  input  logic                zq_cmp_i,
  input  logic                zq_search_i,
  output logic                zq_search_busy_o,
  output logic                zq_search_done_o,
  output logic                zq_search_fault_o,
  output logic [5:0]          zq_code_o,
  output logic                zq_swap_o,
  output logic                zq_clk_o,
  output logic [11:0]         zq_passes_o,

  // slicer trim
  output logic                cal_o,
  output logic [12*Lanes-1:0] trim_o,
  input  logic [16*Lanes-1:0] raw_i,
  input  logic                raw_valid_i,

  // eye scan
  output logic [8:0]          dly_o,
  output logic [5:0]          vref_o,
  output logic                scan_restart_o,
  output logic                scan_count_o,
  input  logic                scan_busy_i,
  input  logic                scan_done_i,
  input  logic                scan_pass_i,
  input  logic                scan_no_strobe_i,
  output logic [15:0]         window_coarse_o,
  output logic [15:0]         window_dly_o,
  output logic [11:0]         window_vref_o,

  // word alignment
  output logic                frame_o,
  input  logic [16*Lanes-1:0] aligned_i,
  output logic [4*Lanes-1:0]  slip_o
);

  localparam int unsigned ZqSettle      = 16;
  localparam int unsigned ZqClockHigh   = 2;
  localparam int unsigned ZqReadDelay   = 4;
  localparam int unsigned TrimSettle    = 4;
  localparam int unsigned PipelineWords = 8;
  localparam int unsigned TrimWords     = 8;
  localparam int unsigned SlipSettle    = 3;
  localparam int unsigned TimeoutBase   = 1024;
  localparam int unsigned WatchdogBits  = $clog2(TimeoutBase + 65536);
  localparam int unsigned Slicers       = 2 * Lanes;

  // steps, as in the STATE register
  localparam logic [3:0] StepIdle      = 4'd0;
  localparam logic [3:0] StepZq        = 4'd1;
  localparam logic [3:0] StepTrim      = 4'd2;
  localparam logic [3:0] StepCoarse    = 4'd3;
  localparam logic [3:0] StepReference = 4'd4;
  localparam logic [3:0] StepFine      = 4'd5;
  localparam logic [3:0] StepAlign     = 4'd6;
  localparam logic [3:0] StepFinished  = 4'd7;

  // status bits
  localparam int unsigned Timeout   = 0;
  localparam int unsigned ZqOpen    = 1;
  localparam int unsigned ZqShort   = 2;
  localparam int unsigned TrimEnd   = 3;
  localparam int unsigned NoPass    = 4;
  localparam int unsigned Truncated = 5;
  localparam int unsigned NoStrobe  = 6;
  localparam int unsigned AlignFail = 7;

  typedef enum logic [4:0] {
    Idle,
    ZqSet,
    ZqClock,
    ZqRead,
    RxRestart,
    RxWait,
    TrimSet,
    TrimDiscard,
    TrimCount,
    TrimDecide,
    SweepPoint,
    SweepWait,
    SweepEnd,
    AlignWait,
    AlignDiscard,
    AlignSlip,
    AlignCheck,
    AlignDrain,
    Finish
  } state_e;

  state_e                  state_q;
  state_e                  previous_q;
  logic [3:0]              step_q;
  logic                    done_q;
  logic [7:0]              status_q;
  logic [WatchdogBits-1:0] watchdog_q;
  logic [7:0]              timer_q;

  logic                    zq_cmp_sync;
  logic [5:0]              zq_code_q;
  logic [2:0]              zq_bit_q;
  logic                    zq_swap_q;
  logic                    zq_clk_q;
  logic                    zq_first_q;
  logic                    zq_changed_q;
  logic [5:0]              zq_straight_q;
  logic [5:0]              zq_swapped_q;
  logic                    zq_up;
  logic                    zq_background_q;
  logic                    zq_background_done_q;
  logic                    zq_background_fault_q;

  logic                    cal_q;
  logic [12*Lanes-1:0]     trim_q;
  logic [2:0]              trim_bit_q;
  logic [7*Slicers-1:0]    ones_q;

  logic [8:0]              dly_q;
  logic [5:0]              vref_q;
  logic                    restart_q;
  logic                    count_q;
  logic                    sweep_step_q;
  logic [7:0]              sweep_code_q;
  logic [7:0]              sweep_last_q;
  logic                    in_run_q;
  logic [7:0]              run_first_q;
  logic [7:0]              run_last_q;
  logic                    best_valid_q;
  logic                    best_inner_q;
  logic                    best_step_q;
  logic [7:0]              best_first_q;
  logic [7:0]              best_last_q;
  logic [15:0]             window_coarse_q;
  logic [15:0]             window_dly_q;
  logic [11:0]             window_vref_q;

  logic                    frame_q;
  logic [3:0]              slip_q;
  logic [Lanes-1:0]        locked_q;
  logic [Lanes-1:0]        seen_q;
  logic [4*Lanes-1:0]      lane_slip_q;

  // comparator output into clk62
  sync2 u_zq_sync (
    .clk_i (clk_i),
    .rst_ni(rst_ni),
    .d_i   (zq_cmp_i),
    .q_o   (zq_cmp_sync)
  );

  assign zq_up = zq_cmp_sync ^ zq_swap_q;

  // coarse delay step of 4, 8, 16 or 32 codes, also the margin of the fine sweep
  logic [7:0] coarse_step;
  logic [7:0] coarse_last;

  assign coarse_step = 8'd4 << coarse_i;
  assign coarse_last = 8'd0 - coarse_step;

  // one successive approximation step, on the ZQ code and on every trim code
  logic [5:0]          zq_mask;
  logic [5:0]          zq_code_next;
  logic                zq_first_next;
  logic                zq_changed_next;
  logic [5:0]          trim_mask;
  logic [12*Lanes-1:0] trim_next;

  assign zq_mask         = 6'd1 << zq_bit_q;
  assign zq_code_next    = (zq_up ? zq_code_q : zq_code_q & ~zq_mask) | (zq_mask >> 1);
  assign zq_first_next   = zq_bit_q == 3'd5 ? zq_up : zq_first_q;
  assign zq_changed_next = zq_changed_q || zq_up != zq_first_next;

  // mean of the straight pass and the swapped pass that ends now, rounded up
  logic [5:0] zq_mean_next;

  assign zq_mean_next = 6'((7'(zq_straight_q) + 7'(zq_code_next) + 7'd1) >> 1);
  assign trim_mask       = 6'd1 << trim_bit_q;

  // keep a trial bit when more than half the decisions are 1, as the threshold is then below the reference
  always_comb begin
    for (int s = 0; s < Slicers; s++) begin
      trim_next[6*s +: 6] = (ones_q[7*s +: 7] > 7'd32 ? trim_q[6*s +: 6] : trim_q[6*s +: 6] & ~trim_mask)
                            | (trim_mask >> 1);
    end
  end

  // decisions of each slicer in a received word
  logic [7*Slicers-1:0] ones_next;

  always_comb begin
    for (int l = 0; l < Lanes; l++) begin
      logic [6:0] rise;
      logic [6:0] fall;
      rise = ones_q[7*(2*l) +: 7];
      fall = ones_q[7*(2*l+1) +: 7];
      for (int b = 0; b < 8; b++) begin
        rise = rise + 7'(raw_i[16*l + 2*b]);
        fall = fall + 7'(raw_i[16*l + 2*b + 1]);
      end
      ones_next[7*(2*l) +: 7]   = rise;
      ones_next[7*(2*l+1) +: 7] = fall;
    end
  end

  // close or extend the passing run at the present sweep point
  logic       run_closes;
  logic [7:0] close_first;
  logic [7:0] close_last;
  logic       close_inner;
  logic       close_better;
  logic [8:0] close_width;
  logic [8:0] best_width;

  always_comb begin
    close_first = in_run_q ? run_first_q : sweep_code_q;
    close_last  = sweep_code_q;
    run_closes  = sweep_code_q == sweep_last_q;
    if (!scan_pass_i) begin
      close_first = run_first_q;
      close_last  = run_last_q;
      run_closes  = in_run_q;
    end

    unique case (step_q)
      StepCoarse: close_inner = close_first != 8'd0 && close_last != coarse_last;
      StepFine:   close_inner = close_first != 8'd0 && close_last != 8'd255;
      default:    close_inner = 1'b1;
    endcase

    close_width  = {1'b0, close_last} - {1'b0, close_first};
    best_width   = {1'b0, best_last_q} - {1'b0, best_first_q};
    close_better = !best_valid_q || (close_inner && !best_inner_q)
                   || (close_inner == best_inner_q && close_width > best_width);
  end

  logic [8:0] best_sum;
  logic [7:0] best_centre;

  assign best_sum    = {1'b0, best_first_q} + {1'b0, best_last_q};
  assign best_centre = 8'(best_sum >> 1);

  // steps in order, with the skips of the TRAIN register
  function automatic logic [3:0] next_step(logic [3:0] step, logic [3:0] skip);
    logic [3:0] next;
    next = step + 4'd1;
    if (next == StepZq && skip[0]) next = StepTrim;
    if (next == StepTrim && skip[1]) next = StepCoarse;
    if (next == StepCoarse && skip[2]) next = StepAlign;
    if (next == StepAlign && skip[3]) next = StepFinished;
    return next;
  endfunction

  logic [3:0] step_after;

  assign step_after = next_step(step_q, skip_i);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q         <= Idle;
      previous_q      <= Idle;
      step_q          <= StepIdle;
      done_q          <= 1'b0;
      status_q        <= '0;
      watchdog_q      <= '0;
      timer_q         <= '0;
      zq_code_q       <= 6'd32;
      zq_bit_q        <= 3'd5;
      zq_swap_q       <= 1'b0;
      zq_clk_q        <= 1'b0;
      zq_first_q      <= 1'b0;
      zq_changed_q    <= 1'b0;
      zq_straight_q   <= 6'd32;
      zq_swapped_q    <= 6'd32;
      zq_background_q       <= 1'b0;
      zq_background_done_q  <= 1'b0;
      zq_background_fault_q <= 1'b0;
      cal_q           <= 1'b0;
      trim_q          <= {Slicers{6'd32}};
      trim_bit_q      <= 3'd5;
      ones_q          <= '0;
      dly_q           <= 9'd0;
      vref_q          <= ResetVref;
      restart_q       <= 1'b0;
      count_q         <= 1'b0;
      sweep_step_q    <= 1'b0;
      sweep_code_q    <= '0;
      sweep_last_q    <= '0;
      in_run_q        <= 1'b0;
      run_first_q     <= '0;
      run_last_q      <= '0;
      best_valid_q    <= 1'b0;
      best_inner_q    <= 1'b0;
      best_step_q     <= 1'b0;
      best_first_q    <= '0;
      best_last_q     <= '0;
      window_coarse_q <= '0;
      window_dly_q    <= '0;
      window_vref_q   <= '0;
      frame_q         <= 1'b0;
      slip_q          <= '0;
      locked_q        <= '0;
      seen_q          <= '0;
      lane_slip_q     <= '0;
    end else begin
      restart_q            <= 1'b0;
      count_q              <= 1'b0;
      zq_background_done_q <= 1'b0;
      timer_q              <= timer_q + 1'b1;

      // stop any step that makes no progress
      previous_q <= state_q;
      if (state_q == Idle || scan_done_i || state_q != previous_q) begin
        watchdog_q <= '0;
      end else begin
        watchdog_q <= watchdog_q + 1'b1;
      end

      unique case (state_q)
        Idle: begin
          if (start_i) begin
            done_q   <= 1'b0;
            status_q <= '0;
            step_q   <= StepIdle;
            state_q  <= Finish;
          end else if (zq_search_i) begin
            // a background search on the replica leg alone, which leaves the driver's code and busy_o alone
            zq_background_q       <= 1'b1;
            zq_background_fault_q <= 1'b0;
            zq_code_q             <= 6'd32;
            zq_bit_q              <= 3'd5;
            zq_swap_q             <= 1'b0;
            zq_changed_q          <= 1'b0;
            timer_q               <= '0;
            state_q               <= ZqSet;
          end
        end

        // ZQ: one successive approximation with swap low, one with swap high
        ZqSet: begin
          if (timer_q == 8'(ZqSettle - 1)) begin
            zq_clk_q <= 1'b1;
            timer_q  <= '0;
            state_q  <= ZqClock;
          end
        end

        ZqClock: begin
          if (timer_q == 8'(ZqClockHigh - 1)) begin
            zq_clk_q <= 1'b0;
            timer_q  <= '0;
            state_q  <= ZqRead;
          end
        end

        ZqRead: begin
          if (timer_q == 8'(ZqReadDelay - 1)) begin
            timer_q      <= '0;
            zq_first_q   <= zq_first_next;
            zq_changed_q <= zq_changed_next;
            zq_code_q    <= zq_code_next;
            if (zq_bit_q != 3'd0) begin
              zq_bit_q <= zq_bit_q - 3'd1;
              state_q  <= ZqSet;
            end else begin
              // a pass with no change of decision ended at code 0 or 63
              if (!zq_changed_next) begin
                if (zq_background_q) begin
                  zq_background_fault_q <= 1'b1;
                end else begin
                  status_q[zq_up ? ZqShort : ZqOpen] <= 1'b1;
                end
              end
              zq_changed_q <= 1'b0;
              if (!zq_swap_q) begin
                zq_straight_q <= zq_code_next;
                zq_swap_q     <= 1'b1;
                zq_code_q     <= 6'd32;
                zq_bit_q      <= 3'd5;
                state_q       <= ZqSet;
              end else if (zq_background_q) begin
                // leave the replica at the mean, or at 32 after a pass that found no change
                zq_swapped_q          <= zq_code_next;
                zq_swap_q             <= 1'b0;
                zq_code_q             <= zq_background_fault_q || !zq_changed_next ? 6'd32 : zq_mean_next;
                zq_background_fault_q <= zq_background_fault_q || !zq_changed_next;
                zq_background_q       <= 1'b0;
                zq_background_done_q  <= 1'b1;
                state_q               <= Idle;
              end else begin
                zq_swapped_q <= zq_code_next;
                zq_swap_q    <= 1'b0;
                state_q      <= Finish;
              end
            end
          end
        end

        // restart the receive path and wait for data
        RxRestart: begin
          restart_q <= 1'b1;
          state_q   <= RxWait;
        end

        RxWait: begin
          if (!scan_busy_i) begin
            timer_q <= '0;
            if (scan_no_strobe_i) begin
              status_q[NoStrobe] <= 1'b1;
              done_q             <= 1'b1;
              cal_q              <= 1'b0;
              state_q            <= Idle;
            end else if (step_q == StepTrim) begin
              state_q <= TrimSet;
            end else begin
              state_q <= SweepPoint;
            end
          end
        end

        // trim: successive approximation on every slicer at once
        TrimSet: begin
          ones_q <= '0;
          if (timer_q == 8'(TrimSettle - 1)) begin
            timer_q <= '0;
            state_q <= TrimDiscard;
          end
        end

        TrimDiscard: begin
          if (raw_valid_i) begin
            if (timer_q[3:0] == 4'(PipelineWords - 1)) begin
              timer_q <= '0;
              state_q <= TrimCount;
            end
          end else begin
            timer_q <= timer_q;
          end
        end

        TrimCount: begin
          if (raw_valid_i) begin
            ones_q <= ones_next;
            if (timer_q[3:0] == 4'(TrimWords - 1)) begin
              timer_q <= '0;
              state_q <= TrimDecide;
            end
          end else begin
            timer_q <= timer_q;
          end
        end

        TrimDecide: begin
          timer_q <= '0;
          trim_q  <= trim_next;
          if (trim_bit_q != 3'd0) begin
            trim_bit_q <= trim_bit_q - 3'd1;
            state_q    <= TrimSet;
          end else begin
            state_q <= Finish;
          end
        end

        // one point of a sweep
        SweepPoint: begin
          if (step_q == StepReference) begin
            vref_q <= sweep_code_q[5:0];
          end else begin
            dly_q <= {sweep_step_q, sweep_code_q};
          end
          count_q <= 1'b1;
          state_q <= SweepWait;
        end

        SweepWait: begin
          if (scan_done_i) begin
            if (scan_no_strobe_i) begin
              status_q[NoStrobe] <= 1'b1;
              done_q             <= 1'b1;
              state_q            <= Idle;
            end else begin
              in_run_q <= scan_pass_i && sweep_code_q != sweep_last_q;
              if (scan_pass_i) begin
                run_first_q <= close_first;
                run_last_q  <= sweep_code_q;
              end
              if (run_closes && close_better) begin
                best_valid_q <= 1'b1;
                best_inner_q <= close_inner;
                best_step_q  <= sweep_step_q;
                best_first_q <= close_first;
                best_last_q  <= close_last;
              end
              if (sweep_code_q == sweep_last_q) begin
                state_q <= SweepEnd;
              end else begin
                sweep_code_q <= sweep_code_q + (step_q == StepCoarse ? coarse_step : 8'd1);
                state_q      <= SweepPoint;
              end
            end
          end
        end

        SweepEnd: begin
          if (!best_valid_q) begin
            status_q[NoPass] <= 1'b1;
            done_q           <= 1'b1;
            state_q          <= Idle;
          end else if (step_q == StepCoarse && !best_inner_q && !sweep_step_q) begin
            // sweep again with the insertion step, which may bring a whole window into the range
            sweep_step_q <= 1'b1;
            sweep_code_q <= 8'd0;
            in_run_q     <= 1'b0;
            state_q      <= SweepPoint;
          end else begin
            if (!best_inner_q) begin
              status_q[Truncated] <= 1'b1;
            end
            unique case (step_q)
              StepCoarse: begin
                window_coarse_q <= {best_last_q, best_first_q};
                sweep_step_q    <= best_step_q;
                dly_q           <= {best_step_q, best_centre};
              end
              StepReference: begin
                window_vref_q <= {best_last_q[5:0], best_first_q[5:0]};
                vref_q        <= best_centre[5:0];
              end
              default: begin
                window_dly_q <= {best_last_q, best_first_q};
                dly_q        <= {best_step_q, best_centre};
              end
            endcase
            state_q <= Finish;
          end
        end

        // word alignment: slip every lane until it sees the framing word twice
        AlignWait: begin
          timer_q <= '0;
          if (!scan_busy_i) begin
            state_q <= AlignDiscard;
          end
        end

        AlignDiscard: begin
          if (raw_valid_i) begin
            if (timer_q[3:0] == 4'(PipelineWords - 1)) begin
              timer_q <= '0;
              state_q <= AlignSlip;
            end
          end else begin
            timer_q <= timer_q;
          end
        end

        AlignSlip: begin
          seen_q <= '0;
          if (timer_q == 8'(SlipSettle - 1)) begin
            timer_q <= '0;
            state_q <= AlignCheck;
          end
        end

        AlignCheck: begin
          for (int l = 0; l < Lanes; l++) begin
            if (aligned_i[16*l +: 16] == FrameWord) begin
              seen_q[l] <= 1'b1;
              if (seen_q[l] && !locked_q[l]) begin
                locked_q[l]           <= 1'b1;
                lane_slip_q[4*l +: 4] <= slip_q;
              end
            end
          end
          if (timer_q == 8'd1) begin
            timer_q <= '0;
            if (slip_q == 4'd15 || locked_q == {Lanes{1'b1}}) begin
              frame_q <= 1'b0;
              state_q <= AlignDrain;
            end else begin
              slip_q  <= slip_q + 4'd1;
              state_q <= AlignSlip;
            end
          end
        end

        // let PRBS words refill the checkers before the error counters run
        AlignDrain: begin
          if (timer_q == 8'(2 * PipelineWords - 1)) begin
            timer_q <= '0;
            state_q <= Finish;
          end
        end

        // close the present step and enter the next one
        Finish: begin
          timer_q <= '0;
          unique case (step_q)
            StepZq: begin
              if (status_q[ZqOpen] || status_q[ZqShort]) begin
                zq_code_q <= 6'd32;
              end else begin
                zq_code_q <= 6'((7'(zq_straight_q) + 7'(zq_swapped_q) + 7'd1) >> 1);
              end
            end
            StepTrim: begin
              cal_q <= 1'b0;
              for (int s = 0; s < Slicers; s++) begin
                if (trim_q[6*s +: 6] == 6'd0 || trim_q[6*s +: 6] == 6'd63) begin
                  status_q[TrimEnd] <= 1'b1;
                end
              end
            end
            StepAlign: begin
              if (locked_q != {Lanes{1'b1}}) begin
                status_q[AlignFail] <= 1'b1;
              end
            end
            default: ;
          endcase

          step_q <= step_after;
          unique case (step_after)
            StepZq: begin
              zq_code_q    <= 6'd32;
              zq_bit_q     <= 3'd5;
              zq_swap_q    <= 1'b0;
              zq_changed_q <= 1'b0;
              state_q      <= ZqSet;
            end
            StepTrim: begin
              cal_q      <= 1'b1;
              trim_q     <= {Slicers{6'd32}};
              trim_bit_q <= 3'd5;
              state_q    <= RxRestart;
            end
            StepCoarse: begin
              vref_q       <= train_vref_i;
              sweep_step_q <= 1'b0;
              sweep_code_q <= 8'd0;
              sweep_last_q <= coarse_last;
              in_run_q     <= 1'b0;
              best_valid_q <= 1'b0;
              state_q      <= RxRestart;
            end
            StepReference: begin
              sweep_code_q <= 8'd0;
              sweep_last_q <= 8'd63;
              in_run_q     <= 1'b0;
              best_valid_q <= 1'b0;
              state_q      <= SweepPoint;
            end
            StepFine: begin
              sweep_code_q <= window_coarse_q[7:0] >= coarse_step ?
                              window_coarse_q[7:0] - coarse_step : 8'd0;
              sweep_last_q <= window_coarse_q[15:8] <= 8'd255 - coarse_step ?
                              window_coarse_q[15:8] + coarse_step : 8'd255;
              in_run_q     <= 1'b0;
              best_valid_q <= 1'b0;
              state_q      <= SweepPoint;
            end
            StepAlign: begin
              frame_q  <= 1'b1;
              slip_q   <= '0;
              locked_q <= '0;
              state_q  <= AlignWait;
            end
            default: begin
              done_q  <= 1'b1;
              state_q <= Idle;
            end
          endcase
        end

        default: state_q <= Idle;
      endcase

      // START abandons a background search, whose replica code the ZQ step sets again anyway
      if (zq_background_q && start_i) begin
        zq_background_q <= 1'b0;
        zq_swap_q       <= 1'b0;
        zq_clk_q        <= 1'b0;
        done_q          <= 1'b0;
        status_q        <= '0;
        step_q          <= StepIdle;
        state_q         <= Finish;
      end

      if (state_q != Idle && watchdog_q >= WatchdogBits'(TimeoutBase) + WatchdogBits'(words_i)) begin
        status_q[Timeout] <= 1'b1;
        cal_q             <= 1'b0;
        frame_q           <= 1'b0;
        zq_clk_q          <= 1'b0;
        zq_swap_q         <= 1'b0;
        zq_background_q   <= 1'b0;
        done_q            <= 1'b1;
        state_q           <= Idle;
      end
    end
  end

  // lanes not yet locked follow the slip under test
  always_comb begin
    for (int l = 0; l < Lanes; l++) begin
      slip_o[4*l +: 4] = (frame_q && !locked_q[l]) ? slip_q : lane_slip_q[4*l +: 4];
    end
  end

  assign busy_o            = state_q != Idle && !zq_background_q;
  assign zq_search_busy_o  = zq_background_q;
  assign zq_search_done_o  = zq_background_done_q;
  assign zq_search_fault_o = zq_background_fault_q;
  assign done_o            = done_q;
  assign step_o            = step_q;
  assign status_o          = status_q;
  assign zq_code_o         = zq_code_q;
  assign zq_swap_o         = zq_swap_q;
  assign zq_clk_o          = zq_clk_q;
  assign zq_passes_o       = {zq_swapped_q, zq_straight_q};
  assign cal_o             = cal_q;
  assign trim_o            = trim_q;
  assign dly_o             = dly_q;
  assign vref_o            = vref_q;
  assign scan_restart_o    = restart_q;
  assign scan_count_o      = count_q;
  assign window_coarse_o   = window_coarse_q;
  assign window_dly_o      = window_dly_q;
  assign window_vref_o     = window_vref_q;
  assign frame_o           = frame_q;

endmodule
