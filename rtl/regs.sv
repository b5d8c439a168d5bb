// Register block

module regs #(
  parameter int unsigned Lanes = 8,
  parameter logic [5:0] ResetVref = 6'd28
) (
  input  logic                clk_i,
  input  logic                rst_ni,

  // bus
  input  logic [5:0]          addr_i,
  input  logic [15:0]         wdata_i,
  input  logic                we_i,
  output logic [15:0]         rdata_o,

  // control
  output logic                start_o,
  output logic                mission_o,
  output logic                manual_o,
  output logic                count_o,
  output logic [Lanes-1:0]    inject_o,
  output logic [3:0]          skip_o,
  output logic [5:0]          train_vref_o,
  output logic [1:0]          coarse_o,
  output logic [15:0]         scan_words_o,
  output logic [8:0]          scan_dly_o,
  output logic [5:0]          scan_vref_o,

  // code overrides
  output logic                zq_override_o,
  output logic [5:0]          zq_override_code_o,
  output logic                zq_update_o,
  output logic [11:0]         zq_interval_o,
  output logic [Lanes-1:0]    zq_lanes_o,
  output logic                vref_override_o,
  output logic [5:0]          vref_override_code_o,
  output logic                dly_override_o,
  output logic [8:0]          dly_override_code_o,
  output logic [Lanes-1:0]    trim_override_o,
  output logic [12*Lanes-1:0] trim_override_code_o,

  // state and results
  input  logic [7:0]          status_i,
  input  logic                done_i,
  input  logic                busy_i,
  input  logic [3:0]          step_i,
  input  logic                scan_busy_i,
  input  logic                scan_pass_i,
  input  logic                scan_no_strobe_i,
  input  logic [5:0]          zq_code_i,
  input  logic [11:0]         zq_passes_i,
  input  logic [5:0]          zq_target_i,
  input  logic                zq_fault_i,
  input  logic                zq_search_busy_i,
  input  logic [7:0]          zq_steps_i,
  input  logic [5:0]          vref_i,
  input  logic [8:0]          dly_i,
  input  logic [12*Lanes-1:0] trim_i,
  input  logic [15:0]         window_dly_i,
  input  logic [11:0]         window_vref_i,
  input  logic [15:0]         window_coarse_i,
  input  logic [4*Lanes-1:0]  slip_i,
  input  logic [16*Lanes-1:0] scan_errors_i,

  // PRBS error counters
  input  logic                error_count_i,
  input  logic [5*Lanes-1:0]  word_errors_i
);

  localparam logic [5:0] AddrCtrl      = 6'h00;
  localparam logic [5:0] AddrStatus    = 6'h01;
  localparam logic [5:0] AddrState     = 6'h02;
  localparam logic [5:0] AddrZq        = 6'h03;
  localparam logic [5:0] AddrZqPasses  = 6'h04;
  localparam logic [5:0] AddrVref      = 6'h05;
  localparam logic [5:0] AddrDly       = 6'h06;
  localparam logic [5:0] AddrScanPoint = 6'h07;
  localparam logic [5:0] AddrScanWords = 6'h08;
  localparam logic [5:0] AddrTrain     = 6'h09;
  localparam logic [5:0] AddrWinDly    = 6'h0A;
  localparam logic [5:0] AddrWinVref   = 6'h0B;
  localparam logic [5:0] AddrWinCoarse = 6'h0C;
  localparam logic [5:0] AddrSlipLow   = 6'h0D;
  localparam logic [5:0] AddrSlipHigh  = 6'h0E;
  localparam logic [5:0] AddrInject    = 6'h0F;
  localparam logic [5:0] AddrTrim      = 6'h10;
  localparam logic [5:0] AddrErr       = 6'h18;
  localparam logic [5:0] AddrScanErr   = 6'h20;
  localparam logic [5:0] AddrZqUpdate  = 6'h28;
  localparam logic [5:0] AddrZqPeriod  = 6'h29;
  localparam logic [5:0] AddrZqStatus  = 6'h2A;

  // about 1 ms at 62.5 MHz, (244 + 1) * 256 cycles
  localparam logic [11:0] ResetInterval = 12'd244;

  logic                mission_q;
  logic                manual_q;
  logic                start_q;
  logic                count_q;
  logic [Lanes-1:0]    inject_q;
  logic [15:0]         train_q;
  logic [15:0]         scan_words_q;
  logic [15:0]         scan_point_q;
  logic                zq_override_q;
  logic [5:0]          zq_code_q;
  logic                zq_update_q;
  logic [11:0]         zq_interval_q;
  logic [Lanes-1:0]    zq_lanes_q;
  logic                vref_override_q;
  logic [5:0]          vref_code_q;
  logic                dly_override_q;
  logic [8:0]          dly_code_q;
  logic [Lanes-1:0]    trim_override_q;
  logic [12*Lanes-1:0] trim_code_q;
  logic [16*Lanes-1:0] errors_q;
  logic [15:0]         rdata_q;

  // writes
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      mission_q       <= 1'b0;
      manual_q        <= 1'b0;
      start_q         <= 1'b0;
      count_q         <= 1'b0;
      inject_q        <= '0;
      train_q         <= {10'b0, ResetVref};
      scan_words_q    <= 16'h0100;
      scan_point_q    <= {2'b0, ResetVref, 8'd0};
      zq_override_q   <= 1'b0;
      zq_code_q       <= 6'd32;
      zq_update_q     <= 1'b0;
      zq_interval_q   <= ResetInterval;
      zq_lanes_q      <= '1;
      vref_override_q <= 1'b0;
      vref_code_q     <= ResetVref;
      dly_override_q  <= 1'b0;
      dly_code_q      <= 9'd0;
      trim_override_q <= '0;
      trim_code_q     <= {(2 * Lanes){6'd32}};
    end else begin
      start_q  <= 1'b0;
      count_q  <= 1'b0;
      inject_q <= '0;
      if (we_i) begin
        unique case (addr_i)
          AddrCtrl: begin
            start_q   <= wdata_i[0];
            mission_q <= wdata_i[1];
            manual_q  <= wdata_i[2];
            count_q   <= wdata_i[3];
          end
          AddrZq: begin
            zq_override_q <= wdata_i[15];
            zq_code_q     <= wdata_i[5:0];
          end
          AddrVref: begin
            vref_override_q <= wdata_i[15];
            vref_code_q     <= wdata_i[5:0];
          end
          AddrDly: begin
            dly_override_q <= wdata_i[15];
            dly_code_q     <= wdata_i[8:0];
          end
          AddrZqUpdate: begin
            zq_update_q <= wdata_i[0];
            zq_lanes_q  <= wdata_i[8 +: Lanes];
          end
          AddrZqPeriod:  zq_interval_q <= wdata_i[11:0];
          AddrScanPoint: scan_point_q <= {1'b0, wdata_i[14:0]};
          AddrScanWords: scan_words_q <= wdata_i;
          AddrTrain:     train_q      <= {wdata_i[15:12], 2'b0, wdata_i[9:8], 2'b0, wdata_i[5:0]};
          AddrInject:    inject_q     <= wdata_i[Lanes-1:0];
          default: begin
            for (int l = 0; l < Lanes; l++) begin
              if (addr_i == AddrTrim + 6'(l)) begin
                trim_override_q[l]       <= wdata_i[15];
                trim_code_q[12*l +: 6]   <= wdata_i[5:0];
                trim_code_q[12*l+6 +: 6] <= wdata_i[13:8];
              end
            end
          end
        endcase
      end
    end
  end

  // PRBS error counters, saturating
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      errors_q <= '0;
    end else if (we_i && addr_i == AddrCtrl && (wdata_i[4] || wdata_i[0])) begin
      errors_q <= '0;
    end else if (error_count_i) begin
      for (int l = 0; l < Lanes; l++) begin
        if (errors_q[16*l +: 16] > 16'hffff - 16'(word_errors_i[5*l +: 5])) begin
          errors_q[16*l +: 16] <= 16'hffff;
        end else begin
          errors_q[16*l +: 16] <= errors_q[16*l +: 16] + 16'(word_errors_i[5*l +: 5]);
        end
      end
    end
  end

  // reads, registered
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rdata_q <= '0;
    end else begin
      rdata_q <= '0;
      unique case (addr_i)
        AddrCtrl:      rdata_q <= {13'b0, manual_q, mission_q, 1'b0};
        AddrStatus:    rdata_q <= {8'b0, status_i};
        AddrState:     rdata_q <= {4'b0, step_i, 3'b0, scan_no_strobe_i, scan_pass_i, scan_busy_i,
                                   busy_i, done_i};
        AddrZq:        rdata_q <= {zq_override_q, 9'b0, zq_code_i};
        AddrZqPasses:  rdata_q <= {2'b0, zq_passes_i[11:6], 2'b0, zq_passes_i[5:0]};
        AddrVref:      rdata_q <= {vref_override_q, 9'b0, vref_i};
        AddrDly:       rdata_q <= {dly_override_q, 6'b0, dly_i};
        AddrScanPoint: rdata_q <= scan_point_q;
        AddrScanWords: rdata_q <= scan_words_q;
        AddrTrain:     rdata_q <= train_q;
        AddrWinDly:    rdata_q <= window_dly_i;
        AddrWinVref:   rdata_q <= {2'b0, window_vref_i[11:6], 2'b0, window_vref_i[5:0]};
        AddrWinCoarse: rdata_q <= window_coarse_i;
        AddrZqUpdate:  rdata_q <= {8'(zq_lanes_q), 7'b0, zq_update_q};
        AddrZqPeriod:  rdata_q <= {4'b0, zq_interval_q};
        AddrZqStatus:  rdata_q <= {zq_steps_i, zq_search_busy_i, zq_fault_i, zq_target_i};
        AddrSlipLow:   rdata_q <= 16'(slip_i);
        AddrSlipHigh:  rdata_q <= 16'(slip_i >> 16);
        default: begin
          for (int l = 0; l < Lanes; l++) begin
            if (addr_i == AddrTrim + 6'(l)) begin
              rdata_q <= {trim_override_q[l], 1'b0, trim_i[12*l+6 +: 6], 2'b0, trim_i[12*l +: 6]};
            end
            if (addr_i == AddrErr + 6'(l)) begin
              rdata_q <= errors_q[16*l +: 16];
            end
            if (addr_i == AddrScanErr + 6'(l)) begin
              rdata_q <= scan_errors_i[16*l +: 16];
            end
          end
        end
      endcase
    end
  end

  assign rdata_o              = rdata_q;
  assign start_o              = start_q;
  assign mission_o            = mission_q;
  assign manual_o             = manual_q;
  assign count_o              = count_q;
  assign inject_o             = inject_q;
  assign skip_o               = train_q[15:12];
  assign train_vref_o         = train_q[5:0];
  assign coarse_o             = train_q[9:8];
  assign scan_words_o         = scan_words_q;
  assign scan_dly_o           = {scan_point_q[14], scan_point_q[7:0]};
  assign scan_vref_o          = scan_point_q[13:8];
  assign zq_override_o        = zq_override_q;
  assign zq_override_code_o   = zq_code_q;
  assign zq_update_o          = zq_update_q;
  assign zq_interval_o        = zq_interval_q;
  assign zq_lanes_o           = zq_lanes_q;
  assign vref_override_o      = vref_override_q;
  assign vref_override_code_o = vref_code_q;
  assign dly_override_o       = dly_override_q;
  assign dly_override_code_o  = dly_code_q;
  assign trim_override_o      = trim_override_q;
  assign trim_override_code_o = trim_code_q;

endmodule
