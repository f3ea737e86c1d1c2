# OSS-Skewring: a ring-oscillator process monitor for SKY130

OSS-Skewring is a process monitor for a 2.4 GHz SKY130 transceiver. At power-up it runs three
ring oscillators one after another, counts each over a window of a 250 MHz reference clock, and
reports a corner code that firmware uses to set the bias trim of the radio's LNA and VCO:

- a **skew class** (sf, tt, fs) from R = f_N / f_P, the ratio of an NMOS-weighted ring (inverters
  that pull down through two stacked nfet_01v8) to a PMOS-weighted ring (two stacked pfet_01v8
  pull-ups). Supply and temperature move both rings alike and cancel in R; process skew does not.
- a **speed class** (slow, typical, fast) from a balanced 41-stage ring (Wp/Wn = 2).

The circuit is hand-written SPICE on the kit's nfet_01v8 and pfet_01v8, for a regulated 1.71 to
1.89 V rail over -20 to 85 C. The logic is synthesisable SystemVerilog that runs inside ngspice
through d_cosim with Verilator, so the whole circuit is simulated on transistors with its logic.

## Block diagram

```
            EN_N ─┐                       SEL_N/P/B   HOLD
   ┌─────── matched core ─────────────┐      │          │
   │ NAND ─ 20 × inv, 2-stack NMOS ─┬─┼─ OUT_N ─┐       │
   │ NAND ─ 20 × inv, 2-stack PMOS ─┴─┼─ OUT_P ─┤ TG    │
   └──────────────────────────────────┘         │ mux ──┴─ TSPC ÷4 ─ DIV ─┐
     EN_B ─ NAND ─ 40 × inv, Wp/Wn = 2 ─ OUT_B ─┘ (buffered)              │
                                                                          ▼
   clk_ref, rst_n, start ──────────► skewring_ctrl (SystemVerilog, 250 MHz)
        windows, thresholds ──────►   ◄── en, sel, hold ─┘   └─► skew, speed, counts, done, err
```

| block | file | ports |
|---|---|---|
| matched core (NMOS- and PMOS-weighted rings, 21 stages each, NAND enables, equal taps) | `ip/skewring_core.spice` | `EN_N EN_P OUT_N OUT_P VDD VSS` |
| balanced ring (NAND + 40 inverters) | `ip/skewring_bring.spice` | `EN OUT VDD VSS` |
| transmission-gate mux, output held low with no select | `ip/skewring_mux.spice` | `IN_N IN_P IN_B SEL_N SEL_P SEL_B OUT VDD VSS` |
| TSPC divide-by-4, every dynamic node static while HOLD | `ip/skewring_prescaler.spice` | `CLK HOLD OUT VDD VSS` |
| analog top | `ip/skewring.spice` | `EN_N EN_P EN_B SEL_N SEL_P SEL_B HOLD DIV VDD VSS` |
| measurement sequence, counters, code | `rtl/skewring_ctrl.sv` | see the file |

Codes: skew 1 = sf, 2 = tt, 3 = fs; speed 1 = slow, 2 = typical, 3 = fast; 0 = no result (err).
sf means slow NMOS with fast PMOS. The kit's model sections carry the skew names the other way
round, so the corner sf takes the kit's section "fs" and fs takes "sf" (`model/measure.py`).

## Results

From the last whole CI run: `.ci/run` in a fresh clone of commit 6d8fc68 with the specification's
lock beside it, on 2026-12-25 (8 cores), ending `SIGNOFF OPEN` (all that failed is on the open
list). Every transistor figure is from the **schematic** (no layout is drawn yet), with junction
areas and estimated wire loads; there is no model yet. Corners: tt (1.80 V, 27 C), ss_cold (ss,
1.71 V, -20 C), ff_hot (ff, 1.89 V, 85 C), sf and fs (1.80 V, 27 C); a bench held over the grid
runs the three supply-temperature points at its corner's process.

| row | limit | result | where | source |
|---|---|---|---|---|
| separation R_fs/R_sf, least over five supply-temperature points | >= 1.25 | 1.260, met | grid bench | schematic |
| class gap over the 25 grid points | >= 1.05 | 1.057, met | grid bench | schematic |
| class gap, stretch | >= 1.08 | 1.057, missed | grid bench | schematic |
| R drift at tt over supply and temperature, stretch | <= 2 % | 3.54 %, missed | grid bench | schematic |
| sigma(R)/R, 30 fixed-seed mismatch samples at tt | <= 0.4 % | 0.291 %, met | ratio bench | schematic |
| wrong codes, whole circuit with its logic, every corner | 0 | 0, met (15 points) | system bench | schematic + RTL |
| wrong codes at tt, 1.80 V, 27 C | 0 | 0, met | system bench | schematic + RTL |
| least count of a weighted ring | >= 128 | 150 (ss, 1.71 V, -20 C, P-ring) | system bench | schematic + RTL |
| least count of the balanced ring | >= 32 | 44 (ss, 1.71 V, -20 C) | system bench | schematic + RTL |
| active power, one ring + prescaler + mux, tt | <= 1 mW | 0.891 mW (N-ring), met | power bench | schematic |
| disabled current, ff, 1.89 V, 85 C | <= 1 uA | 0.093 uA, met (sum of off width x off current: 0.114 uA) | leakage bench | schematic |
| start-up to 1 % of the period, worst ring | <= 20 ns | 4.10 ns (ss_cold), met | startup bench | schematic |
| wrong skew codes at the cross points 1.71 V 85 C and 1.89 V -20 C (own row) | 0 | 0, met | grid bench | schematic |
| model agreement, model classes | <= 1 %, 0 | not built yet (open list) | | |
| logic bench, reset test, flow violations and slack | | not built yet (open list) | | |

Codes and counts the logic reported in that run (cnt_n / cnt_p / cnt_b, skew, speed):

| corner | 1.80 V 27 C | 1.71 V -20 C | 1.89 V 85 C |
|---|---|---|---|
| tt | 212 / 205 / 59, 2, 2 | 196 / 185 / 55, 2, 2 | 223 / 222 / 62, 2, 2 |
| ss | 174 / 169 / 49, 2, 1 | 160 / 150 / 44, 2, 1 | 183 / 184 / 53, 2, 1 |
| ff | 253 / 250 / 72, 2, 3 | 235 / 229 / 67, 2, 3 | 264 / 265 / 76, 2, 3 |
| sf | 200 / 221 / 58, 1, 2 | 186 / 205 / 55, 1, 2 | 210 / 232 / 61, 1, 2 |
| fs | 218 / 181 / 58, 3, 2 | 198 / 153 / 53, 3, 1 | 232 / 203 / 63, 3, 2 |

The speed class is judged at 1.80 V, 27 C only; away from it the balanced ring reads the combined
speed of process, supply and temperature (fs at 1.71 V, -20 C reads slow). Windows: 514 reference
cycles for the weighted rings, 172 for the balanced ring (`rtl/skewring_thresholds.svh`, made by
`model/thresholds.py` from the grid bench's table `model/grid.csv`); skew thresholds 0.962 and
1.106. Other grid figures: f_N and f_P from 292 to 554 MHz over the grid, f_B from 262 to 472 MHz;
speed-class margins at 1.80 V 27 C 1.181 (slow) and 1.225 (fast); R moves 0.007 % when the grid's
tmax halves from 5 ps. The missed targets and stretch rows, and each attempt at them, are in
`doc/design-notes.md`.

## Use

Two commands on a fresh machine (with the tools listed below):

    make demo     # the whole circuit with its logic at tt, 1.80 V, 27 C: prints counts and codes
    make check    # the tests: pytest, the RTL test, the threshold check, and the sign-off run

`make check` is what `.ci/run` calls, after installing what the project uses.
Other targets: `make thresholds` (grid bench, then `rtl/skewring_thresholds.svh`), `make tables`
(gm/ID and stage-delay tables into `build/tables`), `make cosim` (the logic's d_cosim library).

### Tools the project needs

ngspice 45 with d_cosim and `vlnggen`, Verilator, Icarus Verilog, Python 3 with numpy and pytest,
the SKY130 kit under `$PDK_ROOT`, and **`signoff`**, the sign-off command that judges the
project's benches against the specification's locked rows (`signoff help`). Only a run whose last
line is **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the
open list, `signoff/pending`, which CI prints.

### Run time

Measured in the run above: the whole of `.ci/run` took 86 minutes on 8 cores (629 CPU-minutes).
One whole-circuit point (the system bench's 5.5 us transient at tmax 20 ps, with d_cosim) used
about 34 CPU-minutes on one thread and took 52 to 72 minutes of wall time there, as the fifteen
points of the five corners shared the cores with the other benches; alone, a point takes about
27 minutes (from the measured rate of 0.27 s per simulated ns at tt). The specification aims CI at
30 minutes: that aim is missed, because the specification binds 15 whole-circuit transients
(five processes at three supply-temperature points), each as long as its windows of 150 counts at
the slowest grid point. `make demo` runs the one point at tt, 1.80 V, 27 C.

## Layout of the project

`ip/` circuits · `rtl/` logic · `tb/` the RTL test, the d_cosim wrapper and its make rules ·
`benches/` ngspice decks and bench commands · `model/` measurement code and thresholds ·
`tools/` gm/ID and stage-delay tables · `signoff/` configuration, locked limits, open list ·
`tests/` pytest (`cases/` own inputs, `faults/` planted faults) · `doc/` design notes, review table.

Design notes, with each failure met and each attempt at a missed limit: `doc/design-notes.md`.
The review table: `doc/review.md`.
