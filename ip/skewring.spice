* OSS-Skewring analog top: matched core, balanced ring, TG mux and TSPC divide-by-4.
* Defines the top only and includes no block: a deck includes this file and the sign-off
* tool supplies the leaf blocks (schematic or extracted) that it reaches.
*
* EN_N EN_P EN_B  ring enables, active high (NAND stage 0 of each ring)
* SEL_N SEL_P SEL_B  one-hot mux selects, active high; none selected pulls the mux node low
* HOLD  prescaler hold, active high: every dynamic node static, divider in a known state
* DIV   mux output divided by 4, to the counter
.subckt skewring EN_N EN_P EN_B SEL_N SEL_P SEL_B HOLD DIV VDD VSS
xcore  EN_N EN_P OUT_N OUT_P VDD VSS skewring_core
xbring EN_B OUT_B VDD VSS skewring_bring
xmux   OUT_N OUT_P OUT_B SEL_N SEL_P SEL_B MUXO VDD VSS skewring_mux
xpre   MUXO HOLD DIV VDD VSS skewring_prescaler
* Wires between blocks (0.1 fF/um estimate): the core and balanced-ring taps run about 30 um
* to the mux, the mux output about 10 um to the prescaler.
Cw_out_n OUT_N VSS 3f
Cw_out_p OUT_P VSS 3f
Cw_out_b OUT_B VSS 3f
Cw_muxo  MUXO  VSS 1f
.ends skewring
