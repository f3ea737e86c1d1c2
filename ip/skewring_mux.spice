.subckt skewring_mux IN_N IN_P IN_B IN_R SEL_N SEL_P SEL_B SEL_R OUT VDD VSS

* select complements, minimum: one tg gate and one stack gate each
Xsi_n_p selb_n SEL_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xsi_n_n selb_n SEL_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xsi_p_p selb_p SEL_P VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xsi_p_n selb_p SEL_P VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xsi_b_p selb_b SEL_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xsi_b_n selb_b SEL_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xsi_r_p selb_r SEL_R VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xsi_r_n selb_r SEL_R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* transmission gates, 1 um each way and one per input, so every tap sees the same load;
* pfet L 0.20 because it is off while stopped (DR-8)
Xtg_n_n IN_N SEL_N  mx VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xtg_n_p IN_N selb_n mx VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.20 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xtg_p_n IN_P SEL_P  mx VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xtg_p_p IN_P selb_p mx VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.20 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xtg_b_n IN_B SEL_B  mx VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xtg_b_p IN_B selb_b mx VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.20 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xtg_r_n IN_R SEL_R  mx VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xtg_r_p IN_R selb_r mx VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* idle pull-down: on only with no select, so mx never floats; it only has to beat leakage
Xpd1 mx   selb_n pd_a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.0882 ad=0.1218 ps=1.26 pd=1.42
Xpd2 pd_a selb_p pd_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.0882 ad=0.0882 ps=1.26 pd=1.26
Xpd3 pd_b selb_b pd_c VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.0882 ad=0.0882 ps=1.26 pd=1.26
Xpd4 pd_c selb_r VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.0882 ps=1.42 pd=1.26

* output buffer: a small first inverter loads mx lightly; the second drives the prescaler clock
* input, its pfet at L 0.20 because it is off while stopped (DR-8)
Xb1_p mxb mx VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 as=0.435  ad=0.435  ps=3.58 pd=3.58
Xb1_n mxb mx VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
Xb2_p OUT mxb VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.20 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xb2_n OUT mxb VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends skewring_mux
