OSS-Skewring disabled current: every ring disabled, HOLD high, no select
* The control pins are held at their idle levels by PWL sources through kit buf_2 cells on the
* bench supply VDDB, so VDD carries the IP's current alone; DIV drives a kit buf_1 on VDDB.
* The current is taken from a settled transient (a failed operating point would silently start
* from a transient one): 200 ns, averaged over the last 50 ns. Prints disabled_ua (uA, positive).
*
* Beside it, the sum of off width x off current per um over each block's off devices in the
* stopped state, counted by hand from the netlists in ip/ (devices whose drain and source sit at
* the same level are left out). Off current per um of width at ff, 1.89 V, 85 C, measured on
* single kit devices (architecture, Leakage; review finding DR-8): pfet_01v8 L 0.15 um 44 nA,
* L 0.18 um 2.2 nA, L 0.20 um 0.12 nA; two stacked pfet at L 0.15 um 1.1 nA; nfet_01v8 0.04 nA.
*   core, N-ring: 10 pull-ups 6.5 um L 0.20 (65 um, 7.80 nA); tap pfet 1 um L 0.20 (0.12 nA);
*         nfet 10 two-stacks of 8 x 0.42 um + NAND stack (37 um, 1.48 nA)            = 9.40 nA
*   core, P-ring: 10 two-stacked pull-ups of 10 x 0.42 um L 0.15 (42 um, 46.2 nA); tap pfet
*         1 um L 0.20 (0.12 nA); nfet 10 x 3 um + NAND stack 6 um (36 um, 1.44 nA)   = 47.76 nA
*   balanced ring: 20 pull-ups 1.2 um L 0.18 (24 um, 52.8 nA); nfet 20 x 0.6 um + NAND stack
*         1.2 um + tap 0.5 um (13.7 um, 0.55 nA)                                     = 53.35 nA
*   mux: 3 TG pfets 1 um + buffer pfet 2 um, L 0.20 (5 um, 0.60 nA); nfet 3 select inverters
*         0.42 um + 3 TG 1 um + buffer 0.75 um (5.01 um, 0.20 nA)                    = 0.80 nA
*   prescaler: 2 output pull-ups 1.5 um + 2 buffer pfets 1 um, L 0.20 (5 um, 0.60 nA); clock
*         gate two-stack 2 um L 0.15 (2.2 nA); nfet 6.54 um (0.26 nA)                = 3.06 nA
.include ../ip/skewring.spice

.param off_core_na = 57.16
.param off_bring_na = 53.35
.param off_mux_na = 0.80
.param off_prescaler_na = 3.06

Vdd  vdd  0 {vdd}
Vddb vddb 0 {vdd}
* Book-keeping sources for the hand sums, so .control can print them (no current flows).
Voff_core off_core 0 {off_core_na}
Voff_bring off_bring 0 {off_bring_na}
Voff_mux off_mux 0 {off_mux_na}
Voff_pre off_pre 0 {off_prescaler_na}

Vsel_n sel_n_s 0 PWL(0 0 200n 0)
Vsel_p sel_p_s 0 PWL(0 0 200n 0)
Vsel_b sel_b_s 0 PWL(0 0 200n 0)
Ven_n  en_n_s  0 PWL(0 0 200n 0)
Ven_p  en_p_s  0 PWL(0 0 200n 0)
Ven_b  en_b_s  0 PWL(0 0 200n 0)
Vhold  hold_s  0 PWL(0 {vdd} 200n {vdd})
Xbsel_n sel_n_s 0 0 vddb vddb sel_n sky130_fd_sc_hd__buf_2
Xbsel_p sel_p_s 0 0 vddb vddb sel_p sky130_fd_sc_hd__buf_2
Xbsel_b sel_b_s 0 0 vddb vddb sel_b sky130_fd_sc_hd__buf_2
Xben_n  en_n_s  0 0 vddb vddb en_n  sky130_fd_sc_hd__buf_2
Xben_p  en_p_s  0 0 vddb vddb en_p  sky130_fd_sc_hd__buf_2
Xben_b  en_b_s  0 0 vddb vddb en_b  sky130_fd_sc_hd__buf_2
Xbhold  hold_s  0 0 vddb vddb hold  sky130_fd_sc_hd__buf_2

xip en_n en_p en_b sel_n sel_p sel_b hold div vdd 0 skewring
Xload div 0 0 vddb vddb div_q sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save i(vdd) v(off_core) v(off_bring) v(off_mux) v(off_pre)
tran 100p 200n 0 100p
meas tran iavg avg i(vdd) from=150n to=200n
let disabled_ua = -iavg*1e6
let off_core_na = v(off_core)[0]
let off_bring_na = v(off_bring)[0]
let off_mux_na = v(off_mux)[0]
let off_prescaler_na = v(off_pre)[0]
let sum_off_ua = (off_core_na + off_bring_na + off_mux_na + off_prescaler_na)/1000
print disabled_ua
print sum_off_ua
print off_core_na off_bring_na off_mux_na off_prescaler_na
.endc
.end
