// Sequencer smoke testbench
`timescale 1ns / 1ps

module aro_seq_smoke_tb;

  localparam int WINDOW_LOG2 = 4;
  localparam real CLK_PERIOD = 20.0;
  localparam real RING_DELAY = 20.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic        single = 1'b0;
  logic [2:0]  pair = 3'd0;
  logic [3:0]  margin = 4'd0;
  logic [1:0]  window = 2'd0;
  logic        CLK_A = 1'b0;
  logic        CLK_B = 1'b0;
  logic        EN;
  logic [2:0]  PAIR;
  logic        busy, done;
  logic [7:0]  response, invalid, weak_mask;
  logic [15:0] count_a, count_b;

  real period_a = 7.0;
  real period_b = 7.3;

  int checks = 0;
  int failures = 0;
  int edges_a = 0;
  int edges_b = 0;
  int pairs_seen = 0;
  int low_clocks = 0;
  logic [2:0] pair_order [0:7];
  logic gap_short = 1'b0;
  logic enable_high_at_stop = 1'b0;

  aro_seq #(.WINDOW_LOG2(WINDOW_LOG2)) dut (.*);

  always #(CLK_PERIOD / 2) clk = ~clk;

  // run the rings only while EN is high
  always begin
    CLK_A = 1'b0;
    wait (EN === 1'b1);
    #(RING_DELAY);
    while (EN === 1'b1) begin
      #(period_a / 2) CLK_A = 1'b1;
      #(period_a / 2) CLK_A = 1'b0;
    end
  end

  always begin
    CLK_B = 1'b0;
    wait (EN === 1'b1);
    #(RING_DELAY + 1.3);
    while (EN === 1'b1) begin
      #(period_b / 2) CLK_B = 1'b1;
      #(period_b / 2) CLK_B = 1'b0;
    end
  end

  // count ring edges inside each counter window
  always @(posedge CLK_A) if (dut.counter_a.enable) edges_a++;
  always @(posedge CLK_B) if (dut.counter_b.enable) edges_b++;

  // record each pair and the EN low gap
  always @(posedge EN) begin
    edges_a = 0;
    edges_b = 0;
    if (pairs_seen < 8) pair_order[pairs_seen] = PAIR;
    pairs_seen++;
    if (pairs_seen > 1 && low_clocks < 2) gap_short = 1'b1;
  end

  always @(negedge EN)
    if (dut.counter_a.enable || dut.counter_b.enable) enable_high_at_stop = 1'b1;

  always @(posedge clk) low_clocks <= EN ? 0 : low_clocks + 1;

  task automatic check(input string name, input logic ok);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL %s", name);
    end else begin
      $display("pass %s", name);
    end
  endtask

  task automatic evaluate(input logic single_mode, input logic [2:0] index);
    @(negedge clk);
    single = single_mode;
    pair   = index;
    start  = 1'b1;
    @(negedge clk);
    start  = 1'b0;
    pair   = ~index;
  endtask

  task automatic wait_done(input string name);
    int cycles = 0;
    while (done !== 1'b1 && cycles < 2000) begin
      @(posedge clk);
      cycles++;
    end
    check({name, " done"}, done === 1'b1 && busy === 1'b0);
    @(negedge clk);
  endtask

  initial begin
    // Drive the reset after time zero, because a variable initialised low
    // gives no negedge and the ring-domain reset would never fire.
    #1 rst_n = 1'b0;

    // reset with the ring clocks idle
    repeat (3) @(posedge clk);
    #1;
    // Use an XOR reduction for the unknown test, because Icarus 13 returns 0
    // for !$isunknown() passed straight as a task argument.
    check("reset outputs known", ^{EN, PAIR, busy, done, response, invalid, weak_mask,
                                   count_a, count_b} !== 1'bx);
    check("reset ring domain known", ^{dut.enable_a, dut.enable_b, dut.counter_a_value,
                                       dut.counter_b_value, dut.carry_a, dut.carry_b} !== 1'bx);
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1;
    check("idle after reset", EN === 1'b0 && busy === 1'b0 && done === 1'b0);

    // single pair with ring A faster
    period_a = 7.0;
    period_b = 7.3;
    pairs_seen = 0;
    evaluate(1'b1, 3'd6);
    check("busy after start", busy === 1'b1);
    wait_done("single A faster");
    check("single A faster pair", pairs_seen == 1 && pair_order[0] == 3'd6);
    check("single A faster counts", count_a == edges_a && count_b == edges_b);
    check("single A faster bit", response === 8'h40 && invalid === 8'hbf);
    $display("  count_a %0d edges_a %0d count_b %0d edges_b %0d", count_a, edges_a,
             count_b, edges_b);

    // single pair with ring B faster and a start while busy
    period_a = 7.3;
    period_b = 7.0;
    pairs_seen = 0;
    evaluate(1'b1, 3'd1);
    repeat (10) @(negedge clk);
    single = 1'b0;
    start  = 1'b1;
    @(negedge clk);
    start  = 1'b0;
    wait_done("single B faster");
    check("start while busy ignored", pairs_seen == 1 && pair_order[0] == 3'd1);
    check("single B faster counts", count_a == edges_a && count_b == edges_b);
    check("single B faster bit", response === 8'h00 && invalid === 8'hfd);
    $display("  count_a %0d edges_a %0d count_b %0d edges_b %0d", count_a, edges_a,
             count_b, edges_b);

    // full evaluation of eight pairs
    period_a = 7.0;
    period_b = 7.3;
    pairs_seen = 0;
    evaluate(1'b0, 3'd5);
    wait_done("full");
    check("full pair order", pairs_seen == 8 && pair_order[0] == 0 && pair_order[3] == 3 &&
                             pair_order[7] == 7);
    check("full response", response === 8'hff && invalid === 8'h00);
    check("full EN gap", !gap_short);
    check("enables low at every EN fall", !enable_high_at_stop);

    // Halve the window with code 1, so that 8 clocks give about 23 edges of ring A.
    window = 2'd1;
    period_a = 7.0;
    period_b = 7.3;
    pairs_seen = 0;
    evaluate(1'b1, 3'd2);
    window = 2'd0;
    wait_done("window code 1");
    check("window code 1 counts", count_a == edges_a && count_b == edges_b &&
                                  count_a >= 16'd21 && count_a <= 16'd25 &&
                                  response === 8'h04 && invalid === 8'hfb);
    $display("  count_a %0d edges_a %0d count_b %0d edges_b %0d", count_a, edges_a,
             count_b, edges_b);

    $display("aro_seq_smoke_tb: %0d checks, %0d failures", checks, failures);
    $finish;
  end

  initial begin
    #200000;
    $display("FAIL time-out");
    $display("aro_seq_smoke_tb: %0d checks, %0d failures", checks, failures + 1);
    $finish;
  end

endmodule
