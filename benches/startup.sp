skewring start-up, each ring's period at the mux output to 1 % of its final value
.include ../ip/skewring.spice
.include ../benches/wires.spice
.include ../benches/top_wires.spice

* ring 1 n-weighted, 2 p-weighted, 3 balanced
.param ring=1
.param on_n={ring == 1 ? vdd : 0}
.param on_p={ring == 2 ? vdd : 0}
.param on_b={ring == 3 ? vdd : 0}

Vdd  vdd  0 {vdd}
Vddb vddb 0 {vdd}
.option bypass=1 klu

Vsel_n sel_n_s 0 PWL(0 0 1n 0 1.1n {on_n})
Vsel_p sel_p_s 0 PWL(0 0 1n 0 1.1n {on_p})
Vsel_b sel_b_s 0 PWL(0 0 1n 0 1.1n {on_b})
Ven_n  en_n_s  0 PWL(0 0 2n 0 2.1n {on_n})
Ven_p  en_p_s  0 PWL(0 0 2n 0 2.1n {on_p})
Ven_b  en_b_s  0 PWL(0 0 2n 0 2.1n {on_b})
Vhold  hold_s  0 PWL(0 {vdd} 2n {vdd} 2.1n 0)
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
save v(xdut.muxo) v(en_n) v(en_p) v(en_b) v(vddb)
let st = vector(3)
let fr = vector(3)
let k = 0
foreach r 1 2 3
  alterparam ring=$r
  reset
  * 2 ns + 22 ns + five periods of up to 4.7 ns (the slowest ring, at ss, 1.71 V, -20 C); the
  * final period is taken from four periods 22 ns after the enable, past the 20 ns that the row allows
  tran 5p 50n 0 5p
  let vh = v(vddb)[0]/2
  if $r = 1
    meas tran ten when v(en_n)=$&vh rise=1
  end
  if $r = 2
    meas tran ten when v(en_p)=$&vh rise=1
  end
  if $r = 3
    meas tran ten when v(en_b)=$&vh rise=1
  end
  let tref = ten + 22n
  meas tran tf0 when v(xdut.muxo)=$&vh rise=1 td=$&tref
  meas tran tf4 when v(xdut.muxo)=$&vh rise=5 td=$&tref
  let pfin = (tf4 - tf0)/4
  let j = 1
  meas tran ta when v(xdut.muxo)=$&vh rise=1 td=$&ten
  let settle = ta - ten
  let tprev = ta
  while tprev < tref
    let j = j + 1
    meas tran tb when v(xdut.muxo)=$&vh rise=$&j td=$&ten
    if abs((tb - tprev)/pfin - 1) > 0.01
      let settle = tb - ten
    end
    let tprev = tb
  end
  let st[k] = settle*1e9
  let fr[k] = 1e-9/pfin
  let k = k + 1
end
let settle_n_ns = st[0]
let settle_p_ns = st[1]
let settle_b_ns = st[2]
let f_n_ghz = fr[0]
let f_p_ghz = fr[1]
let f_b_ghz = fr[2]
let settle_ns = vecmax(st)
print settle_n_ns settle_p_ns settle_b_ns
print f_n_ghz f_p_ghz f_b_ghz
print settle_ns
.endc
.end
