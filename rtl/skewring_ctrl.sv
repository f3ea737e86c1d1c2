`timescale 1ns / 1ps

module skewring_ctrl #(
  parameter int SETTLE = 10,  // cycles from enable to open: 40 ns, twice the start-up limit
  parameter int LAP    = 1    // cycles from disable to HOLD: one lap of the slowest ring
) (
  input  logic        clk_ref,      // reference, 250 MHz
  input  logic        rst_n,        // asynchronous assert, synchronous release in each domain
  input  logic        start,        // rising edge starts a measurement
  input  logic        ring_clk,     // DIV, the selected ring divided by 4
  input  logic [15:0] win_w,        // weighted window, reference cycles
  input  logic [15:0] win_b,        // balanced window, reference cycles
  input  logic [11:0] thr_lo,       // sf/tt threshold on R, Q2.10
  input  logic [11:0] thr_hi,       // tt/fs threshold on R, Q2.10
  input  logic [15:0] thr_slow,     // cnt_b below: slow
  input  logic [15:0] thr_fast,     // cnt_b above: fast
  input  logic [15:0] cnt_min_w,    // weighted count bounds
  input  logic [15:0] cnt_max_w,
  input  logic [15:0] cnt_min_b,    // balanced count bounds
  input  logic [15:0] cnt_max_b,
  input  logic [11:0] r_min,        // bounds on R, Q2.10
  input  logic [11:0] r_max,
  input  logic [11:0] balance_min,  // bounds on cnt_b / cnt_n, Q2.10
  input  logic [11:0] balance_max,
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

  // a ring's count check must end before the next ring can stop, which SETTLE >= 10 ensures
  if (SETTLE < 10 || SETTLE > 39 || LAP < 1 || LAP > 63) begin : parameter_range
    $error("skewring_ctrl: SETTLE must be 10..39 and LAP 1..63");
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

  // sequence
  state_t      state;
  logic [1:0]  ring;                   // 0 N, 1 P, 2 B
  logic [2:0]  enable, select;         // {B, P, N}
  logic        timer_load, watchdog_load, timer_zero, watchdog_zero, window_zero;
  logic [5:0]  timer_value, watchdog_value;
  logic [15:0] window_timer, window_length;
  logic [7:0]  window_full, window_carry;
  logic        window_end, window_low, window_high, stop, stop_timed_out, starting;
  logic        check_busy, ratio_busy, result_fault, result_skew_sf, result_skew_fs, slow, fast;

  // digit k of window_timer steps when every lower digit reads 11
  assign window_carry[0] = 1'b1;
  for (genvar k = 1; k < 8; k++) begin : window_carries
    assign window_carry[k] = &window_full[k-1:0];
  end

  // the ring stops on the acknowledge or on the watchdog
  assign stop = (state == SETTLING && !(timer_zero && counters_ready && acknowledged) && watchdog_zero)
             || (state == CLOSING && (acknowledged || watchdog_zero));
  assign stop_timed_out = (state == SETTLING) || !acknowledged;
  assign starting = state == IDLE && start_rise;

  // timers
  assign timer_load     = state == ENABLING || stop;
  assign timer_value    = stop ? 6'(LAP - 1) : 6'(SETTLE - 1);
  assign watchdog_load  = state == ENABLING || (state == COUNTING && window_end);
  assign watchdog_value = state == ENABLING ? 6'(WATCHDOG_OPEN) : 6'(WATCHDOG_CLOSE);

  skewring_timer timer (
    .clock   (clk_ref),
    .reset_n,
    .load    (timer_load),
    .value   (timer_value),
    .zero    (timer_zero)
  );

  skewring_timer watchdog (
    .clock   (clk_ref),
    .reset_n,
    .load    (watchdog_load),
    .value   (watchdog_value),
    .zero    (watchdog_zero)
  );

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      state         <= IDLE;
      ring          <= 2'd0;
      enable        <= 3'b000;
      select        <= 3'b000;
      hold          <= 1'b1;
      window_zero   <= 1'b1;
      window_timer  <= 16'd0;
      window_length <= 16'd0;
      window_full   <= 8'd0;
      window_end    <= 1'b0;
      window_low    <= 1'b0;
      window_high   <= 1'b0;
      acknowledged  <= 1'b1;
      open_toggle   <= 1'b0;
      close_toggle  <= 1'b0;
      skew          <= 2'd0;
      speed         <= 2'd0;
      done          <= 1'b0;
      err           <= 1'b0;
    end else begin
      window_zero  <= win_w == 16'd0 || win_b == 16'd0;

      // registered, so that the stop has a short path; the close clears it at once, since the
      // acknowledge takes longer than a cycle
      acknowledged <= closed_sync == {2{close_toggle}} && !(state == COUNTING && window_end);

      case (state)
        IDLE: if (start_rise) begin
          done  <= 1'b0;
          err   <= 1'b0;
          skew  <= 2'd0;
          speed <= 2'd0;
          ring  <= 2'd0;
          if (window_zero) begin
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
          state         <= SETTLING;
        end

        // open once settled, with both counters out of reset and every close acknowledged
        SETTLING: begin
          window_timer <= 16'd3;
          window_full  <= 8'd1;
          window_end   <= window_length == 16'd1;
          window_low   <= window_length[7:0] == 8'd2;
          window_high  <= window_length[15:8] == 8'd0;
          if (timer_zero && counters_ready && acknowledged) begin
            open_toggle <= ~open_toggle;
            state       <= COUNTING;
          end
        end

        // window_end is registered from halves compared a cycle before: the timer runs two
        // cycles ahead
        COUNTING: begin
          if (window_end) begin
            close_toggle <= ~close_toggle;
            state        <= CLOSING;
          end
          window_end  <= window_low && window_high;
          window_low  <= window_timer[7:0] == window_length[7:0];
          window_high <= window_timer[15:8] == window_length[15:8];
          for (int k = 0; k < 8; k++)
            if (window_carry[k]) begin
              window_timer[2*k +: 2] <= window_timer[2*k +: 2] + 2'd1;
              window_full[k]         <= window_timer[2*k +: 2] == 2'd2;
            end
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

        FINISHING: begin
          if (!check_busy) begin
            if (result_fault) begin
              err   <= 1'b1;
              skew  <= 2'd0;
              speed <= 2'd0;
            end else begin
              skew  <= result_skew_sf ? 2'd1 : result_skew_fs ? 2'd3 : 2'd2;
              speed <= slow ? 2'd1 : fast ? 2'd3 : 2'd2;
            end
            done  <= 1'b1;
            state <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase

      // the ring runs until its close is acknowledged
      if (stop) begin
        enable <= 3'b000;
        state  <= STOPPING;
      end
    end

  assign {en_b, en_p, en_n}    = enable;
  assign {sel_b, sel_p, sel_n} = select;

  // bounds on cnt_b: balance_min * cnt_n and balance_max * cnt_n over 1024, formed while P is
  // measured; the minimum's fraction counts as one more, since 1024 * cnt_b must reach the product
  logic        balance_load, balance_busy, balance_valid, balance_upper, balance_last, balance_fraction;
  logic [1:0]  balance_bit;
  logic [17:0] balance_low, balance_high;

  // thr * cnt_p against 1024 * cnt_n for thr_lo, thr_hi, r_min and r_max, formed while B is measured
  logic        ratio_load, ratio_valid, ratio_upper;
  logic [3:0]  ratio_bit, greater, less;
  logic [15:0] ratio_n;

  // count check: the static counts are taken a cycle after the stop, then added and subtracted
  // two bits a cycle from the least significant, and the sum compared with its bounds a cycle behind
  logic        check_waiting, capture, check_done, started, fault;
  logic [7:0]  add_step;
  logic        compare_last;
  logic        adding, comparing, comparing_balance;   // an add step, a compare step, one for B
  logic        adding_next;                            // add steps 0 to 6, for the next digit only
  logic [2:0]  writing;                                // check_done for N, P, B
  logic [1:0]  check_ring;
  logic        check_timed_out, check_saturated, check_bad;
  logic [15:0] rise_value, fall_value, check_count;
  logic [15:0] min_shift, max_shift, slow_shift, fast_shift;
  logic [15:0] rise_source, fall_source;
  logic [1:0]  rise_next, fall_next;
  logic [2:0]  sum_plain, sum_plus, difference_plain, difference_plus, sum_digit, difference_digit;
  logic        sum_carry, difference_carry, difference_zero, difference_ones, difference_first;
  logic [1:0]  digit, difference;
  logic        below, above, below_slow, above_fast, below_balance, above_balance;
  logic        balance_over_low, balance_over_high;
  logic        counts_close, balance_fault, check_fault;

  // a timed-out ring's counters may still move and are not read
  assign rise_source = check_timed_out ? 16'd0 : rise_count;
  assign fall_source = check_timed_out ? 16'd0 : fall_count;

  // each digit's sums are formed a cycle ahead for either carry, which then only selects; the
  // first digit's during the capture, from the counters
  assign rise_next        = adding_next ? rise_value[3:2] : rise_source[1:0];
  assign fall_next        = adding_next ? fall_value[3:2] : fall_source[1:0];
  assign sum_digit        = sum_carry ? sum_plus : sum_plain;
  assign difference_digit = difference_carry ? difference_plus : difference_plain;
  assign digit            = check_count[15:14];

  // rise - fall in -1..1: rise + ~fall + 1 in 17 bits, whose carry is the borrow's complement; the
  // digits of the difference are judged a cycle behind, with the compares
  assign counts_close  = difference_carry ? difference_zero : difference_ones;
  assign balance_fault = balance_over_low || below_balance || (!balance_over_high && above_balance);
  assign check_fault   = check_bad || !counts_close || below || above
                      || (writing[2] && balance_fault);

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      check_waiting     <= 1'b0;
      capture           <= 1'b0;
      add_step          <= 8'd0;
      compare_last      <= 1'b0;
      check_done        <= 1'b0;
      writing           <= 3'b000;
      adding            <= 1'b0;
      adding_next       <= 1'b0;
      comparing         <= 1'b0;
      comparing_balance <= 1'b0;
      check_busy        <= 1'b0;
      started           <= 1'b0;
      check_ring        <= 2'd0;
      check_timed_out   <= 1'b0;
      check_saturated   <= 1'b0;
      check_bad         <= 1'b0;
      {sum_plain, sum_plus, difference_plain, difference_plus} <= 12'd0;
      rise_value        <= 16'd0;
      fall_value        <= 16'd0;
      check_count       <= 16'd0;
      {min_shift, max_shift, slow_shift, fast_shift} <= 64'd0;
      sum_carry         <= 1'b0;
      // set at each capture; a flop that resets to 0 is faster than one that sets
      difference_carry  <= 1'b0;
      difference_zero   <= 1'b0;
      difference_ones   <= 1'b0;
      difference_first  <= 1'b0;
      difference        <= 2'd0;
      {below, above, below_slow, above_fast, below_balance, above_balance} <= 6'd0;
      {balance_over_low, balance_over_high} <= 2'b00;
      fault             <= 1'b0;
      slow              <= 1'b0;
      fast              <= 1'b0;
      cnt_n             <= 16'd0;
      cnt_p             <= 16'd0;
      cnt_b             <= 16'd0;
    end else begin
      // B waits for its bounds, which short windows can leave unfinished
      if (stop) begin
        check_ring      <= ring;
        check_timed_out <= stop_timed_out;
      end
      check_waiting     <= stop ? ring == 2'd2 && balance_busy : check_waiting && balance_busy;
      capture           <= stop ? !(ring == 2'd2 && balance_busy) : check_waiting && !balance_busy;
      add_step          <= {add_step[6:0], capture};
      compare_last      <= add_step[7];
      check_done        <= compare_last;
      writing           <= {3{compare_last}} & {check_ring == 2'd2, check_ring == 2'd1, check_ring == 2'd0};
      adding            <= capture || add_step[6:0] != 7'd0;
      adding_next       <= capture || add_step[5:0] != 6'd0;
      comparing         <= adding;
      comparing_balance <= adding && check_ring == 2'd2;
      // the ratio products too, so that the finish waits on one flop
      check_busy        <= stop || check_waiting || capture || adding || compare_last || ratio_busy;
      started           <= starting;

      if (starting) fault <= window_zero;
      if (started) begin
        slow  <= 1'b0;
        fast  <= 1'b0;
        cnt_n <= 16'd0;
        cnt_p <= 16'd0;
        cnt_b <= 16'd0;
      end

      if (capture) begin
        check_saturated   <= !check_timed_out && (rise_saturated || fall_saturated);
        rise_value        <= rise_source;
        fall_value        <= fall_source;
        min_shift         <= (check_ring == 2'd2) ? cnt_min_b : cnt_min_w;
        max_shift         <= (check_ring == 2'd2) ? cnt_max_b : cnt_max_w;
        slow_shift        <= thr_slow;
        fast_shift        <= thr_fast;
        sum_carry         <= 1'b0;
        difference_carry  <= 1'b1;
        difference_zero   <= 1'b1;
        difference_ones   <= 1'b1;
        {below, above, below_slow, above_fast, above_balance} <= 5'd0;
        below_balance     <= balance_fraction;
        balance_over_low  <= balance_low[17:16] != 2'b00;
        balance_over_high <= balance_high[17:16] != 2'b00;
      end

      sum_plain        <= {1'b0, rise_next} + {1'b0, fall_next};
      sum_plus         <= {1'b0, rise_next} + {1'b0, fall_next} + 3'd1;
      difference_plain <= {1'b0, rise_next} + {1'b0, ~fall_next};
      difference_plus  <= {1'b0, rise_next} + {1'b0, ~fall_next} + 3'd1;

      if (adding) begin
        rise_value        <= {2'd0, rise_value[15:2]};
        fall_value        <= {2'd0, fall_value[15:2]};
        check_count       <= {sum_digit[1:0], check_count[15:2]};
        sum_carry         <= sum_digit[2];
        difference_carry  <= difference_digit[2];
        difference        <= difference_digit[1:0];
        difference_first  <= add_step[0];
      end

      // a higher digit decides, a lower one only where the higher are equal
      if (comparing) begin
        difference_zero <= difference_zero && !difference[1] && (difference_first || !difference[0]);
        difference_ones <= difference_ones && difference == 2'b11;
        below         <= digit < min_shift[1:0]    || (digit == min_shift[1:0]    && below);
        above         <= digit > max_shift[1:0]    || (digit == max_shift[1:0]    && above);
        below_slow    <= digit < slow_shift[1:0]   || (digit == slow_shift[1:0]   && below_slow);
        above_fast    <= digit > fast_shift[1:0]   || (digit == fast_shift[1:0]   && above_fast);
        below_balance <= digit < balance_low[1:0]  || (digit == balance_low[1:0]  && below_balance);
        above_balance <= digit > balance_high[1:0] || (digit == balance_high[1:0] && above_balance);
        min_shift     <= {2'd0, min_shift[15:2]};
        max_shift     <= {2'd0, max_shift[15:2]};
        slow_shift    <= {2'd0, slow_shift[15:2]};
        fast_shift    <= {2'd0, fast_shift[15:2]};
      end

      // the sum's carry is final before the last compare
      if (compare_last && sum_carry) check_saturated <= 1'b1;
      if (compare_last) check_bad <= check_timed_out || check_saturated || sum_carry;

      if (check_done && check_fault) fault <= 1'b1;
      if (writing[0]) cnt_n <= check_count | {16{check_saturated}};
      if (writing[1]) cnt_p <= check_count | {16{check_saturated}};
      if (writing[2]) begin
        cnt_b <= check_count | {16{check_saturated}};
        slow  <= below_slow;
        fast  <= above_fast;
      end
    end

  // balance bounds
  skewring_serial_products #(.COUNT(2)) balance_products (
    .clock   (clk_ref),
    .reset_n,
    .load    (balance_load),
    .operand (cnt_n),
    .factors ({balance_max, balance_min}),
    .busy    (),
    .valid   (balance_valid),
    .upper   (balance_upper),
    .last    (balance_last),
    .product (balance_bit)
  );

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      balance_load     <= 1'b0;
      balance_busy     <= 1'b0;
      balance_fraction <= 1'b0;
      balance_low      <= 18'd0;
      balance_high     <= 18'd0;
    end else begin
      balance_load <= writing[0];
      if (writing[0]) begin
        balance_busy     <= 1'b1;
        balance_fraction <= 1'b0;
      end else if (balance_valid && balance_last) begin
        balance_busy <= 1'b0;
      end
      if (balance_valid) begin
        if (!balance_upper) begin
          balance_fraction <= balance_fraction || balance_bit[0];
        end else begin
          balance_low  <= {balance_bit[0], balance_low[17:1]};
          balance_high <= {balance_bit[1], balance_high[17:1]};
        end
      end else if (comparing_balance) begin
        balance_low  <= {2'd0, balance_low[17:2]};
        balance_high <= {2'd0, balance_high[17:2]};
      end
    end

  // ratio compares
  skewring_serial_products #(.COUNT(4)) ratio_products (
    .clock   (clk_ref),
    .reset_n,
    .load    (ratio_load),
    .operand (cnt_p),
    .factors ({r_max, r_min, thr_hi, thr_lo}),
    .busy    (ratio_busy),
    .valid   (ratio_valid),
    .upper   (ratio_upper),
    .last    (),
    .product (ratio_bit)
  );

  // bit t of 1024 * cnt_n is bit t - 10 of cnt_n
  logic ratio_n_bit;
  assign ratio_n_bit = ratio_upper && ratio_n[0];

  assign result_fault   = fault || greater[2] || less[3];
  assign result_skew_sf = greater[0];
  assign result_skew_fs = less[1];

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      ratio_load <= 1'b0;
      ratio_n    <= 16'd0;
      greater    <= 4'b0000;
      less       <= 4'b0000;
    end else begin
      ratio_load <= writing[1];
      if (ratio_load) begin
        ratio_n <= cnt_n;
        greater <= 4'b0000;
        less    <= 4'b0000;
      end else if (ratio_valid) begin
        for (int k = 0; k < 4; k++) begin
          greater[k] <= (ratio_bit[k] & ~ratio_n_bit) | (~(ratio_bit[k] ^ ratio_n_bit) & greater[k]);
          less[k]    <= (~ratio_bit[k] & ratio_n_bit) | (~(ratio_bit[k] ^ ratio_n_bit) & less[k]);
        end
        if (ratio_upper) ratio_n <= {1'b0, ratio_n[15:1]};
      end
    end

endmodule

// factor k times operand for each k, one product bit a cycle from the least significant, in
// carry-save form: product[k] holds a bit of product k while `valid`, bit 10 and above while
// `upper`, and the last, bit 27, while `last`
module skewring_serial_products #(
  parameter int COUNT = 1
) (
  input  logic                 clock,
  input  logic                 reset_n,
  input  logic                 load,
  input  logic [15:0]          operand,
  input  logic [12*COUNT-1:0]  factors,
  output logic                 busy,
  output logic                 valid,
  output logic                 upper,
  output logic                 last,
  output logic [COUNT-1:0]     product
);

  logic        stepping, step_upper;
  logic [4:0]  step;
  logic [14:0] operand_rest;
  logic [11:0] addend [COUNT], sum [COUNT], carry [COUNT], next_sum [COUNT], next_carry [COUNT];

  // the sums end every product at zero, so a load need not clear them
  for (genvar k = 0; k < COUNT; k++) begin : adder
    assign next_sum[k]   = sum[k] ^ carry[k] ^ addend[k];
    assign next_carry[k] = (sum[k] & carry[k]) | (sum[k] & addend[k]) | (carry[k] & addend[k]);
  end

  // counting without an adder: the kit's adder cells would ripple through every bit
  function automatic logic [4:0] count_up(input logic [4:0] value);
    for (int i = 0; i < 5; i++) count_up[i] = value[i] ^ &(value | ~((5'd1 << i) - 5'd1));
  endfunction

  // busy from the next cycle on: stepping then, or valid
  assign busy = load || stepping;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      stepping     <= 1'b0;
      step_upper   <= 1'b0;
      step         <= 5'd0;
      valid        <= 1'b0;
      upper        <= 1'b0;
      last         <= 1'b0;
      operand_rest <= 15'd0;
      product      <= '0;
      for (int k = 0; k < COUNT; k++) begin
        addend[k] <= 12'd0;
        sum[k]    <= 12'd0;
        carry[k]  <= 12'd0;
      end
    end else begin
      valid <= stepping;
      upper <= step_upper;
      last  <= step == 5'd27;
      if (load) begin
        stepping     <= 1'b1;
        step_upper   <= 1'b0;
        step         <= 5'd0;
        operand_rest <= operand[15:1];
        for (int k = 0; k < COUNT; k++) addend[k] <= factors[12*k +: 12] & {12{operand[0]}};
      end else if (stepping) begin
        for (int k = 0; k < COUNT; k++) begin
          addend[k]  <= factors[12*k +: 12] & {12{operand_rest[0]}};
          sum[k]     <= {1'b0, next_sum[k][11:1]};
          carry[k]   <= next_carry[k];
          product[k] <= next_sum[k][0];
        end
        operand_rest <= {1'b0, operand_rest[14:1]};
        step         <= count_up(step);
        if (step == 5'd9)  step_upper <= 1'b1;
        if (step == 5'd27) stepping <= 1'b0;
      end
    end

endmodule

// a down counter that holds at zero, two bits a digit so that no borrow ripples further
module skewring_timer (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       load,
  input  logic [5:0] value,
  output logic       zero
);

  logic [5:0] count;
  logic [2:0] empty, borrow;           // digit k reads 00; digit k steps down
  logic       running;

  // zero is kept inverted, since a flop that resets to 0 is faster than one that sets
  assign zero   = !running;
  assign borrow = {&empty[1:0], empty[0], 1'b1};

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      count   <= 6'd0;
      empty   <= 3'b111;
      running <= 1'b0;
    end else if (load) begin
      count   <= value;
      for (int k = 0; k < 3; k++) empty[k] <= value[2*k +: 2] == 2'd0;
      running <= value != 6'd0;
    end else if (running) begin
      for (int k = 0; k < 3; k++)
        if (borrow[k]) begin
          count[2*k +: 2] <= count[2*k +: 2] - 2'd1;
          empty[k]        <= count[2*k +: 2] == 2'd1;
        end
      running <= count != 6'd1;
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

  logic       open_meta, open_seen, open_last, close_meta, window, clear;
  logic [7:0] full;                    // digit k of count reads 11
  logic [7:0] middle;                  // digits 1 to k - 1 read 11, so digit k steps with digit 0's carry
  logic [7:0] step, middle_next;

  assign window = open_seen ^ closed;
  assign clear  = open_seen != open_last;

  // middle takes the carry's wide AND off the count's path. It changes only when digit 0
  // carries, and is then set where digit 1 reads 10 and digits 2 to k - 1 read 11.
  assign step[0]        = 1'b1;
  assign middle_next[0] = 1'b1;
  assign middle_next[1] = 1'b1;
  assign middle_next[2] = count[3:2] == 2'd2;
  for (genvar k = 1; k < 8; k++) begin : steps
    assign step[k] = full[0] && middle[k];
    if (k > 2) begin : middle_digits
      assign middle_next[k] = count[3:2] == 2'd2 && &full[k-1:2];
    end
  end

  // count every edge with the window open; the edge that closes it is the last
  always_ff @(posedge clock or negedge ready)
    if (!ready) begin
      {open_meta, open_seen, open_last} <= 3'b000;
      {close_meta, closed} <= 2'b00;
      count     <= 16'd0;
      full      <= 8'd0;
      middle    <= 8'b0000_0011;
      saturated <= 1'b0;
    end else begin
      {open_meta, open_seen, open_last} <= {open_toggle, open_meta, open_seen};
      {close_meta, closed} <= {close_toggle, close_meta};
      if (clear) begin
        count     <= {15'd0, window};
        full      <= 8'd0;
        middle    <= 8'b0000_0011;
        saturated <= 1'b0;
      end else if (window) begin
        for (int k = 0; k < 8; k++)
          if (step[k]) begin
            count[2*k +: 2] <= count[2*k +: 2] + 2'd1;
            full[k]         <= count[2*k +: 2] == 2'd2;
          end
        if (full[0]) middle <= middle_next;
        // past 65535 the count wraps and reads as saturated
        if (&full) saturated <= 1'b1;
      end
    end

endmodule
