// skewring_ctrl: measurement sequence, ring counter and class codes of the skew monitor.
//
// start: a measurement begins on a rising edge of start (two-flop synchroniser, so a pulse must
// last at least one clk_ref cycle, and start is seen from two cycles after the reset release);
// start held high runs one measurement; a start edge during a measurement is ignored. done,
// err, the counts and the codes hold until the next start edge.
//
// Each ring (N, then P, then B): select; enable and release HOLD; wait SETTLE cycles and until
// the ring_clk domain is out of reset and idle; toggle open (clears the counter, opens its
// gate); win cycles later toggle close; keep the ring running until the close is acknowledged
// through two clk_ref flops (DR-2); disable; wait LAP cycles; raise HOLD and deselect; take the
// static count. Watchdog (DR-3): the window must open within SETTLE + 24 cycles of the enable
// and the close be acknowledged within 40 cycles, so a ring ends within SETTLE + win + 64
// cycles; a timed-out ring's count reads 0, err is set, and the next ring still runs.
//
// After the last ring, two bit-serial passes (one bit a cycle, DR-4): 16 cycles compare each
// count with cnt_min and cnt_max (err if outside) and cnt_b with thr_slow and thr_fast; 28
// cycles form thr_lo * cnt_p and thr_hi * cnt_p in carry-save serial multipliers and compare
// them with 1024 * cnt_n, LSB first. skew: 1 sf if 1024 cnt_n < thr_lo cnt_p, 3 fs if
// 1024 cnt_n > thr_hi cnt_p, else 2 tt. speed: 1 slow if cnt_b < thr_slow, 3 fast if
// cnt_b > thr_fast, else 2. Both 0 when err. The count registers rotate during these passes
// (back in place when done rises).
//
// No single-cycle path holds a carry chain longer than 8 bits (counter bytes, 6-bit timers,
// a window timer in 4-bit nibbles). ring_clk to clk_ref: the acknowledge and ready bits
// (two-flop synchronisers) and the counter, static when taken.
// Requires win_w, win_b >= 1.

`timescale 1ns / 1ps

module skewring_ctrl #(
  parameter int SETTLE = 16,  // cycles enable to open, 1..39: 64 ns >= 2 x 20 ns start-up limit
  parameter int LAP    = 4    // cycles disable to HOLD, 1..63: 16 ns > one lap of the slowest ring
) (
  input  logic        clk_ref,   // 250 MHz reference
  input  logic        rst_n,     // asynchronous assert, synchronised release in each domain
  input  logic        start,     // rising edge starts a measurement
  input  logic        ring_clk,  // DIV, the selected ring / 4, asynchronous to clk_ref
  input  logic [15:0] win_w,     // window of the weighted rings, clk_ref cycles
  input  logic [15:0] win_b,     // window of the balanced ring, clk_ref cycles
  input  logic [11:0] thr_lo,    // sf/tt threshold on cnt_n/cnt_p, Q2.10
  input  logic [11:0] thr_hi,    // tt/fs threshold on cnt_n/cnt_p, Q2.10
  input  logic [15:0] thr_slow,  // cnt_b below: slow
  input  logic [15:0] thr_fast,  // cnt_b above: fast
  input  logic [15:0] cnt_min,   // least valid count
  input  logic [15:0] cnt_max,   // largest valid count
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

  // The settle, lap and watchdog timers are 6 bits wide.
  if (SETTLE < 1 || SETTLE > 39 || LAP < 1 || LAP > 63) begin : g_param_range
    $error("skewring_ctrl: SETTLE must be 1..39 and LAP 1..63");
  end

  // Watchdog limits, clk_ref cycles. Enable to open: 20 ns start-up, 4 DIV periods at 40 MHz
  // (reset release or catching up) and 2 flops need 32. Close to acknowledge: 4 DIV periods
  // at 40 MHz and 3 flops need 28.
  localparam int WD_OPEN = SETTLE + 24;
  localparam int WD_ACK  = 40;

  // ---------------------------------------------------------------- resets
  logic crst_q, crst_n, rrst_q, rrst_n;
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) {crst_n, crst_q} <= 2'b00;
    else        {crst_n, crst_q} <= {crst_q, 1'b1};

  always_ff @(posedge ring_clk or negedge rst_n)
    if (!rst_n) {rrst_n, rrst_q} <= 2'b00;
    else        {rrst_n, rrst_q} <= {rrst_q, 1'b1};

  // ---------------------------------------------------------------- ring_clk domain
  // Counter in two bytes; the carry into the high byte is registered and settles one edge
  // after the close, so the acknowledge leaves one edge after the close too.
  logic        t_open, t_close;          // request toggles, clk_ref domain
  logic        o_s1, o_s2, o_d;          // open toggle: synchroniser and last seen
  logic        c_s1, c_s2, c_d, c_a;     // close toggle: synchroniser, last seen, acknowledge
  logic        gate;                     // window open
  logic        rdy;                      // out of reset
  logic [7:0]  r_lo, r_hi;               // count
  logic        r_cy;                     // carry into r_hi, pending
  logic        r_ovf;                    // count passed 65535: reads 65535
  logic        open_ev, close_ev;

  assign open_ev  = o_s2 ^ o_d;
  assign close_ev = c_s2 ^ c_d;

  always_ff @(posedge ring_clk or negedge rrst_n)
    if (!rrst_n) begin
      {o_s1, o_s2, o_d} <= 3'b000;
      {c_s1, c_s2, c_d, c_a} <= 4'b0000;
      gate  <= 1'b0;
      rdy   <= 1'b0;
      r_lo  <= 8'd0;
      r_hi  <= 8'd0;
      r_cy  <= 1'b0;
      r_ovf <= 1'b0;
    end else begin
      {o_s1, o_s2, o_d} <= {t_open, o_s1, o_s2};
      {c_s1, c_s2, c_d, c_a} <= {t_close, c_s1, c_s2, c_d};
      rdy <= 1'b1;
      if (close_ev)     gate <= 1'b0;
      else if (open_ev) gate <= 1'b1;
      // The close edge is counted and the open edge is not: count = close edge - open edge.
      if (open_ev) begin
        r_lo  <= 8'd0;
        r_hi  <= 8'd0;
        r_cy  <= 1'b0;
        r_ovf <= 1'b0;
      end else begin
        if (gate) r_lo <= r_lo + 8'd1;
        r_cy <= gate && r_lo == 8'hff;
        if (r_cy) begin
          r_hi <= r_hi + 8'd1;
          if (r_hi == 8'hff) r_ovf <= 1'b1;
        end
      end
    end

  // ---------------------------------------------------------------- synchronisers into clk_ref
  logic st_s1, st_s2, st_d;              // start
  logic a_s1, a_s2;                      // close acknowledge
  logic y_s1, y_s2;                      // ring_clk domain ready
  always_ff @(posedge clk_ref or negedge crst_n)
    if (!crst_n) begin
      {st_s1, st_s2, st_d} <= 3'b000;
      {a_s1, a_s2} <= 2'b00;
      {y_s1, y_s2} <= 2'b00;
    end else begin
      {st_s1, st_s2, st_d} <= {start, st_s1, st_s2};
      {a_s1, a_s2} <= {c_a, a_s1};
      {y_s1, y_s2} <= {rdy, y_s1};
    end

  logic start_rise;
  assign start_rise = st_s2 & ~st_d;

  // ---------------------------------------------------------------- sequence
  typedef enum logic [3:0] {
    S_IDLE, S_SEL, S_SETTLE, S_WIN, S_ACK, S_LAP, S_TAKE, S_RANGE, S_MUL, S_CODE
  } state_t;

  state_t      st;
  logic [1:0]  ring;                     // 0 N, 1 P, 2 B
  logic [2:0]  en_q, sel_q;              // {B, P, N}
  logic [5:0]  tq;                       // settle and lap timer, counts down
  logic        tq_z;                     // tq == 0
  logic [15:0] tm;                       // window timer, counts down to 1, a nibble at a time
  logic [3:0]  tm_z;                     // nibble k of tm == 0
  logic        tm_1;                     // tm[3:0] == 1
  logic [5:0]  wd;                       // watchdog, counts down
  logic        wd_z;                     // wd == 0
  logic        tmo;                      // this ring timed out
  logic        acked;                    // the ring_clk domain has acknowledged every close
  logic [4:0]  bit_t;                    // serial pass: bit index
  logic        rot_n, rot_p, rot_b;      // the count register rotates this cycle
  logic        rot_s;                    // the bound copies rotate this cycle
  logic        mul_on;                   // the multipliers step this cycle, else clear
  logic [15:0] sr_min, sr_max, sr_slow, sr_fast;  // rotating copies of the bounds
  logic        lt_min_n, lt_min_p, lt_min_b, gt_max_n, gt_max_p, gt_max_b;
  logic        lt_slow, gt_fast;
  logic [11:0] ml_s, ml_c, mh_s, mh_c;   // carry-save multipliers, thr_lo and thr_hi
  logic        gt_lo, lt_hi;             // thr_lo cnt_p > 1024 cnt_n, thr_hi cnt_p < 1024 cnt_n
  logic [15:0] win;

  assign win = (ring == 2'd2) ? win_b : win_w;

  // Serial compare, LSB first: the flag of a higher bit overrides the lower ones.
  function automatic logic lt_step(input logic a, input logic b, input logic lt);
    return (~a & b) | (~(a ^ b) & lt);
  endfunction

  // One multiplier step: add x * thr to the carry-save sum, emit its LSB, shift right.
  logic        x_t, n_t, pl_t, ph_t;
  logic [11:0] ml_pp, mh_pp, ml_sum, ml_cout, mh_sum, mh_cout;
  assign x_t     = rot_p & cnt_p[0];    // S_MUL: cnt_p rotates at t = 0..15
  assign n_t     = rot_n & cnt_n[0];    // S_MUL: cnt_n rotates at t = 10..25
  assign ml_pp   = thr_lo & {12{x_t}};
  assign mh_pp   = thr_hi & {12{x_t}};
  assign ml_sum  = ml_s ^ ml_c ^ ml_pp;
  assign ml_cout = (ml_s & ml_c) | (ml_s & ml_pp) | (ml_c & ml_pp);
  assign mh_sum  = mh_s ^ mh_c ^ mh_pp;
  assign mh_cout = (mh_s & mh_c) | (mh_s & mh_pp) | (mh_c & mh_pp);
  assign pl_t    = ml_sum[0];
  assign ph_t    = mh_sum[0];

  always_ff @(posedge clk_ref or negedge crst_n)
    if (!crst_n) begin
      st       <= S_IDLE;
      ring     <= 2'd0;
      en_q     <= 3'b000;
      sel_q    <= 3'b000;
      hold     <= 1'b1;
      tq       <= 6'd0;
      tq_z     <= 1'b0;
      tm       <= 16'd0;
      tm_z     <= 4'b0000;
      tm_1     <= 1'b0;
      wd       <= 6'd0;
      wd_z     <= 1'b0;
      tmo      <= 1'b0;
      acked    <= 1'b1;
      t_open   <= 1'b0;
      t_close  <= 1'b0;
      cnt_n    <= 16'd0;
      cnt_p    <= 16'd0;
      cnt_b    <= 16'd0;
      bit_t    <= 5'd0;
      rot_n    <= 1'b0;
      rot_p    <= 1'b0;
      rot_b    <= 1'b0;
      rot_s    <= 1'b0;
      mul_on   <= 1'b0;
      sr_min   <= 16'd0;
      sr_max   <= 16'd0;
      sr_slow  <= 16'd0;
      sr_fast  <= 16'd0;
      lt_min_n <= 1'b0;
      lt_min_p <= 1'b0;
      lt_min_b <= 1'b0;
      gt_max_n <= 1'b0;
      gt_max_p <= 1'b0;
      gt_max_b <= 1'b0;
      lt_slow  <= 1'b0;
      gt_fast  <= 1'b0;
      ml_s     <= 12'd0;
      ml_c     <= 12'd0;
      mh_s     <= 12'd0;
      mh_c     <= 12'd0;
      gt_lo    <= 1'b0;
      lt_hi    <= 1'b0;
      skew     <= 2'd0;
      speed    <= 2'd0;
      done     <= 1'b0;
      err      <= 1'b0;
    end else begin
      acked <= (a_s2 == t_close);          // cleared below when close toggles

      // Timers count down in every state; the states below load them and read their flags.
      if (!tq_z) begin
        tq   <= tq - 6'd1;
        tq_z <= (tq == 6'd1);
      end
      if (!wd_z) begin
        wd   <= wd - 6'd1;
        wd_z <= (wd == 6'd1);
      end
      // Window timer: tm - 1, a nibble borrowing from the next only when that one is zero.
      if (!tm_z[0]) begin
        tm[3:0] <= tm[3:0] - 4'd1;
        tm_z[0] <= tm_1;
        tm_1    <= (tm[3:0] == 4'd2);
      end else begin
        tm[3:0] <= 4'hf;
        tm_z[0] <= 1'b0;
        tm_1    <= 1'b0;
        if (!tm_z[1]) begin
          tm[7:4] <= tm[7:4] - 4'd1;
          tm_z[1] <= (tm[7:4] == 4'd1);
        end else begin
          tm[7:4] <= 4'hf;
          tm_z[1] <= 1'b0;
          if (!tm_z[2]) begin
            tm[11:8] <= tm[11:8] - 4'd1;
            tm_z[2]  <= (tm[11:8] == 4'd1);
          end else begin
            tm[11:8]  <= 4'hf;
            tm_z[2]   <= 1'b0;
            tm[15:12] <= tm[15:12] - 4'd1;
            tm_z[3]   <= (tm[15:12] == 4'd1);
          end
        end
      end

      // Serial passes: the count registers rotate right, LSB out, when flagged.
      if (rot_n) cnt_n <= {cnt_n[0], cnt_n[15:1]};
      if (rot_p) cnt_p <= {cnt_p[0], cnt_p[15:1]};
      if (rot_b) cnt_b <= {cnt_b[0], cnt_b[15:1]};
      if (rot_s) begin
        sr_min  <= {sr_min[0], sr_min[15:1]};
        sr_max  <= {sr_max[0], sr_max[15:1]};
        sr_slow <= {sr_slow[0], sr_slow[15:1]};
        sr_fast <= {sr_fast[0], sr_fast[15:1]};
      end

      if (mul_on) begin
        ml_s  <= {1'b0, ml_sum[11:1]};
        ml_c  <= ml_cout;
        mh_s  <= {1'b0, mh_sum[11:1]};
        mh_c  <= mh_cout;
        gt_lo <= lt_step(n_t, pl_t, gt_lo);
        lt_hi <= lt_step(ph_t, n_t, lt_hi);
      end else begin
        ml_s  <= 12'd0;
        ml_c  <= 12'd0;
        mh_s  <= 12'd0;
        mh_c  <= 12'd0;
      end

      case (st)
        S_IDLE: if (start_rise) begin
          done  <= 1'b0;
          err   <= 1'b0;
          skew  <= 2'd0;
          speed <= 2'd0;
          cnt_n <= 16'd0;
          cnt_p <= 16'd0;
          cnt_b <= 16'd0;
          ring  <= 2'd0;
          sel_q <= 3'b001;
          st    <= S_SEL;
        end

        // Select first, then enable and release HOLD.
        S_SEL: begin
          en_q <= sel_q;
          hold <= 1'b0;
          tq   <= 6'(SETTLE - 1);
          tq_z <= (SETTLE == 1);
          wd   <= 6'(WD_OPEN);
          wd_z <= 1'b0;
          tmo  <= 1'b0;
          st   <= S_SETTLE;
        end

        S_SETTLE: begin
          if (tq_z && y_s2 && acked) begin
            t_open <= ~t_open;
            tm     <= win;
            tm_z   <= {win[15:12] == 4'd0, win[11:8] == 4'd0, win[7:4] == 4'd0, win[3:0] == 4'd0};
            tm_1   <= (win[3:0] == 4'd1);
            st     <= S_WIN;
          end else if (wd_z) begin
            tmo   <= 1'b1;
            en_q  <= 3'b000;
            tq    <= 6'(LAP - 1);
            tq_z  <= (LAP == 1);
            st    <= S_LAP;
          end
        end

        // Close win cycles after the open, when tm reaches 1.
        S_WIN: begin
          if (tm_1 && tm_z[3:1] == 3'b111) begin
            t_close <= ~t_close;
            acked   <= 1'b0;
            wd      <= 6'(WD_ACK);
            wd_z    <= 1'b0;
            st      <= S_ACK;
          end
        end

        // The ring runs until the close is acknowledged (DR-2).
        S_ACK: begin
          if (acked || wd_z) begin
            tmo  <= ~acked;
            en_q <= 3'b000;
            tq   <= 6'(LAP - 1);
            tq_z <= (LAP == 1);
            st   <= S_LAP;
          end
        end

        S_LAP: begin
          if (tq_z) begin
            hold  <= 1'b1;
            sel_q <= 3'b000;
            st    <= S_TAKE;
          end
        end

        // One cycle after HOLD: the count has been static since the acknowledge.
        S_TAKE: begin
          if (tmo) err <= 1'b1;
          case (ring)
            2'd0:    cnt_n <= tmo ? 16'd0 : r_ovf ? 16'hffff : {r_hi, r_lo};
            2'd1:    cnt_p <= tmo ? 16'd0 : r_ovf ? 16'hffff : {r_hi, r_lo};
            default: cnt_b <= tmo ? 16'd0 : r_ovf ? 16'hffff : {r_hi, r_lo};
          endcase
          if (ring == 2'd2) begin
            sr_min   <= cnt_min;
            sr_max   <= cnt_max;
            sr_slow  <= thr_slow;
            sr_fast  <= thr_fast;
            {lt_min_n, lt_min_p, lt_min_b, gt_max_n, gt_max_p, gt_max_b} <= 6'd0;
            {lt_slow, gt_fast} <= 2'b00;
            bit_t    <= 5'd0;
            {rot_n, rot_p, rot_b, rot_s} <= 4'b1111;
            st       <= S_RANGE;
          end else begin
            ring  <= ring + 2'd1;
            sel_q <= (ring == 2'd0) ? 3'b010 : 3'b100;
            st    <= S_SEL;
          end
        end

        // Bounds and speed, 16 cycles; every vector rotates once round.
        S_RANGE: begin
          lt_min_n <= lt_step(cnt_n[0], sr_min[0], lt_min_n);
          lt_min_p <= lt_step(cnt_p[0], sr_min[0], lt_min_p);
          lt_min_b <= lt_step(cnt_b[0], sr_min[0], lt_min_b);
          gt_max_n <= lt_step(sr_max[0], cnt_n[0], gt_max_n);
          gt_max_p <= lt_step(sr_max[0], cnt_p[0], gt_max_p);
          gt_max_b <= lt_step(sr_max[0], cnt_b[0], gt_max_b);
          lt_slow  <= lt_step(cnt_b[0], sr_slow[0], lt_slow);
          gt_fast  <= lt_step(sr_fast[0], cnt_b[0], gt_fast);
          if (bit_t == 5'd15) begin
            bit_t  <= 5'd0;
            gt_lo  <= 1'b0;
            lt_hi  <= 1'b0;
            mul_on <= 1'b1;
            {rot_n, rot_p, rot_b, rot_s} <= 4'b0100;
            st    <= S_MUL;
          end else begin
            bit_t <= bit_t + 5'd1;
          end
        end

        // Product bit t of thr * cnt_p against bit t of 1024 * cnt_n, 28 cycles;
        // cnt_p rotates at t = 0..15 and cnt_n at t = 10..25.
        S_MUL: begin
          if (bit_t == 5'd15) rot_p <= 1'b0;
          if (bit_t == 5'd9)  rot_n <= 1'b1;
          if (bit_t == 5'd25) rot_n <= 1'b0;
          if (bit_t == 5'd27) begin
            mul_on <= 1'b0;
            st     <= S_CODE;
          end else begin
            bit_t <= bit_t + 5'd1;
          end
        end

        S_CODE: begin
          if (err || lt_min_n || lt_min_p || lt_min_b || gt_max_n || gt_max_p || gt_max_b) begin
            err   <= 1'b1;
            skew  <= 2'd0;
            speed <= 2'd0;
          end else begin
            skew  <= gt_lo ? 2'd1 : lt_hi ? 2'd3 : 2'd2;
            speed <= lt_slow ? 2'd1 : gt_fast ? 2'd3 : 2'd2;
          end
          done <= 1'b1;
          st   <= S_IDLE;
        end

        default: st <= S_IDLE;
      endcase
    end

  assign {en_b, en_p, en_n}    = en_q;
  assign {sel_b, sel_p, sel_n} = sel_q;

endmodule
