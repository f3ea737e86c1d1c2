.subckt skewring_bring EN OUT VDD VSS
* nand enable, nfets two in series at twice Wn to match an inverter's fall
Xnd_pa n0 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xnd_pb n0 n40 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xnd_na n0 n40 nd_x VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.252 ad=0.348 ps=2.82 pd=2.98
Xnd_nb nd_x EN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.252 ps=2.98 pd=2.82
* inverters: Wp/Wn = 2 puts the skew corners near tt; Wn 0.6 for speed against the wire load;
* pfet L 0.18 because the odd stages' pull-ups are off while stopped (DR-8)
Xi1_p n1 n0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi1_n n1 n0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi2_p n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi2_n n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi3_p n3 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi3_n n3 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi4_p n4 n3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi4_n n4 n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi5_p n5 n4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi5_n n5 n4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi6_p n6 n5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi6_n n6 n5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi7_p n7 n6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi7_n n7 n6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi8_p n8 n7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi8_n n8 n7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi9_p n9 n8 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi9_n n9 n8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi10_p n10 n9 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi10_n n10 n9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi11_p n11 n10 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi11_n n11 n10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi12_p n12 n11 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi12_n n12 n11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi13_p n13 n12 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi13_n n13 n12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi14_p n14 n13 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi14_n n14 n13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi15_p n15 n14 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi15_n n15 n14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi16_p n16 n15 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi16_n n16 n15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi17_p n17 n16 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi17_n n17 n16 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi18_p n18 n17 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi18_n n18 n17 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi19_p n19 n18 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi19_n n19 n18 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi20_p n20 n19 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi20_n n20 n19 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi21_p n21 n20 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi21_n n21 n20 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi22_p n22 n21 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi22_n n22 n21 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi23_p n23 n22 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi23_n n23 n22 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi24_p n24 n23 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi24_n n24 n23 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi25_p n25 n24 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi25_n n25 n24 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi26_p n26 n25 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi26_n n26 n25 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi27_p n27 n26 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi27_n n27 n26 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi28_p n28 n27 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi28_n n28 n27 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi29_p n29 n28 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi29_n n29 n28 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi30_p n30 n29 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi30_n n30 n29 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi31_p n31 n30 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi31_n n31 n30 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi32_p n32 n31 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi32_n n32 n31 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi33_p n33 n32 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi33_n n33 n32 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi34_p n34 n33 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi34_n n34 n33 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi35_p n35 n34 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi35_n n35 n34 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi36_p n36 n35 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi36_n n36 n35 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi37_p n37 n36 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi37_n n37 n36 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi38_p n38 n37 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi38_n n38 n37 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi39_p n39 n38 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi39_n n39 n38 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
Xi40_p n40 n39 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xi40_n n40 n39 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
* tap from n39, low while stopped, so its pfet stays on
Xtap_p OUT n39 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xtap_n OUT n39 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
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
Cw_nd_x nd_x VSS 0.1f
.ends skewring_bring
