// Reset test of dq_logic

`timescale 1ns / 1ps

module reset_test;

  localparam int unsigned Lanes = 8;

  logic                clk250;
  logic                rst_n;
  logic                clk62;
  logic [4*Lanes-1:0]  tx_d;
  logic                rclk;
  logic [4*Lanes-1:0]  rx_q;
  logic                rx_rst_n;
  logic [5:0]          zq_code;
  logic                zq_swap;
  logic                zq_clk;
  logic                zq_cmp;
  logic                cal;
  logic [12*Lanes-1:0] trim;
  logic [5:0]          vref;
  logic [7:0]          dly;
  logic [16*Lanes-1:0] tx_data;
  logic [16*Lanes-1:0] rx_data;
  logic [5:0]          reg_addr;
  logic [15:0]         reg_wdata;
  logic                reg_we;
  logic [15:0]         reg_rdata;
  logic                done;
  logic [15:0]         status;

  dq_logic #(
    .Lanes(Lanes)
  ) dut (
    .clk250_i   (clk250),
    .rst_ni     (rst_n),
    .clk62_o    (clk62),
    .tx_d_o     (tx_d),
    .rclk_i     (rclk),
    .rx_q_i     (rx_q),
    .rx_rst_no  (rx_rst_n),
    .zq_code_o  (zq_code),
    .zq_swap_o  (zq_swap),
    .zq_clk_o   (zq_clk),
    .zq_cmp_i   (zq_cmp),
    .cal_o      (cal),
    .trim_o     (trim),
    .vref_o     (vref),
    .dly_o      (dly),
    .tx_data_i  (tx_data),
    .rx_data_o  (rx_data),
    .reg_addr_i (reg_addr),
    .reg_wdata_i(reg_wdata),
    .reg_we_i   (reg_we),
    .reg_rdata_o(reg_rdata),
    .done_o     (done),
    .status_o   (status)
  );

  int unknown;

  // count and name the output bits that are x or z
  task automatic check_bits(string name, logic [1023:0] value, int width);
    for (int i = 0; i < width; i++) begin
      if ($isunknown(value[i])) begin
        $display("unknown: %s[%0d]", name, i);
        unknown++;
      end
    end
  endtask

  task automatic check_outputs();
    unknown = 0;
    check_bits("clk62_o", 1024'(clk62), 1);
    check_bits("tx_d_o", 1024'(tx_d), 4 * Lanes);
    check_bits("rx_rst_no", 1024'(rx_rst_n), 1);
    check_bits("zq_code_o", 1024'(zq_code), 6);
    check_bits("zq_swap_o", 1024'(zq_swap), 1);
    check_bits("zq_clk_o", 1024'(zq_clk), 1);
    check_bits("cal_o", 1024'(cal), 1);
    check_bits("trim_o", 1024'(trim), 12 * Lanes);
    check_bits("vref_o", 1024'(vref), 6);
    check_bits("dly_o", 1024'(dly), 8);
    check_bits("rx_data_o", 1024'(rx_data), 16 * Lanes);
    check_bits("reg_rdata_o", 1024'(reg_rdata), 16);
    check_bits("done_o", 1024'(done), 1);
    check_bits("status_o", 1024'(status), 16);
  endtask

  always #2 clk250 = !clk250;

  initial begin
    // drive every input to a known value
    clk250    = 1'b0;
    rclk      = 1'b0;
    rst_n     = 1'b1;
    rx_q      = '0;
    zq_cmp    = 1'b0;
    tx_data   = '0;
    reg_addr  = '0;
    reg_wdata = '0;
    reg_we    = 1'b0;

    // apply reset, then run a few clocks
    $display("reset asserted");
    #1 rst_n = 1'b0;
    #40;
    check_outputs();
    $display("unknown bits in reset: %0d", unknown);
    rst_n = 1'b1;
    $display("reset released, running 32 clk250 cycles");
    repeat (32) @(posedge clk250);
    #1;
    check_outputs();
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
