// d_cosim wrapper of skewring_ctrl for ngspice, compiled by Verilator (ngspice vlnggen).
// One input vector and one output vector, since vlnggen orders the ports its own way.
// An ngspice instance lists a vector's bits MSB first:
//   acos [clk_ref rst_n start div] [en_n en_p en_b sel_n sel_p sel_b hold done err] model
// Windows, thresholds and bounds are the committed values in skewring_thresholds.svh.
// When done first rises, prints the counts, the codes, err and the time (ns) as
// `name = number` lines. Build with --timing.

`timescale 1ns / 1ps
`include "skewring_thresholds.svh"

module skewring_cosim (
  input  logic [3:0] i,  // {clk_ref, rst_n, start, div}
  output logic [8:0] o   // {en_n, en_p, en_b, sel_n, sel_p, sel_b, hold, done, err}
);

  logic        en_n, en_p, en_b, sel_n, sel_p, sel_b, hold, done, err;
  logic [1:0]  skew, speed;
  logic [15:0] cnt_n, cnt_p, cnt_b;

  skewring_ctrl u_ctrl (
    .clk_ref  (i[3]),
    .rst_n    (i[2]),
    .start    (i[1]),
    .ring_clk (i[0]),
    .win_w    (16'(`SKEWRING_WIN_W)),
    .win_b    (16'(`SKEWRING_WIN_B)),
    .thr_lo   (12'(`SKEWRING_THR_LO)),
    .thr_hi   (12'(`SKEWRING_THR_HI)),
    .thr_slow (16'(`SKEWRING_THR_SLOW)),
    .thr_fast (16'(`SKEWRING_THR_FAST)),
    .cnt_min  (16'(`SKEWRING_CNT_MIN)),
    .cnt_max  (16'(`SKEWRING_CNT_MAX)),
    .en_n, .en_p, .en_b, .sel_n, .sel_p, .sel_b, .hold,
    .skew, .speed, .cnt_n, .cnt_p, .cnt_b, .done, .err
  );

  assign o = {en_n, en_p, en_b, sel_n, sel_p, sel_b, hold, done, err};

  // Once, at the first rising edge of done. An event control in an initial block needs the
  // timing scheduler (--timing), which also keeps $realtime on ngspice's time.
  initial begin
    @(posedge done);
    $display("cnt_n = %0d", cnt_n);
    $display("cnt_p = %0d", cnt_p);
    $display("cnt_b = %0d", cnt_b);
    $display("skew = %0d", skew);
    $display("speed = %0d", speed);
    $display("err = %0d", err);
    $display("done_ns = %0.3f", $realtime);
    $fflush();
  end

endmodule
