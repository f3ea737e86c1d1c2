// Directed test of skewring_ctrl (Icarus Verilog, -g2012).
//
// The ring model plays DIV (the selected ring / 4) while a ring is enabled and selected with
// HOLD low: start-up delay, then a square wave with 0.5 % period jitter; it stops within half a
// period of the disable, and HOLD forces it low. Faults per ring: stuck low, stuck high, stopped
// after a time, late start. Each run checks done, err, the codes (against the class of the
// frequencies and against the exact compare on the reported counts), each count within +-1 of
// f * window (0 for a dead ring), the time to done, the watchdog's length on a dead ring, and
// the sequence: enables only on the selected ring, one select at a time, HOLD low only with a
// select, SETTLE cycles from enable to open, win cycles from open to close, the counter gate
// closed before the disable (DR-2), HOLD at least LAP cycles after the disable, each ring
// enabled at most SETTLE + win + 64 cycles (DR-3). Also: no X/Z output during and after reset
// (printed as unknown_outputs), start held high, start during a measurement, reset during a
// measurement. Prints "N passed, N failed" last; exits 1 on a failure.

`timescale 1ns / 1ps

module skewring_ctrl_tb;

  localparam int  SETTLE  = 16;
  localparam int  LAP     = 4;
  localparam real T_REF   = 4.0;        // ns
  localparam real T_START = 10.0;       // ns from enable to the first DIV edge, plus a random phase
  localparam int  F_NONE = 0, F_LOW = 1, F_HIGH = 2, F_STOP = 3, F_LATE = 4;
  localparam real LIMIT_NS = 2.0e6;     // whole test

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        ring_clk;
  logic [15:0] win_w, win_b, thr_slow, thr_fast, cnt_min, cnt_max;
  logic [11:0] thr_lo, thr_hi;
  logic        en_n, en_p, en_b, sel_n, sel_p, sel_b, hold, done, err;
  logic [1:0]  skew, speed;
  logic [15:0] cnt_n, cnt_p, cnt_b;

  skewring_ctrl #(.SETTLE(SETTLE), .LAP(LAP)) dut (.*);

  always #(T_REF / 2) clk_ref = ~clk_ref;

  int passed = 0, failed = 0;
  int seed = 20240611;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  // ------------------------------------------------------------------ ring model
  real f_mhz [3];                       // DIV frequency of N, P, B
  int  fault [3];
  real t_stop;                          // F_STOP: ns after the enable
  real t_start [3];                     // first DIV edge after the enable, before the random phase
  wire [2:0] en  = {en_b, en_p, en_n};
  wire [2:0] sel = {sel_b, sel_p, sel_n};
  wire [2:0] act = en & sel;

  function automatic real urand();      // [0, 1)
    return real'($unsigned($random(seed)) % 1000000) / 1.0e6;
  endfunction

  initial begin : ring_model
    int  k;
    real t0, t1, half;
    ring_clk = 1'b0;
    forever begin
      wait (hold === 1'b0 && act != 3'b000);
      k  = act[0] ? 0 : act[1] ? 1 : 2;
      t0 = $realtime;
      case (fault[k])
        F_LOW:  ring_clk = 1'b0;
        F_HIGH: ring_clk = 1'b1;
        default: begin
          half = 500.0 / f_mhz[k];
          t1 = $realtime + t_start[k] + 2.0 * half * urand();
          while ($realtime < t1 && act[k] === 1'b1) #0.1;   // a ring disabled before it starts stays still
          while (act[k] === 1'b1 && !(fault[k] == F_STOP && $realtime - t0 >= t_stop)) begin
            ring_clk = ~ring_clk;
            #(half * (1.0 + 0.01 * (urand() - 0.5)));
          end
        end
      endcase
      wait (hold === 1'b1);
      ring_clk = 1'b0;
    end
  end

  // ------------------------------------------------------------------ sequence monitor
  int  violations = 0;
  int  en_rises = 0;
  int  cyc_since_dis = 0;
  bit  dis_seen = 1'b0;
  logic [2:0] en_q = 3'b000;
  logic hold_q = 1'b1;
  logic to_q = 1'b0, tc_q = 1'b0, to_q_at_en = 1'b0;
  int  cyc_since_en = 0, cyc_since_open = 0;
  int  en_cycles [3];                   // cycles each ring was last enabled
  bit  opened [3];                      // its window opened

  always @(posedge clk_ref) if (!rst_n) begin
    dis_seen = 1'b0;
    to_q = 1'b0;
    tc_q = 1'b0;
    en_q   <= en;
    hold_q <= hold;
  end else begin
    if ((en & ~sel) != 3'b000) begin violations++; $display("VIOLATION at %0t: enable without select", $time); end
    if (!$onehot0(sel))        begin violations++; $display("VIOLATION at %0t: two selects", $time); end
    if (hold === 1'b0 && sel == 3'b000) begin violations++; $display("VIOLATION at %0t: HOLD low, no select", $time); end
    if (en != 3'b000 && hold !== 1'b0)  begin violations++; $display("VIOLATION at %0t: ring enabled under HOLD", $time); end
    if (done === 1'b1 && (en != 3'b000 || hold !== 1'b1)) begin violations++; $display("VIOLATION at %0t: done while running", $time); end
    for (int k = 0; k < 3; k++) begin
      if (en[k] && !en_q[k]) en_rises++;
      if (!en[k] && en_q[k]) begin
        en_cycles[k] = cyc_since_en;
        opened[k] = (dut.t_open !== to_q_at_en);
        // DR-2: the ring is disabled only after the counter's gate closed (unless timed out)
        if (!dut.tmo && dut.gate !== 1'b0) begin violations++; $display("VIOLATION at %0t: disabled with the gate open", $time); end
        dis_seen = 1'b1;
        cyc_since_dis = 0;
      end
    end
    if (dis_seen) cyc_since_dis++;
    cyc_since_en++;
    cyc_since_open++;
    if (en != 3'b000 && en_q == 3'b000) begin
      cyc_since_en = 0;
      to_q_at_en = dut.t_open;
    end
    // settle time from the enable to the open toggle; the window from open to close toggle
    if (dut.t_open !== to_q) begin
      if (cyc_since_en < SETTLE) begin violations++; $display("VIOLATION at %0t: window opened %0d cycles after the enable", $time, cyc_since_en); end
      cyc_since_open = 0;
    end
    if (dut.t_close !== tc_q && cyc_since_open != (sel[2] ? win_b : win_w)) begin
      violations++; $display("VIOLATION at %0t: window of %0d cycles", $time, cyc_since_open);
    end
    to_q = dut.t_open;
    tc_q = dut.t_close;
    if (hold === 1'b1 && hold_q === 1'b0) begin
      if (cyc_since_dis < LAP) begin violations++; $display("VIOLATION at %0t: HOLD %0d cycles after the disable", $time, cyc_since_dis); end
      dis_seen = 1'b0;
    end
    en_q   <= en;
    hold_q <= hold;
  end

  // ------------------------------------------------------------------ helpers
  wire [60:0] outs = {en_n, en_p, en_b, sel_n, sel_p, sel_b, hold, skew, speed, cnt_n, cnt_p, cnt_b, done, err};

  function automatic bit outputs_known();
    return (^outs) !== 1'bx;
  endfunction

  // Output bits that are X or Z, worst seen after a reset.
  int unknown_outputs = 0;
  task automatic count_unknown();
    int n = 0;
    for (int b = 0; b < 61; b++) if (outs[b] !== 1'b0 && outs[b] !== 1'b1) n++;
    if (n > unknown_outputs) unknown_outputs = n;
  endtask

  function automatic bit outputs_idle();
    return {en_n, en_p, en_b, sel_n, sel_p, sel_b} == 6'b0 && hold === 1'b1;
  endfunction

  function automatic int skew_of(input longint n, input longint p);
    if (1024 * n < thr_lo * p) return 1;
    if (1024 * n > thr_hi * p) return 3;
    return 2;
  endfunction

  function automatic int speed_of(input longint b);
    if (b < thr_slow) return 1;
    if (b > thr_fast) return 3;
    return 2;
  endfunction

  // Longest time from start to done: three rings at the watchdog limit.
  function automatic int bound_cycles();
    return 3 * (SETTLE + 64 + LAP + 8) + 2 * win_w + win_b + 80;
  endfunction

  // Longest time from start to done with every ring running: acknowledge within 4 DIV periods.
  function automatic real normal_ns();
    real t = 16.0 * T_REF;
    for (int k = 0; k < 3; k++)
      t += T_REF * (SETTLE + (k == 2 ? win_b : win_w) + LAP + 12) + 4.0 * 1000.0 / f_mhz[k];
    return t + 52.0 * T_REF + t_start[0] + 2000.0 / f_mhz[0];
  endfunction

  task automatic set_rings(input real fn, input real fp, input real fb);
    f_mhz[0] = fn; f_mhz[1] = fp; f_mhz[2] = fb;
    fault[0] = F_NONE; fault[1] = F_NONE; fault[2] = F_NONE;
    t_start[0] = T_START; t_start[1] = T_START; t_start[2] = T_START;
  endtask

  task automatic set_config(input int ww, input int wb, input int lo, input int hi,
                            input int slow, input int fast, input int cmin, input int cmax);
    win_w = 16'(ww); win_b = 16'(wb); thr_lo = 12'(lo); thr_hi = 12'(hi);
    thr_slow = 16'(slow); thr_fast = 16'(fast); cnt_min = 16'(cmin); cnt_max = 16'(cmax);
  endtask

  // Start a measurement with a pulse, wait for done, check everything.
  // exp_skew/exp_speed: the class of the frequencies, or -1 to judge by the counts alone.
  task automatic measure(input string name, input bit exp_err, input int exp_skew, input int exp_speed);
    realtime t0, t_done;
    int      n0, v0, cyc;
    real     expect_cnt [3];
    int      got [3];
    bit      ok;
    n0 = en_rises;
    v0 = violations;
    @(negedge clk_ref) start = 1'b1;
    repeat (2) @(negedge clk_ref);
    start = 1'b0;
    cyc = 0;
    while (done !== 1'b0 && cyc < 8) begin
      @(posedge clk_ref);
      cyc++;
    end
    check(done === 1'b0, {name, ": done falls on start"});
    t0 = $realtime;
    cyc = 0;
    while (done !== 1'b1 && cyc < bound_cycles() + 100) begin
      @(posedge clk_ref);
      cyc++;
    end
    t_done = $realtime;
    check(done === 1'b1, {name, ": done rises"});
    check(cyc <= bound_cycles(), $sformatf("%s: done after %0d cycles, bound %0d", name, cyc, bound_cycles()));
    if (done !== 1'b1) return;
    check(outputs_known() && outputs_idle(), $sformatf("%s: outputs known and idle at done (%b%b%b %b%b%b %b %b %b %b %b %b)",
          name, en_n, en_p, en_b, sel_n, sel_p, sel_b, hold, outputs_known(), outputs_idle(), skew, speed, {cnt_n, cnt_p, cnt_b, done, err}));
    check(err === exp_err, $sformatf("%s: err %b, expected %b", name, err, exp_err));
    got[0] = cnt_n; got[1] = cnt_p; got[2] = cnt_b;
    for (int k = 0; k < 3; k++) begin
      expect_cnt[k] = f_mhz[k] * T_REF * (k == 2 ? win_b : win_w) / 1000.0;
      if (expect_cnt[k] > 65535.0) expect_cnt[k] = 65535.0;
      if (fault[k] == F_NONE || (fault[k] == F_LATE && t_start[k] < 200.0))
        ok = (got[k] >= expect_cnt[k] - 1.0) && (got[k] <= expect_cnt[k] + 1.0);
      else if (fault[k] == F_STOP)
        ok = 1'b1;                      // its count, if any, is judged by err
      else
        ok = (got[k] == 0);
      check(ok, $sformatf("%s: ring %0d count %0d, expected %0.2f +-1", name, k, got[k], expect_cnt[k]));
      // watchdog: a dead ring is disabled SETTLE + 24 cycles after its enable if its window
      // never opened, or 40 cycles after the close, so at most SETTLE + win + 64 cycles
      if (fault[k] == F_LOW || fault[k] == F_HIGH)
        check(en_cycles[k] == (opened[k] ? SETTLE + (k == 2 ? win_b : win_w) + 40 : SETTLE + 24),
              $sformatf("%s: dead ring %0d enabled %0d cycles (window %s)", name, k, en_cycles[k], opened[k] ? "opened" : "not opened"));
      check(en_cycles[k] <= SETTLE + (k == 2 ? win_b : win_w) + 64,
            $sformatf("%s: ring %0d enabled %0d cycles", name, k, en_cycles[k]));
    end
    if (exp_err) begin
      check(skew == 2'd0 && speed == 2'd0, $sformatf("%s: codes %0d %0d with err, expected 0 0", name, skew, speed));
    end else begin
      check(skew == 2'(skew_of(cnt_n, cnt_p)), $sformatf("%s: skew %0d, compare on the counts gives %0d", name, skew, skew_of(cnt_n, cnt_p)));
      check(speed == 2'(speed_of(cnt_b)), $sformatf("%s: speed %0d, compare on the count gives %0d", name, speed, speed_of(cnt_b)));
      if (exp_skew >= 0)  check(skew == 2'(exp_skew), $sformatf("%s: skew %0d, expected %0d", name, skew, exp_skew));
      if (exp_speed >= 0) check(speed == 2'(exp_speed), $sformatf("%s: speed %0d, expected %0d", name, speed, exp_speed));
      check(t_done - t0 <= normal_ns(), $sformatf("%s: done after %0.1f ns, expected <= %0.1f", name, t_done - t0, normal_ns()));
    end
    check(en_rises - n0 == 3, $sformatf("%s: %0d ring enables, expected 3", name, en_rises - n0));
    check(violations == v0, $sformatf("%s: %0d sequence violations", name, violations - v0));
    // done and the results hold until the next start
    repeat (50) @(posedge clk_ref);
    check(done === 1'b1 && cnt_n == 16'(got[0]) && cnt_b == 16'(got[2]), {name, ": done and counts held"});
    $display("%-28s cnt_n %5d cnt_p %5d cnt_b %5d skew %0d speed %0d err %0d  %0.0f ns",
             name, cnt_n, cnt_p, cnt_b, skew, speed, err, t_done - t0);
  endtask

  initial begin : time_limit
    #(LIMIT_NS);
    $display("FAIL: no end after %0.0f ns", LIMIT_NS);
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "skewring_ctrl_tb: hung");
  end

  // ------------------------------------------------------------------ tests
  initial begin
    int  nw, np, w;
    real fp, fn, r;
    $timeformat(-9, 1, " ns", 0);
    set_rings(150.0, 150.0, 120.0);
    set_config(350, 400, 922, 1126, 150, 250, 20, 1000);
    // 1 reset: no unknown output while reset and after its release
    #1 rst_n = 1'b0;
    #3;
    count_unknown();
    check(outputs_known(), "outputs known during reset");
    check(outputs_idle() && done === 1'b0 && err === 1'b0 && skew == 2'd0 && speed == 2'd0 &&
          cnt_n == 16'd0 && cnt_p == 16'd0 && cnt_b == 16'd0, "outputs idle during reset");
    repeat (5) @(posedge clk_ref);
    #1 rst_n = 1'b1;
    repeat (10) begin
      @(posedge clk_ref);
      #0.5;
      if (!outputs_known()) break;
    end
    count_unknown();
    check(outputs_known(), "outputs known after reset");
    check(outputs_idle() && done === 1'b0 && err === 1'b0, "outputs idle after reset");

    // 2 first run after reset with N stuck low: the ring_clk domain leaves reset on P
    fault[0] = F_LOW;
    measure("stuck low N, first", 1'b1, 0, 0);

    // 3 slowest and fastest grid frequencies
    set_rings(110.0, 110.0, 45.0);
    measure("slowest 110/110/45 MHz", 1'b0, 2, 1);
    set_rings(250.0, 250.0, 250.0);
    measure("fastest 250 MHz", 1'b0, 2, 3);
    set_rings(110.0, 250.0, 45.0);
    measure("N slowest, P fastest", 1'b0, 1, 1);
    set_rings(250.0, 110.0, 250.0);
    measure("N fastest, P slowest", 1'b0, 3, 3);

    // 4 each skew and speed class (R = 0.8, 1.0, 1.2; B 60, 120, 200 MHz)
    set_rings(150.0, 187.5, 120.0);   measure("sf typical", 1'b0, 1, 2);
    set_rings(180.0, 180.0, 120.0);   measure("tt typical", 1'b0, 2, 2);
    set_rings(200.0, 500.0/3.0, 120.0); measure("fs typical", 1'b0, 3, 2);
    set_rings(180.0, 180.0, 60.0);    measure("tt slow", 1'b0, 2, 1);
    set_rings(180.0, 180.0, 200.0);   measure("tt fast", 1'b0, 2, 3);

    // 5 faults: stuck high, stopped mid-window, over range, under range
    set_rings(180.0, 180.0, 120.0); fault[2] = F_HIGH;
    measure("stuck high B", 1'b1, 0, 0);
    set_rings(180.0, 180.0, 120.0); fault[1] = F_STOP; t_stop = SETTLE * T_REF + 600.0;
    measure("stopped P mid-window", 1'b1, 0, 0);
    set_rings(180.0, 180.0, 120.0); fault[0] = F_HIGH;
    measure("stuck high N", 1'b1, 0, 0);
    set_rings(180.0, 180.0, 120.0); fault[2] = F_LOW;
    measure("stuck low B", 1'b1, 0, 0);
    set_rings(180.0, 180.0, 120.0); fault[0] = F_STOP; t_stop = SETTLE * T_REF + 100.0;
    measure("stopped N mid-window", 1'b1, 0, 0);
    set_config(350, 400, 922, 1126, 150, 250, 20, 600);
    set_rings(360.0, 180.0, 120.0);     // N divided by 2 instead of 4: count 504, in range
    measure("N at 2x, in range", 1'b0, 3, 2);
    set_rings(500.0, 180.0, 120.0);     // count 700 > 600
    measure("over range N", 1'b1, 0, 0);
    set_config(350, 400, 922, 1126, 150, 250, 100, 1000);
    set_rings(180.0, 180.0, 45.0);      // cnt_b 72 < 100
    measure("under range B", 1'b1, 0, 0);
    set_config(350, 400, 922, 1126, 150, 250, 230, 1000);
    set_rings(150.0, 200.0, 200.0);     // cnt_n 210 < 230
    measure("under range N", 1'b1, 0, 0);
    set_rings(200.0, 150.0, 200.0);     // cnt_p 210 < 230
    measure("under range P", 1'b1, 0, 0);
    set_config(350, 400, 922, 1126, 150, 250, 20, 300);
    set_rings(200.0, 250.0, 150.0);     // cnt_p 350 > 300
    measure("over range P", 1'b1, 0, 0);
    set_rings(200.0, 200.0, 200.0);     // cnt_b 320 > 300
    measure("over range B", 1'b1, 0, 0);
    set_config(350, 400, 922, 1126, 150, 250, 20, 1000);
    set_rings(180.0, 180.0, 120.0);
    measure("normal after faults", 1'b0, 2, 2);

    // 5a thresholds the wrong way round: sf and slow take precedence
    set_config(350, 400, 1126, 922, 300, 100, 20, 1000);
    set_rings(180.0, 180.0, 120.0);
    measure("thr_lo > thr_hi, thr_slow > thr_fast", 1'b0, 1, 1);
    set_config(350, 400, 922, 1126, 150, 250, 20, 1000);

    // 5b counts near a multiple of 256 at the slowest ring: the counter's byte carry
    // at the close edge must settle before the acknowledge
    set_config(1422, 1422, 922, 1126, 150, 250, 20, 1000);
    for (int i = 0; i < 8; i++) begin
      set_rings(45.0, 45.0, 45.0);      // 255.96 counts
      measure($sformatf("byte carry at the close %0d", i), 1'b0, 2, -1);
    end
    // and counts ending on 255 at the fastest ring: no carry once the gate is closed
    set_config(255, 255, 922, 1126, 150, 250, 20, 1000);
    for (int i = 0; i < 6; i++) begin
      set_rings(250.0, 250.0, 250.0);   // 255.0 counts
      measure($sformatf("count 255 at the close %0d", i), 1'b0, 2, -1);
    end
    set_config(350, 400, 922, 1126, 150, 250, 20, 1000);

    // 5c late rings: the window opens only once the ring_clk domain is out of reset and has
    // caught up with every earlier toggle; a ring that starts too late times out before it
    rst_n = 1'b0;
    #10 rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);      // start is seen 2 cycles after the release
    set_rings(45.0, 180.0, 120.0); fault[0] = F_LATE; t_start[0] = 60.0;
    measure("after reset, N late and slow", 1'b0, 1, 2);
    set_rings(180.0, 45.0, 120.0); fault[0] = F_LOW; fault[1] = F_LATE; t_start[1] = 40.0;
    measure("N stuck, P late and slow", 1'b1, 0, 0);
    set_rings(180.0, 180.0, 120.0); fault[0] = F_STOP; t_stop = SETTLE * T_REF + 300.0;
    fault[1] = F_LATE; t_start[1] = 40.0; f_mhz[1] = 45.0;
    measure("N stopped, P late and slow", 1'b1, 0, 0);
    rst_n = 1'b0;
    #10 rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);      // start is seen 2 cycles after the release
    set_rings(180.0, 180.0, 120.0); fault[0] = F_LATE; t_start[0] = 400.0;
    measure("after reset, N far too late", 1'b1, 0, 0);
    set_rings(180.0, 180.0, 120.0);
    measure("normal after late rings", 1'b0, 2, 2);

    // 6 thresholds exactly at the counts' ratio: the compare is strict on both sides
    set_rings(200.0, 200.0, 125.0);     // cnt_n = cnt_p = 280, cnt_b = 200 (+-1)
    set_config(350, 400, 1024, 1024, 200, 200, 20, 1000);
    measure("thresholds at the ratio", 1'b0, -1, -1);

    // 7 random frequencies, windows and thresholds: codes against the compare on the counts
    for (int i = 0; i < 40; i++) begin
      w  = 100 + $unsigned($random(seed)) % 400;
      fp = 110.0 + 140.0 * urand();
      r  = 0.7 + 0.6 * urand();
      fn = fp * r;
      if (fn > 250.0) fn = 250.0;
      if (fn < 110.0) fn = 110.0;
      set_rings(fn, fp, 45.0 + 205.0 * urand());
      nw = 700 + $unsigned($random(seed)) % 400;
      np = nw + $unsigned($random(seed)) % 300;
      set_config(w, 100 + $unsigned($random(seed)) % 300, nw, np,
                 20 + $unsigned($random(seed)) % 100, 120 + $unsigned($random(seed)) % 200, 1, 65535);
      measure($sformatf("random %0d", i), 1'b0, -1, -1);
    end

    // 8 near the thresholds: R within 0.3 % of thr_lo and thr_hi
    set_config(400, 400, 922, 1126, 150, 250, 20, 1000);
    set_rings(200.0 * 922.0 / 1024.0 * 1.003, 200.0, 120.0); measure("just above thr_lo", 1'b0, -1, 2);
    set_rings(200.0 * 922.0 / 1024.0 * 0.997, 200.0, 120.0); measure("just below thr_lo", 1'b0, -1, 2);
    set_rings(200.0 * 1126.0 / 1024.0 * 1.003, 200.0, 120.0); measure("just above thr_hi", 1'b0, -1, 2);
    set_rings(200.0 * 1126.0 / 1024.0 * 0.997, 200.0, 120.0); measure("just below thr_hi", 1'b0, -1, 2);

    // 9 large counts: the products' top bits, and a counter that saturates instead of wrapping
    set_config(30000, 1000, 2000, 2100, 100, 4000, 20, 65535);
    set_rings(250.0, 125.0, 250.0);   // R = 2.0: 2048 between 2000 and 2100
    measure("large counts, R = 2", 1'b0, 2, 2);
    set_config(36000, 1000, 2000, 2100, 100, 4000, 20, 65535);
    set_rings(250.0, 125.0, 250.0);   // cnt_n 36000: its top bit set
    measure("large counts, cnt_n > 32767", 1'b0, 2, 2);
    set_config(40000, 1000, 4095, 4095, 100, 4000, 20, 65000);
    set_rings(500.0, 250.0, 250.0);   // N 80000 edges: saturates at 65535 > cnt_max
    measure("counter saturates", 1'b1, 0, 0);
    check(cnt_n == 16'hffff, "saturated count reads 65535");

    // 10 start held high runs once; a start edge during a measurement is ignored
    set_config(350, 400, 922, 1126, 150, 250, 20, 1000);
    set_rings(180.0, 180.0, 120.0);
    begin
      int n0;
      n0 = en_rises;
      @(negedge clk_ref) start = 1'b1;
      wait (done === 1'b0);
      wait (done === 1'b1);
      repeat (2 * bound_cycles()) @(posedge clk_ref);
      check(en_rises - n0 == 3 && done === 1'b1 && skew == 2'd2, "start held high: one measurement, done held");
      start = 1'b0;
      repeat (4) @(posedge clk_ref);
      n0 = en_rises;
      @(negedge clk_ref) start = 1'b1;
      @(negedge clk_ref) start = 1'b0;
      wait (en_p === 1'b1);
      @(negedge clk_ref) start = 1'b1;
      @(negedge clk_ref) start = 1'b0;
      wait (done === 1'b1);
      repeat (bound_cycles()) @(posedge clk_ref);
      check(en_rises - n0 == 3 && done === 1'b1 && err === 1'b0 && skew == 2'd2, "start edge during a measurement ignored");
    end

    // 11 reset during a measurement, then a normal run
    @(negedge clk_ref) start = 1'b1;
    @(negedge clk_ref) start = 1'b0;
    wait (en_p === 1'b1);
    repeat (100) @(posedge clk_ref);
    #1 rst_n = 1'b0;
    #1;
    count_unknown();
    check(outputs_known() && outputs_idle() && done === 1'b0 && err === 1'b0, "reset mid-measurement: idle at once");
    repeat (3) @(posedge clk_ref);
    #1 rst_n = 1'b1;
    repeat (3) @(posedge clk_ref);
    count_unknown();
    check(outputs_known() && outputs_idle(), "reset mid-measurement: known after release");
    set_rings(150.0, 187.5, 200.0);
    measure("after reset mid-measurement", 1'b0, 1, 3);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "skewring_ctrl_tb: %0d failed", failed);
    $finish;
  end

endmodule
