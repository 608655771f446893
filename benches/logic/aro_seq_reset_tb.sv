// Sequencer reset test
`timescale 1ns / 1ps

module aro_seq_reset_tb;

  localparam real CLK_PERIOD = 20.0;
  localparam int OUTPUT_BITS = 62;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic        single = 1'b0;
  logic [2:0]  pair = 3'd0;
  logic [3:0]  margin = 4'd0;
  logic [1:0]  window = 2'd3;
  logic        CLK_A = 1'b0;
  logic        CLK_B = 1'b0;
  logic        EN;
  logic [2:0]  PAIR;
  logic        busy, done;
  logic [7:0]  response, invalid, weak_mask;
  logic [15:0] count_a, count_b;

  aro_seq dut (.*);

  always #(CLK_PERIOD / 2) clk = ~clk;

  // count unknown bits of one output
  function automatic int tally(input string phase, input string name, input logic [15:0] value);
    int unknown = 0;
    for (int i = 0; i < 16; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) unknown++;
    if (unknown > 0) $display("%s: %s has %0d unknown bits", phase, name, unknown);
    return unknown;
  endfunction

  function automatic int unknown_bits(input string phase);
    return tally(phase, "EN", 16'(EN)) + tally(phase, "PAIR", 16'(PAIR)) +
           tally(phase, "busy", 16'(busy)) + tally(phase, "done", 16'(done)) +
           tally(phase, "response", 16'(response)) + tally(phase, "invalid", 16'(invalid)) +
           tally(phase, "weak_mask", 16'(weak_mask)) + tally(phase, "count_a", count_a) +
           tally(phase, "count_b", count_b);
  endfunction

  int in_reset;
  int after_release;

  initial begin
    // Drive the reset after time zero, so that the asynchronous resets see an edge.
    #1 rst_n = 1'b0;

    // check in reset with both ring clocks held low
    repeat (4) @(posedge clk);
    #1;
    in_reset = unknown_bits("in reset");
    $display("check in_reset unknowns %0d of %0d bits", in_reset, OUTPUT_BITS);

    // release and check again with start low
    @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    after_release = unknown_bits("after release");
    $display("check after_release unknowns %0d of %0d bits", after_release, OUTPUT_BITS);

    $display("reset_unknowns = %0d", in_reset + after_release);
    $finish;
  end

  // Stop a run that hangs, without the final line.
  initial begin
    #10000;
    $display("aro_seq_reset_tb: simulated time limit reached");
    $finish;
  end

endmodule
