# OSS-Skewring: a ring-oscillator process monitor for SKY130

OSS-Skewring is a process monitor for a 2.4 GHz SKY130 transceiver. At power-up it runs three
ring oscillators one after another, counts each over a window of a 250 MHz reference clock, and
reports a corner code that firmware uses to set the bias trim of the radio's LNA and VCO. The skew
class (sf, tt, fs) comes from R = f_N / f_P, the ratio of an NMOS-weighted ring (inverters that
pull down through two stacked nfet_01v8) to a PMOS-weighted ring (two stacked pfet_01v8 pull-ups);
supply and temperature move both rings alike and largely cancel in R, while process skew does not.
The speed class (slow, typical, fast) comes from a balanced 41-stage ring (Wp/Wn = 2).

The circuit is hand-written SPICE on the kit's nfet_01v8 and pfet_01v8, for a regulated rail of
1.71 to 1.89 V over -20 to 85 C. The two weighted rings form one matched core; it, the balanced
ring, the mux and the prescaler are each drawn by a short gdstk script and simulated from their
extractions, and `layout/skewring.py` places them and wires them by hand into one macro with its
LEF. The logic is synthesisable SystemVerilog that runs
inside ngspice through d_cosim with Verilator, so the whole circuit is simulated on transistors
together with its logic. A Python model of the three rings, built from per-stage delays, mismatch
and noise simulated at each corner, sets the thresholds, and `doc/datasheet.md` tells a user what
the monitor reports and how well.

## Block diagram

```
            EN_N ─┐                       SEL_N/P/B   HOLD
   ┌─────── matched core (drawn) ─────┐      │          │
   │ NAND ─ 20 × inv, 2-stack NMOS ─┬─┼─ OUT_N ─┐       │
   │ NAND ─ 20 × inv, 2-stack PMOS ─┴─┼─ OUT_P ─┤ TG    │
   └──────────────────────────────────┘         │ mux ──┴─ TSPC ÷4 ─ DIV ─┐
     EN_B ─ NAND ─ 40 × inv, Wp/Wn = 2 ─ OUT_B ─┘ (buffered)              │
                                                                          ▼
   clk_ref, rst_n, start ──────────► skewring_ctrl (SystemVerilog, 250 MHz)
        windows, thresholds, bounds ─►  ◄── en, sel, hold ─┘   └─► skew, speed, counts, done, err
```

| block | file | ports |
|---|---|---|
| matched core: NMOS- and PMOS-weighted rings, 21 stages each, NAND enables, equal taps | `ip/skewring_core.spice`, drawn by `layout/skewring_core.py` | `EN_N EN_P OUT_N OUT_P VDD VSS` |
| balanced ring, NAND and 40 inverters | `ip/skewring_bring.spice`, drawn by `layout/skewring_bring.py` | `EN OUT VDD VSS` |
| transmission-gate mux, four inputs loaded alike, output held low with no select | `ip/skewring_mux.spice`, drawn by `layout/skewring_mux.py` | `IN_N IN_P IN_B IN_R SEL_N SEL_P SEL_B SEL_R OUT VDD VSS` |
| TSPC divide-by-4, every dynamic node static while HOLD | `ip/skewring_prescaler.spice`, drawn by `layout/skewring_prescaler.py` | `CLK HOLD OUT VDD VSS` |
| analog top, one drawn macro; the mux's fourth input and select tied low until the reference ring exists | `ip/skewring.spice`, drawn by `layout/skewring.py` | `EN_N EN_P EN_B SEL_N SEL_P SEL_B HOLD DIV VDD VSS` |
| measurement sequence, counters, checks and code | `rtl/skewring_ctrl.sv` | below |

## Operation

After `start` rises, the logic runs the N-ring, the P-ring and the balanced ring in turn. For each
ring it selects the mux input, enables the ring and releases HOLD, waits 40 ns, then opens the
window in the DIV domain by a toggle handshake. Two counters count the rising and the falling
edges of DIV, each behind its own two-flop synchroniser, so a count is the number of DIV edges in
the window (two ring periods each). After `win_w` (or `win_b`) reference cycles the window is
closed; the ring keeps running until both counters acknowledge the close, is then disabled, and
HOLD rises one cycle later. After the last ring the logic checks the counts and forms the code
bit-serially, then raises `done`. A measurement in the fast mode takes about 800 reference cycles
(3.2 us).

The skew code compares R with two thresholds in Q2.10: sf if 1024·cnt_n < thr_lo·cnt_p, fs if
1024·cnt_n > thr_hi·cnt_p, else tt. The speed code compares cnt_b with thr_slow and thr_fast.
The speed class is meant to be read at 1.80 V, 27 C; elsewhere the balanced ring reads the
combined speed of process, supply and temperature. `err` is set, with both codes 0, when a ring
gives no acknowledge within settle + window + 64 cycles, a counter saturates, a window is zero,
the rising and falling counts differ by more than one, a count is outside its ring's bounds,
cnt_n/cnt_p is outside [r_min, r_max], or cnt_b/cnt_n is outside [balance_min, balance_max].
These checks catch any one ring counted at half or double its rate at every grid point (the
thresholds check shows it). A misdivision shared by all three rings reads as a slower die and
cannot be told from one.

### Codes

| skew | class | speed | class |
|---|---|---|---|
| 0 | no result (err) | 0 | no result (err) |
| 1 | sf: slow NMOS, fast PMOS | 1 | slow |
| 2 | tt (also ss and ff) | 2 | typical (also sf and fs) |
| 3 | fs: fast NMOS, slow PMOS | 3 | fast |

The kit's model sections carry the skew names the other way round, so the corner sf takes the
kit's section "fs" and fs takes "sf" (`model/measure.py`).

### Pins of the analog top `skewring`

| pin | direction | active | function |
|---|---|---|---|
| EN_N, EN_P, EN_B | in | high | enable of the N-, P- and balanced ring; low stops the ring |
| SEL_N, SEL_P, SEL_B | in | high | one-hot mux select; none selected holds the mux output low |
| HOLD | in | high | stops the prescaler with every node static and DIV low |
| DIV | out | | the selected ring divided by 4, to the logic's `ring_clk` |
| VDD, VSS | supply | | 1.71 to 1.89 V |

### The analog macro `skewring`

`layout/skewring.py` places the four drawn blocks (the core on top; the balanced ring, the mux and
the prescaler in a row under it) and draws by hand the few wires between them: horizontal wires
on met3, vertical ones on met2, every pin on met3 at the left edge, and a rail ring on met3 and
met4 (VSS outside, VDD inside, 1.2 um bars) to which every block's met1 rails are strapped with
via stacks. The N and P tap wires are as long by construction. The mux's fourth input and select
are tied to VSS; the free space at the right of the row is where the reference ring will go.
Magic writes the LEF (`make macro`: `build/gds/skewring.gds`, `build/lef/skewring.lef` and the
flat extraction with its fingers merged, `build/merged/skewring.spice`). The macro measures
119.94 x 56.305 um (6753.2 um^2, signoff's area figure) and holds 1308 drawn fingers (281
instances once merged); its picture is `doc/skewring_layout.png`.

| pin | layer | position (um, centre; x = 0 is the left edge) |
|---|---|---|
| DIV | met3, 0.4 um wide | y 6.000 |
| HOLD | met3 | y 10.455 |
| EN_B | met3 | y 15.265 |
| SEL_B | met3 | y 23.655 |
| SEL_P | met3 | y 24.455 |
| SEL_N | met3 | y 25.255 |
| EN_N | met3 | y 33.470 |
| EN_P | met3 | y 44.630 |
| VSS | met4 (and met3) | the outer ring, x 0 to 1.2 at the left edge |
| VDD | met4 (and met3) | the inner ring, x 2.0 to 3.2 at the left edge |

The LEF gives each signal pin as its whole met3 wire, as Magic writes it. The extracted wiring
between the blocks and to the pins (each top net's capacitance in Magic's extraction of the macro
less its blocks' own, `benches/wires.spice`, made by `make top-wires`), which every bench that
loads a block with the top's wires uses:

| net | wiring (fF) | net | wiring (fF) |
|---|---|---|---|
| OUT_N (N tap to the mux) | 9.26 | EN_N | 1.30 |
| OUT_P (P tap to the mux) | 10.4 | EN_P | 1.28 |
| OUT_B (balanced tap to the mux) | 9.17 | EN_B | 1.24 |
| MUXO (mux to the prescaler) | 0.301 | SEL_N / SEL_P / SEL_B | 6.52 / 8.61 / 7.14 |
| DIV | 8.09 | HOLD | 7.90 |

### Pins of the logic `skewring_ctrl`

| pin | direction | width | active | function |
|---|---|---|---|---|
| clk_ref | in | 1 | rising | reference clock, 250 MHz |
| rst_n | in | 1 | low | asynchronous reset, released synchronously in each clock domain |
| start | in | 1 | rising | starts a measurement; ignored while one runs |
| ring_clk | in | 1 | both edges | DIV from the analog top |
| win_w, win_b | in | 16 | | windows of the weighted rings and of the balanced ring, reference cycles |
| thr_lo, thr_hi | in | 12 | | skew thresholds on R, Q2.10 |
| thr_slow, thr_fast | in | 16 | | speed thresholds on cnt_b |
| cnt_min_w, cnt_max_w | in | 16 | | bounds of cnt_n and cnt_p |
| cnt_min_b, cnt_max_b | in | 16 | | bounds of cnt_b |
| r_min, r_max | in | 12 | | bounds of cnt_n/cnt_p, Q2.10 |
| balance_min, balance_max | in | 12 | | bounds of cnt_b/cnt_n, Q2.10 |
| en_n, en_p, en_b | out | 1 | high | to EN_N, EN_P, EN_B |
| sel_n, sel_p, sel_b | out | 1 | high | to SEL_N, SEL_P, SEL_B |
| hold | out | 1 | high | to HOLD; high while idle |
| skew, speed | out | 2 | | codes, valid while done is high |
| cnt_n, cnt_p, cnt_b | out | 16 | | counts (DIV edges in the window) |
| done | out | 1 | high | the measurement has ended; cleared by the next start |
| err | out | 1 | high | no result; the codes are 0 |

Parameters: SETTLE (10 to 39 cycles from enable to window, default 10) and LAP (cycles from
disable to HOLD, default 1).

The pin values for the two modes are generated into `rtl/skewring_thresholds.svh` by
`model/thresholds.py` from the model's table over the 25 grid points (`model/grid.csv`, made by
`make thresholds`):

| pin | fast mode (system bench) | production mode |
|---|---|---|
| win_w / win_b | 328 / 69 | 9571 / 1953 |
| least counts at the slowest grid point (N, P, B), model | 177, 140, 36 | 5168, 4096, 1024 |
| thr_slow / thr_fast | 44 / 53 | 1237 / 1510 |
| cnt_min_w / cnt_max_w | 119 / 370 | 3481 / 10740 |
| cnt_min_b / cnt_max_b | 30 / 76 | 870 / 2125 |
| balance_min / balance_max | 156 / 258 | 151 / 250 |
| thr_lo / thr_hi, shared | 1185 / 1392 (1.157 / 1.359) | |
| r_min / r_max, shared | 988 / 1759 | |

## Results

From the last whole CI run: `.ci/run` under `/usr/bin/time -v` in a fresh clone of commit
e02a62e with the specification's lock beside it, on 2026-12-26 (8 cores), ending `SIGNOFF PASS`
for the core and `SIGNOFF PASS` for the monitor, with nothing on the open list. The matched core
is simulated from its **extraction** (Magic, capacitance only, parallel fingers merged); the
balanced ring, mux, prescaler and the bench's kit cells from their **schematics**, with junction
areas and estimated wire loads. signoff labels a row "met on the schematic" when any block of its
bench is schematic. The **model** is `model/skewring_model.py`; the logic is judged as **RTL** in
Icarus and as a **routed layout** from the OpenROAD flow. Corners: tt (1.80 V, 27 C), ss_cold
(ss, 1.71 V, -20 C), ff_hot (ff, 1.89 V, 85 C), sf and fs (1.80 V, 27 C); a bench held over the
grid runs the three supply-temperature points at its corner's process, and the grid bench adds
1.71 V 85 C and 1.89 V -20 C at every process.

| row | limit | result | bench | source |
|---|---|---|---|---|
| separation R_fs/R_sf, least over five supply-temperature points | >= 1.25 | 1.3001, met | grid | extracted core |
| class gap over the 25 grid points | >= 1.05 | 1.0862, met (tt/fs 1.1243) | grid | extracted core |
| class gap, stretch | >= 1.08 | 1.0862, met | grid | extracted core |
| R drift at tt over supply and temperature, stretch | <= 2 % | 1.75 %, met | grid | extracted core |
| sigma(R)/R, 30 fixed-seed mismatch samples at tt | <= 0.4 % | 0.275 %, met (N-ring 0.255 %, P-ring 0.102 %) | ratio | extracted core |
| wrong codes, whole circuit with its logic, every corner | 0 | 0, met (15 points) | system | extracted core, schematic, RTL |
| wrong codes at tt, 1.80 V, 27 C | 0 | 0, met | system | extracted core, schematic, RTL |
| least count of a weighted ring | >= 128 | 140 (fs, 1.71 V, -20 C, P-ring) | system | extracted core, schematic, RTL |
| least count of the balanced ring | >= 32 | 37 (ss, 1.71 V, -20 C) | system | extracted core, schematic, RTL |
| active power, one ring + prescaler + mux, tt | <= 1 mW | 0.915 mW (P-ring; N-ring 0.853 mW), met | power | extracted core, schematic |
| disabled current, ff, 1.89 V, 85 C | <= 1 uA | 0.113 uA, met | leakage | extracted core, schematic |
| start-up to 1 % of the period, worst ring | <= 20 ns | 5.25 ns (ss_cold), met | startup | extracted core, schematic |
| model's R against the transistors, each corner's three points | <= 1 % | 0.063 % (fs, 1.80 V, 27 C), met | model | model against extracted core |
| wrong skew classes at 3 sigma of mismatch, 4096 counts | 0 | 0, met (15 points) | model | model |
| failures of the logic bench | 0 | 0, met | logic | RTL |
| unknown outputs after reset | 0 | 0, met | logic | RTL |
| routing and antenna violations | 0 | 0, met | flow | routed layout |
| worst setup slack, 250 MHz, 5 % derate | >= 0 ns | +0.016 ns (ss, -40 C, 1.60 V), met | flow | routed layout |
| worst hold slack, 5 % derate | >= 0 ns | +0.099 ns (ff, -40 C, 1.95 V), met | flow | routed layout |
| wrong skew codes at the cross points, +-1 on each counter (own row) | 0 | 0, met | grid | extracted core |
| model's f_B against the transistors (own row) | <= 0.5 % | 0.161 % (ff_hot), met | model | model against schematic |
| model's change from the committed table (own row) | <= 0.1 % | 0 %, met | model | model |
| core alone: separation over the 25 points (core configuration) | >= 1.25 | 1.3000, met | core | extracted core |
| core: Magic and KLayout DRC, netgen LVS | 0 errors, match | 0, 0, match | drc, lvs | layout |

The planted faults, each a patch in `tests/faults/` that signoff applies to a copy, were all
caught:

| fault | slip | caught by |
|---|---|---|
| core_stack_node_strap | a column of each stack's inner node left off its bar in the layout script | the core's LVS |
| bring_pullup_min_length | the balanced ring's pull-ups at L 0.15 um | disabled current 1.102 uA (ff_hot) |
| core_stack_twin_junctions | an N-ring stack nfet given its twin's junctions in the schematic, which LVS does not compare | model agreement, 2.26 to 3.33 % |
| ctrl_close_before_acknowledge | the ring stopped before the close is acknowledged | 2475 failures of the logic bench |

Codes and counts the logic reported (cnt_n / cnt_p / cnt_b, skew, speed); every one is the
corner's class:

| corner | 1.80 V 27 C | 1.71 V -20 C | 1.89 V 85 C |
|---|---|---|---|
| tt | 241 / 192 / 48, 2, 2 | 219 / 174 / 43, 2, 1 | 257 / 206 / 51, 2, 2 |
| ss | 199 / 161 / 40, 2, 1 | 179 / 143 / 37, 2, 1 | 211 / 174 / 43, 2, 1 |
| ff | 287 / 228 / 58, 2, 3 | 262 / 210 / 54, 2, 3 | 304 / 241 / 60, 2, 3 |
| sf | 230 / 210 / 47, 1, 2 | 210 / 197 / 43, 1, 1 | 242 / 219 / 49, 1, 2 |
| fs | 246 / 165 / 47, 3, 2 | 218 / 140 / 42, 3, 1 | 266 / 185 / 51, 3, 2 |

Other figures of the grid bench: f_N and f_P from 214 to 488 MHz over the grid, f_B from 262
to 472 MHz; speed margins at 1.80 V 27 C 1.181 (slow) and 1.225 (fast); R moves 0.024 % when
the grid's tmax halves from 5 ps. The model's sigma(R) at tt is 0.283 % from five seeded copies
of each stage chain, against 0.275 % from the ratio bench's 30 samples; its period jitter is an
estimate from per-stage `.noise` (0.24 ps for the N-ring at tt). The matched core covers
2796.5 um^2 (107.6 x 26.0 um, under the 3000 um^2 target), holds 1162 drawn fingers (137
instances once merged) and 325 fF of wiring; its picture is `doc/skewring_core_layout.png`. The
routed logic has about 3,000 cells on a 240.7 x 240.7 um die. The targets still missed and every
attempt at a target are in `doc/design-notes.md`; the review findings and the test or run that
covers each are in `doc/design_review.rst`. The datasheet is `doc/datasheet.md`.

### Run time

Measured in the run above: the whole of `.ci/run` took 35.7 minutes on 8 cores and 184.2
CPU-minutes (user and system time of `/usr/bin/time -v`), within the 200 CPU-minutes that a
2-core machine allows inside CI's 120-minute stop. The run before it, of commit b70870a, which
differs only in the logic bench's test code and the thresholds header's reader, gave the same figures in 33.2 minutes and
168.4 CPU-minutes, so the machine's own load moves the total by about a tenth. The specification aims CI at 30 minutes; the
system bench's three points per corner, run one after another, set the wall time.

| bench or step | CPU-minutes | how measured |
|---|---|---|
| system (15 whole-circuit points) | 132.6 | its ngspice children's CPU seconds, printed per point in the run above |
| model (five corners) | 7.1 | printed by the bench in the run above |
| everything else | 44.5 | the run's total less the two lines above |

The last line breaks down as follows, each measured alone on an 8-core machine with other work
running: grid 9.9 (commit a2c72df), ratio 6.1 and power 1.2 (with device bypass, commit a891c68),
start-up 5.2, the core configuration 3.3, the flow 5.1 to 5.4, the logic bench 1.6, and the planted
faults, which rerun the model (as much again as the model line), the logic bench (1.7) and the leakage deck; the
co-simulation library, layout, extraction, pytest and the thresholds check take under a minute
together. The plan's shares: grid, ratio and core within 15, 15 and
10; the model, the logic bench and the flow with their faults about 20 of 20. The system bench
took 132.6 of its 130 in this run and 123.0 in the run of b70870a.

A whole-circuit point simulates about 3.2 us (reset, three rings with windows of 328, 328 and
69 reference cycles, the handshakes and the code) at tmax 13 ps with device bypass and the KLU
solver, the settings that the step table admits (`doc/design-notes.md`). Inside the whole run a point used 506 to 570 CPU-seconds (466 to 536 in the run of b70870a),
every one over the 8 CPU-minutes targeted: the extracted core's slowest ring (214 MHz against 292 MHz in the first cut) lengthens
the windows, and 14 ps, the next cheaper step, moved R by 0.23 % at tt. `make demo`
runs the one point at tt, 1.80 V, 27 C: at commit a891c68 it took 8 minutes 19 seconds and
8.3 CPU-minutes, over its 8-minute target by 19 seconds.

## Use

On a machine with the tools below:

    make demo     # the whole circuit with its logic at tt, 1.80 V, 27 C: prints counts and codes
    make check    # pytest, the thresholds and wires checks, then signoff on every configuration side by side

Each of the two first installs the Python packages that the project's scripts import (pytest,
numpy, gdstk, matplotlib) with pip where one is missing (`make packages`), as `.ci/run` does;
`make check` is the test command that `.ci/run` calls after installing the system packages.
`make check` runs the six configurations (`signoff/core.toml`, `bring.toml`, `mux.toml`,
`prescaler.toml`, `macro.toml` and the monitor's `skewring.toml`) at once, prints each report as
it ends, fails if any fails, and prints the open list.
Other targets: `make layout` (every drawn block's GDS in build/gds), `make extracted` (their
extractions with the parallel fingers merged, in build/merged), `make macro` (the macro's GDS, LEF
and merged extraction), `make top-wires` (`benches/wires.spice` from the macro's extraction;
`make check` fails when the committed one differs), `make layout-png` (the pictures of the core
and the macro), `make thresholds` (the model at
the 25 grid points, then `model/grid.csv` and `rtl/skewring_thresholds.svh`; about 9 CPU-minutes,
and needed whenever a ring changes, which the row `model_table_current` detects), `make model
CORNER=...` (the model bench at one corner), `make logic` (the logic bench), `make flow` (the
logic through the OpenROAD flow), `make datasheet` (`doc/datasheet.md` and its plots from a whole
run, the model's table and `make demo`), `make step-table` (cost and accuracy of the system
bench's step settings), `make crossings` (start-up, power and leakage at the crossings of
process, supply, temperature and passives), `make tables` (gm/ID and stage-delay tables in
build/tables), `make cosim` (the logic's d_cosim library).

### Tools the project needs

ngspice 45 with d_cosim and `vlnggen`, Verilator, Icarus Verilog, Magic, netgen, KLayout, Yosys
with `read_slang`, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (the system's Python 3
with PyYAML for its scripts), Python 3 with pytest, numpy, gdstk and matplotlib, the SKY130 kit
under `$PDK_ROOT` with sky130_fd_sc_hd, and **`signoff`**, the
sign-off command that judges the project's benches, layout and rows against the specification's
locked limits (`signoff help`). Only a run whose last line is **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed is on the open list, `signoff/pending`, which CI
prints after each run.

## Layout of the project

`ip/` circuits · `layout/` the kit's rules and device strip (`strip.py`), one script for each
drawn block and the macro's, its LEF script, the finger merge, the wires' parameters and the picture script ·
`rtl/` logic · `tb/` the logic bench, the d_cosim wrapper and its make rules · `flow/` the
logic's OpenROAD configuration, constraints and report script · `benches/` ngspice decks and
bench commands · `model/` the model, measurement code, thresholds and the datasheet generator ·
`tools/` gm/ID and stage-delay tables · `signoff/` configurations, locked limits, open list ·
`tests/` pytest (`cases/` own inputs, `faults/` planted faults) · `doc/` the datasheet and its
plots, design notes, the review table `design_review.rst`, the pictures of the core and the macro.
