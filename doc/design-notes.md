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
3. **d_cosim run stopped with "Timestep too small".** The first system runs aborted about 1 ns
   after a reference-clock edge at which the logic changed two outputs (HOLD up, a select down),
   with the step cut to 6e-24 s. It did so with the IP removed from the deck altogether (only
   the bench's kit buffers left), and not with no transistors at all; it moved with tmax (7 ps
   passed that edge, 10 ps failed at a later one) and with every bridge and output delay. What
   the runs point to, not proven in ngspice's code: with round delays (adc_bridge 5 ps, d_cosim output delay 1 ns, dac_bridge edges
   20 ps) an output event fell within rounding of another breakpoint. One dac_bridge per bit,
   ngspice's minbreak, a slower dac edge and Verilator without its timing mode did not help.
   Fix: odd delays (adc_bridge 7 ps, d_cosim 1.0037 ns, dac_bridge 17 ps), with which the
   reduced deck ran through every edge. The whole-circuit runs in the README are the test.
4. **Grid bench took 11 minutes.** At tmax 2 ps its 26 runs took 21 CPU-minutes. R moves
   0.006 % when tmax halves from 5 ps (grid bench `r_tmax_shift_pct`), under the 0.05 % the plan
   allows, so the grid runs at 5 ps (5.5 minutes on two workers).
5. **The system step.** On the core at tt, 1.80 V, 27 C, R was 1.030089 at tmax 2 ps, 1.030006 at
   5 ps, 1.029684 at 10 ps and 1.029181 at 20 ps: 20 ps moves R by 0.09 % from 2 ps and by
   0.05 % from 10 ps, inside the 0.2 % the plan allows for the system bench, which therefore runs
   at 20 ps; the frequencies themselves read about 1 % low there, which moves each count by
   about one and a half at the slowest point.
6. **A tight reltol doubled the whole-circuit cost.** With `reltol=1e-4` for every simulation,
   200 ns of the whole circuit at tt took 114 s; with ngspice's default it took 59 s (the step is
   then set by the running ring's edges, about 13 ps on average). R at tt moved 0.01 % between the
   two, so the configuration keeps the default and the tmax checks above stand for accuracy.
   Even so, a point is a 5.5 us transient: 34 CPU-minutes in the whole run (README).
7. **The first planted fault could not be caught.** A balanced-ring NAND with its EN input tied
   high keeps that ring running while disabled; the leakage deck's 200 ns transient then no longer
   finished inside its 10 minutes, and a time-out is no catch. Replaced by the slip of DR-8, the
   N-ring pull-ups drawn at L 0.15 um: disabled current 2.37 uA against 0.093 uA clean (leakage
   bench, ff_hot).
8. **Mux pull-down stack junctions swapped**; found on reading, fixed before any run.
9. **Wire load counted twice** on the prescaler's o1 and o2; removed before any run.
10. **Start-up window past tstop.** The first start-up deck took the final period 30 ns after
   the enable plus ten periods, past the end of the run for the P-ring at ss_cold; it now takes
   five periods from 25 ns in a 65 ns run.
11. **Balanced ring too slow at first** (295 MHz at tt with Wn 0.42 um and Lp 0.20 um): Lp 0.18 um
    and Wn 0.6 um give 349 MHz, at 53 nA of off current by the per-um figures.
12. **Logic timing.** Plain synthesis builds adders and compares as ripple chains; a first RTL
    with a 16-bit add in one cycle failed 250 MHz at the slow corner by 5.9 ns in a rough
    placement. Every single-cycle chain is now 8 bits or less, and the products are formed bit
    by bit (DR-4). The flow's slack rows wait for the flow.
13. **Scratch rings near metastable.** A ring started from one `.ic` sat near its metastable
    point for about 10 ns; the core's own test decks start from alternating initial levels, and
    the benches start each ring from its NAND enable.
14. **A subcircuit parameter named `ln`** clashed with ngspice's `ln()`; renamed.
15. **A strongly weighted P-ring** (4 x 0.42 um fingers against a 3 um nfet) gave separation 1.34
    but class gap 1.009 and 6.6 % drift at tt (stage-delay tables): the two rings had opposite
    temperature coefficients (P +5.6 %, N -5.6 % from -20 to 85 C). The chosen pair (N 8 x 0.42 um
    against a 6.5/0.20 um pfet, P 10 x 0.42 um against a 3 um nfet) matches them (f at 85 C over
    -20 C: N 0.953, P 1.002).
16. **The ratio deck lost f_n** when the second transient opened a new plot; f_n is carried as
    a variable (rounded to six digits).
17. **vlnggen and Verilator.** vlnggen names its library after the first `.v` source, so with
    `.sv` sources it writes `.so`, which the make rule renames; ngspice exits 0 when the build
    fails, so the rule checks that the library exists. A comment beginning with "Verilator" was
    read as a pragma and reworded.

## Missed targets and stretch rows: attempts

Each attempt names its figures: separation / class gap / R drift at tt / sigma(R), from the
stage-delay tables (`tools/stage_delay.py`) unless it says a ring simulation.

**Separation, target 1.35 (binding 1.25, met at 1.260 on the grid bench).**
1. N 4 x 0.42 um fingers with P 4 x 0.42 um: 1.348 / 1.009 / 6.6 % / 0.49 %: the class gap fails.
2. N 8 x 0.42 um with P 8 x 0.42 um against a 2.5 um nfet: 1.271 / 1.061 / 3.5 % / 0.35 %.
3. N 10 x 0.42 um against a 6 um pfet: 1.253 / 1.067 / 3.0 % / 0.30 %.
4. N 6 x 0.5 um: 1.226 / 1.011; a wide N stack (1 x 1 um against a 5 um pfet) with P 4 x 0.42 um:
   1.237 / 0.874.
Separation and drift rise together with the weighting; narrow fingers buy separation with no
temperature cost, but not enough for both.

**Class gap, stretch 1.08 (binding 1.05, met at 1.057 on the grid bench), and R drift at tt,
stretch 2 % (3.54 % on the grid bench).** The only pairs under 2 % drift have no separation
(N 2 x 1 um with P 1 x 4 um: drift 1.58 %, separation 1.007). The least class gap is at the sf|tt
boundary; the widest drift is at the cross point 1.89 V -20 C (R 1.0665 against 1.0300 at
1.80 V 27 C), which the three diagonal points alone would not show.

**Power, target 0.8 mW (binding 1 mW, met at 0.891 mW on the power bench, N-ring).** Ring
simulations at tt: an N-ring pull-up of 4.5 um gave 0.668 mW for the ring; 5 x 0.42 um fingers
against a 4 um pfet gave 0.500 mW but about 1.26 times the N-ring's sigma (sigma(R) about
0.36 %). Not adopted in the first cut: sigma(R) would leave less margin to its 0.4 % row.

**Mismatch: N-ring target 0.20 % (0.278 % measured, fingers written out; R 0.291 %, met
against 0.4 %).** About 16 fingers would reach it, at more power.

**Ring frequency near 0.95 GHz at the fastest point (0.554 GHz).** The weighted stages load
themselves, so the frequency cannot rise without giving up weighting; the windows are long
(2.06 us for 150 counts at the slowest point, 292 MHz), which sets the whole-circuit run time.

