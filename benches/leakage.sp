skewring disabled current, every ring disabled, hold high, no select
* taken from a settled transient: a failed operating point would silently become a transient one.
* beside it, each block's sum of off width x off current per um at ff, 1.89 V, 85 C (DR-8), from
* the netlists: pfet L 0.15 44 nA/um, L 0.18 2.2, L 0.20 0.12, two-stack L 0.15 1.1; nfet 0.04
.include ../ip/skewring.spice
.include ../benches/top_wires.spice

.param off_core_na = 75.97
.param off_bring_na = 53.35
.param off_mux_na = 0.80
.param off_prescaler_na = 3.06

Vdd  vdd  0 {vdd}
Vddb vddb 0 {vdd}
* the sums as sources, so that .control can print them; no current flows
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

xdut en_n en_p en_b sel_n sel_p sel_b hold div vdd 0 skewring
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
