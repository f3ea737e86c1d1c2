# Design notes

Each design failure met, with its cause and fix, and each attempt at a limit or target that is
still missed. Each figure names the bench or deck that made it and whether it comes from the
schematic or the extracted core. Items 1 to 17 come from the first cut, on the schematic.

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

18. **The DR-8 fault stopped reaching any simulation.** The planted slip of the first cut (N-ring
    pull-ups at L 0.15 um) changes the core's schematic, but once the core is drawn every bench
    simulates its extraction, so the leakage bench could no longer see it. The same slip is now
    planted in the balanced ring, which is still simulated from its schematic
    (`bring_pullup_min_length`: 1.090 uA against the 1 uA row at ff_hot, leakage bench).
19. **Plain capacitors fail the core's LVS.** The estimated wire loads of the core's schematic are
    capacitors that the drawn core does not have; they were removed once the core was drawn,
    as the plan asks.
20. **Dummy pfets were not dropped by LVS.** With a gate bar shared with the ring, the dummy
    stages' pfets had terminals on more than one net (69 against 67 pfets). The dummies' gates now
    go to their own rail.
21. **Magic's netlist was 10.8 times slower than the schematic** (one core point at tt, 30 ns at
    5 ps: 6.09 s schematic, 65.5 s Magic, 6.76 s merged). `layout/merge_fingers.py` merges the
    parallel fingers into one instance each (`m` = `mult` = n) and keeps every capacitor; R, f_N
    and f_P of the 25 core points agree with Magic's own netlist to 1e-4 %.
22. **`signoff extract` refused to run** while the `extracted` file it names did not exist yet; the
    path is a variable of `signoff/core.toml`, set empty for the extraction itself.
23. **Minimum metal area on single-column bars**, seen on a resized variant of the layout script;
    the bars now reach at least the minimum area.
24. **The layout fault stopped applying** once the P-ring NAND's pull-down had single-column
    inner nodes (the slip indexed a second column). The slip now starts the bar at the middle
    column, which splits every inner node of two or more columns.
25. **The schematic did not predict the drawn core.** It had one 5.5 um pull-up where four
    1.375 um fingers were drawn, and estimated junctions; the kit's corner shift depends on the
    finger width, so separation moved between schematic and layout. The schematic now carries the
    drawn fingers and junction areas, and the stage-delay tables the drawn core's wire estimate.
26. **The stage-delay tables disagreed with signoff at ss and ff** for devices at L 0.18 um, a
    bin edge, by up to 2 %: the tables ran without ngspice's HSPICE compatibility mode, which
    signoff sets for sky130. The tables now write the same `.spiceinit`.
27. **The extracted core is about 15 % slower than its schematic** (ring nets carry 4 to 5 fF of
    wire against 1.2 fF estimated), and the two rings slow unequally, so R at tt moved from 1.21
    to 1.26; the thresholds, windows and bounds were made again from the extracted grid.
28. **The count check pipeline was one stage too long**: done came a cycle late, which the
    directed test's bound on the time to done caught; the pipeline was shortened.
29. **The test's ring model missed the one-cycle HOLD pulse** between rings, so the P-ring never
    ran and timed out in the test; HOLD now forces DIV low in a process of its own.
30. **Windows of exactly 140 counts failed the thresholds check**: with -1, 0, +1 on every counter,
    ss at 1.71 V 85 C read sf. The thresholds script lengthens a window until its mode passes.
31. **A balanced ring divided by 8 read slow with err = 0** at the fastest grid point (count 32
    inside the balanced bounds 30 to 76, since the grid's own spread of f_B is 1.8 times). Fix:
    bounds on cnt_b/cnt_n in each mode (a change to the plan, reviewed as BR-1 to BR-6 in
    doc/design_review.rst).
32. **Setup slack at ss, 100 C, 1.60 V was -1.0 to -1.9 ns** in a placement estimate: synthesis
    built every add or compare wider than two bits from full-adder cells, ABC picked wide OR
    cells, and one acknowledge drove about 100 loads. Fix: two-bit steps throughout, registered
    flags and acknowledge, bounds in shift registers, the window end compared in two registered
    halves. The estimate then gave +0.22 to +0.33 ns (ideal clocks, 5 % derate); the routed figures are
    in the README.
33. **Two bugs of the reworked logic** caught by the directed test: the window timer started with
    a stale digit flag (815 failures), and err was lost on a zero window when the fault flag came
    a cycle late.
34. **The time of done read 0.** The wrapper printed `$realtime`, which does not follow ngspice's
    time under d_cosim; the system bench now measures when done rises in the simulation.
35. **`make thresholds` stopped at its own grid run**, whose `cross_codes` row is judged on the old
    thresholds; the rule now ignores that run's status and requires a freshly written grid table.
36. **The first whole CI run of this round used 198.8 CPU-minutes**, against 200: the system
    bench's 15 points took 548 to 598 CPU-seconds each inside it, and the ratio, start-up and power
    decks 19, 17.5 and 3.6 CPU-minutes at tmax 2 ps. At tmax 5 ps (which the grid shows converged
    to 0.013 % in R) they gave sigma(R) 0.2754 % against 0.2756 %, start-up 5.2524 ns against
    5.2521 ns at ss_cold, and power 0.91484 mW against 0.91495 mW, in well under half the time,
    so those three decks run at 5 ps.

37. **A single pulse through the model's chain read both weighted rings 1.2 % slow** (schematic
    core: 434.3 against 439.5 MHz): the stack's inner nodes started from their DC level, not
    from the level the running ring leaves them at. The stimulus is now a pulse, a gap and a
    second edge, and the second and third edges are timed: 439.55 against 439.48 MHz, and on the
    extracted core f_N 368.71 against 368.67 MHz.
38. **The model bench read the kit's section name as the process**, so at corner sf it judged
    classes against the wrong process (class_errors 3); it maps the section back to the project's
    process and checks it against the corner's skew class.
39. **The model's first mismatch estimate added the neighbouring stages' covariance**, which on 30
    samples put sigma of the N-ring 14 % above the spread of whole-ring sums; the variances alone
    come within 2 %.
40. **The model bench took 10 CPU-minutes for one corner** at first. Stage runs at tmax 3 ps,
    mismatch runs of five chain copies at 8 ps, only the timed stage's mux input selected, the
    `.noise` runs in a deck of their own, and the cross points left to `make thresholds` bring the
    five corners to about 6 CPU-minutes.
41. **The first planted model fault could not be simulated.** A stack finger count off its twin
    (8 against 9) in the core's schematic made signoff refuse the extracted netlist as not an
    extraction of that cell, so the row was not measured, which is no catch. The planted slip is
    now junction areas copied from the twin device, which LVS does not compare
    (`core_stack_twin_junctions`: r_error_pct 2.3 to 3.3 % at the five corners).
42. **The logic bench froze DIV** when it forced the rising-edge counter's clock, because Icarus
    merges that port with `ring_clk`; a lost edge is now made on the falling counter. A variable
    declared inside a loop of a function that returns from the loop crashed vvp; it is declared at
    the top of the function.
43. **A single lost DIV edge sets err only at half the start phases**, when the rising and falling
    counts were already one apart the other way; otherwise it reads one count low, which the
    thresholds allow for (the thresholds check adds -1 to 1 on each counter). Logic that sees only
    DIV cannot do better, since any clean wave gives rising and falling counts within one. The
    logic bench checks both cases.
44. **Ports timed from the clock source** in the flow: with plain input and output delays, global
    routing stopped at -0.966 ns on 83 endpoints and the tree step added 472 hold buffers. The port
    delays now count from the mean clock arrival and the constraints are read again after the tree.
45. **The kit's full adder** made one sum 1.10 ns at the slow corner (-0.088 ns); the adds are
    left to ordinary gates.
46. **Pin access ran twice** in the flow (about 2 CPU-minutes each); it runs once before global
    routing, which took the flow from 10.4 to 5.7 CPU-minutes with the same slack.
47. **Setup failed at ss, -40 C, 1.60 V by up to 0.37 ns**, the slowest library for this block's
    rising edges: set-type flops (1.35 to 1.47 ns clock-to-Q) drove wide OR gates into the codes
    and the count check. The timer's zero flag is an inverted flop that resets to 0, the products'
    busy flag comes from a flop, the difference flags reset to 0, and the last state waits on one
    flop; the behaviour is the same cycle for cycle.

48. **Device bypass and KLU in the ratio, start-up and power decks**, where two rings stand idle,
    moved R by -0.013 % on every mismatch sample (sigma(R) 0.27495 % against 0.27542 %), the
    start-up times by under 1 ps and the power by 0.01 %, and cut their CPU time by 24 to 28 %.

49. **Points side by side cost a fifth more CPU time.** signoff starts as many benches as there
    are cores and counts a command bench as one core, so the system bench's three points, the
    model's and the grid's two workers each ran about 20 ngspice processes on 8 cores: a
    whole-circuit point used 581 to 625 CPU-seconds in the whole run of commit dca720d against
    498 alone, and the run took 202.9 CPU-minutes. Every command bench now runs one simulation at
    a time.

50. **The drawn balanced ring runs about 10 % slower than its schematic.** Each ring net extracts
    at about 0.68 fF (0.53 fF to the rails and 0.075 fF to each neighbouring stage, which switches
    the other way) against the schematic's 0.3 fF estimate: f_B at tt fell from 347.4 to
    313.1 MHz (`signoff run signoff/bring.toml`, extracted), and on the committed fast-mode pins
    tt, sf, fs and ff read one class low (speed_codes_wrong = 4). A delay estimate put the widths
    needed to win the speed back at 2.8 times, at too much power. Fix: the sizes stay and
    `make thresholds` remakes the windows and thresholds from the model with the drawn ring; in
    the model's grid only f_B moved (-9.5 to -10.4 %), f_N, f_P and R within 0.002 %.
51. **n40 of the drawn balanced ring shorted to VDD in LVS**: the met1 pad that carries its via
    over the tap also had an mcon, which landed on the tap's VDD strap. The pad has no mcon.
52. **Poly contacts 0.225 um from p-diffusion** in the balanced ring's gate channel (licon.9 and
    psdm.5a need 0.235): the gap between contact and pfet was widened from 0.31 to 0.33 um.
53. **The mux's output via failed via.5a and m2.5**: its met1 and met2 pads were too small; it
    takes the 0.26 x 0.34 um pads of the other vias.
54. **`alter @vsrc_$input[pulse]` changed nothing** in the mux bench, without an error: ngspice
    read `$input[pulse]` as an index into the variable, and every count was 0. It is
    `@vsrc_{$input}[pulse]`. Scalars made before a `tran` are lost in its plot, so they are
    carried as `set` variables.
55. **The mux bench's load was at first a copy of the prescaler's input stage**, since an undrawn
    prescaler in the mux's configuration made the row "met on the schematic". Once the prescaler
    was drawn, its extraction is the load (edges_wrong = 0 at tt, ss_cold and ff_hot,
    `signoff sim signoff/mux.toml mux`).
56. **A poly notch of 0.165 um in each TSPC stage** (poly.2 in Magic and KLayout): a 0.15 um
    column carried y up to p4's 0.20 um gate. The column is 0.20 um wide from the contact up.
57. **The macro's ring corners failed via3.4, via3.5 and m4.3**: the via3 arrays started at the
    bar's edge. They are centred in each corner with 0.15 um of metal round them.
58. **DIV coupled 5.1 fF into HOLD** in the first macro, the two running 0.4 um apart on met3
    across the bottom channel (Magic's extraction of the macro). DIV now runs two tracks above the
    N tap's bus, 4.45 um from HOLD: HOLD's wiring fell from 11.1 to 7.9 fF, DIV's from 10.4 to
    8.1 fF.
59. **The macro's wires are three times the estimates**: 9.3, 10.4 and 9.2 fF on the N, P and B
    taps (3 fF estimated), 0.30 fF from the mux to the prescaler (1 fF). `layout/top_wires.py`
    makes `benches/wires.spice` from the macro's extraction, each top net less its blocks' own
    capacitance, and every bench that loads a block with the top's wires reads it; the N and P
    tap wires are as long by construction, and differ by 1.1 fF in their coupling to what they
    cross.
60. **The mux loads its inputs alike but not its shared node**: selecting P, B or R joins one,
    two or three nodes of the idle pull-down stack to the shared node through the stack devices
    still on, so the mux's rising delay grows from 563 ps (N) to 617 ps (R) at ss_cold, 600 MHz
    (extracted mux). It moves R by 5.6e-6 (ratio deck with the extracted core and mux, against
    the mux with the stack removed), under the 0.05 % that a step may move it.
61. **The flow stopped at the floorplan once the configurations ran side by side**: OpenROAD's
    flow make inherited `make check`'s flags and job server (-k -O -j) through signoff and failed
    with "No rule to make target 2_1_floorplan.sdc" (whole `.ci/run` of commit 8331bf9; the flow
    bench alone under `make -j 6` did the same). `benches/flow.py` starts the flow's make with
    MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES removed from its environment, and under
    `make -j 6` it routes again with the same slack (+0.0156 ns setup, +0.0985 ns hold).

62. **The LEF kept bare ports after `port NAME class`.** Magic's `port` command changes nothing
    without a box and only prints "Box must be present", so the first LEF script with pin classes
    wrote the same LEF as before. `layout/skewring_lef.tcl` selects the top cell first, and stops
    if any of the ten pins is not a port.

63. **A dead ring in the power bench.** On a copy of the top with the balanced ring's enable tied
    low, ngspice did not reuse the previous ring's figures as the review expected, since each
    `tran` opens a plot of its own: `ta` was no such variable, `active_mw` printed 2 from
    `vector(3)`'s initial values, and signoff voided the run for the failed measure. A voided run
    is a bench that could not run, which the faults check counts as no catch. The deck now drops
    every plot before each ring, counts DIV's rises after it, and prints no figure where a ring
    has no whole period, so the row fails as not measured (`power_ring_enable_tied_low`).

64. **The drawn prescaler behind every mux made the model bench 61 % dearer.** Loading each of
    the model's muxes with the drawn prescaler (DR-28) took one corner from 108.9 to 175.6
    CPU-seconds, about 40 % of the rise from prescalers behind idle muxes, which hold their output
    low. Those are left off, since a prescaler that never moves changes nothing at the mux inputs:
    140.4 against 111.8 CPU-seconds before the drawn prescaler, run side by side at tt, with the
    same figures (grid_change_pct 0.0002 %).

65. **Device bypass gave a stage of the model a negative delay.** With `.option bypass=1` in the
    model's stage decks (10 % less CPU at tt, stage spans within 0.02 %), the run at tt 1.89 V
    85 C stopped with "ring n stage 1: a delay is not positive": a stage that waits idle for its
    one edge is where bypass skips a device just as it starts to move. Bypass stays off in the
    stage, mismatch and noise decks, and is kept in the model's ring reference, where every stage
    runs (24 % less CPU, f_N, f_P and f_B within 0.03 % at tt 1.80 V 27 C).

66. **Points side by side at nice 19 made the whole run slower and dearer.** With every system
    point started at once at nice 19, the whole `.ci/run` of commit 1b81102 took 40.9 minutes and
    279.6 CPU-minutes (green): the 15 points used 200.9 CPU-minutes (13.4 each) and the macro's
    point 14.6, against about 9.5 in series. A slice of the tt point's deck (150 ns, one thread)
    took 19.6 CPU-seconds alone, 21.5 with 8 copies on the 8 cores, and 28.5 with 16 (nice 0 or
    19, SCHED_BATCH 29.7), whose 16 runs ended in 60 s where two rounds of 8 take 48 s: runs
    beyond the cores cost more than they gain, most likely through the caches that each turn
    refills. Niced runs also held back runs at normal priority
    beside them (8 of each: 26.6 s against 23.9 s of wall), and the kernel's idle policy did not
    (24.0 s). Fix: each point runs under the idle policy and first takes one of as many slot
    files as the machine has cores (`benches/runs.py`, `core_slot`), so the points start together
    but never outnumber the cores. The whole run of commit 5d99d4c with it took 41.4 minutes and
    262.9 CPU-minutes, on a machine whose reference slice took 45 % more CPU time just after that
    run than just before it (Targets still missed).

## The system bench's step

The cost of a whole-circuit point is set by the time step, which tmax fixes (the ring edges
would allow more). The step table (`make step-table`: `benches/step.py`, one
`signoff sim benches/step.toml step --corner tt` call) runs the system bench's own deck, built by
the functions of `benches/system.py`: the whole circuit with its logic in d_cosim, every block
extracted (core, balanced ring, mux, prescaler) under the analog top with the drawn macro's wires,
the kit's buffers, `.option bypass=1 klu`, one thread a run and five runs at once. Each point's
header is tt's with the kit's section exchanged for the point's process. Each ring's frequency is
read from its tap (`xdut.out_n`, `xdut.out_p`, `xdut.out_b`), rising crossings of half the supply
from the logic's settle time (10 reference cycles, 40 ns) after the ring's enable rises to the
enable's fall; counts are the logic's own printed counts. Each candidate runs at ss, ff, sf and fs
at 1.80 V 27 C and at ss and fs at 1.71 V -20 C; one 4 ps run of the same deck at each 1.80 V
27 C point is the reference, at sf and fs stopped when the balanced ring's enable rises (2.82 us
of about 3.26), since the skew rule needs only the weighted windows.

The rules, with bounds computed from the committed grid table, thresholds and count rows:

- skew: R within a tenth of the least skew margin at sf and fs. The least relative distance of
  the model's R to its nearest skew threshold over the 15 system points is 4.229 % (sf 1.89 V
  85 C, against thr_lo = 1185/1024), so |R shift| <= 0.423 %.
- speed: f_B within a quarter of the least speed margin at ss and ff. The thresholds at the fast
  window (win_b = 77, thr_slow = 44, thr_fast = 54) lie at 285.7 and 350.6 MHz; the least
  relative distance of the model's f_B over the five processes at 1.80 V 27 C is 8.088 % (fs), so
  |f_B shift| <= 2.022 %.
- counts: the least counts at ss and fs 1.71 V -20 C at the candidate step at least 128 for each
  weighted ring and 32 for the balanced ring (the specification's count rows).

CPU seconds of each run (one thread) and CPU minutes per simulated us (runs end at done, 3.25
to 3.29 us):

| tmax | ss 1.80 V 27 C | ff 1.80 V 27 C | sf 1.80 V 27 C | fs 1.80 V 27 C | ss 1.71 V -20 C | fs 1.71 V -20 C | mean | CPU min/us |
|---|---|---|---|---|---|---|---|---|
| 4 ps (reference) | 1872 | 1930 | 1521 (to 2.82 us) | 1616 (to 2.83 us) | - | - | - | 8.98 to 9.91 |
| 13 ps | 624 | 761 | 674 | 821 | 791 | 727 | 733 | 3.17 to 4.19 |
| 15 ps | 642 | 721 | 608 | 623 | 580 | 605 | 630 | 2.95 to 3.70 |
| 18 ps | 595 | 686 | 551 | 659 | 534 | 641 | 611 | 2.71 to 3.52 |

Shifts against 4 ps, least counts and rules:

| tmax | R shift sf | R shift fs | f_B shift ss | f_B shift ff | least weighted count | least balanced count | skew rule (0.423 %) | speed rule (2.022 %) | count rule (128, 32) |
|---|---|---|---|---|---|---|---|---|---|
| 13 ps | -0.130 % | -0.236 % | -0.407 % | -1.050 % | 141 | 36 | holds | holds | holds |
| 15 ps | -0.185 % | -0.382 % | -0.555 % | -1.121 % | 141 | 36 | holds | holds | holds |
| 18 ps | -0.403 % | -0.394 % | -0.839 % | -1.089 % | 141 | 36 | holds | holds | holds |

The least weighted count is the P-ring's at fs 1.71 V -20 C and the least balanced count is at
ss 1.71 V -20 C, the same at every step. Every candidate run gave the right skew code at its
point and the right speed code at 1.80 V 27 C.

The table admits 18 ps, the largest step that passes every rule, at the skew rule's edge (0.403 %
at sf against 0.423 %). It takes 17 % less CPU than 13 ps on average; the points of one step
differ by up to a third (624 to 821 s at 13 ps) on a machine shared with other runs, so a single
point's order between steps is not to be read. At ss and
ff, which no skew rule reads, R moves -0.107 and -0.327 % at 13 ps, -0.165 and -0.417 % at 15 ps,
and -0.237 and -0.475 % at 18 ps: the step's error in R does not cancel at ff, though ff's R lies
7.1 % from its nearest threshold. A whole 4 ps run cost about three times a 13 ps run; the sf
and fs references, stopped at 2.82 us, took 1521 and 1616 s against 1872 and 1930 s for the
whole ss and ff ones. The system bench, the macro's point and `make demo` run at 18 ps, with
device bypass and KLU.

Run: `make step-table` at commit 8b5fe06, every block extracted, on 8 shared cores with five
runs at once: 66.9 minutes and 312.7 CPU-minutes. Each run's figures are in the run folder's
`step.csv`.

## Corners and mismatch: attempts on the matched core

Each attempt gives separation / class gap / R drift at tt / sigma(R), and the slowest weighted
ring f_min. The targets with margin are separation >= 1.28, class gap >= 1.07 and sigma(R)
<= 0.3 %; the stretch rows are class gap 1.08 and drift 2 %.

On the schematic (grid bench unless noted), from the first cut's 1.260 / 1.057 / 3.54 % /
0.291 %, 292 MHz:
1. A longer P-ring nfet (stage-delay tables): 10 fingers with nfet 7/0.5 um gave 1.348 / 1.097 /
   1.80 %, at 136 MHz; with 4/0.25 um 1.298 / 1.079 / 2.42 % at 234 MHz. Matching the two rings'
   temperature coefficients this way costs frequency.
2. Unweighted devices at L 0.18 um: tables 1.301 / 1.086 / 3.06 %, grid bench 1.289 / 1.053 /
   3.28 %; the tables were wrong at the bin edge (item 26).
3. Whole rings over the 25 points, then the grid bench: N 9 fingers against a 5.5/0.20 um pfet,
   P 11 fingers against a 5.1/0.20 um nfet: 1.2846 / 1.0677 / 3.34 % / 0.262 %, 247 MHz.
   A pull-up of narrow long fingers cut the drift to 0.7 % but separation fell to 1.20.
R's temperature coefficient depends on process, because the P-ring's narrow pfets run at low
overdrive (from -20 to 85 C, R fell 1 % at sf, 6 % at tt, 8 % at ss and 13 % at fs); the gap was
limited by ss hot against sf at 1.89 V -20 C.

On the extracted core (grid bench; the layout as drawn for attempt 3 above gave 1.2888 / 1.0613 /
3.40 %, 207 MHz):
1. Less wire on the ring nets (4.1 to 4.3 fF against 5.3) and the unweighted devices drawn as two
   wide fingers instead of four and three narrow ones: 1.3136 / 1.0730 / 3.50 %, 216.8 MHz. The
   gain came from the finger widths, since the kit's corner shift depends on them; the wiring
   alone moved f_min from 207.3 to 210.6 MHz and nothing else.
2. P-ring nfet at L 0.25 um against 13 P fingers: 1.3118 / 1.0930 / 1.84 %, 204.0 MHz.
3. P-ring of 14 fingers in pairs against an nfet of two 2.9/0.25 um fingers (kept):
   1.3001 / 1.0862 / 1.75 % / 0.276 % (N-ring 0.255 %, P-ring 0.102 %, 30 samples at tt),
   214.0 MHz, 2796.5 um^2. Every target and both stretch rows are met.
A 12-finger P-ring with 2 x 3.2/0.25 um nfets (core bench only) gave 1.3220 / 1.0920 / 2.21 %,
198.5 MHz, and lost on drift and frequency.

## Targets still missed

- **Power, target 0.8 mW** (limit 1 mW): 0.938 mW, set by the P-ring (power bench, tt, every
  block extracted, whole run of commit 5d99d4c; 0.939 mW in that of cef7522 and 0.915 mW with the schematic balanced ring, mux and
  prescaler); attempt 1 gave 0.853 mW. The first cut's attempts are below.
- **N-ring sigma, target 0.20 %**: 0.255 % on the kept core (ratio bench, whole run of commit
  e02a62e; R 0.275 % in the run of cef7522, within its 0.3 % target). About 16 fingers would
  reach it, at more power and a lower frequency.
- **One whole-circuit point within 7.7 CPU-minutes**: 628.8 to 852.3 CPU-seconds at tmax 18 ps,
  all 15 over, in the whole run of commit 5d99d4c (eight at once on a machine that slowed by up to
  45 % during the run); 534 to 686 in the step table at 18 ps, five at once. The step table admits
  no larger step (18 ps is at its skew rule's edge). `set xtrtol=7`, which undoes the trtol of 1
  that the logic's XSPICE parts impose, took the first 500 ns of the tt point at 18 ps from 84.0 to
  72.0 CPU-seconds (one thread each, side by side on free cores, commit 5d99d4c's deck); its effect
  on R and f_B was not measured, and it needs a step table of its own before a bench may use it.
- **CI within 30 minutes and 185 CPU-minutes** (specification and plan): the whole `.ci/run` of
  commit 5d99d4c took 41.4 minutes and 262.9 CPU-minutes on 8 cores. The attempts, each a whole
  run on a fresh clone: (1) the configurations side by side, the points in series at tmax 13 ps
  (DR-18): 36.3 minutes and 209.2 CPU-minutes (032197e); (2) tmax 18 ps, every point started at
  once at nice 19: 40.9 minutes and 279.6 CPU-minutes (1b81102, item 66); (3) the points under the
  idle policy in as many slots as cores: 41.4 minutes and 262.9 CPU-minutes (5d99d4c), and
  44.6 minutes and 283.0 CPU-minutes in the run of 72f57e5 (the same code, time limits raised). What sets
  the wall time is the two waves of whole-circuit points and the faults' tail, in which signoff
  reruns the model bench at five corners two at a time (7.8 minutes); the machine's own speed
  moved by 45 % within the session, which the three runs do not separate from their arrangements.
- **The plan's CPU shares** (run of 5d99d4c): system 177.1 against 115, macro 13.2 against 8, the
  model, logic and flow 21.2 against 14 and the faults 13.4 against 8, with the model bench a
  quarter dearer for the drawn prescaler behind its muxes (item 64); the grid, ratio, power,
  start-up and leakage, and the four leaf configurations are within theirs.
- **`make demo` within 8 minutes**: 12 minutes 36 seconds and 12.7 CPU-minutes on a fresh clone of
  commit 5d99d4c, the point 726.3 CPU-seconds alone at tmax 18 ps, while the machine's reference
  slice took 29.5 to 30.8 CPU-seconds against 19.6 earlier in the session (9 minutes 31 seconds
  at tmax 13 ps at commit cef7522).
- **Setup slack of the routed logic** is met by 16 ps only, at ss, -40 C, 1.60 V (`state[0]` to
  `skew[0]`, a set-type flop with 1.35 ns clock-to-Q); the flow repairs at the two -40 C corners
  and is timed at all four.

## The crossings

Outside CI, `make crossings` ran the start-up, power and leakage benches, with the kept core
extracted and the other blocks from their schematics, at ss 1.71 V -20 C, ff 1.71 V 85 C, ss with
res/cap low and ff 1.89 V 85 C with res/cap high (commit a2c72df). Start-up was 2.47 to 5.25 ns
and the disabled current 0.0008 to 0.113 uA. Power was 0.585 mW at ss cold and 0.934 mW at ff
low-supply hot; at ff 1.89 V 85 C it was 1.346 mW, which the command prints as a miss of the
1 mW row although the specification sets that row at typical only, so it is no failure of the
design (the make target exits 1 on it); the power over corners belongs in the datasheet. The
res/cap corners change nothing, because the IP has no kit resistors or capacitors and its wire
loads are plain capacitors (ss cold and ss with res/cap low gave the same figures). A scratch
deck on the first sizes of this round confirmed division by 4 for all three rings at each
crossing and at tt. No block stopped working.

## First cut: attempts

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

