* OSS-Skewring matched core: an NMOS-weighted ring and a PMOS-weighted ring, 21 stages each
* (stage 0 a NAND enable, 20 inverters), one tap inverter each, drawn as one matched pair.
*
* EN_N, EN_P    ring enables, active high (a ring runs while its enable is high)
* OUT_N, OUT_P  tap outputs to the mux; low while the ring is stopped
*
* Sizing (tools/stage_delay.py, build/tables/stage_delay.csv; tools/gmid.py for off currents):
* the kit's process corners move nfet_01v8 and pfet_01v8 by their threshold voltage, scaled by a
* width and length factor that grows for narrow, short devices (4.2x the nominal shift for an
* nfet of 0.42/0.15 um, 1.8x at 2/0.15). The weighted stacks are therefore made of many narrow
* fingers at L = 0.15 um in parallel: they carry the skew
* into the period, while the unweighted device of each ring is one wide device whose shift is
* small. For pfet_01v8 the mismatch does not grow with that factor, so the P-ring's narrow
* fingers cost nothing in sigma; for nfet_01v8 it does, and the N-ring's finger count is set
* by its mismatch. The weighting w is chosen so that both rings keep nearly the same
* temperature coefficient: stronger weighting separates more but makes the P-ring speed up and
* the N-ring slow down with temperature, which closes the class gap.
* Leakage (DR-8): the N-ring pull-ups and the tap pfet, off while stopped, are at L = 0.20 um;
* the P-ring's pull-ups are two-stacked at 0.15 um.
*
* Parallel fingers: each group of n identical fingers that share both their nodes is written as
* one instance with m = n (n devices in parallel) and mult = n, which the kit's mismatch model
* takes as n independent fingers (its threshold draw is divided by sqrt(l*w*mult), the sigma of
* the mean of n draws). A group's fingers need not mismatch against each other, only against
* the other stages and the other ring, and each stage's groups are separate instances. Written
* out finger by finger, the core held 805 devices and simulated 5.5 times slower with the same
* f_N and f_P to seven digits (tt, 1.80 V, 27 C, tmax 2 ps).
* Junction areas: contacted diffusion W*0.29 um^2 and 2*(W+0.29) um; the node inside a stack
* W*0.21 um^2 and 2*(W+0.21) um. The drawn core's wiring comes from its extraction.
*
* Measured on this schematic (ring simulations of both rings with the mux-input load, tmax
* 5 ps, 25 grid points: tt ff ss sf fs x 1.80 V 27 C, 1.71 V -20 C, 1.89 V 85 C, 1.71 V 85 C,
* 1.89 V -20 C): f_N 299 to 554 MHz, f_P 292 to 532 MHz; R_fs/R_sf >= 1.260 (least at
* 1.89 V 85 C); class gap 1.056 (sf|tt; tt|fs 1.065); R within 3.5 % of its 1.80 V 27 C value at
* tt. Power at tt, 1.80 V: N-ring 0.81 mW, P-ring 0.64 mW. Disabled current at ff, 1.89 V,
* 85 C: 0.053 uA. Mismatch, fingers written out one by one (benches/ratio.sp, 30 seeded samples at tt,
* tmax 2 ps): sigma/mean
* of R 0.291 %, of f_N 0.278 %, of f_P 0.139 %.

* N-ring inverter: the pull-down is 8 parallel fingers of two stacked nfet (both gates on IN),
* sharing the stack node X; one pfet pulls up.
.subckt skewring_ninv IN OUT VDD VSS
XP     OUT  IN  VDD  VDD sky130_fd_pr__pfet_01v8 w=6.5 l=0.2 ad=1.885 pd=13.58 as=1.885 ps=13.58
* ^ stage_delay.csv: N stage 8,0.42,0.15,6.5,0.2 -- pull-up drive for w of the N-ring; L 0.20 for leakage
XN1    OUT IN X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 pd=1.42 as=0.0882 ps=1.26 m=8 mult=8
XN2    X IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 pd=1.26 as=0.1218 ps=1.42 m=8 mult=8
* ^ stage_delay.csv: N stage 8,0.42,0.15,6.5,0.2 -- eight 0.42/0.15 fingers: skew shift and sigma
.ends skewring_ninv

* N-ring NAND enable: the inverter's devices, with EN on the bottom nfet of each stacked finger
* and a small pfet that holds OUT high while EN is low (on while stopped, off while running).
.subckt skewring_nnand EN IN OUT VDD VSS
XP     OUT  IN  VDD  VDD sky130_fd_pr__pfet_01v8 w=6.5 l=0.2 ad=1.885 pd=13.58 as=1.885 ps=13.58
* ^ as the inverter's pull-up
XPE    OUT  EN  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
* ^ minimum pfet: holds OUT high while stopped; off and small while running
XN1    OUT IN X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 pd=1.42 as=0.0882 ps=1.26 m=8 mult=8
XN2    X EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0882 pd=1.26 as=0.1218 ps=1.42 m=8 mult=8
* ^ as the inverter's stack; the ring input on the top device
.ends skewring_nnand

* P-ring inverter: the pull-up is 10 parallel fingers of two stacked pfet (both gates on IN),
* sharing the stack node X; one nfet pulls down.
.subckt skewring_pinv IN OUT VDD VSS
XN     OUT  IN  VSS  VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 pd=6.58 as=0.87 ps=6.58
* ^ stage_delay.csv: P stage 10,0.42,0.15,3,0.15 -- one wide nfet: small skew shift, sets w of the P-ring
XP1    X IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0882 pd=1.26 as=0.1218 ps=1.42 m=10 mult=10
XP2    OUT IN X VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 pd=1.42 as=0.0882 ps=1.26 m=10 mult=10
* ^ stage_delay.csv: P stage 10,0.42,0.15,3,0.15 -- ten 0.42/0.15 fingers: skew shift at small sigma
.ends skewring_pinv

* P-ring NAND enable: the ring input on the same stacked pfet fingers as the inverter, EN on a
* parallel pfet (on while stopped); the pull-down stack (IN above EN) is twice as wide as the
* inverter's nfet, so that it pulls down about as hard.
.subckt skewring_pnand EN IN OUT VDD VSS
XPE    OUT  EN  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
* ^ minimum pfet: holds OUT high while stopped; off and small while running
XP1    X IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0882 pd=1.26 as=0.1218 ps=1.42 m=10 mult=10
XP2    OUT IN X VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 pd=1.42 as=0.0882 ps=1.26 m=10 mult=10
* ^ as the inverter's stacked pull-up
XN1    OUT  IN  Y    VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 pd=12.58 as=1.26 ps=12.42
XN2    Y    EN  VSS  VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.26 pd=12.42 as=1.74 ps=12.58
* ^ two stacked at twice the inverter's nfet width: about the inverter's pull-down
.ends skewring_pnand

* Tap inverter, the same in both rings, on the NAND output: drives the mux input (about 3 fF of
* wire and a transmission gate's junctions). Its pfet is off while the ring is stopped.
.subckt skewring_tap IN OUT VDD VSS
XP     OUT  IN  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 pd=2.58 as=0.29 ps=2.58
* ^ stage_delay.py TAP: 0.5/1.0 um drives the mux input (3 fF of wire, two TG drains) and adds one small gate to n0; pfet L 0.20 (off while stopped, DR-8)
XN     OUT  IN  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 pd=1.58 as=0.145 ps=1.58
.ends skewring_tap

* NMOS-weighted ring: NAND enable (stage 0), 20 inverters, tap on the NAND output n0.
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

* PMOS-weighted ring: NAND enable (stage 0), 20 inverters, tap on the NAND output n0.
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

* The matched core: the two rings in two rows at one stage pitch, taps and NANDs at one end.
.subckt skewring_core EN_N EN_P OUT_N OUT_P VDD VSS
Xn EN_N OUT_N VDD VSS skewring_nring
Xp EN_P OUT_P VDD VSS skewring_pring
.ends skewring_core
