// PRBS31 generator and checker bench

`timescale 1ns / 1ps

module test_prbs31;

  `include "prbs31_lane_states.svh"

  localparam int unsigned Lanes = 8;
  localparam int unsigned LongWords = 6250;
  localparam int unsigned ShortWords = 2048;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [Lanes-1:0] inject = '0;
  logic [15:0] word [Lanes];

  logic [15:0] check_word = '0;
  logic        check_valid = 1'b0;
  logic [4:0]  check_errors;

  int passed = 0;
  int failed = 0;

  always #8 clk = !clk;

  for (genvar l = 0; l < Lanes; l++) begin : g_lane
    prbs31_gen #(
      .Lane(l)
    ) u_gen (
      .clk_i   (clk),
      .rst_ni  (rst_n),
      .inject_i(inject[l]),
      .word_o  (word[l])
    );
  end

  prbs31_chk u_chk (
    .clk_i   (clk),
    .rst_ni  (rst_n),
    .word_i  (check_word),
    .valid_i (check_valid),
    .errors_o(check_errors)
  );

  // serial reference: b(n) = b(n-28) xor b(n-31), state bit 0 next on the pin
  logic [30:0] serial [Lanes];

  function automatic logic [15:0] serial_word(int lane);
    logic [15:0] bits;
    for (int i = 0; i < 16; i++) begin
      bits[i] = serial[lane][0];
      serial[lane] = {serial[lane][0] ^ serial[lane][3], serial[lane][30:1]};
    end
    return bits;
  endfunction

  task automatic check(string name, bit condition);
    if (condition) begin
      passed++;
      $display("  pass: %s", name);
    end else begin
      failed++;
      $display("  FAIL: %s", name);
    end
  endtask

  // one checker word, returning its error count
  task automatic check_one(logic [15:0] value, bit valid, output int errors);
    check_word  = value;
    check_valid = valid;
    #1;
    errors = check_errors;
    @(posedge clk);
    #1;
  endtask

  int mismatches [Lanes];
  int words_run;
  int errors;
  int total;
  logic [15:0] expected;
  logic [30:0] stream;
  logic [47:0] window;
  int per_word [3];

  initial begin
    for (int l = 0; l < Lanes; l++) begin
      serial[l] = LaneSerialState[31*l +: 31];
      mismatches[l] = 0;
    end

    // the first registered word is word 0
    #20 rst_n = 1'b1;
    @(posedge clk);
    #1;

    $display("generator against the serial LFSR, lane 0 over %0d bits (the model runs 10^6)", 16 * LongWords);
    for (int t = 0; t < LongWords; t++) begin
      for (int l = 0; l < Lanes; l++) begin
        if (t < ShortWords || l == 0) begin
          expected = serial_word(l);
          if (word[l] !== expected) mismatches[l]++;
        end
      end
      @(posedge clk);
      #1;
    end
    check($sformatf("lane 0 matches over %0d bits", 16 * LongWords), mismatches[0] == 0);
    for (int l = 1; l < Lanes; l++) begin
      check($sformatf("lane %0d matches m(n + %0d 2^27) over %0d bits", l, l, 16 * ShortWords),
            mismatches[l] == 0);
    end

    $display("error injection");
    rst_n = 1'b0;
    for (int l = 0; l < Lanes; l++) begin
      serial[l] = LaneSerialState[31*l +: 31];
      mismatches[l] = 0;
    end
    #20 rst_n = 1'b1;
    @(posedge clk);
    #1;
    for (int t = 0; t < 2; t++) begin
      for (int l = 0; l < Lanes; l++) void'(serial_word(l));
      @(posedge clk);
      #1;
    end
    inject = 8'b0000_0100;
    @(posedge clk);
    #1;
    inject = '0;
    for (int l = 0; l < Lanes; l++) void'(serial_word(l));
    for (int t = 0; t < 4; t++) begin
      for (int l = 0; l < Lanes; l++) begin
        expected = serial_word(l);
        if (word[l] !== expected) begin
          mismatches[l]++;
          check($sformatf("lane %0d injected word differs in bit 0 only", l),
                (word[l] ^ expected) == 16'h0001 && t == 0);
        end
      end
      @(posedge clk);
      #1;
    end
    check("one word changed on lane 2", mismatches[2] == 1);
    check("lanes 0, 1 and 3 unchanged", mismatches[0] == 0 && mismatches[1] == 0 && mismatches[3] == 0);

    $display("checker on a clean stream");
    serial[0] = LaneSerialState[31*3 +: 31];
    total = 0;
    for (int t = 0; t < 2; t++) check_one(serial_word(0), 1'b1, errors);
    for (int t = 0; t < 1000; t++) begin
      check_one(serial_word(0), 1'b1, errors);
      total += errors;
    end
    check($sformatf("no errors over 1000 words after lock (%0d)", total), total == 0);

    $display("checker with one wrong bit at n = 16t + 5");
    expected = serial_word(0) ^ 16'h0020;
    check_one(expected, 1'b1, per_word[0]);
    check_one(serial_word(0), 1'b1, per_word[1]);
    check_one(serial_word(0), 1'b1, per_word[2]);
    total = 0;
    for (int t = 0; t < 10; t++) begin
      check_one(serial_word(0), 1'b1, errors);
      total += errors;
    end
    $display("  errors by word: %0d %0d %0d", per_word[0], per_word[1], per_word[2]);
    check("one error in the word, none in the next, two (n+28, n+31) in the one after",
          per_word[0] == 1 && per_word[1] == 0 && per_word[2] == 2 && total == 0);

    $display("checker on a stream slipped by 5 bits");
    stream = LaneSerialState[31*5 +: 31];
    window = '0;
    serial[1] = stream;
    for (int s = 0; s < 5; s++) begin
      serial[1] = {serial[1][0] ^ serial[1][3], serial[1][30:1]};
    end
    for (int t = 0; t < 2; t++) check_one(serial_word(1), 1'b1, errors);
    total = 0;
    for (int t = 0; t < 500; t++) begin
      check_one(serial_word(1), 1'b1, errors);
      total += errors;
    end
    check("no errors on a slipped stream after lock", total == 0);

    $display("checker on dead pins");
    total = 0;
    for (int t = 0; t < 10; t++) begin
      check_one(16'h0000, 1'b1, errors);
      if (t >= 2) total += errors;
    end
    check($sformatf("stuck low counts 16 a word (%0d over 8 words)", total), total == 128);
    total = 0;
    for (int t = 0; t < 10; t++) begin
      check_one(16'hffff, 1'b1, errors);
      if (t >= 2) total += errors;
    end
    check($sformatf("stuck high counts 16 a word (%0d over 8 words)", total), total == 128);
    check_one(16'h1234, 1'b0, errors);
    check("a missing word counts 16", errors == 16);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
