Design review
=============

The plan was reviewed three times by reviewers who had no part in it and got only the
specification and the plan: once before any circuit existed (DR-1 to DR-9), once after the first
cut (SR-1, then DR-10 to DR-16), once on the ratio check added to the balanced ring (BR-1 to
BR-6), and once on the model, the thresholds it sets, the logic bench and the OpenROAD flow (MR-1 to
MR-7), that review reading the parts as well, and once on the plan for the drawn blocks, the macro,
the CI budget and the reference ring (DR-17 to DR-22), and once on the proof's cost after every
block was drawn, with the run's measurements (DR-23 to DR-25; DR-26 to DR-28 come from reading
the landed files and waveforms; DR-29 from reading the datasheet against the runs behind it).
Each row gives the failing case, its severity, the fix or the reason for none, and the test or run
that covers it. "logic bench" is ``tb/skewring_logic_tb.sv`` as the command bench
``logic`` runs it (row ``logic_bench``), and "thresholds check" is ``model/thresholds.py --check``
under ``make check``; the named rows are signoff rows of ``signoff/skewring.toml`` or
``signoff/core.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - The kit's section "sf" has nfet_01v8 +8 % and pfet_01v8 -13 % drive, the reverse of the
       specification's sf; corners taken by the kit's names give R_fs/R_sf < 1.
     - high
     - Corner sf takes the kit's section "fs" and fs takes "sf", one mapping for every bench and
       script (``model/measure.py``).
     - pytest ``test_corner_mapping_dr1``; grid bench (f_N lower and f_P higher at sf than at tt).
   * - DR-2
     - The ring is disabled one reference cycle after the close, before the close reaches the
       counters, so done never comes or the count is corrupted.
     - high
     - Toggle handshakes; the ring runs until both edge counters acknowledge the close, then is
       disabled, and HOLD rises a lap later.
     - logic bench sequence monitor (gate closed before the disable), rings at the slowest and
       fastest grid frequency; row ``codes`` at every corner.
   * - DR-3
     - A dead ring gives no acknowledge, so done never rises; a misdividing prescaler gives a
       wrong count with err = 0.
     - high
     - Watchdog (settle + window + 64 cycles) ends the ring with err = 1, code 0 and done; count
       bounds.
     - logic bench cases stuck low, stuck high, stopped mid-window, over and under range.
   * - DR-4
     - Two 12 x 16 bit products and 28-bit compares in one 4 ns cycle fail setup at the slow
       corner.
     - high
     - Products formed bit-serially after the counts are static; every single-cycle chain is two
       bits; no multicycle exception.
     - logic bench; rows ``flow_setup_slack`` and ``flow_hold_slack`` (open until the flow is built).
   * - DR-5
     - A whole-circuit point of 3.4 us at a 4 to 5 ps step takes 17 to 26 minutes; three in a row
       exceed signoff's run limit.
     - high
     - Superseded by DR-10 and DR-13: three one-thread runs in parallel, each stopping at done.
     - system bench ``cpu_s_*`` figures; the README's run times.
   * - DR-6
     - Windows of 135 and 37 counts; +-1 count moves R by 1.5 %, outside a 2.47 % half gap with a
       1 % model error.
     - high
     - Windows from the grid's slowest ring, lengthened until every grid point passes with -1, 0,
       +1 on each counter; the margin line is printed.
     - thresholds check; rows ``counts_weighted``, ``counts_balanced``, ``cross_codes``.
   * - DR-7
     - The speed thresholds had no source; taking them from the system run would judge a row with
       its own numbers.
     - medium
     - The grid bench simulates the balanced ring at all 25 points; thr_slow and thr_fast come from
       it at 1.80 V 27 C.
     - grid bench ``speed_margin_slow``, ``speed_margin_fast``; speed codes of row ``codes``.
   * - DR-8
     - Minimum-length pfets off while stopped leak 0.7 to 1.1 uA at ff, 1.89 V, 85 C.
     - high
     - Single pfets off while stopped at L >= 0.18 um; the leakage bench prints each block's sum of
       off width x off current.
     - row ``disabled_current``; planted fault ``bring_pullup_min_length`` (caught: 1.090 uA).
   * - DR-9
     - sigma(R) from the plan's formula is too low; with near-minimum stacks it is 0.42 %.
     - high
     - Mismatch per ring from the kit's coefficients; parallel fingers as one instance with
       ``m = mult = n``; the ratio bench prints f_n and f_p so each ring's sigma shows.
     - row ``r_sigma`` (30 seeded samples at tt, extracted core).
   * - SR-1
     - The grid never visits 1.71 V 85 C or 1.89 V -20 C, where the class gap is least (1.057
       against 1.070 on the diagonal, first cut).
     - medium
     - The grid adds both cross points at every process; separation, class gap, drift and the
       thresholds are taken over all 25 points.
     - row ``cross_codes``; rows ``separation`` and ``class_gap``.
   * - DR-10
     - The first cut's CI used 629 CPU-minutes (86 min on 8 cores); on 2 cores it would exceed the
       120-minute stop.
     - high
     - Both edges of DIV counted; each point stops at done; tmax 15 ps with device bypass and the
       KLU solver; grid at tt alone; the drawn core's fingers merged.
     - ``.ci/run`` under ``/usr/bin/time -v``; system bench ``cpu_s_*``; README run times.
   * - DR-11
     - A saturated counter passes a wide bound; one pair of bounds for all rings passes a weighted
       ring at a quarter rate; a zero window is undefined.
     - high
     - Saturation and a zero window set err; separate bounds for the weighted and balanced rings.
     - logic bench cases ``sum saturates``, ``edge counter saturates``, ``zero weighted window``,
       ``zero balanced window``, the bound cases.
   * - DR-12
     - With one synchroniser for both edges the sum is always twice the rising count.
     - high
     - Each edge counter has its own two-flop synchroniser on its own edge; the close is
       acknowledged when both have closed.
     - logic bench ``phase sweep`` (odd sums seen); thresholds check varies each counter by +-1.
   * - DR-13
     - Halved windows alone leave a point at 13.5 CPU-minutes against 8.
     - high
     - Step cost cut and measured (design notes, step table); one extracted point measured first.
     - ``make step-table``; system bench ``cpu_s_*``.
   * - DR-14
     - At 4096 counts the fast mode's bounds flag every die.
     - high
     - One complete pin set per mode in ``rtl/skewring_thresholds.svh``.
     - logic bench, both modes at every grid point and start phase; thresholds check
       in both modes.
   * - DR-15
     - Bounds of /2 and x2 pass a balanced ring divided by 8 and a dead falling-edge counter.
     - high
     - Ratio check on cnt_n/cnt_p, bounds at the extremes +-15 %, rising and falling counts within
       one.
     - logic bench ``dead falling-edge counter``, ``rise - fall``, half-rate and double-rate cases of each ring in both modes;
       thresholds check (every single-ring misdivision caught at every grid point).
   * - DR-16
     - A step that biases every ring alike passes the R rule but moves cnt_b across a speed
       threshold.
     - medium
     - The step is admitted on R (< 0.2 %) and on f_B (< a quarter of the smaller speed margin's
       distance).
     - step table in the design notes (tt and ss_cold).
   * - DR-17
     - The macro's configuration could not judge the drawn macro: LVS against a top schematic with
       four ideal wire capacitors fails, the system bench would define ``skewring`` twice (signoff's
       flat netlist and the top's schematic), and the macro's corners carried no expected classes.
     - high
     - The estimated inter-block loads live in ``benches/top_wires.spice``, which only the monitor's
       decks include; ``benches/system.py`` includes the top's schematic only when signoff's
       netlist does not define ``skewring``; the macro's corners carry ``skew_class`` and
       ``speed_class``; its flat extraction has its fingers merged as the core's.
     - ``signoff run signoff/macro.toml`` (DRC, LVS, LEF, row ``codes_drawn``).
   * - DR-18
     - The CI shares summed to 247 CPU-minutes against a cap of 240 and left out power, start-up
       and leakage; the configurations ran one after another, so the macro's point would lift the
       wall time to about 35 minutes.
     - high
     - Shares that sum to 240 with every bench in them; ``make signoff`` starts every
       configuration side by side and fails if any fails; the system bench keeps its points in
       series.
     - the whole ``.ci/run`` under ``/usr/bin/time -v``, minutes per bench in the README.
   * - DR-19
     - A self-biased rail tracks process: on a threshold-referenced or beta-multiplier rail the
       reference ring reads ss/tt = 0.90 to 0.93, the slow margin falls to 1.05 to 1.09, and ss
       reads typical.
     - high
     - The rail comes from a reference that is flat over process; the model's class margin of f_R
       at least 1.10 with a window in which one count is under a quarter of it.
     - not built yet: the ``reference`` bench (rail at the five processes, ``speed_codes_wrong``),
       row ``reference_speed_codes``; pending in ``signoff/pending``.
   * - DR-20
     - A source-follower regulator has no headroom at ss, 1.71 V, -20 C: the rail settles near
       0.6 V.
     - high
     - A pfet pass device with an error amplifier, its loop stability with the running ring as load
       a row at every corner.
     - not built yet: row ``reference_stability``, the ``reference`` bench at ss_cold; pending in
       ``signoff/pending``.
   * - DR-21
     - A reference ring counted at half rate passes absolute bounds: an ff die at 350 MHz whose
       reference path drops alternate edges reads 175 counts, in bounds, with err = 0.
     - high
     - A ratio bound on cnt_r/cnt_b (two Q2.10 pins, the grid's span over supply +-10 %).
     - not built yet: logic-bench cases of the reference ring at half and at double rate at the
       fastest and slowest grid points.
   * - DR-22
     - The leakage bench printed each block's sum of off width times off current as typed-in
       constants beside the simulated disabled current, so a redrawn block kept an older figure.
     - medium
     - The sums left the bench; it prints only the simulated ``disabled_ua``.
     - ``leakage`` bench, row ``disabled_current``.
   * - DR-23
     - The CI shares sat below the measured costs: the benches that existed used 217.6
       CPU-minutes against 185, and the reference ring would take the run to about 250.
     - high
     - Shares rebased on the measured minutes, 185 CPU-minutes and 30 minutes before the reference
       ring. Nothing is simulated twice and each deck is as short as its row allows: the core's
       separation at sf and fs alone (11 runs, not 26), the start-up deck 50 ns a ring (65), the
       grid 32 ns a point (45), the ratio 32 ns a ring (36), the power deck one DIV period at
       8 ps over 45 ns (70 ns at 5 ps); the model bench leaves idle muxes unloaded and runs its
       ring reference with device bypass. The twin-junction slip still reruns the model bench at
       five corners, since its row is held at every corner. Measured in the whole run of 5d99d4c:
       262.9 CPU-minutes, the 15 points 177.1 of them; the shares of the system bench, the macro,
       the model, logic and flow and the faults stay over (design notes, targets still missed).
     - the whole ``.ci/run`` under ``/usr/bin/time -v``, minutes per bench before and after in
       the README.
   * - DR-24
     - 15 points side by side pushed other benches past their ``minutes``; on two cores the mux,
       prescaler and balanced-ring benches timed out and the run took 2 hours 2 minutes.
     - high
     - The system bench starts its points together under the kernel's idle scheduling policy,
       each in one of as many slots as there are cores, since at nice 19 the 16 points on 8 cores
       cost a third more CPU time each and held back the benches beside them (design notes, item
       66); ``make check`` starts no more configurations than ``nproc`` gives, the monitor's
       first, and tells each its cores; every bench's ``minutes`` is at least six times its time
       in the whole 8-core run of 5d99d4c. The run still took 41.4 minutes and 262.9 CPU-minutes
       (``ci_wall_time`` and ``ci_cpu_time`` stay open).
     - pytest ``test_runs``; the whole ``.ci/run`` on 8 cores and restricted to two
       (``taskset -c 0,1``), README.
   * - DR-25
     - A step admitted on counts is strict where the codes have room and blind where they have
       little; R from counts resolves 0.8 to 1.4 %.
     - medium
     - ``make step-table`` runs the system bench's own deck with its logic and reads each ring's
       frequency from its tap over its window against one 4 ps run: R within a tenth of the least
       skew margin (0.423 %) at sf and fs, f_B within a quarter of the least speed margin
       (2.022 %) at ss and ff, the least counts at the slowest points above the count rows. It
       admits 18 ps (R -0.403 % at sf), 17 % cheaper than 13 ps; the system bench, the macro's
       point and ``make demo`` use it.
     - ``make step-table`` (design notes, the system bench's step); rows ``codes``,
       ``counts_weighted``, ``counts_balanced``, ``codes_drawn``.
   * - DR-26
     - The macro's LEF gave every pin as a bare PORT, VDD and VSS included.
     - medium
     - The LEF script sets each label's class and use before Magic writes the LEF (VDD inout
       power, VSS inout ground, DIV output, the rest inputs), after selecting the top cell, since
       Magic's ``port`` command does nothing without a box.
     - ``make lef-pins`` under ``make check`` (OpenROAD reads the kit's technology LEF and the
       macro's LEF and lists each pin); pytest ``test_lef_pins``; the macro's ``lef`` check.
   * - DR-27
     - The power bench was said to pass a ring that never starts. On this ngspice a dead ring
       voided the run instead (each ``tran`` opens its own plot, so the old figures were gone,
       and ``active_mw`` printed 2 from ``vector(3)``), which the faults check counts as no catch.
     - medium
     - The deck drops every plot before each ring, counts DIV's rises after it, and prints no
       figure where a ring has no whole period, so the row fails as not measured.
     - planted fault ``power_ring_enable_tied_low`` (the balanced ring's enable tied low in a copy
       of the top), row ``active_power``.
   * - DR-28
     - The prescaler bench clocked the drawn prescaler from a typed copy of the mux's output stage,
       and the ratio and model benches loaded the mux with a typed copy of the prescaler's input
       inverter; the core and balanced-ring benches loaded their taps with a typed transmission
       gate.
     - medium
     - Each bench instantiates the drawn neighbour's extraction: the prescaler is clocked through
       the drawn mux, the mux output of the ratio and model benches loads the drawn prescaler
       (dividing, DIV into the counter's buffer), and the core's and balanced ring's taps load
       their inputs of the drawn mux. A mux with no input selected holds its output low, so the
       model bench puts no prescaler behind its idle muxes.
     - ``prescaler``, ``ratio``, ``model``, ``core`` and ``bring`` benches; rows ``division``,
       ``r_sigma``, ``model_table_current``, ``separation`` of the core, ``speed_codes``.
   * - DR-29
     - The datasheet gave its least class margin in sigma of mismatch; that sigma is the model's,
       compared with the transistors' at tt alone.
     - low
     - The datasheet names the model's sigma and where it was compared.
     - the datasheet's text.
   * - BR-1
     - The thresholds check was said to perturb the balanced count only at 1.80 V 27 C and never to
       require that a misdivided ring sets err.
     - medium
     - The check already perturbs every counter at all 25 points and requires the right code with
       no check tripped; it now also requires that each ring at half or double its rate fails a
       count check at every grid point, in both modes.
     - thresholds check ``*_misdivisions_missed``; pytest
       ``test_every_single_misdivision_is_caught_and_a_wide_balance_band_misses_one``.
   * - BR-2
     - The balance bounds would rest on f_B off 1.80 V 27 C, which nothing measures.
     - medium
     - No change: the grid bench simulates the balanced ring at all 25 points on transistors, and
       the bounds come from that table; an f_B agreement row for the model comes with the model.
     - grid bench (``f_b_*`` at every point, ``model/grid.csv``).
   * - BR-3
     - A 10 % margin on cnt_b/cnt_n leaves about 1.6 % for mismatch and step error once a balanced
       count of 36 is quantized.
     - medium
     - Balance bounds 20 % beyond the grid's span; the band stays narrow enough that every
       single-ring misdivision is still caught.
     - thresholds check (no good die fails, no misdivision missed).
   * - BR-4
     - If the production mode kept a short balanced window, the Q2.10 balance pins would resolve
       only 3 to 11 % a step.
     - low
     - No change: the production balanced window is set for 1024 counts, so cnt_b/cnt_n is about
       0.2 there (150 to 250 steps).
     - thresholds check in the production mode; logic bench, production cases.
   * - BR-5
     - Two more products lengthen the sequence, and the ports and wrapper did not list the pins.
     - low
     - The balance products are formed while the P-ring is measured; the pins are in the port
       table, the wrapper and the thresholds header; each point stops at done.
     - logic bench (start-to-done bound on every healthy run); system bench.
   * - BR-6
     - A weighted ring's tap wired in place of the balanced ring's passes every check and reads
       about 19 % fast.
     - low
     - No change in the logic: the checks bound counts and ratios, not which ring drives the mux
       input; the datasheet states the limitation.
     - ``doc/datasheet.md``, section "Using the monitor".
   * - MR-1
     - The flow timed one slow Liberty corner. At 1.60 V the kit's rising edges are slower cold and
       its falling edges slower hot, so on an earlier layout ss, 100 C gave +0.239 ns while ss,
       -40 C gave -0.634 ns (ratio products to ``skew[1]``).
     - high
     - The routed logic is timed at ss -40 C and 100 C, 1.60 V, and ff -40 C and 100 C, 1.95 V,
       and the bench prints the worst of the four.
     - rows ``flow_setup_slack`` and ``flow_hold_slack``; pytest cases of the worst slack over the
       corners in every order.
   * - MR-2
     - Before the model's table landed, the logic bench stopped on the missing jitter columns, and
       with the directed test dropped no RTL test ran in CI; the logic fault could not be caught.
     - medium
     - The model's table landed with the logic bench; every directed case runs in the logic bench.
     - rows ``logic_bench`` and ``logic_reset``; the fault ``ctrl_close_before_acknowledge``.
   * - MR-3
     - ``class_errors`` is taken at the corner's three points, while three of the four class-edge
       extremes of R lie at the cross points (1.71 V 85 C and 1.89 V -20 C).
     - medium
     - No change in the bench: the row holds the specification's grid of 15 points, and the cross
       points would add 35 % to a bench that runs twice in CI. The thresholds check tests all 25
       points of the model's table at 3 sigma in the production mode, and the row on the committed
       table keeps that table current.
     - thresholds check; row ``model_table_current``.
   * - MR-4
     - sigma(R) comes from five mismatch copies at each point (seed 1), so its 90 % interval runs
       from 0.65 to 2.37 times the estimate and "3 sigma" may be 1.3 sigma.
     - medium
     - No change: the first wrong class over the 25 points appears at 10 sigma of the model's
       estimate, so even 2.37 times the estimate leaves every class right at 3 sigma. The model's
       sigma(R) at tt is compared with the 30-sample ratio bench in the README.
     - the reviewer's sweep of the mismatch multiple over the 25 points (first wrong class at
       10.0 sigma, ss 1.71 V 85 C); rows ``model_classes`` and ``r_sigma``.
   * - MR-5
     - The model bench, the logic bench and the flow took about 29 CPU-minutes with their faults,
       against their share of 20.
     - medium
     - The model bench runs the corner's three points (the cross points only under
       ``make thresholds``); to keep the whole run within 200 CPU-minutes the ratio, start-up and
       power decks use device bypass and KLU and the system bench tmax 13 ps.
     - the whole CI run's minutes per bench in the README.
   * - MR-6
     - Nothing remade or checked the thresholds when a ring changed: a stale ``model/grid.csv``
       passed the thresholds check.
     - medium
     - The model bench compares its fresh R, f_N, f_P and f_B with the committed table at every
       corner. The Makefile does not remake the table by itself, because that is a 9 CPU-minute
       run which CI must not start unasked.
     - row ``model_table_current`` (at most 0.1 %).
   * - MR-7
     - ``r_error_pct`` cannot see an error common to both weighted rings, yet the windows, count
       bounds and speed thresholds rest on the absolute frequencies; a 2.3 % error in f_B gives a
       wrong speed code in the fast mode.
     - low
     - A row on the model's f_B against the transistors at every corner, at a quarter of that
       margin.
     - row ``model_speed_agreement`` (at most 0.5 %).
