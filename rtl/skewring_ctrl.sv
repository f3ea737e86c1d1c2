`timescale 1ns / 1ps

module skewring_ctrl #(
  parameter int SETTLE = 10,  // cycles from enable to open: 40 ns, twice the start-up limit
  parameter int LAP    = 1    // cycles from disable to HOLD: one lap of the slowest ring
) (
  input  logic        clk_ref,    // reference, 250 MHz
  input  logic        rst_n,      // asynchronous assert, synchronous release in each domain
  input  logic        start,      // rising edge starts a measurement
  input  logic        ring_clk,   // DIV, the selected ring divided by 4
  input  logic [15:0] win_w,      // weighted window, reference cycles
  input  logic [15:0] win_b,      // balanced window, reference cycles
  input  logic [11:0] thr_lo,     // sf/tt threshold on R, Q2.10
  input  logic [11:0] thr_hi,     // tt/fs threshold on R, Q2.10
  input  logic [15:0] thr_slow,   // cnt_b below: slow
  input  logic [15:0] thr_fast,   // cnt_b above: fast
  input  logic [15:0] cnt_min_w,  // weighted count bounds
  input  logic [15:0] cnt_max_w,
  input  logic [15:0] cnt_min_b,  // balanced count bounds
  input  logic [15:0] cnt_max_b,
  input  logic [11:0] r_min,      // bounds on R, Q2.10
  input  logic [11:0] r_max,
  output logic        en_n,
  output logic        en_p,
  output logic        en_b,
  output logic        sel_n,
  output logic        sel_p,
  output logic        sel_b,
  output logic        hold,
  output logic [1:0]  skew,
  output logic [1:0]  speed,
  output logic [15:0] cnt_n,
  output logic [15:0] cnt_p,
  output logic [15:0] cnt_b,
  output logic        done,
  output logic        err
);

  if (SETTLE < 1 || SETTLE > 39 || LAP < 1 || LAP > 63) begin : parameter_range
    $error("skewring_ctrl: SETTLE must be 1..39 and LAP 1..63");
  end

  // the window must open within WATCHDOG_OPEN cycles of the enable and the close be
  // acknowledged within WATCHDOG_CLOSE cycles, so a ring ends within SETTLE + window + 64
  localparam int WATCHDOG_OPEN  = SETTLE + 24;
  localparam int WATCHDOG_CLOSE = 40;

  typedef enum logic [2:0] {
    IDLE, ENABLING, SETTLING, COUNTING, CLOSING, STOPPING, FINISHING
  } state_t;

  // reset
  logic reset_sync, reset_n;
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) {reset_n, reset_sync} <= 2'b00;
    else        {reset_n, reset_sync} <= {reset_sync, 1'b1};

  // edge counters
  logic        open_toggle, close_toggle;
  logic        rise_ready, fall_ready, rise_closed, fall_closed;
  logic        rise_saturated, fall_saturated;
  logic [15:0] rise_count, fall_count;

  skewring_edge_counter rise_counter (
    .clock        (ring_clk),
    .rst_n,
    .open_toggle,
    .close_toggle,
    .ready        (rise_ready),
    .closed       (rise_closed),
    .count        (rise_count),
    .saturated    (rise_saturated)
  );

  skewring_edge_counter fall_counter (
    .clock        (~ring_clk),
    .rst_n,
    .open_toggle,
    .close_toggle,
    .ready        (fall_ready),
    .closed       (fall_closed),
    .count        (fall_count),
    .saturated    (fall_saturated)
  );

  // synchronisers into clk_ref
  logic start_meta, start_sync, start_last;
  logic [1:0] ready_meta, ready_sync, closed_meta, closed_sync;
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      {start_meta, start_sync, start_last} <= 3'b000;
      {ready_meta, ready_sync} <= 4'b0000;
      {closed_meta, closed_sync} <= 4'b0000;
    end else begin
      {start_meta, start_sync, start_last} <= {start, start_meta, start_sync};
      ready_meta  <= {rise_ready, fall_ready};
      ready_sync  <= ready_meta;
      closed_meta <= {rise_closed, fall_closed};
      closed_sync <= closed_meta;
    end

  logic start_rise, counters_ready, acknowledged;
  assign start_rise     = start_sync & ~start_last;
  assign counters_ready = &ready_sync;
  assign acknowledged   = closed_sync == {2{close_toggle}};

  // sequence
  state_t      state;
  logic [1:0]  ring;                   // 0 N, 1 P, 2 B
  logic [2:0]  enable, select;         // {B, P, N}
  logic [5:0]  timer, watchdog;
  logic        timer_zero, watchdog_zero;
  logic [15:0] window_timer, window_length;
  logic [2:0]  window_full;            // nibble k of window_timer reads 1111
  logic        window_end, stop, stop_timed_out;

  // the ring stops on the acknowledge or on the watchdog
  assign stop = (state == SETTLING && !(timer_zero && counters_ready && acknowledged) && watchdog_zero)
             || (state == CLOSING && (acknowledged || watchdog_zero));
  assign stop_timed_out = (state == SETTLING) || !acknowledged;

  logic [5:0] check_step;              // count check, one-hot: add nibble 0..3, compare 0..3 a step later, finish
  logic fault, check_idle, multiply_busy, result_fault, result_slow, result_fast;
  logic product_greater_lo, product_less_hi, product_greater_min, product_less_max;
  logic slow, fast;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      state         <= IDLE;
      ring          <= 2'd0;
      enable        <= 3'b000;
      select        <= 3'b000;
      hold          <= 1'b1;
      timer         <= 6'd0;
      timer_zero    <= 1'b1;
      watchdog      <= 6'd0;
      watchdog_zero <= 1'b1;
      window_timer  <= 16'd0;
      window_length <= 16'd0;
      window_full   <= 3'b000;
      window_end    <= 1'b0;
      open_toggle   <= 1'b0;
      close_toggle  <= 1'b0;
      skew          <= 2'd0;
      speed         <= 2'd0;
      done          <= 1'b0;
      err           <= 1'b0;
    end else begin
      if (!timer_zero) begin
        timer      <= timer - 6'd1;
        timer_zero <= timer == 6'd1;
      end
      if (!watchdog_zero) begin
        watchdog      <= watchdog - 6'd1;
        watchdog_zero <= watchdog == 6'd1;
      end

      case (state)
        IDLE: if (start_rise) begin
          done  <= 1'b0;
          err   <= 1'b0;
          skew  <= 2'd0;
          speed <= 2'd0;
          ring  <= 2'd0;
          if (win_w == 16'd0 || win_b == 16'd0) begin
            state <= FINISHING;
          end else begin
            select <= 3'b001;
            state  <= ENABLING;
          end
        end

        ENABLING: begin
          enable        <= select;
          window_length <= (ring == 2'd2) ? win_b : win_w;
          hold          <= 1'b0;
          timer         <= 6'(SETTLE - 1);
          timer_zero    <= SETTLE == 1;
          watchdog      <= 6'(WATCHDOG_OPEN);
          watchdog_zero <= 1'b0;
          state         <= SETTLING;
        end

        // open once settled, with both counters out of reset and every close acknowledged
        SETTLING: begin
          window_timer <= 16'd2;
          window_full  <= 3'b000;
          window_end   <= window_length == 16'd1;
          if (timer_zero && counters_ready && acknowledged) begin
            open_toggle <= ~open_toggle;
            state       <= COUNTING;
          end
        end

        // window_end is registered: the timer runs one cycle ahead
        COUNTING: begin
          if (window_end) begin
            close_toggle  <= ~close_toggle;
            watchdog      <= 6'(WATCHDOG_CLOSE);
            watchdog_zero <= 1'b0;
            state         <= CLOSING;
          end
          window_end <= window_timer == window_length;
          window_timer[3:0] <= window_timer[3:0] + 4'd1;
          window_full[0]    <= window_timer[3:0] == 4'he;
          if (window_full[0]) begin
            window_timer[7:4] <= window_timer[7:4] + 4'd1;
            window_full[1]    <= window_timer[7:4] == 4'he;
          end
          if (&window_full[1:0]) begin
            window_timer[11:8] <= window_timer[11:8] + 4'd1;
            window_full[2]     <= window_timer[11:8] == 4'he;
          end
          if (&window_full) window_timer[15:12] <= window_timer[15:12] + 4'd1;
        end

        CLOSING: ;

        STOPPING: begin
          if (timer_zero) begin
            hold <= 1'b1;
            if (ring == 2'd2) begin
              select <= 3'b000;
              state  <= FINISHING;
            end else begin
              select <= {select[1:0], 1'b0};
              ring   <= ring + 2'd1;
              state  <= ENABLING;
            end
          end
        end

        // the last ring's check may finish in this cycle
        FINISHING: begin
          if ((check_idle || check_step[5]) && !multiply_busy) begin
            if (result_fault || product_greater_min || product_less_max) begin
              err   <= 1'b1;
              skew  <= 2'd0;
              speed <= 2'd0;
            end else begin
              skew  <= product_greater_lo ? 2'd1 : product_less_hi ? 2'd3 : 2'd2;
              speed <= result_slow ? 2'd1 : result_fast ? 2'd3 : 2'd2;
            end
            done  <= 1'b1;
            state <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase

      // the ring runs until its close is acknowledged
      if (stop) begin
        enable     <= 3'b000;
        timer      <= 6'(LAP - 1);
        timer_zero <= LAP == 1;
        state      <= STOPPING;
      end
    end

  assign {en_b, en_p, en_n}    = enable;
  assign {sel_b, sel_p, sel_n} = select;

  // count check: the static counters are taken at the stop, then added and subtracted a nibble
  // a cycle, LSB first, and the sum compared with its bounds a cycle behind
  logic [1:0]  check_ring;
  logic        check_timed_out, check_saturated;
  logic [15:0] rise_value, fall_value, check_count;
  logic        sum_carry, difference_borrow, difference_zero, difference_ones;
  logic        below, above, below_slow, above_fast;
  logic [4:0]  sum_nibble, difference_nibble;
  logic [15:0] count_min, count_max;
  logic [3:0]  nibble, min_nibble, max_nibble, slow_nibble, fast_nibble;
  logic        saturated, counts_close, check_fault, adding, comparing;

  function automatic logic [3:0] nibble_of(input logic [15:0] value, input logic [3:0] which);
    return (value[3:0] & {4{which[0]}}) | (value[7:4] & {4{which[1]}})
         | (value[11:8] & {4{which[2]}}) | (value[15:12] & {4{which[3]}});
  endfunction

  assign sum_nibble        = {1'b0, rise_value[3:0]} + {1'b0, fall_value[3:0]} + {4'd0, sum_carry};
  assign difference_nibble = {1'b0, rise_value[3:0]} - {1'b0, fall_value[3:0]} - {4'd0, difference_borrow};

  assign count_min   = (check_ring == 2'd2) ? cnt_min_b : cnt_min_w;
  assign count_max   = (check_ring == 2'd2) ? cnt_max_b : cnt_max_w;
  assign nibble      = check_count[15:12];

  // rise - fall in -1..1, as a 17-bit two's complement number
  assign saturated    = check_saturated || sum_carry;
  assign counts_close = difference_borrow ? difference_ones : difference_zero;
  assign check_fault  = check_timed_out || saturated || !counts_close || below || above;
  assign result_fault = fault || (check_step[5] && check_fault);
  assign result_slow  = (check_step[5] && check_ring == 2'd2) ? below_slow : slow;
  assign result_fast  = (check_step[5] && check_ring == 2'd2) ? above_fast : fast;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      check_step        <= 6'd0;
      check_idle        <= 1'b1;
      adding            <= 1'b0;
      comparing         <= 1'b0;
      check_ring        <= 2'd0;
      check_timed_out   <= 1'b0;
      check_saturated   <= 1'b0;
      rise_value        <= 16'd0;
      fall_value        <= 16'd0;
      check_count       <= 16'd0;
      sum_carry         <= 1'b0;
      difference_borrow <= 1'b0;
      difference_zero   <= 1'b1;
      difference_ones   <= 1'b1;
      {below, above, below_slow, above_fast} <= 4'b0000;
      {min_nibble, max_nibble, slow_nibble, fast_nibble} <= 16'd0;
      fault             <= 1'b0;
      slow              <= 1'b0;
      fast              <= 1'b0;
      cnt_n             <= 16'd0;
      cnt_p             <= 16'd0;
      cnt_b             <= 16'd0;
    end else begin
      check_step <= {check_step[4:0], stop};
      check_idle <= {check_step[4:0], stop} == 6'd0;
      adding     <= {check_step[2:0], stop} != 4'd0;
      comparing  <= check_step[3:0] != 4'd0;

      if (state == IDLE && start_rise) begin
        fault <= win_w == 16'd0 || win_b == 16'd0;
        slow  <= 1'b0;
        fast  <= 1'b0;
        cnt_n <= 16'd0;
        cnt_p <= 16'd0;
        cnt_b <= 16'd0;
      end

      // a timed-out ring's counters may still move and are not read
      if (stop) begin
        check_ring        <= ring;
        check_timed_out   <= stop_timed_out;
        check_saturated   <= !stop_timed_out && (rise_saturated || fall_saturated);
        rise_value        <= stop_timed_out ? 16'd0 : rise_count;
        fall_value        <= stop_timed_out ? 16'd0 : fall_count;
        sum_carry         <= 1'b0;
        difference_borrow <= 1'b0;
        difference_zero   <= 1'b1;
        difference_ones   <= 1'b1;
        {below, above, below_slow, above_fast} <= 4'b0000;
      end

      if (adding) begin
        rise_value        <= {4'd0, rise_value[15:4]};
        fall_value        <= {4'd0, fall_value[15:4]};
        check_count       <= {sum_nibble[3:0], check_count[15:4]};
        sum_carry         <= sum_nibble[4];
        difference_borrow <= difference_nibble[4];
        difference_zero   <= difference_zero && difference_nibble[3:1] == 3'd0 && (check_step[0] || !difference_nibble[0]);
        difference_ones   <= difference_ones && difference_nibble[3:0] == 4'hf;
        min_nibble        <= nibble_of(count_min, check_step[3:0]);
        max_nibble        <= nibble_of(count_max, check_step[3:0]);
        slow_nibble       <= nibble_of(thr_slow, check_step[3:0]);
        fast_nibble       <= nibble_of(thr_fast, check_step[3:0]);
      end

      // a higher nibble decides, a lower one only where the higher are equal
      if (comparing) begin
        below      <= nibble < min_nibble  || (nibble == min_nibble  && below);
        above      <= nibble > max_nibble  || (nibble == max_nibble  && above);
        below_slow <= nibble < slow_nibble || (nibble == slow_nibble && below_slow);
        above_fast <= nibble > fast_nibble || (nibble == fast_nibble && above_fast);
      end

      if (check_step[5]) begin
        if (check_fault) fault <= 1'b1;
        case (check_ring)
          2'd0:    cnt_n <= saturated ? 16'hffff : check_count;
          2'd1:    cnt_p <= saturated ? 16'hffff : check_count;
          default: begin
            cnt_b <= saturated ? 16'hffff : check_count;
            slow  <= below_slow;
            fast  <= above_fast;
          end
        endcase
      end
    end

  // thr * cnt_p against 1024 * cnt_n, one product bit a cycle, LSB first, in carry-save
  // serial multipliers for thr_lo, thr_hi, r_min and r_max; runs while B is measured
  logic [4:0]  product_bit;
  logic [14:0] shift_p;
  logic [15:0] shift_n;
  logic [3:0]  count_p_bit;            // a copy of the operand bit for each multiplier
  logic        count_n_bit;
  logic [11:0] factor [4];
  logic [11:0] partial_sum [4], partial_carry [4];
  logic [11:0] next_sum [4], next_carry [4], addend [4];
  logic [3:0]  greater, less;

  assign factor[0] = thr_lo;
  assign factor[1] = thr_hi;
  assign factor[2] = r_min;
  assign factor[3] = r_max;

  // bit t of 1024 * cnt_n is bit t - 10 of cnt_n
  assign count_n_bit = product_bit >= 5'd10 && shift_n[0];

  for (genvar k = 0; k < 4; k++) begin : multiplier
    assign addend[k]     = factor[k] & {12{count_p_bit[k]}};
    assign next_sum[k]   = partial_sum[k] ^ partial_carry[k] ^ addend[k];
    assign next_carry[k] = (partial_sum[k] & partial_carry[k]) | (partial_sum[k] & addend[k])
                         | (partial_carry[k] & addend[k]);
  end

  assign product_greater_lo  = greater[0];
  assign product_less_hi     = less[1];
  assign product_greater_min = greater[2];
  assign product_less_max    = less[3];

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      multiply_busy <= 1'b0;
      product_bit   <= 5'd0;
      shift_p       <= 15'd0;
      shift_n       <= 16'd0;
      count_p_bit   <= 4'b0000;
      greater       <= 4'b0000;
      less          <= 4'b0000;
      for (int k = 0; k < 4; k++) begin
        partial_sum[k]   <= 12'd0;
        partial_carry[k] <= 12'd0;
      end
    end else if (check_step[5] && check_ring == 2'd1 || state == IDLE && start_rise) begin
      multiply_busy <= check_step[5];
      product_bit   <= 5'd0;
      shift_p       <= saturated ? 15'h7fff : check_count[15:1];
      count_p_bit   <= {4{saturated || check_count[0]}};
      shift_n       <= cnt_n;
      greater       <= 4'b0000;
      less          <= 4'b0000;
      for (int k = 0; k < 4; k++) begin
        partial_sum[k]   <= 12'd0;
        partial_carry[k] <= 12'd0;
      end
    end else if (multiply_busy) begin
      for (int k = 0; k < 4; k++) begin
        partial_sum[k]   <= {1'b0, next_sum[k][11:1]};
        partial_carry[k] <= next_carry[k];
        greater[k] <= (next_sum[k][0] & ~count_n_bit) | (~(next_sum[k][0] ^ count_n_bit) & greater[k]);
        less[k]    <= (~next_sum[k][0] & count_n_bit) | (~(next_sum[k][0] ^ count_n_bit) & less[k]);
      end
      shift_p <= {1'b0, shift_p[14:1]};
      count_p_bit <= {4{shift_p[0]}};
      if (product_bit >= 5'd10) shift_n <= {1'b0, shift_n[15:1]};
      product_bit <= product_bit + 5'd1;
      if (product_bit == 5'd27) multiply_busy <= 1'b0;
    end

endmodule

// one edge of DIV: a counter with its own reset synchroniser and its own two-flop
// synchronisers of the open and close toggles; the open clears the counter
module skewring_edge_counter (
  input  logic        clock,
  input  logic        rst_n,
  input  logic        open_toggle,
  input  logic        close_toggle,
  output logic        ready,         // out of reset
  output logic        closed,        // acknowledge: follows close_toggle once counting has stopped
  output logic [15:0] count,
  output logic        saturated
);

  logic reset_sync;
  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) {ready, reset_sync} <= 2'b00;
    else        {ready, reset_sync} <= {reset_sync, 1'b1};

  logic open_meta, open_seen, open_last, close_meta, window;
  logic [3:0] full;                    // nibble k of count reads 1111
  assign window = open_seen ^ closed;

  // count every edge with the window open; the edge that closes it is the last
  always_ff @(posedge clock or negedge ready)
    if (!ready) begin
      {open_meta, open_seen, open_last} <= 3'b000;
      {close_meta, closed} <= 2'b00;
      count     <= 16'd0;
      full      <= 4'b0000;
      saturated <= 1'b0;
    end else begin
      {open_meta, open_seen, open_last} <= {open_toggle, open_meta, open_seen};
      {close_meta, closed} <= {close_toggle, close_meta};
      if (open_seen != open_last) begin
        count     <= {15'd0, window};
        full      <= 4'b0000;
        saturated <= 1'b0;
      end else if (window) begin
        // past 65535 the count wraps and reads as saturated
        count[3:0] <= count[3:0] + 4'd1;
        full[0]    <= count[3:0] == 4'he;
        if (full[0]) begin
          count[7:4] <= count[7:4] + 4'd1;
          full[1]    <= count[7:4] == 4'he;
        end
        if (&full[1:0]) begin
          count[11:8] <= count[11:8] + 4'd1;
          full[2]     <= count[11:8] == 4'he;
        end
        if (&full[2:0]) begin
          count[15:12] <= count[15:12] + 4'd1;
          full[3]      <= count[15:12] == 4'he;
        end
        if (&full) saturated <= 1'b1;
      end
    end

endmodule
