skewring prescaler dividing by 4, clocked through the drawn mux, at 150 and 600 MHz
* the clock runs from the start; HOLD falls after 8 input periods; after 4 more periods every
* window of 4 periods must hold one rising and one falling DIV edge (4 windows), and DIV must
* not move at all while HOLD is high

.param period=6.6667n
.param release={8*period}

Vdd vdd 0 {vdd}

* the N input driven by a tap inverter of the rings' size from a pulse with 100 ps edges; the
* pulse falls a quarter period in, so the mux input rises then
Vsrc src 0 PULSE({vdd} 0 {period/4} 100p 100p {period/2-100p} {period})
xtap_p in_n src vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.285 pd=2.57 as=0.285 ps=2.57
xtap_n in_n src 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.1425 pd=1.57 as=0.1425 ps=1.57

* the drawn mux with the N input selected, the other inputs low and unselected
Vsel_n sel_n 0 {vdd}
xmux in_n 0 0 0 sel_n 0 0 0 clk vdd 0 skewring_mux

* the drawn macro's wires: the N tap to the mux, the mux to the prescaler, HOLD and DIV to the pins
.include ../benches/wires.spice
Cw_in_n in_n 0 {wire_out_n}
Cw_clk clk 0 {wire_muxo}

* HOLD through a kit buffer, as the logic drives it
Vhold hold_s 0 PWL(0 {vdd} {release} {vdd} {release+100p} 0)
Xbhold hold_s 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
Cw_hold hold 0 {wire_hold}

xdut clk hold div vdd 0 skewring_prescaler
* the counter's input buffer
Xload div 0 0 vdd vdd div_q sky130_fd_sc_hd__buf_1
Cw_div div 0 {wire_div}

.control
set num_threads=1
save v(div) v(vdd)
let errors = vector(2)
let k = 0
foreach frequency 150e6 600e6
  let per = 1/$frequency
  alterparam period=$&per
  reset
  let stop = 28.5*per
  tran 5p $&stop 0 5p

  * DIV edges as steps of the sampled level across half the supply
  let half = v(vdd)[0]/2
  let n = length(time)
  let high = v(div) gt half
  let rising = high[1,n-1] gt high[0,n-2]
  let falling = high[1,n-1] lt high[0,n-2]
  let t = time[1,n-1]

  * held: no edge from the start to the release of HOLD
  let held = (t le 8*per)
  let held_edges = mean((rising + falling)*held)*length(t)

  * running: windows of 4 periods from one source rising edge, 4 periods after the release
  let wrong = held_edges
  let w = 0
  while w < 4
    let start = (12 + 4*w + 0.25)*per
    let inside = (t gt start) and (t le start + 4*per)
    let rises = mean(rising*inside)*length(t)
    let falls = mean(falling*inside)*length(t)
    let wrong = wrong + abs(rises - 1) + abs(falls - 1)
    let w = w + 1
  end
  let errors[k] = wrong
  let k = k + 1
end
let errors_150 = errors[0]
let errors_600 = errors[1]
let divide_errors = errors[0] + errors[1]
print errors_150 errors_600
print divide_errors
.endc
.end
