`timescale 1ns / 1fs
`include "skewring_thresholds.svh"

module skewring_logic_tb;

  localparam int  SETTLE  = 10;
  localparam int  LAP     = 1;
  localparam real T_REF   = 4.0;        // ns
  localparam real T_START = 10.0;       // ns from enable to the ring's first DIV edge, before the phase offset
  localparam int  F_NONE = 0, F_LOW = 1, F_HIGH = 2, F_STOP = 3, F_LATE = 4;
  localparam int  FAST = 0, PRODUCTION = 1;
  localparam int  MAX_POINTS = 1024, MAX_GRID = 64;

  // whole bench, in reference cycles: room for the directed cases and 200 measurements at the production windows
  localparam int  LIMIT_CYCLES = 4_000_000
                               + 200 * (2 * `SKEWRING_PRODUCTION_WIN_W + `SKEWRING_PRODUCTION_WIN_B);

  logic        clock = 1'b0;
  logic        clock_known = 1'b0;
  wire         clk_ref = clock_known ? clock : 1'bx;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        ring_clk;
  logic [15:0] win_w, win_b, thr_slow, thr_fast, cnt_min_w, cnt_max_w, cnt_min_b, cnt_max_b;
  logic [11:0] thr_lo, thr_hi, r_min, r_max, balance_min, balance_max;
  logic        en_n, en_p, en_b, sel_n, sel_p, sel_b, hold, done, err;
  logic [1:0]  skew, speed;
  logic [15:0] cnt_n, cnt_p, cnt_b;

  skewring_ctrl #(.SETTLE(SETTLE), .LAP(LAP)) dut (.*);

  always #(T_REF / 2) clock = ~clock;

  int passed = 0, failed = 0;
  int seed = 20240611;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  // ring model: DIV of the enabled and selected ring while HOLD is low
  real div_mhz [3];                     // N, P, B
  int  fault [3];
  real t_stop;                          // F_STOP: ns after the enable
  real t_start [3];                     // first DIV edge after the enable, before the random phase
  real jitter = 0.01;                   // uniform, peak-to-peak, relative to a half period
  real sigma_half [3] = '{0.0, 0.0, 0.0};  // gaussian edge noise, ns a half period of DIV
  int  noise_seed [3] = '{1, 2, 3};
  bit  random_phase = 1'b1;
  wire [2:0] en  = {en_b, en_p, en_n};
  wire [2:0] sel = {sel_b, sel_p, sel_n};
  wire [2:0] act = en & sel;

  function automatic real urand();      // [0, 1)
    return real'($unsigned($random(seed)) % 1000000) / 1.0e6;
  endfunction

  initial begin : ring_model
    int  k, noise;
    real t0, t1, half;
    ring_clk = 1'bx;
    forever begin
      wait (hold === 1'b0 && act != 3'b000);
      k  = act[0] ? 0 : act[1] ? 1 : 2;
      t0 = $realtime;
      case (fault[k])
        F_LOW:  ring_clk = 1'b0;
        F_HIGH: ring_clk = 1'b1;
        default: begin
          half  = 500.0 / div_mhz[k];
          noise = noise_seed[k];
          t1 = $realtime + t_start[k] + (random_phase ? 2.0 * half * urand() : 0.0);
          while ($realtime < t1 && act[k] === 1'b1) #0.01;
          while (act[k] === 1'b1 && !(fault[k] == F_STOP && $realtime - t0 >= t_stop)) begin
            ring_clk = ~ring_clk;
            #(half * (1.0 + jitter * (urand() - 0.5)) + sigma_half[k] * $dist_normal(noise, 0, 1000000) / 1.0e6);
          end
        end
      endcase
      wait (act[k] !== 1'b1);
    end
  end

  // HOLD forces DIV low; it is high for a single cycle between two rings
  always @(posedge hold) ring_clk = 1'b0;

  // sequence monitor
  int  violations = 0;
  int  en_rises = 0;
  int  cyc_since_dis = 0;
  bit  dis_seen = 1'b0;
  logic [2:0] en_q = 3'b000;
  logic hold_q = 1'b1;
  logic open_q = 1'b0, close_q = 1'b0, open_at_en = 1'b0;
  int  cyc_since_en = 0, cyc_since_open = 0;
  int  en_cycles [3];                   // cycles each ring was last enabled
  int  settle_cycles [3];               // cycles from its enable to its open
  bit  opened [3];                      // its window opened

  always @(posedge clk_ref) if (rst_n !== 1'b1) begin
    dis_seen = 1'b0;
    open_q = 1'b0;
    close_q = 1'b0;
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
        opened[k] = (dut.open_toggle !== open_at_en);
        // disabled only once both counters have closed, unless the ring timed out
        if (!dut.check_timed_out && (dut.rise_counter.window !== 1'b0 || dut.fall_counter.window !== 1'b0)) begin
          violations++; $display("VIOLATION at %0t: disabled with a counter open", $time);
        end
        dis_seen = 1'b1;
        cyc_since_dis = 0;
      end
    end
    if (dis_seen) cyc_since_dis++;
    cyc_since_en++;
    cyc_since_open++;
    if (en != 3'b000 && en_q == 3'b000) begin
      cyc_since_en = 0;
      open_at_en = dut.open_toggle;
    end
    if (dut.open_toggle !== open_q) begin
      if (cyc_since_en < SETTLE) begin violations++; $display("VIOLATION at %0t: window opened %0d cycles after the enable", $time, cyc_since_en); end
      for (int k = 0; k < 3; k++) if (sel[k]) settle_cycles[k] = cyc_since_en;
      cyc_since_open = 0;
    end
    if (dut.close_toggle !== close_q && cyc_since_open != (sel[2] ? win_b : win_w)) begin
      violations++; $display("VIOLATION at %0t: window of %0d cycles", $time, cyc_since_open);
    end
    open_q = dut.open_toggle;
    close_q = dut.close_toggle;
    if (hold === 1'b1 && hold_q === 1'b0) begin
      if (cyc_since_dis < LAP) begin violations++; $display("VIOLATION at %0t: HOLD %0d cycles after the disable", $time, cyc_since_dis); end
      dis_seen = 1'b0;
    end
    en_q   <= en;
    hold_q <= hold;
  end

  // cycles that B's count check spends waiting for the balance bounds
  int balance_waits = 0;
  always @(posedge clk_ref) if (dut.check_waiting === 1'b1) balance_waits++;

  // helpers
  wire [60:0] outs = {en_n, en_p, en_b, sel_n, sel_p, sel_b, hold, skew, speed, cnt_n, cnt_p, cnt_b, done, err};

  function automatic bit outputs_known();
    return (^outs) !== 1'bx;
  endfunction

  // output bits that were x or z at any sample during or after a reset
  logic [60:0] unknown_bits = '0;
  task automatic count_unknown();
    for (int b = 0; b < 61; b++) if (outs[b] !== 1'b0 && outs[b] !== 1'b1) unknown_bits[b] = 1'b1;
  endtask

  function automatic int unknown_outputs();
    int n = 0;
    for (int b = 0; b < 61; b++) n += unknown_bits[b];
    return n;
  endfunction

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

  function automatic bit count_in_bounds(input int k, input longint count);
    return k == 2 ? count >= cnt_min_b && count <= cnt_max_b : count >= cnt_min_w && count <= cnt_max_w;
  endfunction

  function automatic bit counts_in_bounds(input longint n, input longint p, input longint b);
    return count_in_bounds(0, n) && count_in_bounds(1, p) && count_in_bounds(2, b)
        && 1024 * n >= r_min * p && 1024 * n <= r_max * p
        && 1024 * b >= balance_min * n && 1024 * b <= balance_max * n;
  endfunction

  function automatic int window_of(input int k);
    return k == 2 ? win_b : win_w;
  endfunction

  // cycles from the first clk_ref edge after start to done, whatever the rings do: each ring
  // is stopped by the watchdog at most SETTLE + window + 64 cycles after its enable, and done
  // is set 12 cycles after the last ring's stop, once its count check has ended (LAP + 1
  // cycles if HOLD rises later)
  function automatic int finish_cycles();
    return LAP + 1 > 12 ? LAP + 1 : 12;
  endfunction

  function automatic int bound_cycles();
    return 4 + 3 * (SETTLE + 64) + 2 * win_w + win_b + 2 * (LAP + 1) + finish_cycles();
  endfunction

  // the same with every ring running: the close is acknowledged when both counters have seen it
  // on their second edge, at most 2 DIV periods, then through two flops, one more edge and the
  // registered compare.
  function automatic int acknowledge_cycles(input int k);
    real period = 1000.0 / div_mhz[k] * (1.0 + jitter / 2.0) + 8.0 * sigma_half[k];
    return $floor(2.0 * period / T_REF) + 4;
  endfunction

  // short windows can leave B's count check waiting for the balance bounds, which end 42 cycles
  // after N's stop, and done waiting for the ratio compares, which end 42 cycles after P's
  // stop; a ring stops at least LAP + SETTLE + window + 4 cycles after the previous ring
  function automatic int normal_cycles();
    int cycles = 4 + 3 * SETTLE + 2 * win_w + win_b + 2 * (LAP + 1) + finish_cycles();
    int ring_p = LAP + SETTLE + win_w + 4, ring_b = LAP + SETTLE + win_b + 4;
    for (int k = 0; k < 3; k++) cycles += acknowledge_cycles(k);
    if (42 > ring_p + ring_b) cycles += 42 - ring_p - ring_b;
    if (42 > ring_b + 12) cycles += 42 - ring_b - 12;
    return cycles;
  endfunction

  task automatic set_rings(input real fn, input real fp, input real fb);
    div_mhz[0] = fn; div_mhz[1] = fp; div_mhz[2] = fb;
    for (int k = 0; k < 3; k++) begin
      fault[k] = F_NONE;
      t_start[k] = T_START;
      sigma_half[k] = 0.0;
    end
  endtask

  // windows, thresholds and bounds wide open
  task automatic set_config(input int ww, input int wb, input int lo, input int hi, input int slow, input int fast);
    win_w = 16'(ww); win_b = 16'(wb); thr_lo = 12'(lo); thr_hi = 12'(hi);
    thr_slow = 16'(slow); thr_fast = 16'(fast);
    cnt_min_w = 16'd1; cnt_max_w = 16'hffff; cnt_min_b = 16'd1; cnt_max_b = 16'hffff;
    r_min = 12'd1; r_max = 12'hfff; balance_min = 12'd1; balance_max = 12'hfff;
  endtask

  task automatic set_bounds(input int min_w, input int max_w, input int min_b, input int max_b, input int rmin, input int rmax);
    cnt_min_w = 16'(min_w); cnt_max_w = 16'(max_w); cnt_min_b = 16'(min_b); cnt_max_b = 16'(max_b);
    r_min = 12'(rmin); r_max = 12'(rmax);
  endtask

  task automatic set_balance(input int low, input int high);
    balance_min = 12'(low); balance_max = 12'(high);
  endtask

  // the two pin sets of the threshold header
  task automatic set_mode(input int mode);
    thr_lo = `SKEWRING_THR_LO; thr_hi = `SKEWRING_THR_HI;
    if (mode == FAST) begin
      win_w = `SKEWRING_FAST_WIN_W; win_b = `SKEWRING_FAST_WIN_B;
      thr_slow = `SKEWRING_FAST_THR_SLOW; thr_fast = `SKEWRING_FAST_THR_FAST;
      set_bounds(`SKEWRING_FAST_CNT_MIN_W, `SKEWRING_FAST_CNT_MAX_W, `SKEWRING_FAST_CNT_MIN_B,
                 `SKEWRING_FAST_CNT_MAX_B, `SKEWRING_R_MIN, `SKEWRING_R_MAX);
      set_balance(`SKEWRING_FAST_BALANCE_MIN, `SKEWRING_FAST_BALANCE_MAX);
    end else begin
      win_w = `SKEWRING_PRODUCTION_WIN_W; win_b = `SKEWRING_PRODUCTION_WIN_B;
      thr_slow = `SKEWRING_PRODUCTION_THR_SLOW; thr_fast = `SKEWRING_PRODUCTION_THR_FAST;
      set_bounds(`SKEWRING_PRODUCTION_CNT_MIN_W, `SKEWRING_PRODUCTION_CNT_MAX_W, `SKEWRING_PRODUCTION_CNT_MIN_B,
                 `SKEWRING_PRODUCTION_CNT_MAX_B, `SKEWRING_R_MIN, `SKEWRING_R_MAX);
      set_balance(`SKEWRING_PRODUCTION_BALANCE_MIN, `SKEWRING_PRODUCTION_BALANCE_MAX);
    end
  endtask

  function automatic string ring_name(input int k);
    return k == 0 ? "N" : k == 1 ? "P" : "B";
  endfunction

  function automatic string side_name(input bit over);
    if (over) return "over";
    return "under";
  endfunction

  function automatic string mode_name(input int mode);
    return mode == FAST ? "fast" : "production";
  endfunction

  // start a measurement with a pulse, wait for done, check everything;
  // exp_err, exp_skew, exp_speed: as expected from the frequencies, or -1 to judge by the counts alone;
  // exp_err 2 leaves err to the caller.
  // after_reset: the first measurement after a reset, whose first window waits for the
  // counters' reset release as well.
  int  worst_normal_slack = 1 << 30;
  int  last_cycles;
  bit  after_reset = 1'b0;
  bit  judge_counts = 1'b1;             // off where a count is forced

  task automatic measure(input string name, input int exp_err, input int exp_skew, input int exp_speed);
    int  n0, v0, cyc, limit;
    real expect_cnt [3];
    real tolerance;
    int  got [3];
    bit  ok;
    n0 = en_rises;
    v0 = violations;
    @(negedge clk_ref) start = 1'b1;
    cyc = 0;
    while (done !== 1'b0 && cyc < 8) begin
      @(posedge clk_ref);
      #0.1;
      cyc++;
      if (cyc == 2) start = 1'b0;
    end
    check(done === 1'b0, {name, ": done falls on start"});
    while (done !== 1'b1 && cyc < bound_cycles() + 100) begin
      @(posedge clk_ref);
      #0.1;
      cyc++;
      if (cyc == 2) start = 1'b0;
    end
    start = 1'b0;
    last_cycles = cyc;
    check(done === 1'b1, {name, ": done rises"});
    check(cyc <= bound_cycles(), $sformatf("%s: done after %0d cycles, bound %0d", name, cyc, bound_cycles()));
    if (done !== 1'b1) return;
    check(outputs_known() && outputs_idle(), $sformatf("%s: outputs known and idle at done", name));
    if (exp_err < 0) exp_err = !counts_in_bounds(cnt_n, cnt_p, cnt_b);
    if (exp_err < 2) check(err === 1'(exp_err), $sformatf("%s: err %b, expected %0d", name, err, exp_err));
    got[0] = cnt_n; got[1] = cnt_p; got[2] = cnt_b;
    for (int k = 0; k < 3 && win_w != 0 && win_b != 0; k++) begin
      expect_cnt[k] = 2.0 * div_mhz[k] * T_REF * window_of(k) / 1000.0;
      tolerance = 1.0 + 4.0 * (jitter / 3.46 + 2.0 * sigma_half[k] * div_mhz[k] / 1000.0) * $sqrt(expect_cnt[k]);
      if (expect_cnt[k] > 65535.0) begin
        ok = got[k] == 65535;
        tolerance = 0.0;
        expect_cnt[k] = 65535.0;
      end else if (fault[k] == F_STOP || !judge_counts)
        ok = 1'b1;                      // judged by err
      else if (fault[k] == F_NONE || (fault[k] == F_LATE && t_start[k] < 200.0))
        ok = (got[k] >= expect_cnt[k] - tolerance) && (got[k] <= expect_cnt[k] + tolerance);
      else
        ok = (got[k] == 0);
      check(ok, $sformatf("%s: ring %0d count %0d, expected %0.2f +-%0.1f", name, k, got[k], expect_cnt[k], tolerance));
      // watchdog: a dead ring is disabled SETTLE + 24 cycles after its enable if its window
      // never opened, or 40 cycles after the close, so at most SETTLE + window + 64 cycles
      if (fault[k] == F_LOW || fault[k] == F_HIGH)
        check(en_cycles[k] == (opened[k] ? SETTLE + window_of(k) + 40 : SETTLE + 24),
              $sformatf("%s: dead ring %0d enabled %0d cycles (window %s)", name, k, en_cycles[k], opened[k] ? "opened" : "not opened"));
      check(en_cycles[k] <= SETTLE + window_of(k) + 64, $sformatf("%s: ring %0d enabled %0d cycles", name, k, en_cycles[k]));
    end
    if (err === 1'b1) begin
      check(skew == 2'd0 && speed == 2'd0, $sformatf("%s: codes %0d %0d with err, expected 0 0", name, skew, speed));
    end else begin
      check(counts_in_bounds(cnt_n, cnt_p, cnt_b), $sformatf("%s: no err, but a count or R outside its bounds", name));
      check(skew == 2'(skew_of(cnt_n, cnt_p)), $sformatf("%s: skew %0d, compare on the counts gives %0d", name, skew, skew_of(cnt_n, cnt_p)));
      check(speed == 2'(speed_of(cnt_b)), $sformatf("%s: speed %0d, compare on the count gives %0d", name, speed, speed_of(cnt_b)));
      if (exp_skew >= 0)  check(skew == 2'(exp_skew), $sformatf("%s: skew %0d, expected %0d", name, skew, exp_skew));
      if (exp_speed >= 0) check(speed == 2'(exp_speed), $sformatf("%s: speed %0d, expected %0d", name, speed, exp_speed));
      limit = normal_cycles() + (after_reset ? settle_cycles[0] - SETTLE : 0);
      check(cyc <= limit, $sformatf("%s: done after %0d cycles, expected <= %0d", name, cyc, limit));
      if (!after_reset && limit - cyc < worst_normal_slack) worst_normal_slack = limit - cyc;
    end
    check(en_rises - n0 == 3 || win_w == 0 || win_b == 0, $sformatf("%s: %0d ring enables, expected 3", name, en_rises - n0));
    check(violations == v0, $sformatf("%s: %0d sequence violations", name, violations - v0));
    after_reset = 1'b0;
    // done and the results hold until the next start
    repeat (20) @(posedge clk_ref);
    check(done === 1'b1 && cnt_n == 16'(got[0]) && cnt_b == 16'(got[2]), {name, ": done and counts held"});
    $display("%-48s cnt_n %5d cnt_p %5d cnt_b %5d skew %0d speed %0d err %0d  %0d cycles",
             name, cnt_n, cnt_p, cnt_b, skew, speed, err, cyc);
  endtask

  task automatic reset_pulse();
    rst_n = 1'b0;
    #10 rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);      // start is seen 2 cycles after the release
    after_reset = 1'b1;
  endtask

  // waits for an enable to reach a level, for at most a measurement's bound; a time-out fails
  task automatic wait_enable(input int k, input logic level, input string name);
    int n = 0;
    while (en[k] !== level && n < bound_cycles() + 100) begin
      @(posedge clk_ref);
      n++;
    end
    check(en[k] === level, $sformatf("%s: enable %0d never reached %b", name, k, level));
  endtask

  // the model's table: a line for each mode, grid point and start phase
  int    point_count = 0;
  int    point_mode [MAX_POINTS], point_grid [MAX_POINTS], point_seed [MAX_POINTS];
  int    point_skew [MAX_POINTS], point_speed [MAX_POINTS], point_mask [MAX_POINTS], point_nominal [MAX_POINTS];
  int    point_low [MAX_POINTS][3], point_high [MAX_POINTS][3];
  real   point_f [MAX_POINTS][3], point_sigma [MAX_POINTS][3], point_phase [MAX_POINTS];
  string point_name [MAX_POINTS];
  int    grid_first [2][MAX_GRID];      // each mode's first line of a grid point
  int    grid_size = 0;

  task automatic read_points();
    int    file, fields, mode, grid, phase_seed, skew_class, speed_class, mask, nominal;
    int    low_n, high_n, low_p, high_p, low_b, high_b;
    real   f_n, f_p, f_b, sigma_n, sigma_p, sigma_b, phase;
    string path, line, name;
    for (int m = 0; m < 2; m++) for (int g = 0; g < MAX_GRID; g++) grid_first[m][g] = -1;
    if (!$value$plusargs("points=%s", path)) begin
      check(1'b0, "no model table: +points= is not given");
      return;
    end
    file = $fopen(path, "r");
    check(file != 0, {"model table ", path, " opens"});
    if (file == 0) return;
    while ($fgets(line, file) != 0) begin
      if (line.len() < 2) continue;
      fields = $sscanf(line, "%d %s %d %f %f %f %f %f %f %f %d %d %d %d %d %d %d %d %d %d %d",
                       mode, name, grid, f_n, f_p, f_b, sigma_n, sigma_p, sigma_b, phase, phase_seed,
                       skew_class, speed_class, mask, low_n, high_n, low_p, high_p, low_b, high_b, nominal);
      check(fields == 21 && (mode == FAST || mode == PRODUCTION) && grid >= 0 && grid < MAX_GRID
            && point_count < MAX_POINTS, {"model table line read: ", line});
      if (fields != 21 || !(mode == FAST || mode == PRODUCTION) || grid < 0 || grid >= MAX_GRID
          || point_count >= MAX_POINTS) continue;
      point_mode[point_count] = mode;
      point_name[point_count] = name;
      point_grid[point_count] = grid;
      point_f[point_count][0] = f_n; point_f[point_count][1] = f_p; point_f[point_count][2] = f_b;
      point_sigma[point_count][0] = sigma_n; point_sigma[point_count][1] = sigma_p; point_sigma[point_count][2] = sigma_b;
      point_phase[point_count] = phase;
      point_seed[point_count] = phase_seed;
      point_skew[point_count] = skew_class;
      point_speed[point_count] = speed_class;
      point_mask[point_count] = mask;
      point_low[point_count][0] = low_n; point_high[point_count][0] = high_n;
      point_low[point_count][1] = low_p; point_high[point_count][1] = high_p;
      point_low[point_count][2] = low_b; point_high[point_count][2] = high_b;
      point_nominal[point_count] = nominal;
      if (grid_first[mode][grid] < 0) grid_first[mode][grid] = point_count;
      if (grid + 1 > grid_size) grid_size = grid + 1;
      point_count++;
    end
    $fclose(file);
    for (int m = 0; m < 2; m++) for (int g = 0; g < grid_size; g++)
      check(grid_first[m][g] >= 0, $sformatf("model table: no %s line for grid point %0d", mode_name(m), g));
    check(grid_size == 25, $sformatf("model table: %0d grid points, expected 25", grid_size));
  endtask

  // rings as the model gives them at a table line: frequencies, edge noise and start phase
  task automatic set_point(input int i);
    set_rings(point_f[i][0] / 4.0e6, point_f[i][1] / 4.0e6, point_f[i][2] / 4.0e6);
    seed = point_seed[i];
    jitter = 0.0;
    random_phase = 1'b0;
    for (int k = 0; k < 3; k++) begin
      sigma_half[k] = point_sigma[i][k];
      noise_seed[k] = point_seed[i] + k;
      t_start[k] = T_START + point_phase[i] * 1000.0 / div_mhz[k];
    end
  endtask

  // the directed cases' ring model
  task automatic set_directed();
    jitter = 0.01;
    random_phase = 1'b1;
  endtask

  // a mode's grid point with the slowest or fastest ring k, or of either weighted ring (k = 3)
  function automatic int extreme_point(input int mode, input int k, input bit fastest);
    int  best = -1, i;
    real value, best_value;
    for (int g = 0; g < grid_size; g++) begin
      i = grid_first[mode][g];
      if (i < 0) continue;
      if (k < 3) value = point_f[i][k];
      else value = fastest ? (point_f[i][0] > point_f[i][1] ? point_f[i][0] : point_f[i][1])
                           : (point_f[i][0] < point_f[i][1] ? point_f[i][0] : point_f[i][1]);
      if (best < 0 || (fastest ? value > best_value : value < best_value)) begin
        best = i;
        best_value = value;
      end
    end
    return best;
  endfunction

  // the tt line at 1.80 V 27 C
  function automatic int typical_point(input int mode);
    int found = -1, i;
    for (int g = 0; g < grid_size; g++) begin
      i = grid_first[mode][g];
      if (found < 0 && i >= 0 && point_nominal[i] != 0 && point_skew[i] == 2 && point_speed[i] == 2) found = i;
    end
    return found;
  endfunction

  // every line of the model's table: the code against the model's class, the counts against the
  // model's counts over every start phase
  task automatic model_points();
    string name;
    for (int i = 0; i < point_count; i++) begin
      set_mode(point_mode[i]);
      set_point(i);
      name = $sformatf("%s %s phase %0.3f", mode_name(point_mode[i]), point_name[i], point_phase[i]);
      measure(name, 0, point_skew[i], point_nominal[i] != 0 ? point_speed[i] : -1);
      check(err === 1'b1 || point_mask[i][speed], $sformatf("%s: speed %0d, the model's counts give mask %b", name, speed, point_mask[i]));
      for (int k = 0; k < 3; k++) begin
        int got = k == 0 ? cnt_n : k == 1 ? cnt_p : cnt_b;
        check(got >= point_low[i][k] && got <= point_high[i][k],
              $sformatf("%s: ring %0d count %0d, the model gives %0d to %0d", name, k, got, point_low[i][k], point_high[i][k]));
      end
    end
  endtask

  // icarus forces no automatic variable, so the forced count is static
  logic [15:0] forced_fall;

  // P's falling count set `difference` from its rising count once both counters have closed
  task automatic counts_apart(input int difference, input string name);
    fork
      begin
        fork : apart
          begin
            wait (en_p === 1'b1);
            wait (dut.close_toggle !== dut.rise_counter.closed);
            wait (dut.close_toggle === dut.rise_counter.closed && dut.close_toggle === dut.fall_counter.closed);
            #0.1;
            forced_fall = 16'(int'(dut.rise_counter.count) - difference);
            force dut.fall_counter.count = forced_fall;
            wait (en_p === 1'b0);
            release dut.fall_counter.count;
          end
          begin
            repeat (bound_cycles() + 100) @(posedge clk_ref);
            check(1'b0, {name, ": never forced"});
          end
        join_any
        disable apart;
      end
      measure(name, difference != 1, difference != 1 ? 0 : -1, -1);
    join
    release dut.fall_counter.count;
  endtask

  // error cases at one mode's pins: each must end with err, code 0 and done
  task automatic mode_errors(input int mode);
    string prefix;
    int    typical, i, difference, lost_errors;
    real   edges, limit_count;
    logic  toggle_at;
    prefix = mode_name(mode);
    typical = typical_point(mode);
    check(typical >= 0, {prefix, ": the model's table has no tt line at 1.80 V 27 C"});
    if (typical < 0) return;

    // dead rings: no DIV edge at all
    set_mode(mode);
    set_point(typical);
    for (int k = 0; k < 3; k++) fault[k] = F_LOW;
    measure({prefix, ": dead rings"}, 1, 0, 0);

    // one ring stuck high, stuck low, stopped mid-window
    for (int k = 0; k < 3; k++) begin
      set_point(typical); fault[k] = F_HIGH;
      measure({prefix, ": stuck high ", ring_name(k)}, 1, 0, 0);
      set_point(typical); fault[k] = F_LOW;
      measure({prefix, ": stuck low ", ring_name(k)}, 1, 0, 0);
      set_point(typical); fault[k] = F_STOP; t_stop = (SETTLE + window_of(k) / 2) * T_REF;
      measure({prefix, ": stopped ", ring_name(k), " mid-window"}, 1, 0, 0);
    end

    // each ring over and under its count bounds, 4 % and 3 counts past the bound, the other rings
    // at the grid point that is nearest that bound; then again with R and cnt_b / cnt_n left open,
    // so that the count bound alone must set err
    for (int k = 0; k < 3; k++) begin
      for (int over = 0; over < 2; over++) begin
        for (int open = 0; open < 2; open++) begin
          set_mode(mode);
          i = extreme_point(mode, k, over);
          set_point(i);
          limit_count = over ? (k == 2 ? cnt_max_b : cnt_max_w) * 1.04 + 3.0
                             : (k == 2 ? cnt_min_b : cnt_min_w) * 0.96 - 3.0;
          div_mhz[k] = limit_count * 1000.0 / (2.0 * T_REF * window_of(k));
          if (open) begin
            set_bounds(cnt_min_w, cnt_max_w, cnt_min_b, cnt_max_b, 1, 4095);
            set_balance(1, 4095);
          end
          measure($sformatf("%s: %s %s its count bounds%s", prefix, ring_name(k), side_name(over),
                            open ? ", R and balance open" : ""), 1, 0, 0);
          if (open) check(!count_in_bounds(k, k == 0 ? cnt_n : k == 1 ? cnt_p : cnt_b)
                          && count_in_bounds((k + 1) % 3, (k + 1) % 3 == 0 ? cnt_n : (k + 1) % 3 == 1 ? cnt_p : cnt_b)
                          && count_in_bounds((k + 2) % 3, (k + 2) % 3 == 0 ? cnt_n : (k + 2) % 3 == 1 ? cnt_p : cnt_b),
                          $sformatf("%s: %s %s its bounds: the other counts must lie inside theirs", prefix, ring_name(k), side_name(over)));
        end
      end
    end

    // one ring at half or double rate at the slowest and the fastest grid point
    set_mode(mode);
    for (int fastest = 0; fastest < 2; fastest++) begin
      i = extreme_point(mode, 3, fastest);
      for (int k = 0; k < 3; k++) begin
        set_point(i); div_mhz[k] = div_mhz[k] / 2.0;
        measure({prefix, ": ", ring_name(k), " at half rate, ", point_name[i]}, 1, 0, 0);
        set_point(i); div_mhz[k] = div_mhz[k] * 2.0;
        measure({prefix, ": ", ring_name(k), " at double rate, ", point_name[i]}, 1, 0, 0);
      end
    end

    // a falling DIV edge that the falling-edge counter misses and the rising one takes, as from a
    // runt, mid-window on P. P runs at a whole number of DIV periods and a half in the window, so
    // its two counters hold an odd sum and differ by one, and half a DIV period more of start
    // phase swaps which one is ahead. The edge lost by the counter that is behind puts them two
    // apart (err); lost by the one ahead, it leaves them equal and the sum one low (no err).
    lost_errors = 0;
    for (int shifted = 0; shifted < 2; shifted++) begin
      set_mode(mode);
      set_point(typical);
      edges = $floor(div_mhz[1] * T_REF * win_w / 1000.0) + 0.5;
      div_mhz[1] = edges * 1000.0 / (T_REF * win_w);
      t_start[1] += shifted * 500.0 / div_mhz[1];
      fork
        begin
          fork : losing
            begin
              wait (en_p === 1'b1);
              toggle_at = dut.open_toggle;
              wait (dut.open_toggle !== toggle_at);
              repeat (win_w / 2) @(posedge clk_ref);
              // the port's inverter settles a delta after DIV, so force and release a little later
              wait (ring_clk === 1'b1);
              #0.05;
              force dut.fall_counter.clock = 1'b0;
              @(negedge ring_clk);
              @(posedge ring_clk);
              #0.05;
              release dut.fall_counter.clock;
            end
            begin
              repeat (bound_cycles() + 100) @(posedge clk_ref);
              check(1'b0, $sformatf("%s: lost edge never injected", prefix));
            end
          join_any
          disable losing;
        end
        measure($sformatf("%s: P loses a DIV edge, phase %0d", prefix, shifted), 2, -1, -1);
      join
      release dut.fall_counter.clock;
      lost_errors += err === 1'b1;
      if (err === 1'b0) begin
        check(cnt_p == 2 * $floor(edges), $sformatf("%s: P loses a DIV edge without err: cnt_p %0d, expected %0d",
                                                     prefix, cnt_p, 2 * $floor(edges)));
        check(skew == 2'(point_skew[typical]), $sformatf("%s: P loses a DIV edge without err: skew %0d", prefix, skew));
      end
    end
    check(lost_errors == 1, $sformatf("%s: a lost DIV edge set err at %0d of two start phases, expected exactly 1", prefix, lost_errors));

    // rising and falling counts apart by -2, +2 (err) and +1 (no err), set once both have closed
    for (int j = 0; j < 3; j++) begin
      difference = j == 0 ? 2 : j == 1 ? -2 : 1;
      set_mode(mode);
      set_point(typical);
      judge_counts = 1'b0;
      counts_apart(difference, $sformatf("%s: rise - fall of %0d on P", prefix, difference));
      judge_counts = 1'b1;
    end

    // zero windows: err at once, no ring enabled
    set_mode(mode);
    set_point(typical);
    win_w = 16'd0;
    measure({prefix, ": zero weighted window"}, 1, 0, 0);
    check(last_cycles <= 6, $sformatf("%s: zero weighted window: done after %0d cycles", prefix, last_cycles));
    set_mode(mode);
    win_b = 16'd0;
    measure({prefix, ": zero balanced window"}, 1, 0, 0);
    check(last_cycles <= 6, $sformatf("%s: zero balanced window: done after %0d cycles", prefix, last_cycles));

    // a start edge during a measurement is ignored
    set_mode(mode);
    set_point(typical);
    begin
      int n0 = en_rises;
      @(negedge clk_ref) start = 1'b1;
      @(negedge clk_ref) start = 1'b0;
      wait_enable(1, 1'b1, {prefix, ": start during a measurement"});
      @(negedge clk_ref) start = 1'b1;
      @(negedge clk_ref) start = 1'b0;
      for (int n = 0; n < bound_cycles() + 100 && done !== 1'b1; n++) @(posedge clk_ref);
      repeat (20) @(posedge clk_ref);
      check(en_rises - n0 == 3 && done === 1'b1 && err === 1'b0 && skew == 2'(point_skew[typical]) && speed == 2'd2,
            $sformatf("%s: start during a measurement: %0d enables, done %b, err %b, skew %0d, speed %0d",
                      prefix, en_rises - n0, done, err, skew, speed));
    end

    // reset in the middle of a measurement: idle at once, then a normal one
    @(negedge clk_ref) start = 1'b1;
    @(negedge clk_ref) start = 1'b0;
    wait_enable(1, 1'b1, {prefix, ": reset mid-measurement"});
    repeat (win_w / 2) @(posedge clk_ref);
    #1 rst_n = 1'b0;
    #1;
    count_unknown();
    check(outputs_known() && outputs_idle() && done === 1'b0 && err === 1'b0 && skew == 2'd0 && speed == 2'd0,
          {prefix, ": reset mid-measurement: idle at once"});
    repeat (3) @(posedge clk_ref);
    #1 rst_n = 1'b1;
    repeat (3) @(posedge clk_ref);
    count_unknown();
    check(outputs_known() && outputs_idle(), {prefix, ": reset mid-measurement: known after release"});
    after_reset = 1'b1;
    set_point(typical);
    measure({prefix, ": after reset mid-measurement"}, 0, point_skew[typical], 2);
  endtask

  initial begin : time_limit
    repeat (LIMIT_CYCLES) @(posedge clock);
    $display("FAIL: no end after %0d reference cycles", LIMIT_CYCLES);
    $display("failures = %0d", failed + 1);
    $fatal(1, "skewring_logic_tb: hung");
  end

  // tests
  initial begin
    int  nw, np, w, odd, even, low_sum, difference;
    real fp, fn, r, x;
    $timeformat(-9, 3, " ns", 0);
    read_points();
    set_rings(150.0, 150.0, 120.0);

    // reset test: every input unknown until the reset, the pins until its release
    {win_w, win_b, thr_slow, thr_fast, cnt_min_w, cnt_max_w, cnt_min_b, cnt_max_b} = {4{16'bx, 16'bz}};
    {thr_lo, thr_hi, r_min, r_max, balance_min, balance_max} = {3{12'bx, 12'bz}};
    rst_n = 1'bx;
    start = 1'bz;
    #40 clock_known = 1'b1;
    repeat (3) @(posedge clk_ref);
    #1 rst_n = 1'b0;
    repeat (5) begin
      #1 count_unknown();
      @(posedge clk_ref);
    end
    check(outputs_known(), "outputs known during reset");
    check(outputs_idle() && done === 1'b0 && err === 1'b0 && skew == 2'd0 && speed == 2'd0 &&
          cnt_n == 16'd0 && cnt_p == 16'd0 && cnt_b == 16'd0, "outputs idle during reset");
    start = 1'b0;
    set_config(175, 200, 922, 1126, 150, 250);
    #1 rst_n = 1'b1;
    repeat (20) begin
      @(posedge clk_ref);
      #0.5 count_unknown();
    end
    check(outputs_known(), "outputs known after reset");
    check(outputs_idle() && done === 1'b0 && err === 1'b0, "outputs idle after reset");
    after_reset = 1'b1;

    // first run after reset with N stuck low: the counters leave reset on P
    set_directed();
    fault[0] = F_LOW;
    measure("stuck low N, first", 1, 0, 0);

    // every grid point in both modes against the model, then each mode's error cases
    model_points();
    mode_errors(FAST);
    mode_errors(PRODUCTION);
    set_directed();

    // window phase swept against DIV: both edges counted, so the sums can be odd
    set_config(100, 100, 922, 1126, 75, 125);
    jitter = 0.0;
    random_phase = 1'b0;
    x = 2.0 * 93.125 * T_REF * 100 / 1000.0;   // 74.5 edges
    low_sum = $floor(x);
    odd = 0;
    even = 0;
    for (int j = 0; j < 16; j++) begin
      set_rings(93.125, 93.125, 93.125);
      t_start[0] = T_START + j * 1000.0 / 93.125 / 16.0;
      measure($sformatf("phase sweep %0d", j), 0, 2, -1);
      check(cnt_n == low_sum || cnt_n == low_sum + 1, $sformatf("phase sweep %0d: cnt_n %0d, expected %0d or %0d", j, cnt_n, low_sum, low_sum + 1));
      if (cnt_n % 2) odd++;
      else even++;
    end
    check(odd > 0 && even > 0, $sformatf("phase sweep: %0d odd and %0d even sums, expected both", odd, even));
    set_directed();

    // dead falling-edge counter: every count halved and rise, fall far apart
    set_mode(FAST);
    set_point(extreme_point(FAST, 3, 1'b0));
    set_directed();
    judge_counts = 1'b0;
    force dut.fall_counter.count = 16'd0;
    measure("dead falling-edge counter", 1, 0, 0);
    release dut.fall_counter.count;

    // rising and falling counts apart by -2, +2 (err) and +1 (no err), set once both have closed
    for (int j = 0; j < 3; j++) begin
      difference = j == 0 ? 2 : j == 1 ? -2 : 1;
      set_config(175, 200, 922, 1126, 150, 250);
      set_rings(150.0, 150.0, 120.0);
      counts_apart(difference, $sformatf("rise - fall of %0d on P", difference));
    end
    judge_counts = 1'b1;

    // saturation: the sum past 65535, and each edge counter past 65535; always err
    set_config(40000, 1000, 2000, 2100, 100, 4000);
    set_rings(250.0, 125.0, 250.0);     // N: 40000 edges each, 80000 together
    measure("sum saturates", 1, 0, 0);
    check(cnt_n == 16'hffff, "saturated sum reads 65535");
    set_rings(500.0, 250.0, 250.0);     // N: 80000 edges each
    measure("edge counter saturates", 1, 0, 0);
    check(cnt_n == 16'hffff, "saturated edge counters read 65535");
    set_config(32760, 1000, 2000, 2100, 100, 4000);
    set_rings(250.0, 125.0, 250.0);     // cnt_n 65520, just short of saturation
    measure("large counts, cnt_n > 65500", 0, 2, 2);

    // zero window: err at once, no ring enabled
    set_config(0, 200, 922, 1126, 75, 125);
    measure("zero weighted window", 1, 0, 0);
    check(last_cycles <= 6, $sformatf("zero weighted window: done after %0d cycles", last_cycles));
    set_config(175, 0, 922, 1126, 75, 125);
    measure("zero balanced window", 1, 0, 0);
    check(last_cycles <= 6, $sformatf("zero balanced window: done after %0d cycles", last_cycles));

    // each ring's counts against its own bounds
    set_config(175, 200, 922, 1126, 150, 250);
    set_rings(150.0, 150.0, 120.0);     // counts 210, 210, 192
    set_bounds(100, 300, 150, 250, 512, 2048);
    measure("all counts inside their bounds", 0, 2, 2);
    set_bounds(100, 205, 150, 250, 512, 2048);
    measure("weighted counts over cnt_max_w", 1, 0, 0);
    set_bounds(215, 300, 150, 250, 512, 2048);
    measure("weighted counts under cnt_min_w", 1, 0, 0);
    set_bounds(100, 300, 195, 250, 512, 2048);
    measure("balanced count under cnt_min_b", 1, 0, 0);
    set_bounds(100, 300, 100, 185, 512, 2048);
    measure("balanced count over cnt_max_b", 1, 0, 0);
    set_rings(150.0, 150.0, 175.0);     // cnt_b 280: inside the weighted bounds, over the balanced
    set_bounds(100, 300, 150, 250, 512, 2048);
    measure("balanced count in weighted bounds only", 1, 0, 0);
    set_rings(150.0, 200.0, 120.0);     // cnt_n 210 inside, cnt_p 280 over
    set_bounds(100, 250, 150, 250, 512, 2048);
    measure("P over cnt_max_w", 1, 0, 0);

    // cnt_n / cnt_p against [r_min, r_max]
    set_config(175, 200, 700, 1400, 75, 125);
    set_rings(120.0, 180.0, 120.0);     // R 0.667
    set_bounds(1, 65535, 1, 65535, 717, 1400);
    measure("R under r_min", 1, 0, 0);
    set_rings(180.0, 120.0, 120.0);     // R 1.5
    set_bounds(1, 65535, 1, 65535, 700, 1500);
    measure("R over r_max", 1, 0, 0);
    set_rings(160.0, 160.0, 120.0);     // cnt_n = cnt_p up to +-1: R within 1.005 of 1
    set_bounds(1, 65535, 1, 65535, 1019, 1029);
    measure("R inside tight bounds", 0, 2, -1);

    // dead, stuck and stopped rings
    set_config(175, 200, 922, 1126, 150, 250);
    set_rings(180.0, 180.0, 120.0); fault[2] = F_HIGH;
    measure("stuck high B", 1, 0, 0);
    set_rings(180.0, 180.0, 120.0); fault[1] = F_STOP; t_stop = SETTLE * T_REF + 300.0;
    measure("stopped P mid-window", 1, 0, 0);
    set_rings(180.0, 180.0, 120.0); fault[0] = F_HIGH;
    measure("stuck high N", 1, 0, 0);
    set_rings(180.0, 180.0, 120.0); fault[2] = F_LOW;
    measure("stuck low B", 1, 0, 0);
    set_rings(180.0, 180.0, 120.0); fault[0] = F_STOP; t_stop = SETTLE * T_REF + 100.0;
    measure("stopped N mid-window", 1, 0, 0);
    set_rings(180.0, 180.0, 120.0);
    measure("normal after faults", 0, 2, 2);

    // thresholds the wrong way round: sf and slow take precedence
    set_config(175, 200, 1126, 922, 300, 100);
    set_rings(180.0, 180.0, 120.0);
    measure("thr_lo > thr_hi, thr_slow > thr_fast", 0, 1, 1);

    // counters crossing a nibble at the close: every nibble final when acknowledged
    set_config(1422, 1422, 922, 1126, 75, 125);
    for (int i = 0; i < 6; i++) begin
      set_rings(45.0, 45.0, 45.0);      // 255.96 edges each
      measure($sformatf("byte carry at the close %0d", i), 0, 2, -1);
    end
    set_config(255, 255, 922, 1126, 75, 125);
    for (int i = 0; i < 6; i++) begin
      set_rings(250.0, 250.0, 250.0);   // 255 edges each
      measure($sformatf("255 edges at the close %0d", i), 0, 2, -1);
    end

    // late rings: the window opens only once the counters are out of reset and have seen every
    // earlier close; a ring that starts too late times out before it
    set_config(175, 200, 922, 1126, 150, 250);
    reset_pulse();
    set_rings(45.0, 180.0, 120.0); fault[0] = F_LATE; t_start[0] = 40.0;
    measure("after reset, N late and slow", 0, 1, 2);
    set_rings(180.0, 45.0, 120.0); fault[0] = F_LOW; fault[1] = F_LATE; t_start[1] = 40.0;
    measure("N stuck, P late and slow", 1, 0, 0);
    set_rings(180.0, 180.0, 120.0); fault[0] = F_STOP; t_stop = SETTLE * T_REF + 300.0;
    fault[1] = F_LATE; t_start[1] = 40.0; div_mhz[1] = 45.0;
    measure("N stopped, P late and slow", 1, 0, 0);
    reset_pulse();
    set_rings(180.0, 180.0, 120.0); fault[0] = F_LATE; t_start[0] = 400.0;
    measure("after reset, N far too late", 1, 0, 0);
    set_rings(180.0, 180.0, 120.0);
    measure("normal after late rings", 0, 2, 2);

    // thresholds exactly at the counts' ratio: the compares are strict
    set_rings(200.0, 200.0, 125.0);     // cnt_n = cnt_p = 280, cnt_b = 200 (+-1)
    set_config(175, 200, 1024, 1024, 200, 200);
    measure("thresholds at the ratio", 0, -1, -1);

    // cnt_b / cnt_n against [balance_min, balance_max]
    set_config(175, 200, 922, 1126, 150, 250);
    set_rings(150.0, 150.0, 120.0);     // cnt_b / cnt_n = 192 / 210: 936 in Q2.10 (+-1 %)
    set_balance(900, 980);
    measure("balance inside its bounds", 0, 2, 2);
    set_balance(960, 2048);
    measure("balance under balance_min", 1, 0, 0);
    set_balance(512, 910);
    measure("balance over balance_max", 1, 0, 0);

    // balance bounds exactly at the counts' ratio: the compares are strict
    jitter = 0.0;
    random_phase = 1'b0;
    set_config(200, 200, 922, 1126, 150, 400);
    set_rings(160.0, 160.0, 160.0);     // cnt_n = cnt_b = 256
    set_balance(1024, 1024);
    measure("balance bounds at the ratio", -1, -1, -1);
    check(cnt_b == cnt_n && !err, $sformatf("balance bounds at the ratio: cnt_b %0d, cnt_n %0d, err %b", cnt_b, cnt_n, err));
    set_balance(1025, 1100);
    measure("balance_min just over the ratio", -1, -1, -1);
    check(cnt_b == cnt_n && err, $sformatf("balance_min just over the ratio: cnt_b %0d, cnt_n %0d, err %b", cnt_b, cnt_n, err));
    set_balance(900, 1023);
    measure("balance_max just under the ratio", -1, -1, -1);
    check(cnt_b == cnt_n && err, $sformatf("balance_max just under the ratio: cnt_b %0d, cnt_n %0d, err %b", cnt_b, cnt_n, err));
    set_directed();

    // the shortest windows: B's check waits for the balance bounds, done for the ratio compares
    set_config(1, 1, 922, 1126, 1, 3);
    set_rings(250.0, 250.0, 250.0);
    balance_waits = 0;
    measure("shortest windows", -1, -1, -1);
    check(balance_waits > 0, "shortest windows: B's check did not wait for its bounds");

    // random frequencies, windows and thresholds: codes against the compare on the counts
    for (int i = 0; i < 40; i++) begin
      w  = 50 + $unsigned($random(seed)) % 200;
      fp = 110.0 + 140.0 * urand();
      r  = 0.7 + 0.6 * urand();
      fn = fp * r;
      if (fn > 250.0) fn = 250.0;
      if (fn < 110.0) fn = 110.0;
      set_rings(fn, fp, 45.0 + 205.0 * urand());
      nw = 700 + $unsigned($random(seed)) % 400;
      np = nw + $unsigned($random(seed)) % 300;
      set_config(w, 50 + $unsigned($random(seed)) % 150, nw, np,
                 20 + $unsigned($random(seed)) % 100, 120 + $unsigned($random(seed)) % 200);
      measure($sformatf("random %0d", i), -1, -1, -1);
    end

    // near the thresholds: R within 0.3 % of thr_lo and thr_hi
    set_config(400, 200, 922, 1126, 150, 250);
    set_rings(200.0 * 922.0 / 1024.0 * 1.003, 200.0, 120.0); measure("just above thr_lo", 0, -1, 2);
    set_rings(200.0 * 922.0 / 1024.0 * 0.997, 200.0, 120.0); measure("just below thr_lo", 0, -1, 2);
    set_rings(200.0 * 1126.0 / 1024.0 * 1.003, 200.0, 120.0); measure("just above thr_hi", 0, -1, 2);
    set_rings(200.0 * 1126.0 / 1024.0 * 0.997, 200.0, 120.0); measure("just below thr_hi", 0, -1, 2);

    // large counts: the products' top bits
    set_config(15000, 500, 2000, 2100, 100, 4000);
    set_rings(250.0, 125.0, 250.0);     // R = 2.0: 2048 between 2000 and 2100
    measure("large counts, R = 2", 0, 2, 2);

    // start held high runs once; a start edge during a measurement is ignored
    set_config(175, 200, 922, 1126, 150, 250);
    set_rings(180.0, 180.0, 120.0);
    begin
      int n0;
      n0 = en_rises;
      @(negedge clk_ref) start = 1'b1;
      for (int n = 0; n < bound_cycles() + 100 && done !== 1'b0; n++) @(posedge clk_ref);
      for (int n = 0; n < bound_cycles() + 100 && done !== 1'b1; n++) @(posedge clk_ref);
      repeat (2 * bound_cycles()) @(posedge clk_ref);
      check(en_rises - n0 == 3 && done === 1'b1 && skew == 2'd2, "start held high: one measurement, done held");
      start = 1'b0;
      repeat (4) @(posedge clk_ref);
      n0 = en_rises;
      @(negedge clk_ref) start = 1'b1;
      @(negedge clk_ref) start = 1'b0;
      wait_enable(1, 1'b1, "start edge during a measurement");
      @(negedge clk_ref) start = 1'b1;
      @(negedge clk_ref) start = 1'b0;
      for (int n = 0; n < bound_cycles() + 100 && done !== 1'b1; n++) @(posedge clk_ref);
      repeat (bound_cycles()) @(posedge clk_ref);
      check(en_rises - n0 == 3 && done === 1'b1 && err === 1'b0 && skew == 2'd2, "start edge during a measurement ignored");
    end

    // reset during a measurement, then a normal run
    @(negedge clk_ref) start = 1'b1;
    @(negedge clk_ref) start = 1'b0;
    wait_enable(1, 1'b1, "reset mid-measurement");
    repeat (30) @(posedge clk_ref);
    #1 rst_n = 1'b0;
    #1;
    count_unknown();
    check(outputs_known() && outputs_idle() && done === 1'b0 && err === 1'b0, "reset mid-measurement: idle at once");
    repeat (3) @(posedge clk_ref);
    #1 rst_n = 1'b1;
    repeat (3) @(posedge clk_ref);
    count_unknown();
    check(outputs_known() && outputs_idle(), "reset mid-measurement: known after release");
    after_reset = 1'b1;
    set_rings(150.0, 187.5, 200.0);
    measure("after reset mid-measurement", 0, 1, 3);

    $display("normal_slack_min = %0d", worst_normal_slack);
    $display("%0d passed, %0d failed", passed, failed);
    $display("unknown_outputs = %0d", unknown_outputs());
    $display("failures = %0d", failed);
    $finish;
  end

endmodule
