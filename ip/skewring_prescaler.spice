.subckt skewring_prescaler_tspc CK HOLD O VDD VSS
* yuan-svensson flip-flop, O fed back to D: toggles on each rising CK
* p-latch: the series pfets charge x within a CK-low half at 1.2 GHz
Xp1 s1 O  VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.21 ps=2.58 pd=2.42
Xp2 x  CK s1  VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.21 ad=0.29 ps=2.42 pd=2.58
Xn1 x  O  VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
* precharged stage
Xp3 y  CK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xn2 y  x  s2  VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.21 ad=0.29 ps=2.42 pd=2.58
Xn3 s2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.21 ps=2.58 pd=2.42
* output stage, about 4 fF: own D, next buffer, hold device; P4 at L 0.20, off when held (DR-8)
Xp4 O  y  VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.20 as=0.435 ad=0.435 ps=3.58 pd=3.58
Xn4 O  CK s3  VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.21 ad=0.29 ps=2.42 pd=2.58
Xn5 s3 y  VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.21 ps=2.58 pd=2.42
* hold: CK is gated low then, so nothing fights this once y has precharged
Xnh O  HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends skewring_prescaler_tspc

.subckt skewring_prescaler CLK HOLD OUT VDD VSS
* clock gate, ck1 = nor(not CLK, HOLD): the input inverter is the mux buffer's only load, the
* nor drives the four clock gates of the first stage (about 5 fF)
Xci_p ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xci_n ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
Xcg_pa cg_s ckb  VDD  VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.42 ps=4.58 pd=4.42
Xcg_pb ck1  HOLD cg_s VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.42 ad=0.58 ps=4.42 pd=4.58
Xcg_na ck1  ckb  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xcg_nb ck1  HOLD VSS  VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78

* first divide-by-2
Xff1 ck1 HOLD o1 VDD VSS skewring_prescaler_tspc

* stage-to-stage buffer, ck2 low while held; second pfet at L 0.20, off when held (DR-8)
Xb1_p a1  o1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xb1_n a1  o1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xb2_p ck2 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.20 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xb2_n ck2 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78

* second divide-by-2
Xff2 ck2 HOLD o2 VDD VSS skewring_prescaler_tspc

* output buffer, OUT low while held; drives a kit buf_1 input
Xo1_p b2  o2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Xo1_n b2  o2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xo2_p OUT b2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.20 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xo2_n OUT b2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
.ends skewring_prescaler
