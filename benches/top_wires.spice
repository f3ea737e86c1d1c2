* wires between the blocks of the analog top `xdut`, estimated at 0.1 fF/um until the top is
* drawn: taps about 30 um to the mux, mux 10 um to the prescaler
Cw_out_n xdut.out_n 0 3f
Cw_out_p xdut.out_p 0 3f
Cw_out_b xdut.out_b 0 3f
Cw_muxo  xdut.muxo  0 1f
