// Sequencer logic testbench
`timescale 1ns / 1ps

module aro_seq_tb;

  localparam int WINDOW_LOG2 = 12;
  localparam real WAKE_DELAY = 50.0;
  localparam real RUNT_DELAY = 5.0;
  localparam real RUNT_WIDTH = 0.3;
  localparam int PAIR_CLOCKS = 2 ** WINDOW_LOG2 + 400;
  localparam real TIME_LIMIT_NS = 2.0e7;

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

  aro_seq #(.WINDOW_LOG2(WINDOW_LOG2)) dut (.*);

  // system clock
  real clk_period = 20.0;
  always #(clk_period / 2) clk = ~clk;

  // ring settings for each pair
  real  period_a [0:7];
  real  period_b [0:7];
  int   limit_a [0:7];
  int   limit_b [0:7];
  logic stuck_a = 1'b0;
  logic stuck_b = 1'b0;
  logic mirror_b = 1'b0;
  logic runt_a = 1'b0;
  logic runt_fired = 1'b0;
  int   seed = 7411;

  function automatic real start_phase(input real period);
    return period * ($unsigned($random(seed)) % 1000) / 1000.0;
  endfunction

  // Start each ring 50 ns after EN rises at a random phase, and stop it at
  // once when EN falls, as the controller parks the multiplexer output low.
  // A ring with a limit pauses once its counter holds the limit and resumes
  // when the request falls, so that its counter ends at exactly limit + 2.
  always begin
    CLK_A = 1'b0;
    wait (EN === 1'b1);
    fork : ring_a
      begin
        #(WAKE_DELAY + start_phase(period_a[PAIR]));
        while (!stuck_a) begin
          while (limit_a[PAIR] > 0 && dut.counter_a.count >= limit_a[PAIR] &&
                 dut.request === 1'b1)
            @(dut.request);
          CLK_A = 1'b1;
          #(period_a[PAIR] / 2);
          CLK_A = 1'b0;
          #(period_a[PAIR] / 2);
        end
      end
      begin
        wait (EN !== 1'b1);
        disable ring_a;
      end
    join
    CLK_A = 1'b0;

    // place a runt on the stopped clock before the capture
    if (runt_a) begin
      #(RUNT_DELAY) CLK_A = 1'b1;
      #(RUNT_WIDTH) CLK_A = 1'b0;
      runt_fired = 1'b1;
    end
  end

  always begin
    CLK_B = 1'b0;
    wait (EN === 1'b1);
    fork : ring_b
      begin
        // copy ring A edge for edge for a tie
        if (mirror_b)
          forever begin
            @(CLK_A);
            CLK_B = CLK_A;
          end
        #(WAKE_DELAY + start_phase(period_b[PAIR]));
        while (!stuck_b) begin
          while (limit_b[PAIR] > 0 && dut.counter_b.count >= limit_b[PAIR] &&
                 dut.request === 1'b1)
            @(dut.request);
          CLK_B = 1'b1;
          #(period_b[PAIR] / 2);
          CLK_B = 1'b0;
          #(period_b[PAIR] / 2);
        end
      end
      begin
        wait (EN !== 1'b1);
        disable ring_b;
      end
    join
    CLK_B = 1'b0;
  end

  // Count the ring edges that sample the window request high. Each counter
  // sees the request through two ring-clocked flops at both ends of the
  // window, so its count equals this one within an edge.
  int model_a = 0;
  int model_b = 0;
  always @(posedge CLK_A) if (dut.request === 1'b1) model_a++;
  always @(posedge CLK_B) if (dut.request === 1'b1) model_b++;

  // record each window
  int         windows = 0;
  logic [2:0] window_pair [0:15];
  int         expect_a [0:15];
  int         expect_b [0:15];
  logic       carry_a [0:15];
  logic       carry_b [0:15];
  logic [15:0] captured_a [0:15];
  logic [15:0] captured_b [0:15];
  logic [15:0] stopped_a [0:15];
  int         en_falls = 0;
  int         enable_faults = 0;
  logic       pair_moved = 1'b0;

  // time each window request in system clocks
  realtime request_rise = 0.0;
  int      request_clocks [0:15];
  always @(posedge dut.request) request_rise = $realtime;
  always @(negedge dut.request)
    if (rst_n === 1'b1 && windows < 16)
      request_clocks[windows] = $rtoi(($realtime - request_rise) / clk_period + 0.5);

  always @(posedge EN) begin
    model_a = 0;
    model_b = 0;
    if (windows < 16) window_pair[windows] = PAIR;
  end

  // check both ring-domain enables at every EN fall
  always @(negedge EN)
    if (rst_n === 1'b1) begin
      en_falls++;
      assert (dut.counter_a.enable === 1'b0 && dut.counter_b.enable === 1'b0)
      else begin
        enable_faults++;
        $display("assertion failed at %0t ps: a ring-domain enable is high at the fall of EN",
                 $time);
      end
    end

  // Read the outputs one clock after EN falls, when CAPTURE has copied the counts.
  always @(negedge EN)
    if (rst_n === 1'b1 && windows < 16) begin
      if (PAIR !== window_pair[windows]) pair_moved = 1'b1;
      expect_a[windows] = model_a;
      expect_b[windows] = model_b;
      carry_a[windows]  = dut.counter_a.carry;
      carry_b[windows]  = dut.counter_b.carry;
      stopped_a[windows] = dut.counter_a.count;
      @(posedge clk);
      #1;
      captured_a[windows] = count_a;
      captured_b[windows] = count_b;
      windows++;
    end

  // watch the handshake outputs
  logic [1:0] window_at_start = 2'd0;
  logic busy_at_start = 1'b0;
  logic busy_at_pulse = 1'b0;
  logic done_with_busy = 1'b0;
  always @(posedge clk) #1 if (busy === 1'b1 && done !== 1'b0) done_with_busy = 1'b1;

  int failures = 0;
  int cases = 0;

  function automatic logic near(input logic [15:0] seen, input int expected);
    logic [15:0] difference;
    difference = seen - expected[15:0];
    return difference == 16'd0 || difference == 16'd1 || difference == 16'hffff;
  endfunction

  // window of a code in clocks, code 3 as code 2
  function automatic int window_clocks(input logic [1:0] code);
    return 2 ** WINDOW_LOG2 >> (code == 2'd3 ? 2 : code);
  endfunction

  // count floor of a code
  function automatic int code_floor(input logic [1:0] code);
    return window_clocks(code) / 4;
  endfunction

  // Give the edges of an ideal ring in a window of the given clocks, with the
  // half period rounded to the 1 ps precision as the ring model runs it.
  function automatic int ideal_edges(input real period, input logic stuck, input int clocks);
    real half;
    half = $rtoi(period * 500.0 + 0.5) / 1000.0;
    return stuck ? 0 : $rtoi(clocks * clk_period / (2.0 * half) + 0.5);
  endfunction

  function automatic logic close(input int model, input int ideal);
    return model - ideal <= 2 && ideal - model <= 2;
  endfunction

  task automatic report(input string name, input logic ok, input string expected,
                        input string seen);
    cases++;
    if (ok !== 1'b1) failures++;
    $display("case %s %s expected %s seen %s", name, ok === 1'b1 ? "pass" : "FAIL", expected,
             seen);
  endtask

  task automatic set_rings(input int index, input real mhz_a, input real mhz_b);
    period_a[index] = 1000.0 / mhz_a;
    period_b[index] = 1000.0 / mhz_b;
  endtask

  task automatic set_all_rings(input real mhz_a, input real mhz_b);
    for (int i = 0; i < 8; i++) set_rings(i, mhz_a, mhz_b);
  endtask

  // Pin the final counts of one pair, each 2 above its ring's limit.
  task automatic set_counts(input int index, input int final_a, input int final_b);
    limit_a[index] = final_a - 2;
    limit_b[index] = final_b - 2;
  endtask

  // lift every count limit
  task automatic free_rings();
    for (int i = 0; i < 8; i++) begin
      limit_a[i] = 0;
      limit_b[i] = 0;
    end
  endtask

  task automatic reset_dut();
    @(negedge clk);
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
  endtask

  task automatic start_evaluation(input logic single_mode, input logic [2:0] index);
    windows        = 0;
    pair_moved     = 1'b0;
    foreach (request_clocks[i]) request_clocks[i] = -1;
    done_with_busy = 1'b0;
    runt_fired     = 1'b0;
    @(negedge clk);
    single = single_mode;
    pair   = index;
    start  = 1'b1;
    window_at_start = window;
    @(negedge clk);
    start  = 1'b0;
    single = 1'b0;
    busy_at_start = busy === 1'b1 && done === 1'b0;
  endtask

  // Wait for done, then hold a few clocks to see that no second evaluation starts.
  task automatic wait_done(input int limit, output logic finished);
    int clocks = 0;
    while (done !== 1'b1 && clocks < limit) begin
      @(posedge clk);
      clocks++;
    end
    finished = done === 1'b1;
    repeat (4) @(negedge clk);
    finished = finished && busy === 1'b0 && done === 1'b1;
  endtask

  task automatic pulse_start();
    single = 1'b0;
    pair   = 3'd6;
    start  = 1'b1;
    busy_at_pulse = busy_at_pulse && busy === 1'b1;
    @(negedge clk);
    start  = 1'b0;
  endtask

  // Run one evaluation and judge it against the ring model and the known
  // response, invalid and weak bits.
  task automatic evaluate(input string name, input logic single_mode, input logic [2:0] index,
                          input logic [7:0] expect_response, input logic [7:0] expect_invalid,
                          input logic [7:0] expect_weak, output logic ok);
    logic finished;
    int   expect_windows;
    int   expect_clocks;
    int   ideal_a, ideal_b;
    logic [2:0] first_pair;
    string expected, seen;

    expect_windows = single_mode ? 1 : 8;
    start_evaluation(single_mode, index);
    wait_done(expect_windows * PAIR_CLOCKS, finished);
    if (!finished) begin
      $display("evaluation %s did not finish within %0d clocks, resetting", name,
               expect_windows * PAIR_CLOCKS);
      reset_dut();
    end

    first_pair     = single_mode ? index : 3'd0;
    expect_clocks  = window_clocks(window_at_start);
    ok = finished && busy_at_start && !done_with_busy && !pair_moved &&
         windows == expect_windows && response === expect_response &&
         invalid === expect_invalid && weak_mask === expect_weak;
    expected = $sformatf("windows %0d", expect_windows);
    seen     = $sformatf("windows %0d", windows);
    for (int i = 0; i < windows && i < 16; i++) begin
      ideal_a = ideal_edges(period_a[window_pair[i]], stuck_a, expect_clocks);
      ideal_b = ideal_edges(period_b[window_pair[i]], stuck_b, expect_clocks);
      ok = ok && window_pair[i] == first_pair + 3'(i) && request_clocks[i] == expect_clocks &&
           near(captured_a[i], expect_a[i]) && near(captured_b[i], expect_b[i]);
      expected = {expected, $sformatf(" pair %0d clocks %0d a %0d b %0d", first_pair + 3'(i),
                                      expect_clocks, expect_a[i] % 65536, expect_b[i] % 65536)};
      seen = {seen, $sformatf(" pair %0d clocks %0d a %0d b %0d", window_pair[i],
                              request_clocks[i], captured_a[i], captured_b[i])};

      // check a limited ring's exact count, or the window against an ideal ring
      if (limit_a[window_pair[i]] > 0 || limit_b[window_pair[i]] > 0) begin
        if (captured_a[i] !== 16'(limit_a[window_pair[i]] + 2) ||
            captured_b[i] !== 16'(limit_b[window_pair[i]] + 2)) begin
          ok = 1'b0;
          seen = {seen, $sformatf(" counts %0d %0d against limits %0d %0d plus 2", captured_a[i],
                                  captured_b[i], limit_a[window_pair[i]],
                                  limit_b[window_pair[i]])};
        end
      end else if (!close(expect_a[i], ideal_a) || !close(expect_b[i], ideal_b)) begin
        ok = 1'b0;
        seen = {seen, $sformatf(" window edges %0d %0d against ideal %0d %0d", expect_a[i],
                                expect_b[i], ideal_a, ideal_b)};
      end
    end
    if (windows > 0) ok = ok && count_a === captured_a[windows-1] &&
                          count_b === captured_b[windows-1];
    expected = {expected, $sformatf(" response %02h invalid %02h weak %02h busy 0 done 1",
                                    expect_response, expect_invalid, expect_weak)};
    seen = {seen, $sformatf(" response %02h invalid %02h weak %02h busy %b done %b", response,
                            invalid, weak_mask, busy, done)};
    if (!busy_at_start) seen = {seen, " no busy after start"};
    if (done_with_busy) seen = {seen, " done with busy"};
    if (pair_moved) seen = {seen, " PAIR moved with EN high"};
    report(name, ok, expected, seen);
  endtask

  // report the request clocks of every window of the last evaluation
  task automatic report_clocks(input string name, input int expect_clocks);
    logic  all_equal;
    string expected, seen;
    all_equal = windows > 0;
    expected  = "request clocks";
    seen      = "request clocks";
    for (int i = 0; i < windows && i < 16; i++) begin
      all_equal = all_equal && request_clocks[i] == expect_clocks;
      expected  = {expected, $sformatf(" %0d", expect_clocks)};
      seen      = {seen, $sformatf(" %0d", request_clocks[i])};
    end
    report(name, all_equal, expected, seen);
  endtask

  logic ok;
  logic [15:0] held_a, held_b;
  int first_a, first_b;
  int floor_now;
  logic [7:0] bit_now;

  initial begin
    // Drive the reset after time zero, so that the asynchronous resets see an edge.
    #1 rst_n = 1'b0;
    set_all_rings(45.0, 44.1);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);

    // idle state after reset
    ok = EN === 1'b0 && busy === 1'b0 && done === 1'b0 && response === 8'h00 &&
         invalid === 8'hff && weak_mask === 8'h00 && count_a === 16'd0 && count_b === 16'd0 &&
         dut.counter_a.enable === 1'b0 && dut.counter_b.enable === 1'b0 &&
         dut.counter_a.count === 16'd0 && dut.counter_b.count === 16'd0 &&
         dut.counter_a.carry === 1'b0 && dut.counter_b.carry === 1'b0;
    report("reset_idle", ok,
           "EN 0 busy 0 done 0 response 00 invalid ff weak 00 counts 0 0 ring domain 00 0 0 00",
           $sformatf({"EN %b busy %b done %b response %02h invalid %02h weak %02h counts %0d %0d",
                      " ring domain %b%b %0h %0h %b%b"},
                     EN, busy, done, response, invalid, weak_mask, count_a, count_b,
                     dut.counter_a.enable, dut.counter_b.enable, dut.counter_a.count,
                     dut.counter_b.count, dut.counter_a.carry, dut.counter_b.carry));

    // rings near 45 MHz, clk at 20 MHz
    clk_period = 50.0;
    set_all_rings(45.0, 44.1);
    evaluate("ring45_clk20", 1'b1, 3'd2, 8'h04, 8'hfb, 8'h00, ok);

    // all eight pairs, rings near 45 MHz, clk at 50 MHz, bits 01001101
    clk_period = 20.0;
    for (int i = 0; i < 8; i++)
      if ((8'h4d >> i) & 1) set_rings(i, 45.0, 44.1);
      else set_rings(i, 45.0, 45.9);
    evaluate("ring45_clk50_full", 1'b0, 3'd0, 8'h4d, 8'h00, 8'h00, ok);

    // a second evaluation must not add to the first one's count
    set_all_rings(150.0, 140.0);
    evaluate("previous_count_first", 1'b1, 3'd3, 8'h08, 8'hf7, 8'h00, ok);
    held_a  = count_a;
    held_b  = count_b;
    first_a = expect_a[0];
    first_b = expect_b[0];
    set_all_rings(45.0, 46.0);
    evaluate("previous_count_second", 1'b1, 3'd3, 8'h00, 8'hf7, 8'h00, ok);
    report("previous_count", ok && held_a > 16'd10000 && count_a < 16'd5000 &&
           count_b < 16'd5000,
           $sformatf("first a %0d b %0d then a %0d b %0d", first_a, first_b, expect_a[0],
                     expect_b[0]),
           $sformatf("first a %0d b %0d then a %0d b %0d", held_a, held_b, count_a, count_b));

    // Place a runt on CLK_A after EN falls, with rings slow enough that a counter
    // still enabled at the fall would count it.
    set_all_rings(45.0, 44.1);
    runt_a = 1'b1;
    evaluate("runt_after_en", 1'b1, 3'd4, 8'h10, 8'hef, 8'h00, ok);
    runt_a = 1'b0;
    report("runt_count_unchanged", runt_fired === 1'b1 && count_a === stopped_a[0],
           $sformatf("runt 1 count_a %0d as at the fall of EN", stopped_a[0]),
           $sformatf("runt %b count_a %0d", runt_fired, count_a));

    // equal rings tie
    set_all_rings(45.0, 45.0);
    mirror_b = 1'b1;
    evaluate("tie", 1'b1, 3'd3, 8'h00, 8'hff, 8'h00, ok);
    mirror_b = 1'b0;

    // 83.3 ns clock with 250 and 249 MHz rings, both counters wrap
    clk_period = 83.3;
    set_all_rings(250.0, 249.0);
    evaluate("clk12_ring250", 1'b1, 3'd7, 8'h80, 8'hff, 8'h00, ok);
    report("clk12_ring250_carry", carry_a[0] === 1'b1 && carry_b[0] === 1'b1,
           "carry a 1 b 1", $sformatf("carry a %b b %b", carry_a[0], carry_b[0]));

    // stuck rings
    clk_period = 20.0;
    set_all_rings(45.0, 45.0);
    stuck_b = 1'b1;
    evaluate("stuck_b", 1'b1, 3'd0, 8'h01, 8'hff, 8'h00, ok);
    stuck_b = 1'b0;
    stuck_a = 1'b1;
    evaluate("stuck_a", 1'b1, 3'd1, 8'h00, 8'hff, 8'h00, ok);
    stuck_a = 1'b0;

    // unequal rings in both orders
    set_all_rings(150.0, 140.0);
    evaluate("a_faster", 1'b1, 3'd6, 8'h40, 8'hbf, 8'h00, ok);
    set_all_rings(140.0, 150.0);
    evaluate("b_faster", 1'b1, 3'd6, 8'h00, 8'hbf, 8'h00, ok);

    // more than 2^16 edges of ring B at clk 20 MHz
    clk_period = 50.0;
    set_all_rings(200.0, 330.0);
    evaluate("carry_b_only", 1'b1, 3'd5, 8'h20, 8'hff, 8'h00, ok);
    report("carry_b_only_carry", carry_a[0] === 1'b0 && carry_b[0] === 1'b1,
           "carry a 0 b 1", $sformatf("carry a %b b %b", carry_a[0], carry_b[0]));

    // pair latched at start, then changed
    clk_period = 20.0;
    set_all_rings(140.0, 150.0);
    set_rings(5, 150.0, 140.0);
    fork
      evaluate("single_pair_latched", 1'b1, 3'd5, 8'h20, 8'hdf, 8'h00, ok);
      begin
        @(negedge start);
        pair = 3'd2;
      end
    join
    report("single_pair_latched_input", pair === 3'd2, "pair input 2",
           $sformatf("pair input %0d", pair));

    // Pulse start again in SETUP, in the window and in DRAIN, each to be ignored.
    set_all_rings(150.0, 140.0);
    busy_at_pulse = 1'b1;
    fork
      evaluate("start_while_busy", 1'b1, 3'd1, 8'h02, 8'hfd, 8'h00, ok);
      begin
        @(negedge start);
        @(negedge clk);
        pulse_start();
        repeat (100) @(negedge clk);
        pulse_start();
        @(negedge dut.request);
        @(negedge clk);
        pulse_start();
      end
    join
    report("start_while_busy_pulse", busy_at_pulse === 1'b1,
           "busy 1 at each start during the evaluation",
           $sformatf("busy %b at each start during the evaluation", busy_at_pulse));

    // Pin the counts about the threshold at margin 4, where 4002 >> 4 is 250. A
    // spread of 250 keeps the bit and a spread of 249 marks it weak, in both orders.
    set_all_rings(150.0, 150.0);
    margin = 4'd4;
    set_counts(2, 4002, 3752);
    evaluate("margin_a_faster_kept", 1'b1, 3'd2, 8'h04, 8'hfb, 8'h00, ok);
    set_counts(2, 4002, 3753);
    evaluate("margin_a_faster_weak", 1'b1, 3'd2, 8'h04, 8'hfb, 8'h04, ok);
    set_counts(2, 3752, 4002);
    evaluate("margin_b_faster_kept", 1'b1, 3'd2, 8'h00, 8'hfb, 8'h00, ok);
    set_counts(2, 3753, 4002);
    evaluate("margin_b_faster_weak", 1'b1, 3'd2, 8'h00, 8'hfb, 8'h04, ok);

    // all eight pairs at margin 4, response 3c and weak a5
    for (int i = 0; i < 8; i++)
      if ((8'h3c >> i) & 1) set_counts(i, 4002, ((8'ha5 >> i) & 1) ? 3753 : 3752);
      else set_counts(i, ((8'ha5 >> i) & 1) ? 3753 : 3752, 4002);
    evaluate("margin_full", 1'b0, 3'd0, 8'h3c, 8'h00, 8'ha5, ok);

    // Raise the margin to 8 while busy, which must wait for the next start. At
    // margin 8, 4002 >> 8 is 15, so the spread of 249 keeps the bit.
    free_rings();
    margin = 4'd4;
    set_counts(1, 4002, 3753);
    fork
      evaluate("margin_change_while_busy", 1'b1, 3'd1, 8'h02, 8'hfd, 8'h02, ok);
      begin
        @(negedge start);
        @(negedge clk);
        margin = 4'd8;
      end
    join
    evaluate("margin_change_next_start", 1'b1, 3'd1, 8'h02, 8'hfd, 8'h00, ok);

    // margin 0 marks no bit weak, not even at a spread of one count
    margin = 4'd0;
    for (int i = 0; i < 8; i++)
      if (i % 2 == 0) set_counts(i, 4002, 4001);
      else set_counts(i, 4001, 4002);
    evaluate("margin_zero", 1'b0, 3'd0, 8'h55, 8'h00, 8'h00, ok);

    // At margin 15, 40962 >> 15 is 1, so a spread of one count keeps the bit and a tie is weak.
    clk_period = 50.0;
    set_all_rings(250.0, 250.0);
    free_rings();
    margin = 4'd15;
    set_counts(3, 40962, 40961);
    evaluate("margin_fifteen_kept", 1'b1, 3'd3, 8'h08, 8'hf7, 8'h00, ok);
    set_counts(3, 40962, 40962);
    evaluate("margin_fifteen_weak", 1'b1, 3'd3, 8'h00, 8'hff, 8'h08, ok);
    free_rings();
    margin = 4'd0;

    // Run each window code with free rings, A faster at codes 0 and 2, B at 1 and 3.
    clk_period = 20.0;
    for (int code = 0; code < 4; code++) begin
      window = 2'(code);
      if (code % 2 == 0) set_all_rings(150.0, 140.0);
      else set_all_rings(140.0, 150.0);
      bit_now = 8'h01 << (code + 2);
      evaluate($sformatf("window_code%0d", code), 1'b1, 3'(code + 2),
               code % 2 == 0 ? bit_now : 8'h00, ~bit_now, 8'h00, ok);
      report_clocks($sformatf("window_code%0d_clocks", code), window_clocks(2'(code)));
    end

    // Pin the smaller count at the code's floor and one count below it, with
    // either ring the larger one.
    set_all_rings(150.0, 150.0);
    for (int code = 0; code < 4; code++) begin
      window    = 2'(code);
      floor_now = code_floor(2'(code));
      bit_now   = 8'h01 << code;
      set_counts(code, 2 * floor_now, floor_now - 1);
      evaluate($sformatf("floor_code%0d_a_larger_below", code), 1'b1, 3'(code), bit_now,
               8'hff, 8'h00, ok);
      set_counts(code, 2 * floor_now, floor_now);
      evaluate($sformatf("floor_code%0d_a_larger_at", code), 1'b1, 3'(code), bit_now,
               ~bit_now, 8'h00, ok);
      set_counts(code, floor_now - 1, 2 * floor_now);
      evaluate($sformatf("floor_code%0d_b_larger_below", code), 1'b1, 3'(code), 8'h00,
               8'hff, 8'h00, ok);
      set_counts(code, floor_now, 2 * floor_now);
      evaluate($sformatf("floor_code%0d_b_larger_at", code), 1'b1, 3'(code), 8'h00,
               ~bit_now, 8'h00, ok);
    end
    free_rings();

    // 20 MHz clock with 250 MHz rings, no carry at code 3 nor at the longest code 0
    clk_period = 50.0;
    window = 2'd3;
    set_all_rings(250.0, 249.0);
    evaluate("ring250_clk20_code3", 1'b1, 3'd7, 8'h80, 8'h7f, 8'h00, ok);
    report("ring250_clk20_code3_carry", carry_a[0] === 1'b0 && carry_b[0] === 1'b0,
           "carry a 0 b 0", $sformatf("carry a %b b %b", carry_a[0], carry_b[0]));
    window = 2'd0;
    set_all_rings(249.0, 250.0);
    evaluate("ring250_clk20_code0", 1'b1, 3'd0, 8'h00, 8'hfe, 8'h00, ok);
    report("ring250_clk20_code0_carry", carry_a[0] === 1'b0 && carry_b[0] === 1'b0,
           "carry a 0 b 0", $sformatf("carry a %b b %b", carry_a[0], carry_b[0]));

    // Shorten the window from code 0 to code 2 while busy, which must wait for
    // the next start, across all eight pairs.
    clk_period = 20.0;
    set_all_rings(150.0, 140.0);
    window = 2'd0;
    fork
      evaluate("window_change_while_busy", 1'b0, 3'd0, 8'hff, 8'h00, 8'h00, ok);
      begin
        @(negedge start);
        @(negedge clk);
        window = 2'd2;
      end
    join
    report_clocks("window_change_while_busy_clocks", window_clocks(2'd0));
    evaluate("window_change_next_start", 1'b1, 3'd4, 8'h10, 8'hef, 8'h00, ok);
    report_clocks("window_change_next_start_clocks", window_clocks(2'd2));
    window = 2'd0;

    report("enables_low_at_en_fall", enable_faults == 0 && en_falls == 76,
           "faults 0 at 76 EN falls",
           $sformatf("faults %0d at %0d EN falls", enable_faults, en_falls));

    $display("aro_seq_tb: %0d cases", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a run that hangs, without the final line.
  initial begin
    #(TIME_LIMIT_NS);
    $display("aro_seq_tb: simulated time limit of %0.0f ns reached", TIME_LIMIT_NS);
    $finish;
  end

endmodule
