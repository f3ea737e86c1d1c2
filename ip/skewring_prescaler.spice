* OSS-Skewring prescaler: two true-single-phase-clock divide-by-2 stages (divide by 4), a clock
* gate, and a static output buffer that drives one kit standard-cell input.
*
* CLK   mux output (up to about 1 GHz at ff, 1.89 V, -20 C; down to about 0.2 GHz at ss, 1.71 V, -20 C)
* HOLD  active high: the clock to both stages is gated low and each stage's output node is pulled
*       low, so every node is static: in each stage O = 0, X = 1, Y = 1; OUT = 0
* OUT   CLK / 4, static buffer
*
* Off pfets in the held state (DR-8): each stage's output pull-up P4 (input Y high, O pulled low),
* the second inverter of the stage-to-stage buffer and of the output buffer (inputs high); each
* uses L = 0.20 um (0.12 nA/um at ff, 1.89 V, 85 C): 1.5 + 1.5 + 1.0 + 1.0 = 5 um, 0.6 nA.
* The clock gate's NOR has both series pfets off: a two-stack at L 0.15 (1.1 nA/um), 2.0 um, 2.2 nA.
* Junctions: contacted diffusion as = ad = W*0.29, ps = pd = 2*(W+0.29); the uncontacted nodes
* inside a stack W*0.21, 2*(W+0.21).

* One TSPC divide-by-2 stage (Yuan-Svensson flip-flop with its inverted output O fed back to D).
*   CK low: X = not O (p-latch), Y precharged high, O held.  CK rising: Y = not X, O = not Y,
*   so O toggles on each rising CK edge. Dynamic nodes: X (CK high, O low), Y (CK high, X low),
*   O (CK low); each is held for at most half a CK period (2.5 ns at 0.2 GHz in the first stage,
*   5 ns in the second) against nfet leakage (0.04 nA/um) or the L 0.20 pull-up. Through the mux
*   the divider still divides by 4 at 18 MHz at ff, 1.89 V, 85 C, and at 2 MHz at tt, 1.80 V,
*   27 C and at 1.71 V, -20 C (ss) and 1.89 V, -20 C (ff) (5 to 20 ps tmax).
.subckt skewring_prescaler_tspc CK HOLD O VDD VSS
* Stage 1, p-latch: P1/P2 1.0 um in series charge X within a CK-low half at 1.2 GHz; N1 0.6 um.
Xp1 s1 O  VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.21 ps=2.58 pd=2.42
Xp2 x  CK s1  VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.21 ad=0.29 ps=2.42 pd=2.58
Xn1 x  O  VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
* Stage 2, precharged: P3 1.0 um precharges Y in a CK-low half; N2/N3 1.0 um discharge it early in
* the CK-high half.
Xp3 y  CK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xn2 y  x  s2  VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.21 ad=0.29 ps=2.42 pd=2.58
Xn3 s2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.21 ps=2.58 pd=2.42
* Stage 3, output: P4 1.5 um at L 0.20 (off when held, DR-8) against the N4/N5 1.0 um stack;
* it drives the stage's own D (P1, N1), the next buffer and the hold device, about 4 fF.
Xp4 O  y  VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.20 as=0.435 ad=0.435 ps=3.58 pd=3.58
Xn4 O  CK s3  VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.21 ad=0.29 ps=2.42 pd=2.58
Xn5 s3 y  VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.21 ps=2.58 pd=2.42
* Hold: a minimum nfet pulls O low while HOLD is high (CK is gated low then, so N4 is off and
* nothing fights it once Y has precharged and P4 is off).
Xnh O  HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* Wire loads (0.1 fF/um): X, Y 2 um each; the stack nodes 0.5 um; O 5 um (feedback and output).
Cw_x  x  VSS 0.2f
Cw_y  y  VSS 0.2f
Cw_s1 s1 VSS 0.05f
Cw_s2 s2 VSS 0.05f
Cw_s3 s3 VSS 0.05f
Cw_O  O  VSS 0.5f
.ends skewring_prescaler_tspc

.subckt skewring_prescaler CLK HOLD OUT VDD VSS
* Clock gate: ck1 = CLK and not HOLD = NOR(not CLK, HOLD). The input inverter (0.5/1.0 um) is the
* mux buffer's only load; the NOR's series pfets (2.0 um each) and nfets (0.6 um) drive the four
* clock gates of the first stage (about 5 fF): 10-90 % rise 100 ps, fall 63 ps at tt (2 ps tmax),
* short against the 430 ps half period of the fastest ring at ff, 1.89 V, -20 C.
Xci_p ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xci_n ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
Xcg_pa cg_s ckb  VDD  VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.42 ps=4.58 pd=4.42
Xcg_pb ck1  HOLD cg_s VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.42 ad=0.58 ps=4.42 pd=4.58
Xcg_na ck1  ckb  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xcg_nb ck1  HOLD VSS  VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78

* First divide-by-2 stage, clocked at CLK.
Xff1 ck1 HOLD o1 VDD VSS skewring_prescaler_tspc

* Stage-to-stage buffer: two inverters, so that ck2 follows o1 and is low while held; the first
* (0.42/0.84 um) adds little load to o1, the second (0.6 um, pfet 1.0 um at L 0.20, off when
* held) drives the second stage's clock gates.
Xb1_p a1  o1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xb1_n a1  o1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xb2_p ck2 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.20 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xb2_n ck2 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78

* Second divide-by-2 stage, clocked at CLK / 2.
Xff2 ck2 HOLD o2 VDD VSS skewring_prescaler_tspc

* Output buffer: two inverters, OUT low while held; the second (0.6 um, pfet 1.0 um at L 0.20)
* drives a kit buf_1 input (about 2.5 fF) and the wire to it.
Xo1_p b2  o2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xo1_n b2  o2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xo2_p OUT b2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.20 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xo2_n OUT b2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78

* Wire loads (0.1 fF/um): ckb 2 um; the NOR's inner node 0.5 um; ck1 8 um to the four clock gates
* of the first stage; a1 2 um; ck2 8 um; b2 2 um. o1 and o2 carry theirs inside the stage (Cw_O).
Cw_ckb  ckb  VSS 0.2f
Cw_cg_s cg_s VSS 0.05f
Cw_ck1  ck1  VSS 0.8f
Cw_a1   a1   VSS 0.2f
Cw_ck2  ck2  VSS 0.8f
Cw_b2   b2   VSS 0.2f
.ends skewring_prescaler
