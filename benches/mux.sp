OSS-Skewring mux: edges lost or added at the output, each input selected in turn, then none

Vdd vdd 0 {vdd}

* each input from a tap inverter of the rings' size, driven by a pulse with 100 ps edges
Vsrc_n src_n 0 PULSE(0 {vdd} 0 100p 100p 3.23n 6.667n)
Vsrc_p src_p 0 PULSE(0 {vdd} 0 100p 100p 3.23n 6.667n)
Vsrc_b src_b 0 PULSE(0 {vdd} 0 100p 100p 3.23n 6.667n)
Vsrc_r src_r 0 PULSE(0 {vdd} 0 100p 100p 3.23n 6.667n)
xtap_n_p in_n src_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.285 pd=2.57 as=0.285 ps=2.57
xtap_n_n in_n src_n 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.1425 pd=1.57 as=0.1425 ps=1.57
xtap_p_p in_p src_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.285 pd=2.57 as=0.285 ps=2.57
xtap_p_n in_p src_p 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.1425 pd=1.57 as=0.1425 ps=1.57
xtap_b_p in_b src_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.285 pd=2.57 as=0.285 ps=2.57
xtap_b_n in_b src_b 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.1425 pd=1.57 as=0.1425 ps=1.57
xtap_r_p in_r src_r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.285 pd=2.57 as=0.285 ps=2.57
xtap_r_n in_r src_r 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.1425 pd=1.57 as=0.1425 ps=1.57

* selects low until the run sets one
Vsel_n sel_n 0 PULSE(0 0 1n 100p 100p 1 2)
Vsel_p sel_p 0 PULSE(0 0 1n 100p 100p 1 2)
Vsel_b sel_b 0 PULSE(0 0 1n 100p 100p 1 2)
Vsel_r sel_r 0 PULSE(0 0 1n 100p 100p 1 2)

xmux in_n in_p in_b in_r sel_n sel_p sel_b sel_r out vdd 0 skewring_mux

* the drawn macro's wires: taps to the mux (the fourth as the balanced ring's), the mux to the prescaler
.include ../benches/wires.spice
Cw_in_n in_n 0 {wire_out_n}
Cw_in_p in_p 0 {wire_out_p}
Cw_in_b in_b 0 {wire_out_b}
Cw_in_r in_r 0 {wire_out_b}
Cw_out out 0 {wire_muxo}

* the drawn prescaler as the output's load, HOLD low so that it divides, DIV into the counter's
* input buffer
xload out 0 div vdd 0 skewring_prescaler
xdivload div 0 0 vdd vdd div_q sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(out) v(vdd)
op
let level = v(vdd)
set vs = "$&level"
set wrong = 0

* the selected input at 150 MHz with the others at 600 MHz, then the reverse; a window of 4
* (150 MHz) or 12 (600 MHz) edges. The output follows an input edge by 0.19 to 0.64 ns over the
* corners, so the window's ends, a quarter period plus 0.4 ns after an input edge, are 0.35 ns or
* more from every output edge
foreach selected n p b r
  foreach period 6.6667e-9 1.6667e-9
    let period = $period
    let other = 8.3334e-9 - period
    let high = period/2 - 100p
    let other_high = other/2 - 100p
    let count = 12 - 8*(period gt 5n)
    foreach input n p b r
      alter @vsrc_{$input}[pulse] = [ 0 $vs 0 100p 100p $&other_high $&other ]
      alter @vsel_{$input}[pulse] = [ 0 0 1n 100p 100p 1 2 ]
    end
    alter @vsrc_{$selected}[pulse] = [ 0 $vs 0 100p 100p $&high $&period ]
    alter @vsel_{$selected}[pulse] = [ 0 $vs 1n 100p 100p 1 2 ]
    let start = ceil(3n/(period/2))*period/2 + period/4 + 0.4n
    let stop = start + count*period/2
    let end = stop + 0.3n
    set start = "$&start"
    set stop = "$&stop"
    set end = "$&end"
    set count = "$&count"
    tran 10p $end 0 10p
    let above = v(out) gt $vs/2
    let points = length(above)
    let change = abs(above[1,points-1] - above[0,points-2])
    let later = time[1,points-1]
    let inside = (later ge $start) & (later le $stop)
    let edges = mean(change*inside)*length(change)
    let wrong = $wrong + abs(edges - $count)
    set wrong = "$&wrong"
    echo selected $selected, period $period: edges $&edges of $count
  end
end

* no input selected, all four running in phase at 600 MHz and then at 150 MHz: no edge at all
foreach input n p b r
  alter @vsel_{$input}[pulse] = [ 0 0 1n 100p 100p 1 2 ]
end
foreach period 1.6667e-9 6.6667e-9
  let period = $period
  let high = period/2 - 100p
  foreach input n p b r
    alter @vsrc_{$input}[pulse] = [ 0 $vs 0 100p 100p $&high $&period ]
  end
  tran 10p 16n 0 10p
  let above = v(out) gt $vs/2
  let points = length(above)
  let change = abs(above[1,points-1] - above[0,points-2])
  let later = time[1,points-1]
  let inside = later ge 3n
  let edges = mean(change*inside)*length(change)
  let wrong = $wrong + edges
  set wrong = "$&wrong"
  echo none selected, period $period: edges $&edges of 0
end

let edges_wrong = $wrong
print edges_wrong
.endc
.end
