// Reset test of dq_logic

`timescale 1ns / 1ps

module reset_test;

  localparam int unsigned Lanes = 8;

  // The include path is from the checkout root, where tb/compile runs iverilog.
  `include "tb/dq_logic_dut.svh"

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
    check_bits("zq_replica_code_o", 1024'(zq_replica_code), 6);
    check_bits("zq_swap_o", 1024'(zq_swap), 1);
    check_bits("zq_clk_o", 1024'(zq_clk), 1);
    check_bits("cal_o", 1024'(cal), 1);
    check_bits("trim_o", 1024'(trim), 12 * Lanes);
    check_bits("vref_o", 1024'(vref), 6);
    check_bits("dly_o", 1024'(dly), 9);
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
