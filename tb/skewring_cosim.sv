`timescale 1ns / 1ps
`include "skewring_thresholds.svh"

// The ports of a d_cosim model built by vlnggen come out reordered, so there is one input vector
// and one output vector. An ngspice instance lists a vector's bits MSB first:
//   acos [clk_ref rst_n start div] [en_n en_p en_b sel_n sel_p sel_b hold done err] model
module skewring_cosim (
  input  logic [3:0] i,  // {clk_ref, rst_n, start, div}
  output logic [8:0] o   // {en_n, en_p, en_b, sel_n, sel_p, sel_b, hold, done, err}
);

  logic        en_n, en_p, en_b, sel_n, sel_p, sel_b, hold, done, err;
  logic [1:0]  skew, speed;
  logic [15:0] cnt_n, cnt_p, cnt_b;

  // fast mode
  skewring_ctrl ctrl (
    .clk_ref     (i[3]),
    .rst_n       (i[2]),
    .start       (i[1]),
    .ring_clk    (i[0]),
    .win_w       (`SKEWRING_FAST_WIN_W),
    .win_b       (`SKEWRING_FAST_WIN_B),
    .thr_lo      (`SKEWRING_THR_LO),
    .thr_hi      (`SKEWRING_THR_HI),
    .thr_slow    (`SKEWRING_FAST_THR_SLOW),
    .thr_fast    (`SKEWRING_FAST_THR_FAST),
    .cnt_min_w   (`SKEWRING_FAST_CNT_MIN_W),
    .cnt_max_w   (`SKEWRING_FAST_CNT_MAX_W),
    .cnt_min_b   (`SKEWRING_FAST_CNT_MIN_B),
    .cnt_max_b   (`SKEWRING_FAST_CNT_MAX_B),
    .r_min       (`SKEWRING_R_MIN),
    .r_max       (`SKEWRING_R_MAX),
    .balance_min (`SKEWRING_FAST_BALANCE_MIN),
    .balance_max (`SKEWRING_FAST_BALANCE_MAX),
    .en_n, .en_p, .en_b, .sel_n, .sel_p, .sel_b, .hold,
    .skew, .speed, .cnt_n, .cnt_p, .cnt_b, .done, .err
  );

  assign o = {en_n, en_p, en_b, sel_n, sel_p, sel_b, hold, done, err};

  // an event control in an initial block needs the timing scheduler (--timing); the time of done
  // is taken from the simulation, since $realtime does not follow ngspice's time here
  initial begin
    @(posedge done);
    $display("cnt_n = %0d", cnt_n);
    $display("cnt_p = %0d", cnt_p);
    $display("cnt_b = %0d", cnt_b);
    $display("skew = %0d", skew);
    $display("speed = %0d", speed);
    $display("err = %0d", err);
    $fflush();
  end

endmodule
