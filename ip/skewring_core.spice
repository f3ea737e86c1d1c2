* N-ring inverter: 9 fingers of two stacked nfet pull down, a two-finger pfet pulls up.
* Junction areas and perimeters are the drawn ones, per finger.
.subckt skewring_ninv IN OUT VDD VSS
XP  OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.75 l=0.2 ad=0.385 pd=3.03 as=0.78375 ps=6.07 m=2 mult=2
* ^ wide fingers keep its skew shift small; off while stopped, so L 0.20
XN1 OUT IN X   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.0588 ps=0.7 m=9 mult=9
XN2 X   IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.7 as=0.1197 ps=1.41 m=9 mult=9
* ^ narrow short fingers carry the skew; their count sets the ring's mismatch.
* m and mult are both the finger count, so the kit draws the mismatch of their mean.
.ends skewring_ninv

* N-ring NAND enable: EN on the bottom of each stack finger, and a pfet that holds OUT high
* while stopped
.subckt skewring_nnand EN IN OUT VDD VSS
XP  OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.75 l=0.2 ad=0.385 pd=3.03 as=0.78375 ps=6.07 m=2 mult=2
XPE OUT EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.1197 ps=1.41
* ^ minimum size: on while stopped, off and a small load while running
XN1 OUT IN X   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.0588 ps=0.7 m=9 mult=9
XN2 X   EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.7 as=0.1197 ps=1.41 m=9 mult=9
.ends skewring_nnand

* P-ring inverter: 14 fingers of two stacked pfet pull up, a two-finger nfet pulls down
.subckt skewring_pinv IN OUT VDD VSS
XN  OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=2.9 l=0.25 ad=0.406 pd=3.18 as=0.8265 ps=6.37 m=2 mult=2
* ^ L 0.25 slows this nfet with temperature, which offsets the stacked pfets
XP1 X   IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.7 as=0.1197 ps=1.41 m=14 mult=14
XP2 OUT IN X   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 m=14 mult=14
* ^ narrow short fingers carry the skew; pfet mismatch does not grow with narrowness
.ends skewring_pinv

* P-ring NAND enable: the inverter's stacked pull-up, EN on a parallel pfet, and a pull-down
* stack (IN above EN) at twice the inverter's nfet width
.subckt skewring_pnand EN IN OUT VDD VSS
XPE OUT EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1197 pd=1.41 as=0.1197 ps=1.41
* ^ minimum size: on while stopped, off and a small load while running
XP1 X   IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.7 as=0.1197 ps=1.41 m=14 mult=14
XP2 OUT IN X   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 m=14 mult=14
XN1 OUT IN Y   VSS sky130_fd_pr__nfet_01v8 w=2.9 l=0.25 ad=0.406 pd=3.18 as=0.406 ps=3.18 m=4 mult=4
XN2 Y   EN VSS VSS sky130_fd_pr__nfet_01v8 w=2.9 l=0.25 ad=0.406 pd=3.18 as=0.8265 ps=6.37 m=4 mult=4
* ^ two in series at twice the width pull down about as hard as the inverter's nfet
.ends skewring_pnand

* Tap inverter, the same in both rings: drives a mux input (3 fF of wire, two TG junctions)
.subckt skewring_tap IN OUT VDD VSS
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.285 pd=2.57 as=0.285 ps=2.57
* ^ off while stopped, so L 0.20
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.1425 pd=1.57 as=0.1425 ps=1.57
.ends skewring_tap

* NMOS-weighted ring: NAND enable, 20 inverters, tap on n0
.subckt skewring_nring EN OUT VDD VSS
X0  EN  n20 n0 VDD VSS skewring_nnand
X1  n0   n1   VDD VSS skewring_ninv
X2  n1   n2   VDD VSS skewring_ninv
X3  n2   n3   VDD VSS skewring_ninv
X4  n3   n4   VDD VSS skewring_ninv
X5  n4   n5   VDD VSS skewring_ninv
X6  n5   n6   VDD VSS skewring_ninv
X7  n6   n7   VDD VSS skewring_ninv
X8  n7   n8   VDD VSS skewring_ninv
X9  n8   n9   VDD VSS skewring_ninv
X10 n9   n10  VDD VSS skewring_ninv
X11 n10  n11  VDD VSS skewring_ninv
X12 n11  n12  VDD VSS skewring_ninv
X13 n12  n13  VDD VSS skewring_ninv
X14 n13  n14  VDD VSS skewring_ninv
X15 n14  n15  VDD VSS skewring_ninv
X16 n15  n16  VDD VSS skewring_ninv
X17 n16  n17  VDD VSS skewring_ninv
X18 n17  n18  VDD VSS skewring_ninv
X19 n18  n19  VDD VSS skewring_ninv
X20 n19  n20  VDD VSS skewring_ninv
Xtap n0 OUT VDD VSS skewring_tap
.ends skewring_nring

* PMOS-weighted ring: NAND enable, 20 inverters, tap on n0
.subckt skewring_pring EN OUT VDD VSS
X0  EN  n20 n0 VDD VSS skewring_pnand
X1  n0   n1   VDD VSS skewring_pinv
X2  n1   n2   VDD VSS skewring_pinv
X3  n2   n3   VDD VSS skewring_pinv
X4  n3   n4   VDD VSS skewring_pinv
X5  n4   n5   VDD VSS skewring_pinv
X6  n5   n6   VDD VSS skewring_pinv
X7  n6   n7   VDD VSS skewring_pinv
X8  n7   n8   VDD VSS skewring_pinv
X9  n8   n9   VDD VSS skewring_pinv
X10 n9   n10  VDD VSS skewring_pinv
X11 n10  n11  VDD VSS skewring_pinv
X12 n11  n12  VDD VSS skewring_pinv
X13 n12  n13  VDD VSS skewring_pinv
X14 n13  n14  VDD VSS skewring_pinv
X15 n14  n15  VDD VSS skewring_pinv
X16 n15  n16  VDD VSS skewring_pinv
X17 n16  n17  VDD VSS skewring_pinv
X18 n17  n18  VDD VSS skewring_pinv
X19 n18  n19  VDD VSS skewring_pinv
X20 n19  n20  VDD VSS skewring_pinv
Xtap n0 OUT VDD VSS skewring_tap
.ends skewring_pring

* matched core: two rows at one stage pitch, taps and NANDs at one end
.subckt skewring_core EN_N EN_P OUT_N OUT_P VDD VSS
Xn EN_N OUT_N VDD VSS skewring_nring
Xp EN_P OUT_P VDD VSS skewring_pring
.ends skewring_core
