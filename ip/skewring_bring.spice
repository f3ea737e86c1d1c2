* NAND enable: nfets two in series at twice Wn to match an inverter's fall
.subckt skewring_bnand EN IN OUT VDD VSS
XPA OUT EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
XPB OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
XNA OUT IN X   VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.252 ad=0.348 ps=2.82 pd=2.98
XNB X   EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.252 ps=2.98 pd=2.82
Cw_x X VSS 0.1f
.ends skewring_bnand

* inverter: Wp/Wn = 2 puts the skew corners near tt; Wn 0.6 for speed against the wire load;
* pfet L 0.18 because the odd stages' pull-ups are off while stopped (DR-8)
.subckt skewring_binv IN OUT VDD VSS
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
.ends skewring_binv

* tap from n39, low while stopped, so its pfet stays on
.subckt skewring_btap IN OUT VDD VSS
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends skewring_btap

* balanced ring: NAND enable, 40 inverters, tap on n39
.subckt skewring_bring EN OUT VDD VSS
X0  EN  n40 n0 VDD VSS skewring_bnand
X1  n0   n1   VDD VSS skewring_binv
X2  n1   n2   VDD VSS skewring_binv
X3  n2   n3   VDD VSS skewring_binv
X4  n3   n4   VDD VSS skewring_binv
X5  n4   n5   VDD VSS skewring_binv
X6  n5   n6   VDD VSS skewring_binv
X7  n6   n7   VDD VSS skewring_binv
X8  n7   n8   VDD VSS skewring_binv
X9  n8   n9   VDD VSS skewring_binv
X10 n9   n10  VDD VSS skewring_binv
X11 n10  n11  VDD VSS skewring_binv
X12 n11  n12  VDD VSS skewring_binv
X13 n12  n13  VDD VSS skewring_binv
X14 n13  n14  VDD VSS skewring_binv
X15 n14  n15  VDD VSS skewring_binv
X16 n15  n16  VDD VSS skewring_binv
X17 n16  n17  VDD VSS skewring_binv
X18 n17  n18  VDD VSS skewring_binv
X19 n18  n19  VDD VSS skewring_binv
X20 n19  n20  VDD VSS skewring_binv
X21 n20  n21  VDD VSS skewring_binv
X22 n21  n22  VDD VSS skewring_binv
X23 n22  n23  VDD VSS skewring_binv
X24 n23  n24  VDD VSS skewring_binv
X25 n24  n25  VDD VSS skewring_binv
X26 n25  n26  VDD VSS skewring_binv
X27 n26  n27  VDD VSS skewring_binv
X28 n27  n28  VDD VSS skewring_binv
X29 n28  n29  VDD VSS skewring_binv
X30 n29  n30  VDD VSS skewring_binv
X31 n30  n31  VDD VSS skewring_binv
X32 n31  n32  VDD VSS skewring_binv
X33 n32  n33  VDD VSS skewring_binv
X34 n33  n34  VDD VSS skewring_binv
X35 n34  n35  VDD VSS skewring_binv
X36 n35  n36  VDD VSS skewring_binv
X37 n36  n37  VDD VSS skewring_binv
X38 n37  n38  VDD VSS skewring_binv
X39 n38  n39  VDD VSS skewring_binv
X40 n39  n40  VDD VSS skewring_binv
Xtap n39 OUT VDD VSS skewring_btap
* wire loads, 0.1 fF/um: 3 um a stage in a folded row, n40 10 um more for the fold-back
Cw_n0 n0 VSS 0.3f
Cw_n1 n1 VSS 0.3f
Cw_n2 n2 VSS 0.3f
Cw_n3 n3 VSS 0.3f
Cw_n4 n4 VSS 0.3f
Cw_n5 n5 VSS 0.3f
Cw_n6 n6 VSS 0.3f
Cw_n7 n7 VSS 0.3f
Cw_n8 n8 VSS 0.3f
Cw_n9 n9 VSS 0.3f
Cw_n10 n10 VSS 0.3f
Cw_n11 n11 VSS 0.3f
Cw_n12 n12 VSS 0.3f
Cw_n13 n13 VSS 0.3f
Cw_n14 n14 VSS 0.3f
Cw_n15 n15 VSS 0.3f
Cw_n16 n16 VSS 0.3f
Cw_n17 n17 VSS 0.3f
Cw_n18 n18 VSS 0.3f
Cw_n19 n19 VSS 0.3f
Cw_n20 n20 VSS 0.3f
Cw_n21 n21 VSS 0.3f
Cw_n22 n22 VSS 0.3f
Cw_n23 n23 VSS 0.3f
Cw_n24 n24 VSS 0.3f
Cw_n25 n25 VSS 0.3f
Cw_n26 n26 VSS 0.3f
Cw_n27 n27 VSS 0.3f
Cw_n28 n28 VSS 0.3f
Cw_n29 n29 VSS 0.3f
Cw_n30 n30 VSS 0.3f
Cw_n31 n31 VSS 0.3f
Cw_n32 n32 VSS 0.3f
Cw_n33 n33 VSS 0.3f
Cw_n34 n34 VSS 0.3f
Cw_n35 n35 VSS 0.3f
Cw_n36 n36 VSS 0.3f
Cw_n37 n37 VSS 0.3f
Cw_n38 n38 VSS 0.3f
Cw_n39 n39 VSS 0.3f
Cw_n40 n40 VSS 1.3f
.ends skewring_bring
