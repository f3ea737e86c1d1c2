OSS-Skewring ratio: f_N and f_P of the matched core through the output mux, and R = f_N/f_P

Vdd vdd 0 {vdd}
.option bypass=1 klu
Vsel_n sel_n 0 PULSE(0 {vdd} 0.5n 100p 100p 1 2)
Vsel_p sel_p 0 PULSE(0 0 0.5n 100p 100p 1 2)
Vsel_b sel_b 0 0
Ven_n  en_n  0 PULSE(0 {vdd} 1n 100p 100p 1 2)
Ven_p  en_p  0 PULSE(0 0 1n 100p 100p 1 2)

xcore en_n en_p out_n out_p vdd 0 skewring_core
* the drawn macro's tap wires
.include ../benches/wires.spice
Cw_out_n out_n 0 {wire_out_n}
Cw_out_p out_p 0 {wire_out_p}
* the balanced and reference rings' mux inputs, stopped: low
xmux out_n out_p 0 0 sel_n sel_p sel_b 0 muxo vdd 0 skewring_mux
* the drawn prescaler dividing, HOLD low, DIV into the counter's input buffer, and the macro's
* wires to them
xpre muxo 0 div vdd 0 skewring_prescaler
xdivload div 0 0 vdd vdd div_q sky130_fd_sc_hd__buf_1
Cw_muxo muxo 0 {wire_muxo}
Cw_div div 0 {wire_div}

.control
set num_threads=1
save v(muxo) v(vdd)
* seven rises after 6 ns: 30 ns for the P-ring at tt (293 MHz), the corner of the row's samples
tran 5p 32n 0 5p
let vs = v(vdd)[0]
let vh = vs/2
meas tran tn1 when v(muxo)=$&vh rise=1 td=6n
meas tran tn2 when v(muxo)=$&vh rise=7 td=6n
let f_n = 6/(tn2 - tn1)
* the next run opens a new plot: carry f_n across as a variable
set f_n_run1 = $&f_n
* P ring next, on the same mismatch sample
alter @vsel_n[pulse] = [ 0 0 0.5n 100p 100p 1 2 ]
alter @ven_n[pulse] = [ 0 0 1n 100p 100p 1 2 ]
alter @vsel_p[pulse] = [ 0 $&vs 0.5n 100p 100p 1 2 ]
alter @ven_p[pulse] = [ 0 $&vs 1n 100p 100p 1 2 ]
tran 5p 32n 0 5p
let vh = v(vdd)[0]/2
meas tran tp1 when v(muxo)=$&vh rise=1 td=6n
meas tran tp2 when v(muxo)=$&vh rise=7 td=6n
let f_p = 6/(tp2 - tp1)
let f_n = $f_n_run1
let r = f_n/f_p
print f_n
print f_p
print r
.endc
.end
