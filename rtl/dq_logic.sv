// DQ byte logic

module dq_logic #(
  parameter int unsigned Lanes = 8
) (
  input  logic                clk250_i,
  input  logic                rst_ni,
  output logic                clk62_o,

  // transmit
  output logic [4*Lanes-1:0]  tx_d_o,

  // receive
  input  logic                rclk_i,
  input  logic [4*Lanes-1:0]  rx_q_i,
  output logic                rx_rst_no,

  // analog codes
  output logic [5:0]          zq_code_o,
  output logic [5:0]          zq_replica_code_o,
  output logic                zq_swap_o,
  output logic                zq_clk_o,
  input  logic                zq_cmp_i,
  output logic                cal_o,
  output logic [12*Lanes-1:0] trim_o,
  output logic [5:0]          vref_o,
  output logic [8:0]          dly_o,

  // words
  input  logic [16*Lanes-1:0] tx_data_i,
  output logic [16*Lanes-1:0] rx_data_o,

  // register bus
  input  logic [5:0]          reg_addr_i,
  input  logic [15:0]         reg_wdata_i,
  input  logic                reg_we_i,
  output logic [15:0]         reg_rdata_o,
  output logic                done_o,
  output logic [15:0]         status_o
);

  localparam logic [15:0] FrameWord = 16'h0F35;

  // Reference code 28 is about 70% of VDDQ, the middle of the 0.4 VDDQ and VDDQ levels.
  localparam logic [5:0] ResetVref = 6'd28;

  // reset synchroniser
  // rst_ni asserts every flop at once and is released through two clk250 flops. The clk62
  // flops share the same release, which comes two clk250 cycles ahead of their first edge,
  // because the phase ring below leaves reset with it.
  logic rst_n;

  sync2 #(
    .Width(1)
  ) u_reset_sync (
    .clk_i (clk250_i),
    .rst_ni(rst_ni),
    .d_i   (1'b1),
    .q_o   (rst_n)
  );

  // divide clk250 by four with a one-hot phase ring
  logic [3:0] phase_q;
  logic       clk62;
  logic       word_edge;

  always_ff @(posedge clk250_i or negedge rst_n) begin
    if (!rst_n) begin
      phase_q <= 4'b0001;
    end else begin
      phase_q <= {phase_q[2:0], phase_q[3]};
    end
  end

  // Gate one clk250 pulse in four through the kit's clock gate, so that clk62 rises with the
  // clk250 edge that leaves phase 1 and reaches its flops through one cell and its own tree.
  sky130_fd_sc_hd__dlclkp_4 u_clk62_gate (
    .CLK (clk250_i),
    .GATE(phase_q[1]),
    .GCLK(clk62)
  );

  // clk62 rises as the ring leaves phase 1, so the clk250 edge leaving phase 3 sits half a word from it
  assign clk62_o   = clk62;
  assign word_edge = phase_q[3];

  // register block and its controls
  logic                start;
  logic                mission;
  logic                manual;
  logic                reg_count;
  logic [Lanes-1:0]    inject;
  logic [3:0]          skip;
  logic [5:0]          train_vref;
  logic [1:0]          coarse;
  logic [15:0]         scan_words;
  logic [8:0]          scan_dly;
  logic [5:0]          scan_vref;
  logic                zq_override;
  logic [5:0]          zq_override_code;
  logic                zq_update_enable;
  logic [11:0]         zq_update_interval;
  logic [Lanes-1:0]    zq_update_lanes;
  logic                vref_override;
  logic [5:0]          vref_override_code;
  logic                dly_override;
  logic [8:0]          dly_override_code;
  logic [Lanes-1:0]    trim_override;
  logic [12*Lanes-1:0] trim_override_code;

  // bring-up results
  logic                busy;
  logic                done;
  logic [3:0]          step;
  logic [7:0]          status;
  logic [5:0]          bringup_zq;
  logic [11:0]         zq_passes;
  logic                zq_search;
  logic                zq_search_busy;
  logic                zq_search_done;
  logic                zq_search_fault;
  logic [5:0]          zq_driver;
  logic [5:0]          zq_target;
  logic                zq_fault;
  logic [7:0]          zq_steps;
  logic [12*Lanes-1:0] bringup_trim;
  logic [8:0]          bringup_dly;
  logic [5:0]          bringup_vref;
  logic                bringup_restart;
  logic                bringup_count;
  logic [15:0]         window_coarse;
  logic [15:0]         window_dly;
  logic [11:0]         window_vref;
  logic                frame;
  logic [4*Lanes-1:0]  slip;

  // eye scan engine
  logic [8:0]          target_dly;
  logic [5:0]          target_vref;
  logic                scan_count;
  logic                scan_busy;
  logic                scan_done;
  logic                scan_pass;
  logic                scan_no_strobe;
  logic [16*Lanes-1:0] scan_errors;
  logic                rx_rst_n;

  // data path
  logic [16*Lanes-1:0] prbs_word;
  logic [16*Lanes-1:0] tx_word_q;
  logic                fifo_wrst_n;
  logic [4*Lanes-1:0]  fifo_data;
  logic                fifo_valid;
  logic                fifo_running;
  logic [16*Lanes-1:0] raw_word;
  logic                raw_valid;
  logic [16*Lanes-1:0] aligned_word;
  logic [5*Lanes-1:0]  word_errors;

  regs #(
    .Lanes    (Lanes),
    .ResetVref(ResetVref)
  ) u_regs (
    .clk_i               (clk62),
    .rst_ni              (rst_n),
    .addr_i              (reg_addr_i),
    .wdata_i             (reg_wdata_i),
    .we_i                (reg_we_i),
    .rdata_o             (reg_rdata_o),
    .start_o             (start),
    .mission_o           (mission),
    .manual_o            (manual),
    .count_o             (reg_count),
    .inject_o            (inject),
    .skip_o              (skip),
    .train_vref_o        (train_vref),
    .coarse_o            (coarse),
    .scan_words_o        (scan_words),
    .scan_dly_o          (scan_dly),
    .scan_vref_o         (scan_vref),
    .zq_override_o       (zq_override),
    .zq_override_code_o  (zq_override_code),
    .zq_update_o         (zq_update_enable),
    .zq_interval_o       (zq_update_interval),
    .zq_lanes_o          (zq_update_lanes),
    .vref_override_o     (vref_override),
    .vref_override_code_o(vref_override_code),
    .dly_override_o      (dly_override),
    .dly_override_code_o (dly_override_code),
    .trim_override_o     (trim_override),
    .trim_override_code_o(trim_override_code),
    .status_i            (status),
    .done_i              (done),
    .busy_i              (busy),
    .step_i              (step),
    .scan_busy_i         (scan_busy),
    .scan_pass_i         (scan_pass),
    .scan_no_strobe_i    (scan_no_strobe),
    .zq_code_i           (zq_code_o),
    .zq_passes_i         (zq_passes),
    .zq_target_i         (zq_target),
    .zq_fault_i          (zq_fault),
    .zq_search_busy_i    (zq_search_busy),
    .zq_steps_i          (zq_steps),
    .vref_i              (vref_o),
    .dly_i               (dly_o),
    .trim_i              (trim_o),
    .window_dly_i        (window_dly),
    .window_vref_i       (window_vref),
    .window_coarse_i     (window_coarse),
    .slip_i              (slip),
    .scan_errors_i       (scan_errors),
    .error_count_i       (!mission && !busy && !scan_busy),
    .word_errors_i       (word_errors)
  );

  bringup #(
    .Lanes    (Lanes),
    .FrameWord(FrameWord),
    .ResetVref(ResetVref)
  ) u_bringup (
    .clk_i            (clk62),
    .rst_ni           (rst_n),
    .start_i          (start),
    .skip_i           (skip),
    .train_vref_i     (train_vref),
    .coarse_i         (coarse),
    .words_i          (scan_words),
    .busy_o           (busy),
    .done_o           (done),
    .step_o           (step),
    .status_o         (status),
    .zq_cmp_i         (zq_cmp_i),
    .zq_search_i      (zq_search),
    .zq_search_busy_o (zq_search_busy),
    .zq_search_done_o (zq_search_done),
    .zq_search_fault_o(zq_search_fault),
    .zq_code_o        (bringup_zq),
    .zq_swap_o        (zq_swap_o),
    .zq_clk_o         (zq_clk_o),
    .zq_passes_o      (zq_passes),
    .cal_o            (cal_o),
    .trim_o           (bringup_trim),
    .raw_i            (raw_word),
    .raw_valid_i      (raw_valid),
    .dly_o            (bringup_dly),
    .vref_o           (bringup_vref),
    .scan_restart_o   (bringup_restart),
    .scan_count_o     (bringup_count),
    .scan_busy_i      (scan_busy),
    .scan_done_i      (scan_done),
    .scan_pass_i      (scan_pass),
    .scan_no_strobe_i (scan_no_strobe),
    .window_coarse_o  (window_coarse),
    .window_dly_o     (window_dly),
    .window_vref_o    (window_vref),
    .frame_o          (frame),
    .aligned_i        (aligned_word),
    .slip_o           (slip)
  );

  // background ZQ update of the driver's code, paused while the override holds it
  zq_update #(
    .Lanes(Lanes)
  ) u_zq_update (
    .clk_i         (clk62),
    .rst_ni        (rst_n),
    .enable_i      (zq_update_enable && !zq_override),
    .interval_i    (zq_update_interval),
    .lanes_i       (zq_update_lanes),
    .busy_i        (busy),
    .replica_code_i(bringup_zq),
    .search_busy_i (zq_search_busy),
    .search_done_i (zq_search_done),
    .search_fault_i(zq_search_fault),
    .search_o      (zq_search),
    .word_i        (tx_word_q),
    .code_o        (zq_driver),
    .target_o      (zq_target),
    .fault_o       (zq_fault),
    .steps_o       (zq_steps)
  );

  assign zq_replica_code_o = bringup_zq;

  // codes: bring-up while it runs, then the overrides or the manual point
  always_comb begin
    zq_code_o   = zq_driver;
    trim_o      = bringup_trim;
    target_dly  = bringup_dly;
    target_vref = bringup_vref;
    scan_count  = bringup_count;
    if (!busy) begin
      scan_count = reg_count;
      if (zq_override) begin
        zq_code_o = zq_override_code;
      end
      for (int l = 0; l < Lanes; l++) begin
        if (trim_override[l]) begin
          trim_o[12*l +: 12] = trim_override_code[12*l +: 12];
        end
      end
      if (manual) begin
        target_dly  = scan_dly;
        target_vref = scan_vref;
      end else begin
        if (dly_override) begin
          target_dly = dly_override_code;
        end
        if (vref_override) begin
          target_vref = vref_override_code;
        end
      end
    end
  end

  eyescan #(
    .Lanes    (Lanes),
    .ResetVref(ResetVref)
  ) u_eyescan (
    .clk_i        (clk62),
    .rst_ni       (rst_n),
    .dly_i        (target_dly),
    .vref_i       (target_vref),
    .restart_i    (bringup_restart),
    .count_i      (scan_count),
    .words_i      (scan_words),
    .running_i    (fifo_running),
    .word_valid_i (raw_valid),
    .word_errors_i(word_errors),
    .dly_o        (dly_o),
    .vref_o       (vref_o),
    .rx_rst_no    (rx_rst_n),
    .busy_o       (scan_busy),
    .done_o       (scan_done),
    .pass_o       (scan_pass),
    .no_strobe_o  (scan_no_strobe),
    .errors_o     (scan_errors)
  );

  assign rx_rst_no = rx_rst_n;

  // transmit words
  for (genvar l = 0; l < Lanes; l++) begin : g_prbs
    prbs31_gen #(
      .Lane(l)
    ) u_gen (
      .clk_i   (clk62),
      .rst_ni  (rst_n),
      .inject_i(inject[l]),
      .word_o  (prbs_word[16*l +: 16])
    );
  end

  always_ff @(posedge clk62 or negedge rst_n) begin
    if (!rst_n) begin
      tx_word_q <= '0;
    end else if (frame) begin
      tx_word_q <= {Lanes{FrameWord}};
    end else if (mission) begin
      tx_word_q <= tx_data_i;
    end else begin
      tx_word_q <= prbs_word;
    end
  end

  tx_gear #(
    .Lanes(Lanes)
  ) u_tx_gear (
    .clk_i (clk250_i),
    .rst_ni(rst_n),
    .load_i(word_edge),
    .word_i(tx_word_q),
    .d_o   (tx_d_o)
  );

  // release the FIFO write side into the rclk domain
  sync2 #(
    .Width(1)
  ) u_rx_reset_sync (
    .clk_i (rclk_i),
    .rst_ni(rst_n && rx_rst_n),
    .d_i   (1'b1),
    .q_o   (fifo_wrst_n)
  );

  // retime the read-side clear into clk250, as it fans out to the whole read side
  logic fifo_clear_q;

  always_ff @(posedge clk250_i or negedge rst_n) begin
    if (!rst_n) begin
      fifo_clear_q <= 1'b1;
    end else begin
      fifo_clear_q <= !rx_rst_n;
    end
  end

  rx_fifo #(
    .Width(4 * Lanes)
  ) u_rx_fifo (
    .wclk_i   (rclk_i),
    .wrst_ni  (fifo_wrst_n),
    .wdata_i  (rx_q_i),
    .rclk_i   (clk250_i),
    .rrst_ni  (rst_n),
    .rclear_i (fifo_clear_q),
    .rdata_o  (fifo_data),
    .rvalid_o (fifo_valid),
    .running_o(fifo_running)
  );

  rx_gear #(
    .Lanes(Lanes)
  ) u_rx_gear (
    .clk250_i      (clk250_i),
    .clk62_i       (clk62),
    .rst_ni        (rst_n),
    .nibble_i      (fifo_data),
    .nibble_valid_i(fifo_valid),
    .capture_i     (word_edge),
    .slip_i        (slip),
    .raw_o         (raw_word),
    .raw_valid_o   (raw_valid),
    .aligned_o     (aligned_word)
  );

  assign rx_data_o = aligned_word;

  // check every lane
  for (genvar l = 0; l < Lanes; l++) begin : g_check
    prbs31_chk u_chk (
      .clk_i   (clk62),
      .rst_ni  (rst_n),
      .word_i  (raw_word[16*l +: 16]),
      .valid_i (raw_valid),
      .errors_o(word_errors[5*l +: 5])
    );
  end

  assign done_o   = done;
  assign status_o = {8'b0, status};

endmodule
