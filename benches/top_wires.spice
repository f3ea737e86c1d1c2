* the drawn macro's wires (benches/wires.spice) on the analog top `xdut` of a deck that names the
* top's ports as the top does, each lumped to ground
Cw_out_n xdut.out_n 0 {wire_out_n}
Cw_out_p xdut.out_p 0 {wire_out_p}
Cw_out_b xdut.out_b 0 {wire_out_b}
Cw_muxo  xdut.muxo  0 {wire_muxo}
Cw_en_n  en_n  0 {wire_en_n}
Cw_en_p  en_p  0 {wire_en_p}
Cw_en_b  en_b  0 {wire_en_b}
Cw_sel_n sel_n 0 {wire_sel_n}
Cw_sel_p sel_p 0 {wire_sel_p}
Cw_sel_b sel_b 0 {wire_sel_b}
Cw_hold  hold  0 {wire_hold}
Cw_div   div   0 {wire_div}
