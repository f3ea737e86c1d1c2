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

@RESULTS@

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

@TIMES@

## Layout of the project

`ip/` circuits · `rtl/` logic · `tb/` the RTL test, the d_cosim wrapper and its make rules ·
`benches/` ngspice decks and bench commands · `model/` measurement code and thresholds ·
`tools/` gm/ID and stage-delay tables · `signoff/` configuration, locked limits, open list ·
`tests/` pytest (`cases/` own inputs, `faults/` planted faults) · `docs/` design notes, review table.

Design notes, with each failure met and each attempt at a missed limit: `docs/design-notes.md`.
The review table: `docs/review.md`.
