#!/usr/bin/env python3
"""Windows, thresholds and count bounds of the monitor for each mode, from the model's grid table,
checked on the logic's compares at every grid point before rtl/skewring_thresholds.svh is written."""

import argparse
import csv
import itertools
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import (SKEW_CLASS, SPEED_CLASS, SF, TT, FS, TYPICAL, counts_over_phase, skew_class,  # noqa: E402
                           skew_code, speed_code)
from model.skewring_model import mismatched  # noqa: E402

T_REF = 4e-9                 # reference clock, 250 MHz
NOMINAL = (1.80, 27.0)
COUNT_MARGIN = 0.15          # count bounds beyond the grid's extremes
RATIO_MARGIN = 0.10          # bounds on R beyond the grid's span
# cnt_b / cnt_n beyond the grid's span: a balanced count of 36 alone moves it by 5.6 %
BALANCE_MARGIN = 0.20

# least counts at the slowest grid point, both edges counted, and the mismatch in sigma of R that
# the mode's skew classes must stand
MODES = {
    "fast": {"weighted": 140, "balanced": 36, "sigmas": 0},
    # the speed classes lie several times further apart than the skew classes, so 1024 balanced
    # counts (0.1 % a count) leave quantization negligible; more would only lengthen the run
    "production": {"weighted": 4096, "balanced": 1024, "sigmas": 3},
}
GRID_POINTS = 25

WIDTHS = {"thr_lo": 12, "thr_hi": 12, "r_min": 12, "r_max": 12, "win_w": 16, "win_b": 16, "thr_slow": 16,
          "thr_fast": 16, "cnt_min_w": 16, "cnt_max_w": 16, "cnt_min_b": 16, "cnt_max_b": 16,
          "balance_min": 12, "balance_max": 12}
SHARED = ("thr_lo", "thr_hi", "r_min", "r_max")


def read_grid(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"error: {path}: no grid table")
    with open(path, newline="") as stream:
        rows = [row for row in csv.DictReader(line for line in stream if not line.startswith("#"))]
    if not rows:
        raise SystemExit(f"error: {path}: the grid table is empty")
    try:
        grid = [{"process": row["process"], "vdd": float(row["vdd"]), "temp": float(row["temp"]),
                 **{key: float(row[key]) for key in ("f_n", "f_p", "f_b", "r", "sigma_n", "sigma_p")},
                 "r_error_pct": float(row["r_error_pct"]) if row["r_error_pct"].strip() else None}
                for row in rows]
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise SystemExit(f"error: {path}: unreadable grid row ({error})") from None
    if any(row["process"] not in SKEW_CLASS for row in grid):
        raise SystemExit(f"error: {path}: unknown process in the grid table")
    if len({row["process"] for row in grid}) < 5 or not any(point(row) == NOMINAL for row in grid):
        raise SystemExit(f"error: {path}: the grid table lacks a process or the 1.80 V 27 C point")
    if len({(row["process"], *point(row)) for row in grid}) != len(grid) or len(grid) != GRID_POINTS:
        raise SystemExit(f"error: {path}: {len(grid)} rows, not the {GRID_POINTS} distinct grid points")
    if not any(row["r_error_pct"] is not None for row in grid):
        raise SystemExit(f"error: {path}: no point carries the model's error against the transistors")
    return grid


def model_error(grid):
    """The model's largest error of R against the transistors over the grid, relative."""
    return max(row["r_error_pct"] for row in grid if row["r_error_pct"] is not None) / 100


def variants(row, error, sigmas):
    """(f_N, f_P) pairs that a die at this point can show: the model's, R moved by the model's
    error either way, and with `sigmas` of mismatch on top in the same direction."""
    pairs = [(row["f_n"], row["f_p"])]
    for direction in (-1, 1):
        f_n = row["f_n"] * (1 + direction * error)
        pairs.append((f_n, row["f_p"]))
        if sigmas:
            pairs.append(mismatched(f_n, row["f_p"], row["sigma_n"], row["sigma_p"], direction, sigmas))
    return pairs


def point(row):
    return (row["vdd"], row["temp"])


def where(row):
    return f"{row['process']} {row['vdd']:.2f} V {row['temp']:g} C"


def sums(f, window):
    """Every count (rising + falling) that some start phase gives at window reference cycles."""
    return sorted({rising + falling for rising, falling in counts_over_phase(f, window * T_REF)})


def least_window(f, counts):
    """Fewest reference cycles that give at least `counts` at every start phase."""
    window = math.ceil(counts * 2 / (f * T_REF))
    while sums(f, window)[0] < counts:
        window += 1
    return window


def choose_shared(grid):
    r = {cls: [row["r"] for row in grid if SKEW_CLASS[row["process"]] == cls] for cls in (SF, TT, FS)}
    everything = [row["r"] for row in grid]
    return {"thr_lo": round(1024 * math.sqrt(max(r[SF]) * min(r[TT]))),
            "thr_hi": round(1024 * math.sqrt(max(r[TT]) * min(r[FS]))),
            "r_min": math.floor(1024 * min(everything) * (1 - RATIO_MARGIN)),
            "r_max": math.ceil(1024 * max(everything) * (1 + RATIO_MARGIN))}


def pins_at(grid, win_w, win_b):
    nominal = {row["process"]: row["f_b"] / 2 * win_b * T_REF for row in grid if point(row) == NOMINAL}
    typical = [nominal[p] for p in nominal if SPEED_CLASS[p] == TYPICAL]
    weighted = [count for row in grid for key in ("f_n", "f_p") for count in sums(row[key], win_w)]
    balanced = [count for row in grid for count in sums(row["f_b"], win_b)]
    # cnt_b / cnt_n, whose windows differ
    balance = [row["f_b"] / row["f_n"] * win_b / win_w for row in grid]
    return {"win_w": win_w, "win_b": win_b,
            "thr_slow": round((nominal["ss"] + min(typical)) / 2),
            "thr_fast": round((max(typical) + nominal["ff"]) / 2),
            "cnt_min_w": math.floor(min(weighted) * (1 - COUNT_MARGIN)),
            "cnt_max_w": math.ceil(max(weighted) * (1 + COUNT_MARGIN)),
            "cnt_min_b": math.floor(min(balanced) * (1 - COUNT_MARGIN)),
            "cnt_max_b": math.ceil(max(balanced) * (1 + COUNT_MARGIN)),
            "balance_min": math.floor(1024 * min(balance) * (1 - BALANCE_MARGIN)),
            "balance_max": math.ceil(1024 * max(balance) * (1 + BALANCE_MARGIN))}


def choose_mode(grid, shared, targets):
    """The least windows that give the mode's counts, each lengthened, up to twice, until the
    mode's points pass their check; a mode that still fails keeps its failures for the caller."""
    least = {"win_w": least_window(min(min(row["f_n"], row["f_p"]) for row in grid), targets["weighted"]),
             "win_b": least_window(min(row["f_b"] for row in grid), targets["balanced"])}
    windows = dict(least)
    error = model_error(grid)
    # a point whose R itself, moved by the model's error and mismatch, reads wrong gains nothing
    # from a longer window
    hopeless = any(skew_class(f_n / f_p, shared["thr_lo"] / 1024, shared["thr_hi"] / 1024) != SKEW_CLASS[row["process"]]
                   for row in grid for f_n, f_p in variants(row, error, targets["sigmas"]))
    while True:
        pins = {**shared, **pins_at(grid, windows["win_w"], windows["win_b"])}
        kinds = {kind for kind, _ in failures(grid, pins, error, targets["sigmas"])}
        longer = [key for key, kind in (("win_w", "weighted"), ("win_b", "balanced"))
                  if kind in kinds and windows[key] < 2 * least[key] and not (hopeless and key == "win_w")]
        if not longer or "edges" in kinds:
            return pins, least
        for key in longer:
            windows[key] += 1


def choose(grid):
    shared = choose_shared(grid)
    return {mode: choose_mode(grid, shared, targets)[0] for mode, targets in MODES.items()}


def perturbed(pairs):
    """Counts the logic can see: each pair over the start phase with -1, 0, +1 on each counter."""
    return sorted({rising + falling + d_rise + d_fall for rising, falling in pairs
                   for d_rise, d_fall in itertools.product((-1, 0, 1), repeat=2)})


def failures(grid, pins, error=0.0, sigmas=0):
    """(kind, text) for each grid point that one mode's pins misclassify, flag by the rise/fall check or put outside
    a bound. A healthy DIV alternates its edges, so its own rising and falling counts are never
    more than one apart: that check is made on the model's counts at every start phase, and the
    codes and bounds on every combination of -1, 0, +1 on each ring's two counters, for R as the
    model gives it, moved by the model's error `error` (relative) and, where `sigmas`, by that
    many sigma of mismatch as well."""
    wrong = []
    window = {key: pins["win_b" if key == "f_b" else "win_w"] * T_REF for key in ("f_n", "f_p", "f_b")}
    for row in grid:
        rings = {key: counts_over_phase(row[key], window[key]) for key in ("f_n", "f_p", "f_b")}
        for key, pairs in rings.items():
            if any(abs(rising - falling) > 1 for rising, falling in pairs):
                wrong.append(("edges", f"{where(row)}: {key} rising and falling counts more than one apart"))
        spread = [(perturbed(counts_over_phase(f_n, window["f_n"])), perturbed(counts_over_phase(f_p, window["f_p"])))
                  for f_n, f_p in variants(row, error, sigmas)]
        n_counts = sorted({n for counts, _ in spread for n in counts})
        p_counts = sorted({p for _, counts in spread for p in counts})
        b_counts = perturbed(rings["f_b"])
        bad = sorted({(n, p) for n_set, p_set in spread for n in n_set for p in p_set
                      if skew_code(n, p, pins["thr_lo"], pins["thr_hi"]) != SKEW_CLASS[row["process"]]})
        if bad:
            wrong.append(("weighted", f"{where(row)}: skew wrong with counts {bad[0][0]}, {bad[0][1]} ({len(bad)} pairs)"))
        ratio = [(n, p) for n_set, p_set in spread for n in n_set for p in p_set
                 if 1024 * n < pins["r_min"] * p or 1024 * n > pins["r_max"] * p]
        if ratio:
            wrong.append(("weighted", f"{where(row)}: R outside [r_min, r_max] with counts {ratio[0][0]}, {ratio[0][1]}"))
        balance = [(n, b) for n in n_counts for b in b_counts
                   if 1024 * b < pins["balance_min"] * n or 1024 * b > pins["balance_max"] * n]
        if balance:
            wrong.append(("balance", f"{where(row)}: cnt_b / cnt_n outside [balance_min, balance_max] with counts {balance[0][1]}, {balance[0][0]}"))
        if not all(pins["cnt_min_w"] <= count <= pins["cnt_max_w"] for count in n_counts + p_counts):
            wrong.append(("weighted", f"{where(row)}: a weighted count outside [{pins['cnt_min_w']}, {pins['cnt_max_w']}]"))
        if not all(pins["cnt_min_b"] <= count <= pins["cnt_max_b"] for count in b_counts):
            wrong.append(("balanced", f"{where(row)}: a balanced count outside [{pins['cnt_min_b']}, {pins['cnt_max_b']}]"))
        if point(row) == NOMINAL:
            speed = [b for b in b_counts if speed_code(b, pins["thr_slow"], pins["thr_fast"]) != SPEED_CLASS[row["process"]]]
            if speed:
                wrong.append(("balanced", f"{where(row)}: speed wrong with count {speed[0]}"))
    return wrong


def misdivisions_missed(grid, pins):
    """Each grid point where one ring counted at half or double its rate passes every count check
    for some start phase and -1, 0, +1 on its counters."""
    missed = []
    for row in grid:
        for key in ("f_n", "f_p", "f_b"):
            for factor in (0.5, 2):
                f = {k: row[k] * (factor if k == key else 1) for k in ("f_n", "f_p", "f_b")}
                n, p, b = (perturbed(counts_over_phase(f[k], pins["win_b" if k == "f_b" else "win_w"] * T_REF))
                           for k in ("f_n", "f_p", "f_b"))
                if any(pins["cnt_min_w"] <= cn <= pins["cnt_max_w"] and pins["cnt_min_w"] <= cp <= pins["cnt_max_w"]
                       and pins["cnt_min_b"] <= cb <= pins["cnt_max_b"]
                       and pins["r_min"] * cp <= 1024 * cn <= pins["r_max"] * cp
                       and pins["balance_min"] * cn <= 1024 * cb <= pins["balance_max"] * cn
                       for cn, cp, cb in itertools.product(n, p, b)):
                    missed.append(f"{where(row)}: {key} at {factor:g} times its rate passes every check")
    return missed


def class_gap(grid):
    r = {cls: [row["r"] for row in grid if SKEW_CLASS[row["process"]] == cls] for cls in (SF, TT, FS)}
    return min(min(r[TT]) / max(r[SF]), min(r[FS]) / max(r[TT]))


def header(chosen, source):
    lines = [f"// Generated by model/thresholds.py from {source}; do not edit.",
             "// Windows in 250 MHz reference cycles; counts are both edges of the ring divided by 4; R in Q2.10.",
             "`ifndef SKEWRING_THRESHOLDS_SVH", "`define SKEWRING_THRESHOLDS_SVH"]
    first = next(iter(chosen.values()))
    names = [(key, key, first[key]) for key in SHARED]
    names += [(f"{mode}_{key}", key, pins[key]) for mode, pins in chosen.items() for key in WIDTHS if key not in SHARED]
    for name, key, value in names:
        if not 0 <= value < 2 ** WIDTHS[key]:
            raise SystemExit(f"error: {name} = {value} does not fit {WIDTHS[key]} bits")
        lines.append(f"`define SKEWRING_{name.upper()} {WIDTHS[key]}'d{value}")
    return "\n".join(lines + ["`endif", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("grid", nargs="?", default="model/grid.csv")
    parser.add_argument("--out", default="rtl/skewring_thresholds.svh")
    parser.add_argument("--check", action="store_true", help="fail if the written header differs from what the grid gives")
    args = parser.parse_args(argv)
    grid = read_grid(args.grid)
    shared = choose_shared(grid)
    for key, value in shared.items():
        print(f"{key} = {value}")
    half_gap = math.sqrt(class_gap(grid)) - 1
    error = model_error(grid)
    print(f"model_error_pct = {error * 100:.4f}")
    chosen, wrong = {}, []
    for mode, targets in MODES.items():
        pins, least = choose_mode(grid, shared, targets)
        chosen[mode] = pins
        for key in least:
            print(f"{mode}_{key}_least = {least[key]}")
        for key, value in pins.items():
            if key not in SHARED:
                print(f"{mode}_{key} = {value}")
        counts = {key: min(sums(row[key], pins["win_b" if key == "f_b" else "win_w"])[0] for row in grid)
                  for key in ("f_n", "f_p", "f_b")}
        for key, value in counts.items():
            print(f"{mode}_count_{key[-1]}_min = {value}")
        # margin line: half the class gap against quantization, the model's error and mismatch
        mismatch = targets["sigmas"] * max(math.hypot(row["sigma_n"], row["sigma_p"]) for row in grid)
        print(f"{mode}_margin_half_gap_pct = {half_gap * 100:.3f}")
        print(f"{mode}_margin_quantization_pct = {(1 / counts['f_n'] + 1 / counts['f_p'] + 2 ** -11) * 100:.3f}")
        print(f"{mode}_margin_model_error_pct = {error * 100:.3f}")
        print(f"{mode}_margin_mismatch_pct = {mismatch * 100:.3f}")
        failed = failures(grid, pins, error, targets["sigmas"])
        wrong += [f"{mode}: {text}" for _, text in failed]
        print(f"{mode}_failed_points = {len(failed)}")
        missed = misdivisions_missed(grid, pins)
        wrong += [f"{mode}: {text}" for text in missed]
        print(f"{mode}_misdivisions_missed = {len(missed)}")
    for line in wrong:
        print(f"failed: {line}")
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
