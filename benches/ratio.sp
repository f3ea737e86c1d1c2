OSS-Skewring ratio: f_N and f_P of the matched core through the output mux, and R = f_N/f_P
* The matched core drives the mux as in the analog top: each tap through about 3 fF of wire to
* its transmission gate. The mux output is loaded as the prescaler loads it: the prescaler's
* clock-input inverter (pfet 1.0 um, nfet 0.5 um, L 0.15 um) and 1 fF of wire.
* First run: SEL_N rises at 0.5 ns, EN_N at 1 ns (PULSE sources, 100 ps edges, to vdd).
* Second run: the sources are altered so that SEL_P and EN_P rise instead; the circuit and its
* mismatch sample stay the same across the two runs.
* Each ring's frequency is taken at the mux output, rising edge to rising edge at vdd/2, over
* the 6 periods that start at the first rising edge 6 ns after the start, 5 ns after the enable
* (7 periods last under 25 ns at the slowest grid point, ss, 1.71 V, -20 C, f_P near 0.29 GHz).
* tran step and tmax 2 ps. Measured at tt, 1.80 V, 27 C (schematic, nominal devices):
*   tmax 2 ps: f_n = 414.571 MHz, f_p = 402.456 MHz, r = 1.030103
*   tmax 1 ps: f_n = 414.601 MHz, f_p = 402.481 MHz, r = 1.030115   (r moved +0.001 %)
* Prints f_n and f_p (Hz) and r.

Vdd vdd 0 {vdd}
Vsel_n sel_n 0 PULSE(0 {vdd} 0.5n 100p 100p 1 2)
Vsel_p sel_p 0 PULSE(0 0 0.5n 100p 100p 1 2)
Vsel_b sel_b 0 0
Ven_n  en_n  0 PULSE(0 {vdd} 1n 100p 100p 1 2)
Ven_p  en_p  0 PULSE(0 0 1n 100p 100p 1 2)

xcore en_n en_p out_n out_p vdd 0 skewring_core
Cw_out_n out_n 0 3f
Cw_out_p out_p 0 3f
* the balanced ring's mux input, stopped: low
xmux out_n out_p 0 sel_n sel_p sel_b muxo vdd 0 skewring_mux
* the prescaler's clock input and 1 fF of wire
xlp ckb muxo vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xln ckb muxo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
Cw_muxo muxo 0 1f
Cw_ckb ckb 0 0.5f

.control
set num_threads=1
save v(muxo) v(vdd)
tran 2p 32n 0 2p
let vs = v(vdd)[0]
let vh = vs/2
meas tran tn1 when v(muxo)=$&vh rise=1 td=6n
meas tran tn2 when v(muxo)=$&vh rise=7 td=6n
let f_n = 6/(tn2 - tn1)
* the next run opens a new plot: carry f_n across as a variable
set f_n_run1 = $&f_n
alter @vsel_n[pulse] = [ 0 0 0.5n 100p 100p 1 2 ]
alter @ven_n[pulse] = [ 0 0 1n 100p 100p 1 2 ]
alter @vsel_p[pulse] = [ 0 $&vs 0.5n 100p 100p 1 2 ]
alter @ven_p[pulse] = [ 0 $&vs 1n 100p 100p 1 2 ]
tran 2p 32n 0 2p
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
