// Receive FIFO bench

`timescale 1ns / 1ps

module test_rx_fifo;

  localparam int unsigned Width = 32;

  logic             rclk = 1'b0;
  logic             wclk = 1'b0;
  logic             rst_n = 1'b1;
  logic             wrst_n = 1'b1;
  logic             clear = 1'b1;
  logic [Width-1:0] wdata = '0;
  logic [Width-1:0] rdata;
  logic             rvalid;
  logic             running;

  real  write_period = 4.0;
  real  write_phase = 0.3;
  bit   write_on = 1'b0;

  int passed = 0;
  int failed = 0;

  rx_fifo #(
    .Width(Width)
  ) dut (
    .wclk_i   (wclk),
    .wrst_ni  (wrst_n),
    .wdata_i  (wdata),
    .rclk_i   (rclk),
    .rrst_ni  (rst_n),
    .rclear_i (clear),
    .rdata_o  (rdata),
    .rvalid_o (rvalid),
    .running_o(running)
  );

  always #2 rclk = !rclk;

  // write clock with its own period and phase, data counting up on the falling edge
  initial begin
    forever begin
      if (!write_on) begin
        wclk = 1'b0;
        @(posedge write_on);
        #(write_phase);
      end
      #(write_period / 2) wclk = !wclk;
    end
  end

  always @(negedge wclk) wdata <= wdata + 1'b1;

  task automatic check(string name, bit condition);
    if (condition) begin
      passed++;
      $display("  pass: %s", name);
    end else begin
      failed++;
      $display("  FAIL: %s", name);
    end
  endtask

  // read for a number of clk250 cycles, counting valid words, gaps and order faults
  task automatic run_reads(int cycles, output int valid_words, output int gaps, output int order_faults,
                           output int start_cycle);
    logic [Width-1:0] last;
    bit first;
    valid_words = 0;
    gaps = 0;
    order_faults = 0;
    start_cycle = -1;
    first = 1'b1;
    for (int c = 0; c < cycles; c++) begin
      @(posedge rclk);
      #0.1;
      if (running && start_cycle < 0) start_cycle = c;
      if (rvalid) begin
        if (!first && rdata != last + 1) order_faults++;
        last = rdata;
        first = 1'b0;
        valid_words++;
      end else if (!first) begin
        gaps++;
      end
    end
  endtask

  task automatic restart(real period, real phase);
    write_on = 1'b0;
    wrst_n = 1'b0;
    clear = 1'b1;
    repeat (8) @(posedge rclk);
    write_period = period;
    write_phase = phase;
    #0.5;
    clear = 1'b0;
    wrst_n = 1'b1;
    write_on = 1'b1;
  endtask

  int valid_words;
  int gaps;
  int order_faults;
  int start_cycle;
  real phases [5] = '{0.3, 1.1, 2.0, 2.9, 3.7};

  initial begin
    // the resets act on their falling edges
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;

    foreach (phases[p]) begin
      $display("write clock at the read rate, phase %.1f ns", phases[p]);
      restart(4.0, phases[p]);
      run_reads(400, valid_words, gaps, order_faults, start_cycle);
      $display("  running after %0d cycles, %0d words, %0d gaps, %0d order faults",
               start_cycle, valid_words, gaps, order_faults);
      check("starts within 8 cycles", start_cycle >= 0 && start_cycle <= 8);
      check("every word in order with no gap", order_faults == 0 && gaps == 0 && valid_words > 390);
    end

    $display("write clock 10%% slower than the read clock");
    restart(4.4, 1.0);
    run_reads(400, valid_words, gaps, order_faults, start_cycle);
    $display("  %0d words, %0d gaps, %0d order faults", valid_words, gaps, order_faults);
    check("gaps but every word in order", order_faults == 0 && gaps > 10);

    $display("no write clock");
    restart(4.0, 1.0);
    write_on = 1'b0;
    run_reads(100, valid_words, gaps, order_faults, start_cycle);
    check("never runs and delivers nothing", start_cycle < 0 && valid_words == 0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
