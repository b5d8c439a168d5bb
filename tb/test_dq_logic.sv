// Loopback bench of dq_logic bring-up

`timescale 1ns / 1ps

module test_dq_logic;

  parameter int unsigned Lanes = 8;

  // register addresses
  localparam logic [5:0] Ctrl      = 6'h00;
  localparam logic [5:0] Status    = 6'h01;
  localparam logic [5:0] State     = 6'h02;
  localparam logic [5:0] Zq        = 6'h03;
  localparam logic [5:0] ZqPasses  = 6'h04;
  localparam logic [5:0] Vref      = 6'h05;
  localparam logic [5:0] Dly       = 6'h06;
  localparam logic [5:0] ScanPoint = 6'h07;
  localparam logic [5:0] ScanWords = 6'h08;
  localparam logic [5:0] Train     = 6'h09;
  localparam logic [5:0] WinDly    = 6'h0A;
  localparam logic [5:0] WinVref   = 6'h0B;
  localparam logic [5:0] WinCoarse = 6'h0C;
  localparam logic [5:0] Inject    = 6'h0F;
  localparam logic [5:0] Trim      = 6'h10;
  localparam logic [5:0] Err       = 6'h18;
  localparam logic [5:0] ScanErr   = 6'h20;

  // status bits
  localparam int unsigned Timeout   = 0;
  localparam int unsigned ZqOpen    = 1;
  localparam int unsigned ZqShort   = 2;
  localparam int unsigned TrimEnd   = 3;
  localparam int unsigned NoPass    = 4;
  localparam int unsigned Truncated = 5;
  localparam int unsigned NoStrobe  = 6;
  localparam int unsigned AlignFail = 7;

  // The insertion step delays the strobe by StepCodes delay codes, so code c at step 1
  // samples where code c + StepCodes would at step 0.
  localparam int unsigned StepCodes = 80;

  // The include path is from the checkout root, where tb/compile runs iverilog.
  `include "tb/dq_logic_dut.svh"

  // analog stand-ins, set by each case
  int          zq_target_straight;
  int          zq_target_swapped;
  int          trim_target [2*Lanes];
  logic [255+StepCodes:0] dly_pass;
  logic [63:0]  vref_pass;
  int          stuck;
  logic [Lanes-1:0] stuck_lanes;
  bit          strobe_on;
  int          seed;

  int passed = 0;
  int failed = 0;

  // clocks; rclk runs at the same rate with its own phase and stops while des24 is in reset
  always #2 clk250 = !clk250;

  initial begin
    #0.7;
    forever begin
      #2;
      if (strobe_on && rx_rst_n) begin
        rclk = !rclk;
      end else begin
        rclk = 1'b0;
      end
    end
  end

  // serialised bits of every lane, one entry a UI, on their way to the receiver
  logic [Lanes-1:0] pin_bits [$];
  int drop;

  always @(posedge clk250) begin
    for (int b = 0; b < 4; b++) begin
      logic [Lanes-1:0] bits;
      for (int l = 0; l < Lanes; l++) begin
        bits[l] = tx_d[4*l + b];
      end
      pin_bits.push_back(bits);
    end
    while (pin_bits.size() > 64) begin
      void'(pin_bits.pop_front());
    end
  end

  // slicer decision of one received bit
  function automatic logic decide(int lane, int position, logic sent);
    int slicer;
    int code;
    slicer = 2 * lane + (position % 2);
    code = trim[6*slicer +: 6];
    if (cal) begin
      return code < trim_target[slicer];
    end
    if (stuck_lanes[lane] && stuck == 0) return 1'b0;
    if (stuck_lanes[lane] && stuck == 1) return 1'b1;
    if (dly_pass[int'(dly[7:0]) + (dly[8] ? StepCodes : 0)] && vref_pass[vref]) return sent;
    return 1'($random(seed) >>> 7);
  endfunction

  // des24: four decisions a lane on rclk falling, a random bit phase after each reset
  always @(negedge rx_rst_n) begin
    pin_bits.delete();
    drop = ($random(seed) >>> 8) & 3;
  end

  always @(negedge rclk) begin
    for (int d = 0; d < drop && pin_bits.size() > 0; d++) begin
      void'(pin_bits.pop_front());
    end
    drop = 0;
    for (int b = 0; b < 4; b++) begin
      logic [Lanes-1:0] sent;
      sent = pin_bits.size() > 0 ? pin_bits.pop_front() : '0;
      for (int l = 0; l < Lanes; l++) begin
        rx_q[4*l + b] <= decide(l, b, sent[l]);
      end
    end
  end

  // ZQ comparator with different targets straight and swapped, as an offset gives
  always @(posedge zq_clk) begin
    int target;
    target = zq_swap ? zq_target_swapped : zq_target_straight;
    zq_cmp <= (int'(zq_replica_code) < target) ^ zq_swap;
  end

  // watch the rules of the analog codes: delay and step only in reset, long resets, settling after a large reference step
  int   code_faults = 0;
  real  reset_fall;
  real  large_step_time = -1.0;
  logic [5:0] last_vref = 6'd28;

  always @(dly) begin
    if (rx_rst_n === 1'b1 && $time > 0) begin
      code_faults++;
      $display("  delay code changed to %0d outside the receive reset at %0t", dly, $time);
    end
  end

  always @(negedge rx_rst_n) reset_fall = $realtime;

  always @(posedge rx_rst_n) begin
    if ($realtime - reset_fall < 15 * 16.0) begin
      code_faults++;
      $display("  receive reset of %.0f ns at %0t", $realtime - reset_fall, $time);
    end
  end

  always @(vref) begin
    if (int'(vref) - int'(last_vref) > 8 || int'(last_vref) - int'(vref) > 8) large_step_time = $realtime;
    last_vref = vref;
  end

  always @(posedge clk62) begin
    if (dut.u_eyescan.state_q == dut.u_eyescan.Count && large_step_time >= 0.0
        && $realtime - large_step_time < 6 * 16.0) begin
      code_faults++;
      $display("  errors counted %.0f ns after a large reference step", $realtime - large_step_time);
    end
  end

  // count the moves to the insertion step
  int step_moves;

  always @(posedge dly[8]) step_moves++;

  // register bus on clk62
  task automatic write_reg(logic [5:0] address, logic [15:0] data);
    @(posedge clk62);
    #1;
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(posedge clk62);
    #1;
    reg_we = 1'b0;
  endtask

  task automatic read_reg(logic [5:0] address, output logic [15:0] data);
    @(posedge clk62);
    #1;
    reg_addr = address;
    @(posedge clk62);
    @(posedge clk62);
    #1;
    data = reg_rdata;
  endtask

  task automatic check(string name, bit condition);
    if (condition) begin
      passed++;
      $display("  pass: %s", name);
    end else begin
      failed++;
      $display("  FAIL: %s", name);
    end
  endtask

  task automatic check_value(string name, int value, int expected);
    if (value == expected) begin
      passed++;
      $display("  pass: %s = %0d", name, value);
    end else begin
      failed++;
      $display("  FAIL: %s = %0d, expected %0d", name, value, expected);
    end
  endtask

  // default stand-ins: every block works
  task automatic nominal();
    zq_target_straight = 27;
    zq_target_swapped  = 32;
    for (int s = 0; s < 2 * Lanes; s++) begin
      trim_target[s] = 18 + 2 * s;
    end
    dly_pass  = '0;
    vref_pass = '0;
    for (int c = 61; c <= 170; c++) dly_pass[c] = 1'b1;
    for (int c = 20; c <= 57; c++) vref_pass[c] = 1'b1;
    stuck       = -1;
    stuck_lanes = '1;
    strobe_on   = 1'b1;
  endtask

  task automatic reset_dut();
    rst_n = 1'b1;
    #10;
    rst_n = 1'b0;
    #40;
    rst_n = 1'b1;
    repeat (4) @(posedge clk62);
  endtask

  // run bring-up and wait for done
  task automatic bring_up(logic [15:0] train, output logic [15:0] result);
    write_reg(ScanWords, 16'd16);
    write_reg(Train, train);
    step_moves = 0;
    write_reg(Ctrl, 16'h0001);
    @(posedge clk62);
    for (int cycle = 0; cycle < 200000 && !done; cycle++) begin
      @(posedge clk62);
    end
    read_reg(Status, result);
    $display("  bring-up ended with status 0x%04h, dly %0d, vref %0d, zq %0d", result, dly, vref, zq_code);
  endtask

  logic [15:0] value;
  logic [15:0] result;
  int          latency;
  int          in_order;
  logic [16*Lanes-1:0] sent_words [$];

  string group;

  initial begin
    seed = 1;
    nominal();
    if (!$value$plusargs("group=%s", group)) group = "main";
    if (group == "main") begin

    $display("case: every block works, %0d lanes", Lanes);
    reset_dut();
    bring_up(16'h001C, result);
    check("done", done);
    check_value("status", result, 0);
    read_reg(ZqPasses, value);
    check_value("ZQ code with swap low", value[5:0], 26);
    check_value("ZQ code with swap high", value[13:8], 31);
    check_value("ZQ code, mean of both", zq_code, 29);
    for (int l = 0; l < Lanes; l++) begin
      check_value($sformatf("lane %0d rising trim", l), trim[12*l +: 6], trim_target[2*l] - 1);
      check_value($sformatf("lane %0d falling trim", l), trim[12*l+6 +: 6], trim_target[2*l+1] - 1);
    end
    read_reg(WinCoarse, value);
    check_value("coarse window first", value[7:0], 64);
    check_value("coarse window last", value[15:8], 168);
    read_reg(WinVref, value);
    check_value("reference range low", value[5:0], 20);
    check_value("reference range high", value[13:8], 57);
    read_reg(WinDly, value);
    check_value("fine window first", value[7:0], 61);
    check_value("fine window last", value[15:8], 170);
    check_value("trained delay", dly, 115);
    check_value("trained reference", vref, 38);
    check_value("moves to the insertion step", step_moves, 0);
    read_reg(Dly, value);
    check_value("DLY register", value, 115);
    check("calibration input released", cal == 1'b0);

    // PRBS errors and injection
    repeat (40) @(posedge clk62);
    write_reg(Ctrl, 16'h0010);
    repeat (100) @(posedge clk62);
    read_reg(Err + 6'd0, value);
    check_value("lane 0 errors at the trained point", value, 0);
    write_reg(Inject, 16'h0001);
    repeat (20) @(posedge clk62);
    read_reg(Err + 6'd0, value);
    check_value("lane 0 errors after one injection", value, 3);
    read_reg(Err + 6'd1, value);
    check_value("lane 1 errors after lane 0 injection", value, 0);

    // manual scan points inside and outside the eye
    write_reg(ScanPoint, {2'b0, 6'd38, 8'd100});
    write_reg(Ctrl, 16'h0004);
    repeat (200) @(posedge clk62);
    write_reg(Ctrl, 16'h000C);
    repeat (300) @(posedge clk62);
    read_reg(State, value);
    check("manual point inside the eye passes", value[3] && !value[2]);
    read_reg(ScanErr + 6'd0, value);
    check_value("lane 0 scan errors inside the eye", value, 0);
    write_reg(ScanPoint, {2'b0, 6'd38, 8'd200});
    repeat (200) @(posedge clk62);
    write_reg(Ctrl, 16'h000C);
    repeat (300) @(posedge clk62);
    read_reg(State, value);
    check("manual point outside the eye fails", !value[3] && !value[2]);
    read_reg(ScanErr + 6'd0, value);
    check("lane 0 scan errors outside the eye", value > 16'd20);

    // code 20 is outside the eye at step 0 and inside it at step 1
    write_reg(ScanPoint, {1'b0, 1'b1, 6'd38, 8'd20});
    repeat (200) @(posedge clk62);
    check_value("manual point with the insertion step", dly, 9'h100 | 20);
    write_reg(Ctrl, 16'h000C);
    repeat (300) @(posedge clk62);
    read_reg(State, value);
    check("manual point at the insertion step inside the eye passes", value[3] && !value[2]);
    read_reg(ScanPoint, value);
    check_value("SCAN_POINT with the insertion step", value, 16'h6614);
    write_reg(Ctrl, 16'h0000);
    repeat (200) @(posedge clk62);
    check_value("delay back at the trained code", dly, 115);

    // the receive reset moved the word boundary, so align again
    bring_up(16'h702D, result);
    check_value("status after alignment alone", result, 0);

    // mission words after word alignment
    write_reg(Ctrl, 16'h0002);
    fork
      begin
        for (int w = 0; w < 200; w++) begin
          @(posedge clk62);
          #1;
          for (int l = 0; l < Lanes; l++) begin
            tx_data[16*l +: 16] = 16'(w * 7919 + l * 1237 + 3);
          end
          sent_words.push_back(tx_data);
        end
      end
      begin
        repeat (100) @(posedge clk62);
        latency = -1;
        #2;
        for (int back = 0; back < 40 && latency < 0; back++) begin
          if (sent_words[sent_words.size() - 1 - back] == rx_data) latency = back;
        end
        in_order = 0;
        for (int w = 0; w < 50 && latency >= 0; w++) begin
          @(posedge clk62);
          #2;
          if (sent_words[sent_words.size() - 1 - latency] == rx_data) in_order++;
        end
      end
    join
    $display("  mission word latency %0d words", latency);
    check("mission words found on every lane", latency >= 0);
    check_value("mission words received in order", in_order, 50);
    write_reg(Ctrl, 16'h0000);

    end else begin

    // strobe delay windows: an inner window beats a wider one at code 0
    $display("case: a wider window at code 0 and a narrower inner one");
    nominal();
    dly_pass = '0;
    for (int c = 0; c <= 90; c++) dly_pass[c] = 1'b1;
    for (int c = 150; c <= 220; c++) dly_pass[c] = 1'b1;
    reset_dut();
    bring_up(16'h302D, result);
    check_value("status", result, 0);
    check_value("trained delay", dly, 185);
    check_value("moves to the insertion step", step_moves, 0);

    $display("case: two inner windows, wider first");
    nominal();
    dly_pass = '0;
    for (int c = 20; c <= 110; c++) dly_pass[c] = 1'b1;
    for (int c = 150; c <= 200; c++) dly_pass[c] = 1'b1;
    reset_dut();
    bring_up(16'h302D, result);
    check_value("status", result, 0);
    check_value("trained delay", dly, 65);

    $display("case: two inner windows, wider second");
    nominal();
    dly_pass = '0;
    for (int c = 20; c <= 60; c++) dly_pass[c] = 1'b1;
    for (int c = 100; c <= 200; c++) dly_pass[c] = 1'b1;
    reset_dut();
    bring_up(16'h302D, result);
    check_value("status", result, 0);
    check_value("trained delay", dly, 150);

    $display("case: every window truncated at step 0, an inner one at step 1");
    nominal();
    dly_pass = '0;
    for (int c = 0; c <= 40; c++) dly_pass[c] = 1'b1;
    for (int c = 180; c <= 255; c++) dly_pass[c] = 1'b1;
    reset_dut();
    bring_up(16'h302D, result);
    check_value("status", result, 0);
    read_reg(WinCoarse, value);
    check_value("coarse window first", value[7:0], 100);
    check_value("coarse window last", value[15:8], 172);
    read_reg(WinDly, value);
    check_value("fine window first", value[7:0], 100);
    check_value("fine window last", value[15:8], 175);
    check_value("trained delay", dly, 9'h100 | 137);
    read_reg(Dly, value);
    check_value("DLY register", value, 16'h0100 | 137);

    $display("case: every window truncated at both steps, the wider one at the top at step 1");
    nominal();
    dly_pass = '0;
    for (int c = 0; c <= 40; c++) dly_pass[c] = 1'b1;
    for (int c = 180; c <= 255 + StepCodes; c++) dly_pass[c] = 1'b1;
    reset_dut();
    bring_up(16'h302D, result);
    check_value("status", result, 1 << Truncated);
    read_reg(WinCoarse, value);
    check_value("coarse window first", value[7:0], 100);
    check_value("coarse window last", value[15:8], 252);
    check_value("trained delay", dly, 9'h100 | 177);

    $display("case: every window truncated at both steps, the wider one at code 0 at step 0");
    nominal();
    dly_pass = '0;
    for (int c = 0; c <= 120; c++) dly_pass[c] = 1'b1;
    for (int c = 300; c <= 255 + StepCodes; c++) dly_pass[c] = 1'b1;
    reset_dut();
    bring_up(16'h302D, result);
    check_value("status", result, 1 << Truncated);
    check("swept at the insertion step", step_moves > 0);
    read_reg(WinCoarse, value);
    check_value("coarse window first", value[7:0], 0);
    check_value("coarse window last", value[15:8], 120);
    check_value("trained delay", dly, 60);

    $display("case: coarse step of 32 codes");
    nominal();
    reset_dut();
    bring_up(16'h332D, result);
    check_value("status", result, 0);
    read_reg(WinCoarse, value);
    check_value("coarse window first", value[7:0], 64);
    check_value("coarse window last", value[15:8], 160);
    check_value("trained delay", dly, 115);

    $display("case: reference range bounded by code 63");
    nominal();
    vref_pass = '0;
    for (int c = 40; c <= 63; c++) vref_pass[c] = 1'b1;
    reset_dut();
    bring_up(16'h302D, result);
    check_value("status", result, 0);
    check_value("trained reference", vref, 51);

    // failures
    $display("case: ZQ pin open");
    nominal();
    zq_target_straight = 0;
    zq_target_swapped  = 0;
    reset_dut();
    bring_up(16'hE02D, result);
    check_value("status", result, 1 << ZqOpen);
    check_value("ZQ code", zq_code, 32);

    $display("case: ZQ pin shorted");
    nominal();
    zq_target_straight = 64;
    zq_target_swapped  = 64;
    reset_dut();
    bring_up(16'hE02D, result);
    check_value("status", result, 1 << ZqShort);
    check_value("ZQ code", zq_code, 32);

    $display("case: slicer offset beyond the trim range");
    nominal();
    trim_target[3] = 70;
    reset_dut();
    bring_up(16'hD02D, result);
    check_value("status", result, 1 << TrimEnd);
    check_value("lane 1 falling trim", trim[18 +: 6], 63);

    $display("case: DQ stuck low");
    nominal();
    stuck = 0;
    reset_dut();
    bring_up(16'h302D, result);
    check_value("status", result, 1 << NoPass);
    read_reg(State, value);
    check_value("step at the stop", value[11:8], 3);

    $display("case: DQ stuck high");
    nominal();
    stuck = 1;
    reset_dut();
    bring_up(16'h302D, result);
    check_value("status", result, 1 << NoPass);

    $display("case: no strobe");
    nominal();
    strobe_on = 1'b0;
    reset_dut();
    bring_up(16'h102D, result);
    check_value("status", result, 1 << NoStrobe);
    check("done after no strobe", done);
    check("calibration input released", cal == 1'b0);

    $display("case: strobe lost during the trim");
    nominal();
    reset_dut();
    fork
      bring_up(16'h102D, result);
      begin
        wait (dut.u_bringup.state_q == dut.u_bringup.TrimCount);
        strobe_on = 1'b0;
      end
    join
    check_value("status", result, 1 << Timeout);
    read_reg(State, value);
    check_value("step at the stop", value[11:8], 2);

    $display("case: one lane stuck low, training skipped");
    nominal();
    stuck = 0;
    stuck_lanes = 2;
    reset_dut();
    bring_up(16'h702D, result);
    check_value("status", result, 1 << AlignFail);

    end

    check_value("delay, reset and reference rule violations", code_faults, 0);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
