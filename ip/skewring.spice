.subckt skewring EN_N EN_P EN_B SEL_N SEL_P SEL_B HOLD DIV VDD VSS
xcore  EN_N EN_P OUT_N OUT_P VDD VSS skewring_core
xbring EN_B OUT_B VDD VSS skewring_bring
* the fourth input waits for the reference ring: input and select tied low
xmux   OUT_N OUT_P OUT_B VSS SEL_N SEL_P SEL_B VSS MUXO VDD VSS skewring_mux
xpre   MUXO HOLD DIV VDD VSS skewring_prescaler
.ends skewring
