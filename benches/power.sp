skewring active power, each ring with the mux and prescaler running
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

* select at 1 ns, enable and hold release at 2 ns, through kit buffers on the bench supply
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
* counter input buffer
Xload div 0 0 vddb vddb div_q sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(div) v(vddb) i(vdd)
let pw = vector(3)*0
let k = 0
let dead = 0
foreach r 1 2 3
  * the previous ring's plot and measures gone, so none of them can stand in for this ring's
  destroy all
  alterparam ring=$r
  reset
  tran 8p 45n 0 8p
  let vh = v(vddb)[0]/2
  let vs = v(vddb)[0]

  * DIV's first rise follows the release of HOLD; the second and third bound a whole period
  let n = length(time)
  let high = v(div) gt vh
  let rises = mean(high[1,n-1] gt high[0,n-2])*(n-1)
  if rises < 3
    echo "ring $r: DIV rose $&rises times, fewer than the 3 that a whole period needs"
    let dead = dead + 1
  else
    meas tran ta when v(div)=$&vh rise=2
    meas tran tb when v(div)=$&vh rise=3
    meas tran iavg avg i(vdd) from=$&ta to=$&tb
    let pw[k] = -iavg*vs*1e3
  end
  let k = k + 1
end

* no figure while a ring has not run, so the row fails as not measured; an ngspice error here
* would count as a bench that could not run, not as a failure of the circuit
if dead = 0
  let p_n_mw = pw[0]
  let p_p_mw = pw[1]
  let p_b_mw = pw[2]
  let active_mw = vecmax(pw)
  print p_n_mw p_p_mw p_b_mw
  print active_mw
end
.endc
.end
