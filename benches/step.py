#!/usr/bin/env python3
import csv
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

import runs
import system
from model.measure import SKEW_CLASS, SPEED_CLASS, MeasureError
from model.thresholds import NOMINAL, T_REF, read_grid

ROOT = runs.ROOT
GRID = ROOT / "model/grid.csv"
LIMITS = ROOT / "signoff/skewring.limits.toml"
CONTROLLER = ROOT / "rtl/skewring_ctrl.sv"

# the reference step, the candidates from largest to smallest, and the one added where the
# largest fails a rule
REFERENCE = 4e-12
CANDIDATES = [18e-12, 15e-12, 13e-12]
FALLBACK = 16e-12

# shares of the least margins that a step may take
SKEW_SHARE = 0.10
SPEED_SHARE = 0.25

# the points each rule reads
SKEW_POINTS = [("sf", *NOMINAL), ("fs", *NOMINAL)]
SPEED_POINTS = [("ss", *NOMINAL), ("ff", *NOMINAL)]
SLOW_POINTS = [("ss", 1.71, -20.0), ("fs", 1.71, -20.0)]
REFERENCE_POINTS = SPEED_POINTS + SKEW_POINTS
CANDIDATE_POINTS = SPEED_POINTS + SKEW_POINTS + SLOW_POINTS

ENABLES = ("en_n", "en_p", "en_b")
TAPS = ("xdut.out_n", "xdut.out_p", "xdut.out_b")
WAVES = ENABLES + TAPS
RINGS = ("n", "p", "b")


def settle_time(path=CONTROLLER):
    """The logic's settle time from enable to window, in seconds, from its SETTLE parameter."""
    match = re.search(r"parameter\s+int\s+SETTLE\s*=\s*(\d+)", Path(path).read_text())
    if not match:
        raise SystemExit(f"error: {path} has no SETTLE parameter")
    return int(match[1]) * T_REF


def count_rows(path=LIMITS):
    """The specification's least weighted and balanced counts of a whole-circuit measurement."""
    rows = {row.get("figure"): row.get("min") for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    found = [rows.get("system.count_weighted_min"), rows.get("system.count_balanced_min")]
    if None in found:
        raise SystemExit(f"error: {path} lacks the count rows of the system bench")
    return found


def least_skew_margin(grid, thresholds):
    """(margin, row): the least relative distance of R to its nearest skew threshold over the
    system points, R from the model's grid."""
    levels = [thresholds["THR_LO"] / 1024, thresholds["THR_HI"] / 1024]
    system_points = [(float(vdd), float(temp)) for vdd, temp in runs.POINTS]
    return min((min(abs(row["r"] / level - 1) for level in levels), row)
               for row in grid if (row["vdd"], row["temp"]) in system_points)


def least_speed_margin(grid, thresholds):
    """(margin, row): the least relative distance of f_B to its nearest speed threshold at
    1.80 V 27 C; count = 2 f/4 win_b T_REF, so a threshold's frequency is 2 thr / (win_b T_REF)."""
    levels = [2 * thresholds[name] / (thresholds["WIN_B"] * T_REF) for name in ("THR_SLOW", "THR_FAST")]
    return min((min(abs(row["f_b"] / level - 1) for level in levels), row)
               for row in grid if (row["vdd"], row["temp"]) == NOMINAL)


def read_waves(path, count):
    """(time, [vector, ...]) from a wrdata file written with wr_singlescale: time, then count columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable waveform ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != count + 1:
        raise MeasureError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, expected time and {count}")
    if not numpy.isfinite(table).all():
        raise MeasureError(f"{path}: a value is not finite")
    if (numpy.diff(table[:, 0]) < 0).any():
        raise MeasureError(f"{path}: time runs backwards")
    return table[:, 0], [table[:, column] for column in range(1, count + 1)]


def crossings(time, volts, level, rising=True, hysteresis=0.1):
    """Times where the wave crosses level in one direction, interpolated; it must first lie beyond
    the level by hysteresis*level on the other side, so that noise on a slow edge counts once."""
    time, volts = numpy.asarray(time, float), numpy.asarray(volts, float)
    if not rising:
        volts, level, arm = -volts, -level, -level * (1 + hysteresis)
    else:
        arm = level * (1 - hysteresis)
    candidates = numpy.nonzero((volts[:-1] < level) & (volts[1:] >= level))[0]
    armed_at = numpy.nonzero(volts < arm)[0]
    found, last = [], -1
    for index in candidates:
        before = numpy.searchsorted(armed_at, index, side="right") - 1
        if before >= 0 and armed_at[before] > last:
            found.append(index)
            last = index
    found = numpy.array(found, dtype=int)
    v0, v1 = volts[found], volts[found + 1]
    return time[found] + (level - v0) * (time[found + 1] - time[found]) / (v1 - v0)


def window_frequency(time, tap, enable, level, settle, least=10):
    """A ring's frequency from its tap over its window: rising edges from settle after the enable
    rises to the enable's fall, whole periods over the time they span."""
    rises, falls = crossings(time, enable, level), crossings(time, enable, level, rising=False)
    if len(rises) != 1:
        raise MeasureError(f"the enable rises {len(rises)} times, not once")
    falls = falls[falls > rises[0]]
    if len(falls) == 0:
        raise MeasureError("the enable does not fall after it rises")
    edges = crossings(time, tap, level)
    edges = edges[(edges >= rises[0] + settle) & (edges < falls[0])]
    if len(edges) < least:
        raise MeasureError(f"only {len(edges)} rising tap edges in the window")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def step_name(tmax):
    return f"{tmax * 1e12:g}ps"


def run_label(tmax, process, vdd, temp):
    return f"{step_name(tmax)}_{runs.point_label(process, vdd, temp)}"


def job(folder, header, base, tmax, process, vdd, temp, stop, whole):
    """The system bench's deck at the point and step, saving the enables and the taps; where not
    whole, it stops once the balanced ring is enabled, after the P-ring's window."""
    place = folder / run_label(tmax, process, vdd, temp)
    place.mkdir(parents=True, exist_ok=True)
    link = place / "skewring_cosim.so"
    link.unlink(missing_ok=True)
    link.symlink_to(system.SO)
    written = f"set wr_singlescale\nwrdata taps.txt {' '.join(f'v({name})' for name in WAVES)}"
    if not whole:
        # the measure of done would fail in a run stopped before done
        written += "\nquit"
    body = system.LOGIC.format(tmax=tmax, stop=f"{stop:.4g}", half=vdd / 2,
                               waves_saved=" ".join(f"v({name})" for name in WAVES), waves_written=written)
    if not whole:
        anchor = f"stop when v(done_l) > {vdd / 2}\n"
        if body.count(anchor) != 1:
            raise SystemExit("error: the system deck's stop line is not where the step table expects it")
        body = body.replace(anchor, anchor + f"stop when v(en_b) > {vdd / 2}\n")
    deck = system.deck(f"step table {run_label(tmax, process, vdd, temp)}",
                       runs.header_at(header, vdd, temp, process, base), os.environ["SIGNOFF_NETLIST"], body)
    return place, deck


def measure_run(place, log, cpu, tmax, process, vdd, temp, whole, settle):
    time, waves = read_waves(place / "taps.txt", len(WAVES))
    found = {"step_ps": round(tmax * 1e12, 3), "process": process, "vdd": vdd, "temp": temp, "cpu_s": cpu,
             "simulated_us": time[-1] * 1e6, "cpu_min_per_us": cpu / 60 / (time[-1] * 1e6)}
    for ring, enable, tap in zip(RINGS, waves[:3], waves[3:]):
        if whole or ring != "b":
            found[f"f_{ring}"] = window_frequency(time, tap, enable, vdd / 2, settle)
    found["r"] = found["f_n"] / found["f_p"]
    if whole:
        found.update(system.read_point(log))
    return found


def main():
    header = runs.environment_file("SIGNOFF_HEADER").read_text()
    runs.environment_file("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/step")).resolve()
    base = os.environ.get("SIGNOFF_PROCESS", "tt")
    if not system.SO.is_file():
        raise SystemExit(f"error: {system.SO} is missing; run make cosim")
    thresholds = runs.committed_thresholds()
    grid = read_grid(GRID)
    settle = settle_time()
    weighted_row, balanced_row = count_rows()

    # bounds from the committed grid and thresholds
    skew_margin, skew_row = least_skew_margin(grid, thresholds)
    speed_margin, speed_row = least_speed_margin(grid, thresholds)
    skew_bound, speed_bound = SKEW_SHARE * skew_margin, SPEED_SHARE * speed_margin
    print(f"least_skew_margin_pct = {skew_margin * 100:.4f}")
    print(f"# least skew margin at {skew_row['process']} {skew_row['vdd']:.2f} V {skew_row['temp']:g} C")
    print(f"r_shift_bound_pct = {skew_bound * 100:.4f}")
    print(f"least_speed_margin_pct = {speed_margin * 100:.4f}")
    print(f"# least speed margin at {speed_row['process']} {speed_row['vdd']:.2f} V {speed_row['temp']:g} C")
    print(f"f_b_shift_bound_pct = {speed_bound * 100:.4f}")
    print(f"count_weighted_row = {weighted_row}")
    print(f"count_balanced_row = {balanced_row}")
    sys.stdout.flush()

    # the watchdog's bound, as in the system bench; a whole run stops at done
    stop = system.START + T_REF * (system.WATCHDOG_CYCLES + 2 * thresholds["WIN_W"] + thresholds["WIN_B"] + 8)
    # the sf and fs references need no balanced window
    plan = [(REFERENCE, *point, point[0] in ("ss", "ff")) for point in REFERENCE_POINTS]
    plan += [(tmax, *point, True) for tmax in CANDIDATES for point in CANDIDATE_POINTS]

    def submit(pool, entries):
        return {entry: pool.submit(runs.run_ngspice, *job(folder, header, base, *entry[:4], stop, entry[4]))
                for entry in entries}

    # the 4 ps runs first, then the largest candidate, so that its rules are known early
    workers = int(os.environ.get("STEP_WORKERS", "5"))
    results = {}
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        pending = submit(pool, plan)
        largest = [entry for entry in plan if entry[0] in (REFERENCE, CANDIDATES[0])]
        for entry in largest:
            results[entry] = measure_run(folder / run_label(*entry[:4]), *pending[entry].result(), *entry, settle)
        rows = {(row["step_ps"], row["process"], row["vdd"], row["temp"]): row for row in results.values()}
        if not all(judge(rows, CANDIDATES[0], skew_bound, speed_bound, weighted_row, balanced_row).values()):
            extra = [(FALLBACK, *point, True) for point in CANDIDATE_POINTS]
            pending.update(submit(pool, extra))
            plan += extra
        for entry in plan:
            if entry not in results:
                results[entry] = measure_run(folder / run_label(*entry[:4]), *pending[entry].result(), *entry, settle)
    finally:
        # a failed run ends the table: the runs not yet started are dropped
        pool.shutdown(wait=True, cancel_futures=True)

    table = [results[entry] for entry in plan]
    rows = {(row["step_ps"], row["process"], row["vdd"], row["temp"]): row for row in table}
    steps = sorted({entry[0] for entry in plan if entry[0] != REFERENCE})
    for row in table:
        reference = rows.get((round(REFERENCE * 1e12, 3), row["process"], row["vdd"], row["temp"]))
        if reference and row["step_ps"] != reference["step_ps"]:
            row["r_shift_pct"] = (row["r"] / reference["r"] - 1) * 100
            if "f_b" in reference:
                row["f_b_shift_pct"] = (row["f_b"] / reference["f_b"] - 1) * 100
        label = run_label(row["step_ps"] * 1e-12, row["process"], row["vdd"], row["temp"])
        for key in ("cpu_s", "cpu_min_per_us", "r", "f_b", "r_shift_pct", "f_b_shift_pct", "cnt_n", "cnt_p", "cnt_b"):
            if key in row:
                print(f"{key}_{label} = {row[key]:.6g}")

    admitted = []
    for tmax in steps:
        name = step_name(tmax)
        held = judge(rows, tmax, skew_bound, speed_bound, weighted_row, balanced_row, show=name)
        for rule, holds in held.items():
            print(f"rule_{rule}_{name} = {int(holds)}")
        if all(held.values()):
            admitted.append(tmax)
        wrong = sum(int(row.get("skew") != SKEW_CLASS[row["process"]])
                    + int((row["vdd"], row["temp"]) == NOMINAL and row.get("speed") != SPEED_CLASS[row["process"]])
                    for row in table if row["step_ps"] == round(tmax * 1e12, 3))
        print(f"codes_wrong_{name} = {wrong}")

    fields = ["step_ps", "process", "vdd", "temp", "cpu_s", "simulated_us", "cpu_min_per_us", "f_n", "f_p", "f_b", "r",
              "r_shift_pct", "f_b_shift_pct", "cnt_n", "cnt_p", "cnt_b", "skew", "speed", "err", "done_time_ns"]
    with open(folder / "step.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(table)
    print(f"# table in {folder / 'step.csv'}")
    if not admitted:
        sys.exit("error: no candidate step passes every rule")
    print(f"step_admitted_ps = {max(admitted) * 1e12:g}")


def judge(rows, tmax, skew_bound, speed_bound, weighted_row, balanced_row, show=None):
    """{rule: holds} for one step: R at sf and fs, f_B at ss and ff against the reference, and the
    logic's least counts at the slow points. A missing figure fails its rule."""
    step, reference = round(tmax * 1e12, 3), round(REFERENCE * 1e12, 3)

    def shifts(points, key):
        found = []
        for process, vdd, temp in points:
            row, base = rows.get((step, process, vdd, temp)), rows.get((reference, process, vdd, temp))
            found.append(abs(row[key] / base[key] - 1) if row and base and key in row and key in base else None)
        return found

    skew, speed = shifts(SKEW_POINTS, "r"), shifts(SPEED_POINTS, "f_b")
    weighted = [rows.get((step, *point), {}).get(key) for point in SLOW_POINTS for key in ("cnt_n", "cnt_p")]
    balanced = [rows.get((step, *point), {}).get("cnt_b") for point in SLOW_POINTS]
    if show:
        for name, values in (("r_shift_max_pct", skew), ("f_b_shift_max_pct", speed)):
            if None not in values:
                print(f"{name}_{show} = {max(values) * 100:.4f}")
        if None not in weighted + balanced:
            print(f"count_weighted_min_{show} = {min(weighted):g}")
            print(f"count_balanced_min_{show} = {min(balanced):g}")
    return {"skew": None not in skew and max(skew) <= skew_bound,
            "speed": None not in speed and max(speed) <= speed_bound,
            "counts": None not in weighted + balanced and min(weighted) >= weighted_row and min(balanced) >= balanced_row}


if __name__ == "__main__":
    main()
