# Review table

Each finding of the design review of the plan (DR-1 to DR-9) and of its second review (SR-1),
with the test or run that shows it fixed, or why it waits. "CI" means `make check` in `.ci/run`;
runs named `signoff sim` were made while designing, on the schematic.

| finding | fix in the design | shown by | status |
|---|---|---|---|
| DR-1 the kit's skew sections are named the other way round | one mapping, `model/measure.py` `KIT_SECTION`: corner sf takes the kit's "fs", fs takes "sf"; the locked corners carry it | pytest `test_corner_mapping_dr1`; the grid bench prints f_N lower and f_P higher at sf than at tt (`grid.csv`) | fixed |
| DR-2 the ring is stopped before its count is closed | toggle handshakes for open and close; the ring runs until the close is acknowledged through two clk_ref flops, then is disabled, and HOLD rises one lap later (`rtl/skewring_ctrl.sv`) | `make rtl-check`: ring clock at the slowest and fastest grid frequency, sequence monitors; the system bench at every corner | fixed |
| DR-3 a dead ring hangs the monitor; a wrong count passes | watchdog (window open within SETTLE + 24 cycles, close acknowledged within 40), count bounds [cnt_min, cnt_max] from the grid; err gives code 0 and still raises done | `make rtl-check`: stuck low, stuck high, stopped mid-window, over range | fixed |
| DR-4 the ratio compare cannot close at 250 MHz | bit-serial compare after the last count (carry-save serial multipliers, one bit a cycle), no chain over 8 bits in one cycle | `make rtl-check`; the flow's setup-slack row waits for the flow (signoff/pending) | logic fixed; slack not yet judged |
| DR-5 a whole-circuit run cannot finish in time | `system` is a command bench that runs its three points as three one-thread ngspice runs in parallel; its `minutes` come from a measured run | the measured point and CI times in the README | see README |
| DR-6 windows too short; quantization outside the class margin | windows from the grid's slowest frequency for 150 and 45 counts; `model/thresholds.py` checks every grid point at those windows with +-1 count on both rings and fails if one misclassifies | `make check` runs `model/thresholds.py --check`; the count rows of the system bench | fixed for the first cut; the model's error term waits for the model |
| DR-7 the speed thresholds have no source | the grid bench simulates the balanced ring at every point and prints f_B and the speed margins; `thr_slow`, `thr_fast` come from it | grid bench `speed_margin_slow`, `speed_margin_fast`; the speed code in the system bench | fixed |
| DR-8 minimum-length PMOS leak the disabled-current budget away | single pfet off while stopped at L >= 0.18 um; the leakage bench prints the per-block sum of off width x off current beside the measured current | leakage bench at ff_hot (`disabled_ua`, `sum_off_ua`); the planted fault `bring_enable_tied_high` | fixed |
| DR-9 sigma(R) larger than the plan's formula | each ring's mismatch from separate devices (or, for parallel fingers, the kit's own sigma/sqrt(n) through `mult`); the ratio bench prints f_n and f_p so each ring's sigma shows | the r_sigma row (30 seeded samples at tt) | see README |
| SR-1 the grid never visits low supply hot or high supply cold | the grid bench adds 1.71 V 85 C and 1.89 V -20 C at every process; separation, class gap and drift are taken over all five points, and the thresholds over all 25; a row of the project's own, `cross_codes`, counts wrong skew codes at the ten cross-point entries | the case held: on the grid bench (tt, schematic, `model/grid.csv`) the class gap over the three diagonal points is 1.070 (sf/tt 1.097, tt/fs 1.070), over all five 1.057 (sf/tt 1.057 at sf 1.89 V -20 C against ss 1.71 V 85 C), and R's drift at tt 2.57 % against 3.54 %; `cross_codes` 0 | fixed |
