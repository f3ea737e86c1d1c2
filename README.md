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
5d99d4c with the specification's lock beside it and an empty HOME, on 2026-12-26 (8 cores), ending
`SIGNOFF PASS` for the core, the balanced ring, the mux, the prescaler and the macro, and `SIGNOFF
OPEN` for the monitor, whose open list holds only the five rows of the reference ring, which is
not built yet (`signoff/pending`). The whole run of commit 1b81102, which differed only in how the
system bench's points share the cores, printed the same row figures. Every drawn block is simulated from its **extraction** (Magic, capacitance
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
| separation R_fs/R_sf, least over five supply-temperature points | >= 1.25 | 1.3003, met | grid | extracted blocks |
| class gap over the 25 grid points | >= 1.05 | 1.0863, met (tt/fs 1.1243) | grid | extracted blocks |
| class gap, stretch | >= 1.08 | 1.0863, met | grid | extracted blocks |
| R drift at tt over supply and temperature, stretch | <= 2 % | 1.77 %, met | grid | extracted blocks |
| sigma(R)/R, 30 fixed-seed mismatch samples at tt | <= 0.4 % | 0.275 %, met | ratio | extracted core, mux and prescaler |
| wrong codes, whole circuit with its logic, every corner | 0 | 0, met (15 points) | system | extracted blocks, RTL |
| wrong codes at tt, 1.80 V, 27 C | 0 | 0, met | system | extracted blocks, RTL |
| least count of a weighted ring | >= 128 | 141 (fs, 1.71 V, -20 C, P-ring) | system | extracted blocks, RTL |
| least count of the balanced ring | >= 32 | 36 (ss, 1.71 V, -20 C) | system | extracted blocks, RTL |
| active power, one ring + prescaler + mux, tt | <= 1 mW | 0.938 mW (P-ring), met | power | extracted blocks |
| disabled current, ff, 1.89 V, 85 C | <= 1 uA | 0.113 uA, met | leakage | extracted blocks |
| start-up to 1 % of the period, worst ring | <= 20 ns | 5.52 ns (ss_cold), met | startup | extracted blocks |
| model's R against the transistors, each corner's three points | <= 1 % | 0.073 % (fs), met | model | model against extracted blocks |
| wrong skew classes at 3 sigma of mismatch, 4096 counts | 0 | 0, met (15 points) | model | model |
| failures of the logic bench | 0 | 0, met | logic | RTL |
| unknown outputs after reset | 0 | 0, met | logic | RTL |
| routing and antenna violations | 0 | 0, met | flow | routed layout |
| worst setup slack, 250 MHz, 5 % derate | >= 0 ns | +0.016 ns (ss, -40 C, 1.60 V), met | flow | routed layout |
| worst hold slack, 5 % derate | >= 0 ns | +0.099 ns (ff, -40 C, 1.95 V), met | flow | routed layout |
| wrong skew codes at the cross points, +-1 on each counter (own row) | 0 | 0, met | grid | extracted blocks |
| model's f_B against the transistors (own row) | <= 0.5 % | 0.136 % (ff_hot), met | model | model against extracted balanced ring |
| model's change from the committed table (own row) | <= 0.1 % | 0.0002 %, met | model | model |
| core alone: separation over the five supply-temperature points, sf and fs (core configuration) | >= 1.25 | 1.2999, met | core | extracted core and mux |
| balanced ring alone: wrong speed classes at 1.80 V 27 C, five processes (bring configuration) | 0 | 0, met | bring | extracted balanced ring and mux |
| mux alone: edges lost or added at 150 and 600 MHz, each input and none (mux configuration) | 0 | 0, met (tt, ss_cold, ff_hot) | mux | extracted mux and prescaler |
| prescaler alone: division errors at 150 and 600 MHz and while held (prescaler configuration) | 0 | 0, met (tt, ss_cold, ff_hot) | prescaler | extracted prescaler, clocked through the extracted mux |
| the drawn macro: wrong codes at tt, 1.80 V, 27 C (macro configuration) | 0 | 0, met | system | extracted macro, RTL |
| core, balanced ring, mux, prescaler, macro: Magic and KLayout DRC, netgen LVS | 0 errors, match | 0, match, each | drc, lvs | layout |
| core, balanced ring, mux, prescaler, macro: the kit's nsd.5a and psd.5a, nsdm and psdm enclosing diffusion and tap by 0.125 um, zero enclosure included (own check) | 0 | 0, each | `make implants` | layout |
| the macro's LEF against its layout | pass | pass | lef | layout, LEF |
| the macro's pins with their direction and use, read by OpenROAD (own check) | VDD power, VSS ground, DIV output, seven inputs | as required | `make lef-pins` | LEF |

The planted faults, each a patch in `tests/faults/` that signoff applies to a copy, were all
caught:

| fault | slip | caught by |
|---|---|---|
| core_stack_node_strap | a column of each stack's inner node left off its bar in the layout script | the core's LVS |
| mux_pfet_gate_on_select | each transmission gate's pfet gate drawn down to the select's bar, not its complement's | the mux's LVS |
| bring_pullup_min_length | the balanced ring's pull-ups at L 0.15 um, in its schematic and its layout script alike | disabled current 1.103 uA (ff_hot) |
| core_stack_twin_junctions | an N-ring stack nfet given its twin's junctions in the schematic, which LVS does not compare | model agreement, 2.26 to 3.33 % |
| ctrl_close_before_acknowledge | the ring stopped before the close is acknowledged | 2475 failures of the logic bench |
| power_ring_enable_tied_low | the balanced ring's enable tied to VSS in a copy of the analog top | active power not measured: the balanced ring gives no whole DIV period |

Codes and counts the logic reported (cnt_n / cnt_p / cnt_b, skew, speed); every one is the
corner's class:

| corner | 1.80 V 27 C | 1.71 V -20 C | 1.89 V 85 C |
|---|---|---|---|
| tt | 241 / 192 / 48, 2, 2 | 218 / 174 / 44, 2, 2 | 256 / 206 / 50, 2, 2 |
| ss | 198 / 161 / 40, 2, 1 | 179 / 143 / 36, 2, 1 | 211 / 175 / 42, 2, 1 |
| ff | 286 / 228 / 58, 2, 3 | 261 / 210 / 54, 2, 2 | 303 / 242 / 61, 2, 3 |
| sf | 229 / 210 / 48, 1, 2 | 211 / 197 / 44, 1, 2 | 243 / 219 / 49, 1, 2 |
| fs | 245 / 165 / 47, 3, 2 | 218 / 141 / 42, 3, 1 | 265 / 184 / 50, 3, 2 |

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

Measured in the run above (`/usr/bin/time -v`, commit 5d99d4c, 8 cores): the whole `.ci/run` took
**41.4 minutes** and **262.9 CPU-minutes**. It misses the specification's 30 minutes and the
plan's 185 CPU-minutes (`signoff/pending`, ci_wall_time and ci_cpu_time). The machine itself
slowed during the run: a reference slice (150 ns of the tt point's whole-circuit deck, one
thread, alone) took 19.6 CPU-seconds six minutes before the run started and 28.4 to 29.5 just
after it ended, so a figure here can be up to about 45 % above the same run on the machine at its
earlier speed. The run before it (commit 1b81102, every point at nice 19 without slots) took
40.9 minutes and 279.6 CPU-minutes with the same rows. The last whole run, of commit 72f57e5 (5d99d4c with the
time limits raised and documents changed), was green with the same row figures in 44.6 minutes and
283.0 CPU-minutes, the reference slice taking 23.6 CPU-seconds just before it and 29.8 just after.
The run of commit ef97dee (documents only) took 56.6 minutes and 351.3 CPU-minutes, that of
88c4926 (the core's, mux's and prescaler's implants 0.2 um past their rails' taps, and `make
implants`) 42.5 and 279.9. The last whole run, of commit dede25a (88c4926 with the implant bands
drawn by one helper, every layer of the GDS unchanged), in a fresh clone with the lock folder
beside it and an empty HOME, on 2026-12-27, was green with the same six `SIGNOFF` lines (each lock
check passed), `make implants` clean and the row figures of the table above, in 42.3 minutes and
265.9 CPU-minutes (user 15859.0 s, system 97.8 s); its configurations' simulation took, in wall
time, 23 s (mux), 36 s (prescaler), 83 s (balanced ring), 129 s (core), 1160 s (macro) and 2063 s
plus 428 s of faults (monitor). The reference slice was not timed around it, and at its CPU time a
2-core machine would need about 133 minutes.

`make check` starts the six configurations side by side, no more than `nproc`, the monitor's
first, each with `-j` set to the cores. signoff counts a command bench as one core. The system
bench starts its three points together under the kernel's idle scheduling policy, each in one of
as many slots as there are cores (`build/slots`). So the points take only the cores that the other
benches leave, and never outnumber the cores: 16 one-thread runs on 8 cores cost a third more CPU
time each than 8 (design notes, item 66). The 15 points and the macro's point ran in two waves of
eight, the first from 0.8 to 21.9 minutes into the run beside the other benches, the second to 33.5.
signoff then reran the monitor's four planted faults for 7.8 minutes, the twin-junction slip's
model bench at five corners two at a time. That tail and the second wave set the wall time.

| bench or step | 032197e: wall min | 032197e: CPU min | 5d99d4c: wall min | 5d99d4c: CPU min | plan's share |
|---|---|---|---|---|---|
| system (15 whole-circuit points) | 29.0 to 30.7 a corner | 142.1 | 16.2 to 30.7 a corner | 177.1 (628.8 to 852.3 s a point) | 115 |
| macro (its one point) | 13.3 | 11.0 | 20.0 | 13.2 (792.0 s) | 8 |
| grid (26 runs in series) | 13.7 | at most 13.7 | 11.2 | 10.3 | 13 |
| ratio (30 samples) | 10.8 in all | at most 10.8 | 0.4 to 0.7 a sample, 2.0 in all | 9.8 | 10 |
| power, start-up (5 corners), leakage | 2.0, 7.7, 0.1 | at most 9.8 | 0.6, 1.0 to 1.2 a corner, 0.1 | 0.6, 5.5, 0.1 | 7 |
| core, bring, mux, prescaler configurations (their benches) | 5.2, 1.2, 1.0, 1.4 | at most 8.8 | 2.7, 1.9, 0.4, 0.8 | 2.0, 1.3, 0.5, 1.2 | 8 |
| model (5 corners), logic, flow | 8.7, 2.1, 5.2 | 7.7, at most 2.1, 5.05 | 2.5 to 3.0 a corner, 1.9, 6.4 | 13.5, 1.9, 5.8 | 14 |
| the monitor's faults | 3.6 | about 10 | 7.8 | 13.4 (model 12.7) | 8 |
| set-up (packages, pytest, checks, co-simulation library, layout, extraction, macro, LEF) | about 0.5 | | 0.7 | about 1 | 2 |

The "after" CPU minutes come from reading every process's CPU time in /proc once a second during
the run, by its working folder (a run folder names its bench); they add up to 258.0 of the 262.9,
and runs shorter than a second are missed. A "wall" figure is from a bench's first run folder to
its last file. The "before" figures are those of the run of 032197e, where only the system, model,
macro and flow benches printed their CPU time. What changed in between: the system bench runs at
tmax 18 ps (13 before), which the step table admits (design notes); the core bench simulates only
sf and fs (11 runs, not 26); the start-up, grid, ratio and power decks are as short as their rows
allow (50, 32, 32 and 45 ns against 65, 45, 36 and 70); the benches load their blocks with the
drawn neighbours (DR-28), which made the model bench dearer by a quarter (design notes, item 64);
and the power bench's dead-ring fault was added. The system points cost more CPU each than in
032197e (10.5 to 14.2 CPU-minutes against 8.8 to 10.5) although the step table found 18 ps 17 %
cheaper than 13 ps: they now run eight at once on a full machine, where 032197e ran five in series
with three cores idle for its last 16 minutes, and the machine slowed as noted above.

Every bench's `minutes` is at least six times (four times, plus half) its time in the run above,
so that it holds on a 2-core machine: the system bench 190 against 30.7 at fs, the macro's point
180 against 20.0, the grid 70 against 11.2, the flow 40 against 6.4, the model 20 against 3.0 a
corner, the core 20 against 2.7, the logic 15 against 1.9, the balanced ring 15 against 1.9, the
start-up 20, power 20, leakage 10, ratio 10 (a sample), mux and prescaler 8 each against at most
1.2. On a 2-core machine the run needs its CPU time over two, about 131 minutes at the speed of
the run above, with no more runs than cores; so at that speed it would not end within the 120
minutes that a landing allows, and at the earlier speed of the reference slice it would take about
91. A whole run restricted to two cores (`taskset -c 0,1`, so `nproc` gave 2) on a fresh clone
of 5d99d4c was stopped after 63 minutes, to leave the machine to the last 8-core run. By then
the core, balanced-ring, prescaler, mux and macro configurations had ended `SIGNOFF PASS` with no
time-out (the core bench 3.9 minutes against its 20, the balanced ring 2.6 against 15, the mux
and prescaler 0.4 to 0.9 a corner against 8, the macro's point 18.2 against 180), and the
monitor had run its grid (13.0 minutes against 70), its 30 ratio samples and 5 of its 15 points
(the ss_cold corner's bench 36.9 minutes against 190); nothing had timed out. The reference slice
took 28.5 to 38.5 CPU-seconds during most of it. Whether the whole run ends within 120 minutes
on two cores was not seen.

A whole-circuit point simulates about 3.26 us (reset, three rings with windows of 328, 328 and
77 reference cycles, the handshakes and the code) at tmax 18 ps with device bypass and the KLU
solver. `make demo` runs the one point at tt, 1.80 V, 27 C: on a fresh clone of 5d99d4c (five
cores free, HOME empty, the Python packages already installed) it took 12 minutes 36 seconds and
12.7 CPU-minutes, the point 726.3 CPU-seconds, with the right codes, over its 8-minute target
while the reference slice took 29.5 to 30.8 CPU-seconds (19.6 at the machine's earlier speed).

## Use

On a machine with the tools below:

    make demo     # the whole circuit with its logic at tt, 1.80 V, 27 C: prints counts and codes
    make check    # pytest, the thresholds, implants and wires checks, then signoff on every configuration side by side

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
`make check` fails when the committed one differs), `make implants` (the kit's rules nsd.5a and
psd.5a in every drawn cell with a zero enclosure counted, which the kit's KLayout deck that signoff
runs leaves out; `make check` fails on any), `make lef-pins` (the macro's pins with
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
