// Sequencer top for d_cosim
// Keep the precision at 100 ps: the d_cosim shim reports an error whenever ngspice
// steps back by more than one tick, and a rejected analog step can be a few ps.
`timescale 1ns / 100ps

module aro_seq_cosim #(
    parameter int WINDOW_LOG2 = 12
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        single,
    input  logic [2:0]  pair,
    input  logic [3:0]  margin,
    input  logic [1:0]  window,
    input  logic        CLK_A,
    input  logic        CLK_B,
    output logic        EN,
    output logic [2:0]  PAIR,
    output logic        busy,
    output logic        done,
    output logic [7:0]  response,
    output logic [7:0]  invalid,
    output logic [7:0]  weak_mask,
    output logic [15:0] count_a,
    output logic [15:0] count_b,
    output logic        win_a,
    output logic        win_b
);

  aro_seq #(
      .WINDOW_LOG2(WINDOW_LOG2)
  ) sequencer (
      .clk     (clk),
      .rst_n   (rst_n),
      .start   (start),
      .single  (single),
      .pair    (pair),
      .margin  (margin),
      .window  (window),
      .CLK_A   (CLK_A),
      .CLK_B   (CLK_B),
      .EN      (EN),
      .PAIR    (PAIR),
      .busy    (busy),
      .done    (done),
      .response(response),
      .invalid (invalid),
      .weak_mask(weak_mask),
      .count_a (count_a),
      .count_b (count_b)
  );

  // expose the ring-domain count enables for the testbenches
  assign win_a = sequencer.counter_a.enable;
  assign win_b = sequencer.counter_b.enable;

endmodule
