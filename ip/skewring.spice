.subckt skewring EN_N EN_P EN_B SEL_N SEL_P SEL_B HOLD DIV VDD VSS
xcore  EN_N EN_P OUT_N OUT_P VDD VSS skewring_core
xbring EN_B OUT_B VDD VSS skewring_bring
xmux   OUT_N OUT_P OUT_B SEL_N SEL_P SEL_B MUXO VDD VSS skewring_mux
xpre   MUXO HOLD DIV VDD VSS skewring_prescaler

* wires between blocks, 0.1 fF/um: taps about 30 um to the mux, mux 10 um to the prescaler
Cw_out_n OUT_N VSS 3f
Cw_out_p OUT_P VSS 3f
Cw_out_b OUT_B VSS 3f
Cw_muxo  MUXO  VSS 1f
.ends skewring
