// ARO pair sequencer
`timescale 1ns / 100ps

module aro_seq #(
    parameter int WINDOW_LOG2 = 12,
    parameter int FLOOR       = 2 ** (WINDOW_LOG2 - 2),
    parameter int TIMEOUT     = 64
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
    output logic [15:0] count_b
);

  localparam int WINDOW     = 2 ** WINDOW_LOG2;
  localparam int TIMER_BITS = (WINDOW > TIMEOUT) ? $clog2(WINDOW) : $clog2(TIMEOUT);
  localparam int GAP        = 2;
  localparam int WAKE       = 3;

  typedef enum logic [2:0] {
    IDLE,
    SETUP,
    ARM,
    WAKE_WAIT,
    WINDOW_OPEN,
    DRAIN,
    CAPTURE,
    COMPARE
  } state_t;

  state_t                state;
  logic [TIMER_BITS-1:0] timer;
  logic                  single_run;
  logic [3:0]            margin_held;
  logic [1:0]            window_held;
  logic [TIMER_BITS-1:0] window_last;
  logic [15:0]           floor_count;
  logic                  clear;
  logic                  request;
  logic                  seen_a, seen_b;
  logic                  timed_out;
  logic                  carry_a_held, carry_b_held;

  logic                  ring_reset_n;
  logic                  enable_a, enable_b;
  logic [15:0]           counter_a_value, counter_b_value;
  logic                  carry_a, carry_b;
  logic [1:0]            return_a, return_b;
  logic                  returned_a, returned_b;

  logic                  rise_done, window_over, rise_expired, pair_bad, last_pair;
  logic                  a_larger, pair_weak;
  logic [15:0]           larger, spread, threshold;

  // ring-domain counters
  assign ring_reset_n = rst_n & ~clear;

  aro_counter counter_a (
      .clk    (CLK_A),
      .reset_n(ring_reset_n),
      .request(request),
      .enable (enable_a),
      .count  (counter_a_value),
      .carry  (carry_a)
  );

  aro_counter counter_b (
      .clk    (CLK_B),
      .reset_n(ring_reset_n),
      .request(request),
      .enable (enable_b),
      .count  (counter_b_value),
      .carry  (carry_b)
  );

  // synchronise the returned enables
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      return_a <= 2'b00;
      return_b <= 2'b00;
    end else begin
      return_a <= {return_a[0], enable_a};
      return_b <= {return_b[0], enable_b};
    end

  assign returned_a = return_a[1];
  assign returned_b = return_b[1];

  // shorten the window and floor by the held code
  always_comb
    case (window_held)
      2'd0: begin
        window_last = TIMER_BITS'(WINDOW - 1);
        floor_count = 16'(FLOOR);
      end
      2'd1: begin
        window_last = TIMER_BITS'(WINDOW / 2 - 1);
        floor_count = 16'(FLOOR / 2);
      end
      // codes 2 and 3
      default: begin
        window_last = TIMER_BITS'(WINDOW / 4 - 1);
        floor_count = 16'(FLOOR / 4);
      end
    endcase

  // handshake and result terms
  assign rise_done    = (seen_a | returned_a) & (seen_b | returned_b);
  assign rise_expired = timer == TIMER_BITS'(TIMEOUT - 1);
  assign window_over  = timer >= window_last;
  assign last_pair    = single_run | (PAIR == 3'd7);
  assign pair_bad     = (count_a == count_b) | carry_a_held | carry_b_held |
                        (count_a < floor_count) | (count_b < floor_count) | timed_out;

  // mark a pair weak inside its margin
  assign a_larger  = count_a > count_b;
  assign larger    = a_larger ? count_a : count_b;
  assign spread    = a_larger ? count_a - count_b : count_b - count_a;
  assign threshold = larger >> margin_held;
  assign pair_weak = (margin_held != 4'd0) & (spread < threshold);

  // sequence the pairs
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      timer        <= '0;
      single_run   <= 1'b0;
      margin_held  <= 4'd0;
      window_held  <= 2'd0;
      clear        <= 1'b1;
      request      <= 1'b0;
      seen_a       <= 1'b0;
      seen_b       <= 1'b0;
      timed_out    <= 1'b0;
      carry_a_held <= 1'b0;
      carry_b_held <= 1'b0;
      EN           <= 1'b0;
      PAIR         <= 3'd0;
      busy         <= 1'b0;
      done         <= 1'b0;
      response     <= 8'h00;
      invalid      <= 8'hff;
      weak_mask    <= 8'h00;
      count_a      <= 16'd0;
      count_b      <= 16'd0;
    end else begin
      case (state)
        IDLE:
          if (start) begin
            single_run  <= single;
            margin_held <= margin;
            window_held <= window;
            PAIR        <= single ? pair : 3'd0;
            busy        <= 1'b1;
            done        <= 1'b0;
            response    <= 8'h00;
            invalid     <= 8'hff;
            weak_mask   <= 8'h00;
            clear       <= 1'b1;
            seen_a      <= 1'b0;
            seen_b      <= 1'b0;
            timed_out   <= 1'b0;
            timer       <= '0;
            state       <= SETUP;
          end

        // hold the clear with EN low
        SETUP:
          if (timer == TIMER_BITS'(GAP - 1)) begin
            clear <= 1'b0;
            state <= ARM;
          end else begin
            timer <= timer + 1'b1;
          end

        ARM: begin
          EN    <= 1'b1;
          timer <= '0;
          state <= WAKE_WAIT;
        end

        WAKE_WAIT:
          if (timer == TIMER_BITS'(WAKE - 1)) begin
            request <= 1'b1;
            timer   <= '0;
            state   <= WINDOW_OPEN;
          end else begin
            timer <= timer + 1'b1;
          end

        // The request stays up past a short window until both enables have
        // returned or the timeout has run out, so that the fall handshake
        // always starts from a completed rise.
        WINDOW_OPEN: begin
          seen_a <= seen_a | returned_a;
          seen_b <= seen_b | returned_b;
          if (rise_expired && !rise_done) timed_out <= 1'b1;
          if (window_over && (rise_done || rise_expired || timed_out)) begin
            request <= 1'b0;
            timer   <= '0;
            state   <= DRAIN;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        // wait for both enables to fall
        DRAIN:
          if (!returned_a && !returned_b) begin
            EN    <= 1'b0;
            state <= CAPTURE;
          end else if (rise_expired) begin
            timed_out <= 1'b1;
            EN        <= 1'b0;
            state     <= CAPTURE;
          end else begin
            timer <= timer + 1'b1;
          end

        // The ring-domain counts are static here, because both enables were
        // seen low before EN fell.
        CAPTURE: begin
          count_a      <= counter_a_value;
          count_b      <= counter_b_value;
          carry_a_held <= carry_a;
          carry_b_held <= carry_b;
          state        <= COMPARE;
        end

        COMPARE: begin
          response[PAIR]  <= count_a > count_b;
          invalid[PAIR]   <= pair_bad;
          weak_mask[PAIR] <= pair_weak;
          seen_a          <= 1'b0;
          seen_b          <= 1'b0;
          timed_out       <= 1'b0;
          timer           <= '0;
          clear           <= 1'b1;
          if (last_pair) begin
            busy  <= 1'b0;
            done  <= 1'b1;
            state <= IDLE;
          end else begin
            PAIR  <= PAIR + 3'd1;
            state <= SETUP;
          end
        end

        default: state <= IDLE;
      endcase
    end

endmodule
