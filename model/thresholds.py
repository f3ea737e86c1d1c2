#!/usr/bin/env python3
"""First-cut thresholds, windows and count bounds of the monitor, from the grid bench.

    win_w    = ceil(150 * 4 / (f_w,min * T_ref))     reference cycles, >= 150 counts of f/4 (DR-6)
    win_b    = ceil( 45 * 4 / (f_B,min * T_ref))     >= 45 counts of the balanced ring
    thr_lo   = sqrt(max R[sf] * min R[tt])          geometric midpoints between skew classes,
    thr_hi   = sqrt(max R[tt] * min R[fs])          Q2.10 (x 1024, rounded)
    thr_slow = (n_B[ss] + min n_B[typical]) / 2     balanced-ring counts at 1.80 V 27 C (DR-7)
    thr_fast = (max n_B[typical] + n_B[ff]) / 2
    cnt_min  = floor(min count / 2), cnt_max = ceil(max count * 2)   over the grid (DR-3)

with the classes: skew sf = {sf}, tt = {tt, ss, ff}, fs = {fs}; speed slow = {ss},
typical = {tt, sf, fs}, fast = {ff}. The grid is every row of grid.csv: five processes at the
specification's three supply-temperature points and the two cross points.

It then checks every grid point on the logic's integer compare at these windows, with the count of
each ring moved by -1, 0 and +1 (DR-6), and exits 1, writing nothing, if a point misclassifies or a
count falls outside the bounds. It writes rtl/skewring_thresholds.svh (generated; committed with
this script). The model takes these over once it exists.

    python3 model/thresholds.py [GRID_CSV] [--out rtl/skewring_thresholds.svh] [--check]
"""

import argparse
import csv
import itertools
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import SKEW_CLASS, SPEED_CLASS, TYPICAL, count, skew_code, speed_code  # noqa: E402

T_REF = 4e-9                 # reference clock, 250 MHz
COUNTS_WEIGHTED = 150        # target at the slowest grid point (row: 128)
COUNTS_BALANCED = 45         # target at the slowest grid point (row: 32)
NOMINAL = (1.80, 27.0)


def read_grid(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"error: {path}: no grid table")
    with open(path, newline="") as stream:
        rows = [row for row in csv.DictReader(line for line in stream if not line.startswith("#"))]
    if not rows:
        raise SystemExit(f"error: {path}: the grid table is empty")
    try:
        return [{"process": row["process"], "vdd": float(row["vdd"]), "temp": float(row["temp"]),
                 **{key: float(row[key]) for key in ("f_n", "f_p", "f_b", "r")}} for row in rows]
    except (KeyError, ValueError) as error:
        raise SystemExit(f"error: {path}: unreadable grid row ({error})") from None


def choose(grid):
    f_w_min = min(min(row["f_n"], row["f_p"]) for row in grid)
    f_b_min = min(row["f_b"] for row in grid)
    win_w = math.ceil(COUNTS_WEIGHTED * 4 / (f_w_min * T_REF))
    win_b = math.ceil(COUNTS_BALANCED * 4 / (f_b_min * T_REF))
    r = {cls: [row["r"] for row in grid if SKEW_CLASS[row["process"]] == cls] for cls in (1, 2, 3)}
    thr_lo = round(1024 * math.sqrt(max(r[1]) * min(r[2])))
    thr_hi = round(1024 * math.sqrt(max(r[2]) * min(r[3])))
    nominal = {row["process"]: count(row["f_b"], win_b * T_REF) for row in grid if (row["vdd"], row["temp"]) == NOMINAL}
    typical = [nominal[p] for p in nominal if SPEED_CLASS[p] == TYPICAL]
    thr_slow = math.ceil((nominal["ss"] + min(typical)) / 2)
    thr_fast = math.floor((max(typical) + nominal["ff"]) / 2)
    counts = [count(row[key], (win_b if key == "f_b" else win_w) * T_REF) for row in grid for key in ("f_n", "f_p", "f_b")]
    return {"win_w": win_w, "win_b": win_b, "thr_lo": thr_lo, "thr_hi": thr_hi, "thr_slow": thr_slow, "thr_fast": thr_fast,
            "cnt_min": math.floor(min(counts) / 2), "cnt_max": math.ceil(max(counts) * 2)}


def misclassified(grid, chosen):
    """Each grid point that the logic would misclassify with one count more or less on any ring."""
    wrong = []
    for row in grid:
        where = f"{row['process']} {row['vdd']:.2f} V {row['temp']:g} C"
        n = count(row["f_n"], chosen["win_w"] * T_REF)
        p = count(row["f_p"], chosen["win_w"] * T_REF)
        b = count(row["f_b"], chosen["win_b"] * T_REF)
        for dn, dp in itertools.product((-1, 0, 1), repeat=2):
            if skew_code(n + dn, p + dp, chosen["thr_lo"], chosen["thr_hi"]) != SKEW_CLASS[row["process"]]:
                wrong.append(f"{where}: skew with counts {n + dn}, {p + dp}")
                break
        if (row["vdd"], row["temp"]) == NOMINAL:
            for db in (-1, 0, 1):
                if speed_code(b + db, chosen["thr_slow"], chosen["thr_fast"]) != SPEED_CLASS[row["process"]]:
                    wrong.append(f"{where}: speed with count {b + db}")
                    break
        if not all(chosen["cnt_min"] <= value <= chosen["cnt_max"] for value in (n, p, b)):
            wrong.append(f"{where}: a count outside [{chosen['cnt_min']}, {chosen['cnt_max']}]")
    return wrong


def header(chosen, source):
    widths = {"win_w": 16, "win_b": 16, "thr_lo": 12, "thr_hi": 12, "thr_slow": 16, "thr_fast": 16, "cnt_min": 16, "cnt_max": 16}
    lines = ["// Generated by model/thresholds.py from " + source + "; do not edit.",
             "// Windows in 250 MHz reference cycles, skew thresholds in Q2.10, counts of the ring divided by 4.",
             f"// thr_lo = {chosen['thr_lo'] / 1024:.4f}, thr_hi = {chosen['thr_hi'] / 1024:.4f}",
             "`ifndef SKEWRING_THRESHOLDS_SVH", "`define SKEWRING_THRESHOLDS_SVH"]
    for key, width in widths.items():
        if not 0 <= chosen[key] < 2 ** width:
            raise SystemExit(f"error: {key} = {chosen[key]} does not fit {width} bits")
        lines.append(f"`define SKEWRING_{key.upper()} {width}'d{chosen[key]}")
    return "\n".join(lines + ["`endif", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("grid", nargs="?", default="model/grid.csv")
    parser.add_argument("--out", default="rtl/skewring_thresholds.svh")
    parser.add_argument("--check", action="store_true", help="fail if the written header differs from what the grid gives")
    args = parser.parse_args(argv)
    grid = read_grid(args.grid)
    if len({row["process"] for row in grid}) < 5 or not any((row["vdd"], row["temp"]) == NOMINAL for row in grid):
        raise SystemExit("error: the grid table lacks a process or the 1.80 V 27 C point")
    chosen = choose(grid)
    for key, value in chosen.items():
        print(f"{key} = {value}")
    n_min = min(count(min(row["f_n"], row["f_p"]), chosen["win_w"] * T_REF) for row in grid)
    gap = min(min(row["r"] for row in grid if SKEW_CLASS[row["process"]] == hi) / max(row["r"] for row in grid if SKEW_CLASS[row["process"]] == lo)
              for lo, hi in ((1, 2), (2, 3)))
    # DR-6 margin line, less the model's error (no model yet): sqrt(gap) - 1 against 2/n + 2^-11.
    print(f"margin_half_gap_pct = {(math.sqrt(gap) - 1) * 100:.3f}")
    print(f"margin_quantization_pct = {(2 / n_min + 2 ** -11) * 100:.3f}")
    wrong = misclassified(grid, chosen)
    for line in wrong:
        print(f"misclassified: {line}")
    print(f"misclassified_points = {len(wrong)}")
    if wrong:
        return 1
    text = header(chosen, Path(args.grid).as_posix())
    out = Path(args.out)
    if args.check:
        if not out.is_file() or out.read_text() != text:
            print(f"error: {out} differs from what {args.grid} gives; run make thresholds")
            return 1
        return 0
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
