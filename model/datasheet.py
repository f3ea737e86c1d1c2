#!/usr/bin/env python3
import argparse
import csv
import json
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure, thresholds  # noqa: E402
from model.measure import SKEW_CLASS  # noqa: E402

PROCESSES = ("ss", "sf", "tt", "fs", "ff")
COLOURS = {"ss": "tab:blue", "sf": "tab:purple", "tt": "tab:green", "fs": "tab:orange", "ff": "tab:red"}
SUPPLY_MARKS = {1.71: "v", 1.8: "o", 1.89: "^"}
NOMINAL = (1.80, 27.0)


class DatasheetError(RuntimeError):
    pass


def read_values(path):
    """Figures of a whole sign-off run: {row: [(where, value, unit), ...]}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no table of figures from a whole run")
    figures = {}
    with open(path, newline="") as stream:
        for row in csv.DictReader(stream):
            try:
                figures.setdefault(row["row"], []).append((row["where"], float(row["value"]), row["unit"]))
            except (KeyError, TypeError, ValueError) as error:
                raise DatasheetError(f"{path}: unreadable row {row} ({error})") from None
    return figures


def figure(figures, row, pick=max):
    if row not in figures:
        raise DatasheetError(f"the whole run has no figure for {row}")
    return pick(figures[row], key=lambda item: item[1])


def read_header(path):
    pins = measure.read_header(path)
    if "THR_LO" not in pins:
        raise DatasheetError(f"{path}: no thresholds")
    return pins


def timing_diagram(waves, out, vdd=1.8):
    time, (en_n, en_p, en_b, hold, div, done) = measure.read_wrdata(waves)
    time_us = [t * 1e6 for t in time]
    traces = [("EN_N", en_n), ("EN_P", en_p), ("EN_B", en_b), ("HOLD", hold), ("DIV", div), ("done", done)]
    fig, axes = plt.subplots(len(traces), 1, figsize=(7.5, 4.2), sharex=True)
    for axis, (name, wave) in zip(axes, traces):
        axis.plot(time_us, wave, linewidth=0.5 if name == "DIV" else 1.0, color="black")
        axis.set_ylabel(name, rotation=0, ha="right", va="center", fontsize=8)
        axis.set_yticks([])
        axis.set_ylim(-0.2 * vdd, 1.2 * vdd)
        for side in ("top", "right", "left"):
            axis.spines[side].set_visible(False)
    axes[-1].set_xlabel("time (us)")
    fig.tight_layout(h_pad=0.1)
    fig.savefig(out, dpi=110)
    plt.close(fig)


def class_margins(grid, pins):
    """Each point's distance to the nearer threshold of its class, in the model's sigma(R)."""
    lo, hi = pins["THR_LO"] / 1024, pins["THR_HI"] / 1024
    margins = []
    for row in grid:
        cls = SKEW_CLASS[row["process"]]
        bounds = {measure.SF: (None, lo), measure.TT: (lo, hi), measure.FS: (hi, None)}[cls]
        distances = [abs(math.log(row["r"] / bound)) for bound in bounds if bound]
        margins.append((min(distances) / row["sigma_r"], row))
    return sorted(margins, key=lambda item: item[0])


def read_grid(path):
    """The thresholds' reading of the model's table, with the columns that only the datasheet uses."""
    grid = thresholds.read_grid(path)
    with open(path, newline="") as stream:
        extra = [row for row in csv.DictReader(line for line in stream if not line.startswith("#"))]
    for row, more in zip(grid, extra):
        try:
            for key in ("sigma_r", "jitter_n", "jitter_p", "jitter_b"):
                row[key] = float(more[key])
        except (KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"{path}: the model's table lacks {error}") from None
    return grid


def r_over_grid(grid, pins, out):
    """R of each process at the grid's supply and temperature points, with 3 sigma of mismatch."""
    fig, axis = plt.subplots(figsize=(6.5, 4.2))
    shift = {1.71: -1.5, 1.8: 0.0, 1.89: 1.5}
    for process in PROCESSES:
        for vdd, mark in SUPPLY_MARKS.items():
            rows = sorted((row["temp"], row["r"], row["sigma_r"]) for row in grid
                          if row["process"] == process and abs(row["vdd"] - vdd) < 1e-6)
            if not rows:
                raise DatasheetError(f"the grid has no {process} at {vdd} V")
            axis.errorbar([t + shift[vdd] for t, _, _ in rows], [r for _, r, _ in rows],
                          yerr=[3 * s * r for _, r, s in rows], marker=mark, color=COLOURS[process],
                          linewidth=1, markersize=4, capsize=2, label=f"{process} {vdd:.2f} V")
    for name in ("THR_LO", "THR_HI"):
        axis.axhline(pins[name] / 1024, color="grey", linestyle="--", linewidth=1)
        axis.text(88, pins[name] / 1024, name.lower(), va="bottom", ha="right", fontsize=8, color="grey")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("R = f_N / f_P (bars: 3 sigma of mismatch)")
    axis.legend(fontsize=6, ncol=5, loc="upper center", bbox_to_anchor=(0.5, -0.15))
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)


def least_counts(grid, pins, mode):
    window_w, window_b = pins[f"{mode}_WIN_W"] * thresholds.T_REF, pins[f"{mode}_WIN_B"] * thresholds.T_REF
    weighted = min(min(sum(pair) for pair in measure.counts_over_phase(row[key], window_w))
                   for row in grid for key in ("f_n", "f_p"))
    balanced = min(min(sum(pair) for pair in measure.counts_over_phase(row["f_b"], window_b)) for row in grid)
    return weighted, balanced


def done_time(log):
    for line in Path(log).read_text().splitlines():
        if line.startswith("done_time_ns"):
            return float(line.split("=")[1])
    raise DatasheetError(f"{log}: no done time")


def where(row):
    return f"{row['process']}, {row['vdd']:.2f} V, {row['temp']:g} C"


def main(argv=None):
    parser = argparse.ArgumentParser(description="doc/datasheet.md and its plots from the model and the runs")
    parser.add_argument("--grid", default=ROOT / "model/grid.csv", type=Path)
    parser.add_argument("--header", default=ROOT / "rtl/skewring_thresholds.svh", type=Path)
    parser.add_argument("--values", required=True, type=Path, help="spec/values.csv of a whole sign-off run")
    parser.add_argument("--core-report", required=True, type=Path, help="report.json of signoff/core.toml")
    parser.add_argument("--macro-report", required=True, type=Path, help="report.json of signoff/macro.toml")
    parser.add_argument("--run", required=True, help="the whole run that made --values and --core-report")
    parser.add_argument("--model-run", required=True, help="the run that made the model's grid table")
    parser.add_argument("--demo", default=ROOT / "build/demo/spec/system/tt", type=Path)
    parser.add_argument("--demo-run", required=True, help="the run that made the demo's waves")
    parser.add_argument("--out", default=ROOT / "doc", type=Path)
    args = parser.parse_args(argv)

    grid = read_grid(args.grid)
    pins = read_header(args.header)
    figures = read_values(args.values)
    core = json.loads(args.core_report.read_text())["figures"]
    macro = json.loads(args.macro_report.read_text())["figures"]
    demo_point = args.demo / "tt_1v80_27c"
    waves = demo_point / "waves.txt"
    demo_log = next(iter(sorted(demo_point.glob("*.log"))), None)
    if demo_log is None:
        raise DatasheetError(f"{demo_point}: no log of the demo")

    timing_diagram(waves, args.out / "datasheet_measurement.png")
    r_over_grid(grid, pins, args.out / "datasheet_ratio.png")

    nominal = {row["process"]: row for row in grid if (row["vdd"], row["temp"]) == NOMINAL}
    margins = class_margins(grid, pins)
    fast_w, fast_b = least_counts(grid, pins, "FAST")
    production_w, production_b = least_counts(grid, pins, "PRODUCTION")
    fast_cycles = done_time(demo_log) * 1e-9 / thresholds.T_REF - 5
    overhead = fast_cycles - 2 * pins["FAST_WIN_W"] - pins["FAST_WIN_B"]
    production_cycles = overhead + 2 * pins["PRODUCTION_WIN_W"] + pins["PRODUCTION_WIN_B"]
    power = figure(figures, "active_power")
    disabled = figure(figures, "disabled_current")
    startup = figure(figures, "startup")
    sigma = figure(figures, "r_sigma")
    worst_jitter = {ring: max(grid, key=lambda row: row[f"jitter_{ring}"] * row[f"f_{ring}"]) for ring in "npb"}
    # one count is two ring periods; the window holds win_w reference cycles of ring periods
    accumulated = max(row[f"jitter_{ring}"] * math.sqrt(row[f"f_{ring}"] * pins[f"PRODUCTION_WIN_{'B' if ring == 'b' else 'W'}"] * thresholds.T_REF)
                      * row[f"f_{ring}"] / 2 for row in grid for ring in "npb")
    compared = [row for row in grid if row["r_error_pct"] is not None]
    if len(compared) < 15:
        raise DatasheetError(f"the model's table compares only {len(compared)} points with the transistors")
    worst_error = max(compared, key=lambda row: row["r_error_pct"])

    text = f"""<!-- generated by model/datasheet.py (make datasheet) from the runs it names; do not edit -->

# OSS-Skewring process monitor

OSS-Skewring reports the process corner of a SKY130 die as two codes. The skew code tells whether
the NMOS devices are slow against the PMOS devices (sf), matched (tt) or fast against them (fs); the
speed code tells whether the die is slow, typical or fast overall. Firmware reads both once after
power-up and sets the bias trim of the radio's LNA and VCO from them. There is no trim of the monitor
itself: its thresholds are fixed pins, generated from the model of the circuit over the corner grid.

The skew class comes from R = f_N / f_P, the ratio of an NMOS-weighted ring (inverters that pull down
through two stacked nfet_01v8) to a PMOS-weighted ring (two stacked pfet_01v8 pull-ups), 21 stages
each. Supply and temperature move both rings alike and largely cancel in R. The speed class comes
from a balanced 41-stage ring. One ring runs at a time, through a transmission-gate mux and a
true-single-phase-clock divide-by-4 prescaler, into the logic `skewring_ctrl`, which counts both
edges of the divided ring over a window of the 250 MHz reference clock.

Sources of the figures below: "model" is `model/skewring_model.py` ({args.model_run}); "transistors"
is the whole sign-off run {args.run}, with every block simulated from its extraction and the
wires between them from the drawn macro's; "demo" is {args.demo_run}.

## Using the monitor

1. Hold `rst_n` low for at least two `clk_ref` cycles with `clk_ref` running, then release it.
2. Tie the window, threshold and bound pins to one of the two pin sets of
   `rtl/skewring_thresholds.svh` (below).
3. Raise `start`. The logic measures the N-ring, the P-ring and the balanced ring in turn.
4. Wait for `done`, then read `skew`, `speed` and `err`. The codes hold until the next `start`.

| skew | class | speed | class |
|---|---|---|---|
| 0 | no result (err = 1) | 0 | no result (err = 1) |
| 1 | sf: slow NMOS, fast PMOS | 1 | slow |
| 2 | tt, and also ss and ff | 2 | typical, and also sf and fs |
| 3 | fs: fast NMOS, slow PMOS | 3 | fast |

The speed class is defined at 1.80 V and 27 C. Away from that point the balanced ring reads the
combined speed of process, supply and temperature, so a typical die reads slow at 1.71 V and fast at
1.89 V near the class edges. The skew class holds over the whole range of 1.71 to 1.89 V and -20 to
85 C.

`err` = 1 means that the counts cannot be trusted: a ring gave no acknowledge within its watchdog, a
counter saturated, a window was zero, the rising and falling counts of a ring differed by more than
one, a count lay outside its ring's bounds, or cnt_n/cnt_p or cnt_b/cnt_n lay outside its bounds.
These checks catch any one ring counted at half or double its rate at every grid point. A
misdivision shared by all three rings reads as a slower die and cannot be told from one. A single
lost DIV edge sets err only when it leaves the rising and falling counts two apart; otherwise it reads
as one count low, which the thresholds allow for. The checks bound counts and their ratios, not which
ring drives each mux input, so a weighted ring's tap wired in place of the balanced ring's reads about
19 % fast with err = 0.

## Pins

Analog top `skewring`:

| pin | direction | active | function |
|---|---|---|---|
| EN_N, EN_P, EN_B | in | high | enable of the N-, P- and balanced ring |
| SEL_N, SEL_P, SEL_B | in | high | one-hot mux select; none selected holds the mux output low |
| HOLD | in | high | stops the prescaler with every node static and DIV low |
| DIV | out | | the selected ring divided by 4, to `ring_clk` |
| VDD, VSS | supply | | 1.71 to 1.89 V |

Logic `skewring_ctrl`:

| pin | direction | width | active | function |
|---|---|---|---|---|
| clk_ref | in | 1 | rising | reference clock, 250 MHz |
| rst_n | in | 1 | low | asynchronous reset, released synchronously in each clock domain |
| start | in | 1 | rising | starts a measurement; ignored while one runs |
| ring_clk | in | 1 | both edges | DIV |
| win_w, win_b | in | 16 | | windows of the weighted rings and of the balanced ring, reference cycles |
| thr_lo, thr_hi | in | 12 | | skew thresholds on R, Q2.10 |
| thr_slow, thr_fast | in | 16 | | speed thresholds on cnt_b |
| cnt_min_w, cnt_max_w, cnt_min_b, cnt_max_b | in | 16 | | count bounds of the weighted and balanced rings |
| r_min, r_max | in | 12 | | bounds of cnt_n/cnt_p, Q2.10 |
| balance_min, balance_max | in | 12 | | bounds of cnt_b/cnt_n, Q2.10 |
| en_n, en_p, en_b, sel_n, sel_p, sel_b, hold | out | 1 | high | to the analog top |
| done | out | 1 | high | the measurement has ended |
| err | out | 1 | high | no result |

Output registers, valid while `done` is high:

| register | width | content |
|---|---|---|
| skew | 2 | skew code |
| speed | 2 | speed code |
| cnt_n, cnt_p, cnt_b | 16 | DIV edges of each ring in its window (two ring periods a count) |

Pin sets (`rtl/skewring_thresholds.svh`, generated by `model/thresholds.py` from the model):

| pin | fast mode | production mode |
|---|---|---|
| win_w / win_b | {pins['FAST_WIN_W']} / {pins['FAST_WIN_B']} | {pins['PRODUCTION_WIN_W']} / {pins['PRODUCTION_WIN_B']} |
| thr_slow / thr_fast | {pins['FAST_THR_SLOW']} / {pins['FAST_THR_FAST']} | {pins['PRODUCTION_THR_SLOW']} / {pins['PRODUCTION_THR_FAST']} |
| cnt_min_w / cnt_max_w | {pins['FAST_CNT_MIN_W']} / {pins['FAST_CNT_MAX_W']} | {pins['PRODUCTION_CNT_MIN_W']} / {pins['PRODUCTION_CNT_MAX_W']} |
| cnt_min_b / cnt_max_b | {pins['FAST_CNT_MIN_B']} / {pins['FAST_CNT_MAX_B']} | {pins['PRODUCTION_CNT_MIN_B']} / {pins['PRODUCTION_CNT_MAX_B']} |
| balance_min / balance_max | {pins['FAST_BALANCE_MIN']} / {pins['FAST_BALANCE_MAX']} | {pins['PRODUCTION_BALANCE_MIN']} / {pins['PRODUCTION_BALANCE_MAX']} |
| thr_lo / thr_hi (both modes) | {pins['THR_LO']} / {pins['THR_HI']} (R = {pins['THR_LO'] / 1024:.3f} / {pins['THR_HI'] / 1024:.3f}) | |
| r_min / r_max (both modes) | {pins['R_MIN']} / {pins['R_MAX']} | |

The production mode is the one to use on silicon. The fast mode gives the same classes with coarser
counts and is what the whole-circuit simulation runs.

## Measurement sequence

For each ring the logic selects the mux input, enables the ring and releases HOLD, waits 40 ns, and
opens the window by a toggle handshake into the DIV domain. After `win_w` (or `win_b`) reference
cycles it closes the window, keeps the ring running until both edge counters acknowledge the close,
disables the ring and raises HOLD one cycle later. After the last ring it checks the counts and forms
the codes bit by bit.

| mode | start to done | source |
|---|---|---|
| fast | {fast_cycles:.0f} cycles, {fast_cycles * 4e-3:.2f} us | demo, transistors with the logic, tt, 1.80 V, 27 C |
| production | about {production_cycles:.0f} cycles, {production_cycles * 4e-3:.1f} us | the fast mode's overhead with the production windows |

![One whole measurement in the fast mode at tt, 1.80 V, 27 C: transistors with the logic (demo)](datasheet_measurement.png)

## Skew classification

R at each process over the grid's supply and temperature points, from the model, with the two
thresholds. The bars are 3 sigma of the model's mismatch.

![R over temperature at the three supplies, model](datasheet_ratio.png)

| process | f_N (MHz) | f_P (MHz) | R | f_B (MHz) |
|---|---|---|---|---|
""" + "".join(f"| {p} | {nominal[p]['f_n'] / 1e6:.1f} | {nominal[p]['f_p'] / 1e6:.1f} | {nominal[p]['r']:.4f} | {nominal[p]['f_b'] / 1e6:.1f} |\n" for p in PROCESSES) + f"""
The table gives the model at 1.80 V, 27 C. Over its three supply and temperature points each corner's
model R lies within {worst_error['r_error_pct']:.2f} % of a ring transient of the extracted core
(largest at {where(worst_error)}), against the 1 % that the specification allows.

## Counts, quantization and mismatch

A count is one DIV edge, two ring periods, so one count moves R by 1/n of itself.

| mode | least weighted count | least balanced count | R per count | source |
|---|---|---|---|---|
| fast | {fast_w} | {fast_b} | {100 / fast_w:.2f} % | model, every start phase |
| production | {production_w} | {production_b} | {100 / production_w:.3f} % | model, every start phase |

Mismatch, at 1.80 V 27 C of tt: sigma(R)/R is {nominal['tt']['sigma_r'] * 100:.3f} % on the model, from five
seeded copies of each stage chain (N-ring
{nominal['tt']['sigma_n'] * 100:.3f} %, P-ring {nominal['tt']['sigma_p'] * 100:.3f} %) and {sigma[1] * 100:.3f} % over 30
fixed-seed samples of the extracted core (transistors). The smallest distance from a grid point's R
to the nearer threshold of its class is {margins[0][0]:.1f} sigma of the model's mismatch before
quantization ({where(margins[0][1])}); the model's mismatch has been compared with the transistors'
at tt alone. At 3 sigma of the model's mismatch in the direction that hurts, every grid point keeps
its class at 4096 counts with +-1 on each counter (the model's row `model_classes`).

## Period jitter (estimate)

ngspice has no periodic noise analysis, so the period jitter is estimated from each stage's `.noise`
at its switching point and its delay. It is an estimate, not a simulation of the ring.

| ring | sigma_T (fs) | sigma_T/T | at the grid point of the largest sigma_T/T |
|---|---|---|---|
""" + "".join(f"| {name} | {worst_jitter[ring]['jitter_' + ring] * 1e15:.0f} | {worst_jitter[ring]['jitter_' + ring] * worst_jitter[ring]['f_' + ring] * 100:.3f} % | {where(worst_jitter[ring])} |\n" for ring, name in (("n", "N-ring"), ("p", "P-ring"), ("b", "balanced ring"))) + f"""
The jitter adds up as a random walk over a window. Over the production window it amounts to
{accumulated:.4f} counts (one sigma, worst ring and point), far below the quantization above.

## Power, disabled current and start-up

| figure | value | condition | source |
|---|---|---|---|
| active power, one ring with the prescaler and mux | {power[1]:.3f} mW | worst ring, tt, 1.80 V, 27 C | transistors |
| disabled current | {disabled[1]:.3f} uA | every ring off, prescaler held, ff, 1.89 V, 85 C | transistors |
| start-up to 1 % of the final period | {startup[1]:.2f} ns | worst ring, {startup[0]} | transistors |

Power rises with supply, temperature and process speed; the design notes give it at the crossings of
the ranges.

## Layout

The analog top is one drawn macro of {macro['skewring.area_um2']:.1f} um^2 with its LEF, every pin on met3 at its
left edge and a rail ring on met3 and met4; it holds {macro['skewring.wiring_fF']:.0f} fF of extracted wiring. The matched
core in it (both weighted rings and their enables) covers {core['skewring_core.area_um2']:.1f} um^2 and holds
{core['skewring_core.wiring_fF']:.0f} fF; the balanced ring, the mux and the prescaler sit in a row under it.

![The analog macro](skewring_layout.png)
"""
    (args.out / "datasheet.md").write_text(text)


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, measure.MeasureError) as error:
        sys.exit(f"error: {error}")
