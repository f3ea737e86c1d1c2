# Design notes

Each design failure met while building the first cut, with its cause and fix, and each attempt
at a limit or target that is still missed. Figures are from the schematic unless a line says
otherwise; each names the bench or deck that made it.

## Failures, causes and fixes

1. **First-cut core gave R_fs/R_sf = 0.89.** The grid bench on the first core (equal-sized
   stacks, pull-up pfet 5 um in the N-ring, pull-down nfet 0.42 um in the P-ring) printed R
   higher at sf than at tt: the P-ring's single minimum nfet, not its stacked pfets, set its
   period, and the N-ring's wide pull-up loaded every stage. Fix: each ring's weighted stack is
   made of many narrow fingers at L 0.15 um (whose threshold shift at a process corner is several
   times a wide device's), and the unweighted device is one wide device; w is set so that both
   rings keep nearly the same temperature coefficient (tools/stage_delay.py). Grid bench at tt,
   tmax 5 ps: separation 1.260, class gap 1.057.
2. **The written-out core made the whole circuit too slow to simulate.** With every finger drawn
   as its own instance the core held 805 devices, and a whole-circuit point would have taken
   over an hour on one thread. Fix: each group of parallel fingers that share both nodes is one
   instance with m = n and mult = n; the kit's mismatch model divides its threshold draw by
   sqrt(l*w*mult), the sigma of the mean of n independent fingers. f_N and f_P agree to seven
   digits (tt, 1.80 V, 27 C, tmax 2 ps) and the run is 5.5 times faster.
3. **d_cosim run stopped with "Timestep too small".** The system deck first drove the logic's
   eight outputs through one 8-bit dac_bridge. Where two bits changed in the same event (HOLD up
   and a select down, at the end of each ring's measurement), ngspice cut the step to 1e-23 s
   and aborted; it did so with any tmax from 5 to 10 ps, with or without Verilator's timing
   mode, with the IP's HOLD disconnected and with DIV replaced by an independent clock, so the
   circuit was not the cause. Fix: one dac_bridge per bit; the run then passes the ring changes.
4. **Grid bench took 11 minutes.** At tmax 2 ps its 26 runs took 21 CPU-minutes. R moves
   0.006 % when tmax halves from 5 ps (grid bench `r_tmax_shift_pct`), under the 0.05 % the plan
   allows, so the grid runs at 5 ps (5.5 minutes on two workers).
5. **The system step.** On the core at tt, 1.80 V, 27 C, R was 1.030089 at tmax 2 ps, 1.030006 at
   5 ps, 1.029684 at 10 ps and 1.029181 at 20 ps: 20 ps moves R by 0.09 % from 2 ps and by
   0.05 % from 10 ps, inside the 0.2 % the plan allows for the system bench, which therefore runs
   at 20 ps; the frequencies themselves read about 1 % low there, which moves each count by
   about one and a half at the slowest point.
6. **The first planted fault could not be caught.** A balanced-ring NAND with its EN input tied
   high keeps that ring running while disabled; the leakage deck's 200 ns transient then no longer
   finished inside its 10 minutes, and a time-out is no catch. Replaced by the slip of DR-8, the
   N-ring pull-ups drawn at L 0.15 um: disabled current 2.37 uA against 0.093 uA clean (leakage
   bench, ff_hot).
7. **Mux pull-down stack junctions swapped**; found on reading, fixed before any run.
8. **Wire load counted twice** on the prescaler's o1 and o2; removed before any run.
9. **Start-up window past tstop.** The first start-up deck took the final period 30 ns after
   the enable plus ten periods, past the end of the run for the P-ring at ss_cold; it now takes
   five periods from 25 ns in a 65 ns run.
10. **Balanced ring too slow at first** (295 MHz at tt with Wn 0.42 um and Lp 0.20 um): Lp 0.18 um
    and Wn 0.6 um give 349 MHz, at 53 nA of off current by the per-um figures.
11. **Logic timing.** Plain synthesis builds adders and compares as ripple chains; a first RTL
    with a 16-bit add in one cycle failed 250 MHz at the slow corner by 5.9 ns in a rough
    placement. Every single-cycle chain is now 8 bits or less, and the products are formed bit
    by bit (DR-4). The flow's slack rows wait for the flow.
12. **vlnggen and Verilator.** vlnggen names its library after the first `.v` source, so with
    `.sv` sources it writes `.so`, which the make rule renames; ngspice exits 0 when the build
    fails, so the rule checks that the library exists. A comment beginning with "Verilator" was
    read as a pragma and reworded.

## Missed targets and stretch rows: attempts

@ATTEMPTS@
