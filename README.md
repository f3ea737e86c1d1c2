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

The LEF gives each signal pin as its whole met3 wire, as Magic writes it, with its direction
and use set on the label before Magic writes it: VDD an inout power pin, VSS an inout ground
pin, DIV an output and the other seven inputs. `make lef-pins` reads the kit's technology LEF
and the macro's LEF into OpenROAD, lists each pin with its direction and use, and fails on any
other (`make check` runs it). The extracted wiring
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
| win_w / win_b | 328 / 77 | 9570 / 2164 |
| least counts at the slowest grid point (N, P, B), model | 177, 140, 36 | 5168, 4096, 1024 |
| thr_slow / thr_fast | 44 / 54 | 1235 / 1508 |
| cnt_min_w / cnt_max_w | 119 / 370 | 3481 / 10740 |
| cnt_min_b / cnt_max_b | 30 / 76 | 870 / 2119 |
| balance_min / balance_max | 156 / 259 | 150 / 249 |
| thr_lo / thr_hi, shared | 1185 / 1392 (1.157 / 1.359) | |
| r_min / r_max, shared | 988 / 1759 | |

## Results

From the last whole CI run: `.ci/run` under `/usr/bin/time -v` in a fresh clone of commit
032197e with the specification's lock beside it, on 2026-12-26 (8 cores), ending `SIGNOFF PASS`
for the core, the balanced ring, the mux, the prescaler and the macro, and `SIGNOFF OPEN` for the
monitor, whose open list holds only the five rows of the reference ring, which is not built yet
(`signoff/pending`). The runs of commits cef7522 and 1cccc42 printed the same row figures (the
values file of each run compared equal). Every drawn block is simulated from its **extraction** (Magic, capacitance
only, parallel fingers merged), with the wires between the blocks from the drawn macro's
extraction (`benches/wires.spice`); the macro's own row simulates the macro's flat extraction. The
bench's kit standard cells (the buffers that stand for the logic's outputs and inputs) are the
kit's transistor netlists, which signoff counts as schematics: that is why it labels the monitor's
rows "met on the schematic". The **model** is `model/skewring_model.py`; the logic is judged as
**RTL** in Icarus and as a **routed layout** from the OpenROAD flow. Corners: tt (1.80 V, 27 C),
ss_cold (ss, 1.71 V, -20 C), ff_hot (ff, 1.89 V, 85 C), sf and fs (1.80 V, 27 C); a bench held
over the grid runs the three supply-temperature points at its corner's process, and the grid
bench adds 1.71 V 85 C and 1.89 V -20 C at every process.

| row | limit | result | bench | source |
|---|---|---|---|---|
| separation R_fs/R_sf, least over five supply-temperature points | >= 1.25 | 1.2998, met | grid | extracted blocks |
| class gap over the 25 grid points | >= 1.05 | 1.0861, met (tt/fs 1.1240) | grid | extracted blocks |
| class gap, stretch | >= 1.08 | 1.0861, met | grid | extracted blocks |
| R drift at tt over supply and temperature, stretch | <= 2 % | 1.76 %, met | grid | extracted blocks |
| sigma(R)/R, 30 fixed-seed mismatch samples at tt | <= 0.4 % | 0.275 %, met | ratio | extracted core and mux |
| wrong codes, whole circuit with its logic, every corner | 0 | 0, met (15 points) | system | extracted blocks, RTL |
| wrong codes at tt, 1.80 V, 27 C | 0 | 0, met | system | extracted blocks, RTL |
| least count of a weighted ring | >= 128 | 141 (fs, 1.71 V, -20 C, P-ring) | system | extracted blocks, RTL |
| least count of the balanced ring | >= 32 | 36 (ss, 1.71 V, -20 C) | system | extracted blocks, RTL |
| active power, one ring + prescaler + mux, tt | <= 1 mW | 0.939 mW (P-ring), met | power | extracted blocks |
| disabled current, ff, 1.89 V, 85 C | <= 1 uA | 0.113 uA, met | leakage | extracted blocks |
| start-up to 1 % of the period, worst ring | <= 20 ns | 5.52 ns (ss_cold), met | startup | extracted blocks |
| model's R against the transistors, each corner's three points | <= 1 % | 0.062 % (fs), met | model | model against extracted blocks |
| wrong skew classes at 3 sigma of mismatch, 4096 counts | 0 | 0, met (15 points) | model | model |
| failures of the logic bench | 0 | 0, met | logic | RTL |
| unknown outputs after reset | 0 | 0, met | logic | RTL |
| routing and antenna violations | 0 | 0, met | flow | routed layout |
| worst setup slack, 250 MHz, 5 % derate | >= 0 ns | +0.016 ns (ss, -40 C, 1.60 V), met | flow | routed layout |
| worst hold slack, 5 % derate | >= 0 ns | +0.099 ns (ff, -40 C, 1.95 V), met | flow | routed layout |
| wrong skew codes at the cross points, +-1 on each counter (own row) | 0 | 0, met | grid | extracted blocks |
| model's f_B against the transistors (own row) | <= 0.5 % | 0.134 % (ff_hot), met | model | model against extracted balanced ring |
| model's change from the committed table (own row) | <= 0.1 % | 0 %, met | model | model |
| core alone: separation over the 25 points (core configuration) | >= 1.25 | 1.2999, met | core | extracted core |
| balanced ring alone: wrong speed classes at 1.80 V 27 C, five processes (bring configuration) | 0 | 0, met | bring | extracted balanced ring |
| mux alone: edges lost or added at 150 and 600 MHz, each input and none (mux configuration) | 0 | 0, met (tt, ss_cold, ff_hot) | mux | extracted mux and prescaler |
| prescaler alone: division errors at 150 and 600 MHz and while held (prescaler configuration) | 0 | 0, met (tt, ss_cold, ff_hot) | prescaler | extracted prescaler |
| the drawn macro: wrong codes at tt, 1.80 V, 27 C (macro configuration) | 0 | 0, met | system | extracted macro, RTL |
| core, balanced ring, mux, prescaler, macro: Magic and KLayout DRC, netgen LVS | 0 errors, match | 0, match, each | drc, lvs | layout |
| the macro's LEF against its layout | pass | pass | lef | layout, LEF |

The planted faults, each a patch in `tests/faults/` that signoff applies to a copy, were all
caught:

| fault | slip | caught by |
|---|---|---|
| core_stack_node_strap | a column of each stack's inner node left off its bar in the layout script | the core's LVS |
| mux_pfet_gate_on_select | each transmission gate's pfet gate drawn down to the select's bar, not its complement's | the mux's LVS |
| bring_pullup_min_length | the balanced ring's pull-ups at L 0.15 um, in its schematic and its layout script alike | disabled current 1.103 uA (ff_hot) |
| core_stack_twin_junctions | an N-ring stack nfet given its twin's junctions in the schematic, which LVS does not compare | model agreement, 2.26 to 3.33 % |
| ctrl_close_before_acknowledge | the ring stopped before the close is acknowledged | 2475 failures of the logic bench |

Codes and counts the logic reported (cnt_n / cnt_p / cnt_b, skew, speed); every one is the
corner's class:

| corner | 1.80 V 27 C | 1.71 V -20 C | 1.89 V 85 C |
|---|---|---|---|
| tt | 241 / 192 / 48, 2, 2 | 218 / 174 / 44, 2, 2 | 257 / 206 / 50, 2, 2 |
| ss | 199 / 161 / 41, 2, 1 | 179 / 142 / 36, 2, 1 | 211 / 175 / 43, 2, 1 |
| ff | 287 / 228 / 58, 2, 3 | 262 / 210 / 54, 2, 2 | 304 / 242 / 61, 2, 3 |
| sf | 230 / 209 / 48, 1, 2 | 211 / 197 / 44, 1, 2 | 243 / 219 / 49, 1, 2 |
| fs | 246 / 165 / 48, 3, 2 | 218 / 141 / 42, 3, 1 | 266 / 185 / 51, 3, 2 |

The speed class is defined at 1.80 V, 27 C, where every one is right; away from it the balanced
ring reads the combined speed of process, supply and temperature (ff at 1.71 V, -20 C reads
typical). Other figures of the grid bench: f_N and f_P from 214 to 488 MHz over the grid, f_B
from 237 to 425 MHz, about 10 % under the schematic's since the balanced ring was drawn (design
notes); speed margins at 1.80 V 27 C 1.180 (slow) and 1.225 (fast); R moves 0.024 % when the
grid's tmax halves from 5 ps. Blocks: the matched core covers 2796.5 um^2 (107.6 x 26.0 um) with
325 fF of wiring, the balanced ring 241.6 um^2 (42 fF), the mux 103.0 um^2 (25 fF), the prescaler
119.6 um^2 (26 fF), and the macro 6753.2 um^2 with 516 fF (the macro above). The routed logic has
about 3,000 cells on a 240.7 x 240.7 um die. The targets still missed and every attempt at a
target are in `doc/design-notes.md`; the review findings and the test or run that covers each are
in `doc/design_review.rst`. The datasheet is `doc/datasheet.md`.

### Run time

Measured in the run above: the whole of `.ci/run` took **36.3 minutes** on 8 cores and **209.2
CPU-minutes** (user and system time of `/usr/bin/time -v`). The CPU time is within the 240
CPU-minutes of the budget; **the wall time misses the specification's 30 minutes by 6.3 minutes**
(`signoff/pending`, ci_wall_time).
The configurations start side by side, so the monitor's configuration sets the wall time, and
in it the system bench: its three whole-circuit points run one after another at each corner
(the plan keeps them in series, DR-18), 8.8 to 10.5 minutes each inside the run, 29.0 to 30.7
minutes a corner, after which signoff reruns the monitor's three planted faults (3.6 minutes);
the set-up before the configurations (packages, pytest, the checks, the co-simulation library,
layout, extraction and the macro) takes about half a minute. The earlier whole runs of the same
rows took 38.3 minutes and 215.2 CPU-minutes (cef7522) and 40.1 minutes and 226.0 CPU-minutes
(1cccc42), so the machine's own load moves the totals by about a tenth.

| bench or step | wall minutes in the run | CPU minutes | share in the plan |
|---|---|---|---|
| system (15 whole-circuit points, 5 corners side by side) | 29.0 to 30.7 a corner | 142.1, printed per point (530.4 to 627.1 s) | 135 |
| grid (26 points in series) | 13.7 | at most 13.7 | 10 |
| ratio (30 samples) | 0.2 to 0.6 a sample, 10.8 in all | at most 10.8 | 7 |
| power, start-up (5 corners), leakage | 2.0, 7.7, 0.1 | at most 9.8 | 8 |
| core, bring, mux, prescaler configurations (their benches) | 5.2, 1.2, 1.0, 1.4 | at most 8.8 | 15 |
| macro configuration (its one point) | 13.3 | 11.0, printed | 12 |
| model (5 corners), logic, flow | 8.7, 2.1, 5.2 | 7.7 and 5.05 printed, logic at most 2.1 | 28 with the faults |
| the monitor's faults (leakage, logic bench, model at 5 corners) | 3.6 | about 10 | (in the line above) |

A "wall" figure is the time from a bench's run folder being made to its log's last line, summed
over its runs; each ngspice run has one thread, so its CPU time is at most its wall time, and
less where more runs than cores were waiting. Only the system, model, macro and flow benches
print their CPU time. Over the plan's shares: the system bench (142.1 against 135), since the
drawn blocks' wiring made every point dearer than the 506 to 570 CPU-seconds of the schematic
blocks, and the grid (about 13.7 against 10) for the same reason; the sum stays within 240.

A whole-circuit point simulates about 3.26 us (reset, three rings with windows of 328, 328 and
77 reference cycles, the handshakes and the code) at tmax 13 ps with device bypass and the KLU
solver, the settings that the step table admits (`doc/design-notes.md`); 14 ps, the next cheaper
step, moved R by 0.23 % at tt. Running the points side by side would shorten the wall time, at
about a fifth more CPU time per point (design notes, item 49); the plan keeps them in series, and
that was not run here. `make demo` runs the one point at tt, 1.80 V, 27 C: at commit cef7522 it took 9 minutes 31 seconds
and 9.5 CPU-minutes, over its 8-minute target (design notes).

## Use

On a machine with the tools below:

    make demo     # the whole circuit with its logic at tt, 1.80 V, 27 C: prints counts and codes
    make check    # pytest, the thresholds and wires checks, then signoff on every configuration side by side

Each of the two first installs the Python packages that the project's scripts import (pytest,
numpy, gdstk, matplotlib) with pip where one is missing (`make packages`), as `.ci/run` does;
`make check` is the test command that `.ci/run` calls after installing the system packages.
`make check` runs the six configurations (the monitor's `signoff/skewring.toml`, then
`core.toml`, `bring.toml`, `prescaler.toml`, `mux.toml` and `macro.toml`) side by side, no more
at once than `nproc` gives and each with that many cores, prints each report as it ends, fails if
any fails, and prints the open list.
Other targets: `make layout` (every drawn block's GDS in build/gds), `make extracted` (their
extractions with the parallel fingers merged, in build/merged), `make macro` (the macro's GDS, LEF
and merged extraction), `make top-wires` (`benches/wires.spice` from the macro's extraction;
`make check` fails when the committed one differs), `make lef-pins` (the macro's pins with
their direction and use, read by OpenROAD), `make layout-png` (the pictures of the core
and the macro), `make thresholds` (the model at
the 25 grid points, then `model/grid.csv` and `rtl/skewring_thresholds.svh`; about 9 CPU-minutes,
and needed whenever a ring changes, which the row `model_table_current` detects), `make model
CORNER=...` (the model bench at one corner), `make logic` (the logic bench), `make flow` (the
logic through the OpenROAD flow), `make datasheet` (`doc/datasheet.md` and its plots from a whole
run, the model's table and `make demo`), `make step-table` (the system bench's deck with its
logic at 13, 15 and 18 ps against 4 ps, which admits its step; about 70 minutes on 8 cores), `make crossings` (start-up, power and leakage at the crossings of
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
