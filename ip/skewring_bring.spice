* NAND enable: nfets two in series at twice Wn to match an inverter's fall; junctions as drawn,
* each shared middle region split between its two devices
.subckt skewring_bnand EN IN OUT VDD VSS
XPA OUT EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.342 ad=0.168 ps=2.97 pd=1.48
XPB OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.342 ad=0.168 ps=2.97 pd=1.48
XNA OUT IN X   VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.168 ad=0.342 ps=1.48 pd=2.97
XNB X   EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.342 ad=0.168 ps=2.97 pd=1.48
.ends skewring_bnand

* inverter: Wp/Wn = 2 puts the skew corners near tt; Wn 0.6 for speed against the wire load;
* pfet L 0.18 because the odd stages' pull-ups are off while stopped (DR-8)
.subckt skewring_binv IN OUT VDD VSS
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.342 ad=0.342 ps=2.97 pd=2.97
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.171 ad=0.171 ps=1.77 pd=1.77
.ends skewring_binv

* tap from n39, low while stopped, so its pfet stays on
.subckt skewring_btap IN OUT VDD VSS
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.285 ad=0.285 ps=2.57 pd=2.57
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.1425 ad=0.1425 ps=1.57 pd=1.57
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
.ends skewring_bring
