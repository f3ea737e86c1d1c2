* OSS-Skewring output mux: three transmission gates onto one node, then an inverter pair that
* drives the prescaler's clock input.
*
* IN_N IN_P IN_B     ring taps (NMOS-weighted, PMOS-weighted, balanced)
* SEL_N SEL_P SEL_B  one-hot selects, active high; complements are made here
* OUT                buffered mux node, to the prescaler's CLK
*
* With no select high, three series nfets gated by the three complements pull the shared node
* MX low, so nothing floats and OUT rests low. The mux passes the fastest ring (about 1 GHz at
* ff, 1.89 V, -20 C) with full-swing edges.
*
* Off pfets in the stopped state (no select, rings stopped, MX low): the three TG pfets (gate
* high, one side possibly high at a stopped tap) and the second buffer inverter's pfet (input
* high). Each uses L = 0.20 um, 0.12 nA/um at ff, 1.89 V, 85 C (DR-8): 3 x 1.0 + 2.0 = 5 um,
* about 0.6 nA. The select inverters and the first buffer inverter keep their pfets on
* when stopped, so they stay at L = 0.15 um.
* Junctions: single-finger devices, contacted diffusion as = ad = W*0.29, ps = pd = 2*(W+0.29);
* the uncontacted nodes inside the pull-down stack W*0.21, 2*(W+0.21).
.subckt skewring_mux IN_N IN_P IN_B SEL_N SEL_P SEL_B OUT VDD VSS

* Select complements: minimum inverters, they drive one TG pfet gate and one stack nfet gate.
Xsi_n_p selb_n SEL_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xsi_n_n selb_n SEL_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xsi_p_p selb_p SEL_P VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xsi_p_n selb_p SEL_P VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xsi_b_p selb_b SEL_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xsi_b_n selb_b SEL_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Transmission gates. nfet 1.0 um passes the falling edge; pfet 1.0 um at L 0.20 (off when
* stopped, DR-8) passes the rising edge. Each tap then sees about 2.5 fF of TG plus its wire,
* and MX settles to within a few per cent of the rail in well under a quarter period at 1 GHz.
Xtg_n_n IN_N SEL_N  mx VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xtg_n_p IN_N selb_n mx VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.20 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xtg_p_n IN_P SEL_P  mx VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xtg_p_p IN_P selb_p mx VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.20 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xtg_b_n IN_B SEL_B  mx VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xtg_b_p IN_B selb_b mx VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Idle pull-down: three minimum nfets in series, all on only when no select is high; MX is a
* static node, so the weak stack only has to win against leakage.
Xpd1 mx   selb_n pd_a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.0882 ad=0.1218 ps=1.26 pd=1.42
Xpd2 pd_a selb_p pd_b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.0882 ad=0.0882 ps=1.26 pd=1.26
Xpd3 pd_b selb_b VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.0882 ps=1.42 pd=1.26

* Output buffer. First inverter: small (Wp/Wn 1.5/0.75) so it loads MX lightly; its pfet is on
* when stopped. Second inverter: Wp/Wn 2.0/1.0, pfet at L 0.20 (off when stopped, DR-8); it drives
* the prescaler's clock input (about 2.5 fF) plus 1 fF of wire with a 10-90 % rise of 48 ps at tt
* and 39 ps at ff, 1.89 V, -20 C (2 ps tmax).
Xb1_p mxb mx VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 as=0.435  ad=0.435  ps=3.58 pd=3.58
Xb1_n mxb mx VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
Xb2_p OUT mxb VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.20 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xb2_n OUT mxb VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Wire loads (0.1 fF/um): the select complements run about 8 um each to their TG and stack;
* the shared node MX about 12 um across the three TGs to the buffer; the stack nodes 1 um;
* the buffer's middle node 3 um.
Cw_selb_n selb_n VSS 0.8f
Cw_selb_p selb_p VSS 0.8f
Cw_selb_b selb_b VSS 0.8f
Cw_mx     mx     VSS 1.2f
Cw_pd_a   pd_a   VSS 0.1f
Cw_pd_b   pd_b   VSS 0.1f
Cw_mxb    mxb    VSS 0.3f
.ends skewring_mux
