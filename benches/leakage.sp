skewring disabled current, every ring disabled, hold high, no select
* taken from a settled transient: a failed operating point would silently become a transient one
.include ../ip/skewring.spice
.include ../benches/wires.spice
.include ../benches/top_wires.spice

Vdd  vdd  0 {vdd}
Vddb vddb 0 {vdd}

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
save i(vdd)
tran 100p 200n 0 100p
meas tran iavg avg i(vdd) from=150n to=200n
let disabled_ua = -iavg*1e6
print disabled_ua
.endc
.end
