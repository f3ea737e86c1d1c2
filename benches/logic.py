#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.measure import SKEW_CLASS, SPEED_CLASS, MeasureError, counts_over_phase, read_header, speed_code  # noqa: E402
from model.thresholds import NOMINAL, T_REF  # noqa: E402

RTL = ROOT / "rtl/skewring_ctrl.sv"
BENCH = ROOT / "tb/skewring_logic_tb.sv"
GRID = ROOT / "model/grid.csv"
THRESHOLDS = ROOT / "rtl/skewring_thresholds.svh"

COLUMNS = ("process", "vdd", "temp", "f_n", "f_p", "f_b", "r", "jitter_n", "jitter_p", "jitter_b")
RINGS = ("n", "p", "b")
MODES = ("fast", "production")
SHARED = ("thr_lo", "thr_hi", "r_min", "r_max")
PER_MODE = ("win_w", "win_b", "thr_slow", "thr_fast", "cnt_min_w", "cnt_max_w", "cnt_min_b", "cnt_max_b",
            "balance_min", "balance_max")

# start phases of the window against DIV at each grid point; a production window is 30 times
# longer than a fast one, and its phase moves a count by the same one edge
PHASES = {"fast": 8, "production": 2}

# a period jitter of a percent of the period is no estimate in seconds
JITTER_LIMIT = 0.01
R_TOLERANCE = 1e-3


class BenchError(ValueError):
    """A grid table or threshold header that is missing or garbled."""


def read_grid(path):
    """[{column: value}, ...] from the model's grid table, columns taken by name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no grid table")
    rows, header = [], None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = [field.strip() for field in line.split(",")]
        if header is None:
            header = fields
            if missing := [name for name in COLUMNS if name not in header]:
                raise BenchError(f"{path}:{number}: no column {', '.join(missing)} in the header")
            if len(set(header)) != len(header):
                raise BenchError(f"{path}:{number}: a column is named twice")
            continue
        if len(fields) != len(header):
            raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        values = dict(zip(header, fields))
        row = {"process": values["process"]}
        if row["process"] not in SKEW_CLASS:
            raise BenchError(f"{path}:{number}: unknown process {row['process']!r}")
        for name in COLUMNS[1:]:
            try:
                row[name] = float(values[name])
            except ValueError:
                raise BenchError(f"{path}:{number}: {name} is not a number: {values[name]!r}") from None
            if not math.isfinite(row[name]):
                raise BenchError(f"{path}:{number}: {name} is not finite")
        for ring in RINGS:
            f, jitter = row[f"f_{ring}"], row[f"jitter_{ring}"]
            if f <= 0:
                raise BenchError(f"{path}:{number}: f_{ring} = {f:g} is not a frequency")
            if not 0 <= jitter * f < JITTER_LIMIT:
                raise BenchError(f"{path}:{number}: jitter_{ring} = {jitter:g} s is not a period jitter in seconds "
                                 f"of a {1 / f:.3g} s period")
        if abs(row["r"] * row["f_p"] / row["f_n"] - 1) > R_TOLERANCE:
            raise BenchError(f"{path}:{number}: r = {row['r']:g} is not f_n / f_p = {row['f_n'] / row['f_p']:g}")
        rows.append(row)
    if header is None:
        raise BenchError(f"{path}: the grid table is empty")
    points = {(row["process"], row["vdd"], row["temp"]) for row in rows}
    if len(points) != len(rows):
        raise BenchError(f"{path}: a grid point is listed twice")
    for process in SKEW_CLASS:
        own = [row for row in rows if row["process"] == process]
        if len(own) != 5 or not any((row["vdd"], row["temp"]) == NOMINAL for row in own):
            raise BenchError(f"{path}: {process} has {len(own)} points, expected 5 with 1.80 V 27 C among them")
    return rows


def read_pins(path):
    """{mode: {pin: value}} from the threshold header: the shared pins and each mode's own."""
    try:
        found = {name.lower(): value for name, value in read_header(path).items()}
    except MeasureError as error:
        raise BenchError(str(error)) from None
    wanted = list(SHARED) + [f"{mode}_{pin}" for mode in MODES for pin in PER_MODE]
    if missing := [name for name in wanted if name not in found]:
        raise BenchError(f"{path}: no SKEWRING_{', SKEWRING_'.join(name.upper() for name in missing)}")
    return {mode: {**{pin: found[pin] for pin in SHARED}, **{pin: found[f"{mode}_{pin}"] for pin in PER_MODE}}
            for mode in MODES}


def count_range(f, window, jitter):
    """Least and greatest count (both edges of f/4) over every start phase at window reference
    cycles, widened by one, and by four sigma of the jitter gathered over the window."""
    sums = [rising + falling for rising, falling in counts_over_phase(f, window * T_REF)]
    half = 2 / f
    gathered = math.sqrt(max(sums)) * math.sqrt(2) * jitter
    margin = 1 + math.floor(4 * gathered / half)
    return min(sums) - margin, max(sums) + margin


def speed_mask(row, pins, low, high):
    """Bit c set for each speed code c that the model allows: the process's class at 1.80 V 27 C,
    elsewhere the class of every count that the model gives."""
    if (row["vdd"], row["temp"]) == NOMINAL:
        return 1 << SPEED_CLASS[row["process"]]
    return sum({1 << speed_code(count, pins["thr_slow"], pins["thr_fast"]) for count in range(low, high + 1)})


def start_phase(index, count):
    """The index-th of count start phases, in DIV periods. A sum does not change when the phase moves
    by half a period (the two counters swap roles), so the phases step by half a period and
    1/(2 count): modulo half a period they take count distinct places, and they fall in both halves."""
    return index * (0.5 + 0.5 / count) % 1.0


def point_name(row):
    return f"{row['process']}_{row['vdd']:.2f}V_{row['temp']:g}C"


def cases(grid, pins):
    """The bench's table: a line for each mode, grid point and start phase."""
    lines = []
    for mode_index, mode in enumerate(MODES):
        windows = {"n": pins[mode]["win_w"], "p": pins[mode]["win_w"], "b": pins[mode]["win_b"]}
        for point, row in enumerate(grid):
            ranges = {ring: count_range(row[f"f_{ring}"], windows[ring], row[f"jitter_{ring}"]) for ring in RINGS}
            mask = speed_mask(row, pins[mode], *ranges["b"])
            # the ring's period jitter sigma_T, scaled to a half period of DIV: two ring periods
            half_sigma_ns = [math.sqrt(2) * row[f"jitter_{ring}"] * 1e9 for ring in RINGS]
            for phase in range(PHASES[mode]):
                fields = [mode_index, point_name(row), point, *(f"{row[f'f_{ring}']:.7e}" for ring in RINGS),
                          *(f"{sigma:.6e}" for sigma in half_sigma_ns), f"{start_phase(phase, PHASES[mode]):.6f}",
                          20240611 + 1000 * mode_index + 10 * point + phase, SKEW_CLASS[row["process"]],
                          SPEED_CLASS[row["process"]], mask,
                          *(bound for ring in RINGS for bound in ranges[ring]),
                          int((row["vdd"], row["temp"]) == NOMINAL)]
                lines.append(" ".join(str(field) for field in fields))
    return lines


def run(folder, table):
    """Compile and run the bench; (exit status, log)."""
    binary = folder / "skewring_logic_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(THRESHOLDS.parent), "-o", str(binary),
                               str(RTL), str(BENCH)], capture_output=True, text=True)
    if compiled.returncode != 0:
        return compiled.returncode, compiled.stdout + compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(binary), f"+points={table}"], capture_output=True, text=True)
    return ran.returncode, compiled.stdout + compiled.stderr + ran.stdout + ran.stderr


def main(argv=None):
    parser = argparse.ArgumentParser(description="The logic's self-checking bench around the model, in Icarus.")
    parser.add_argument("--grid", default=GRID, help="the model's grid table")
    parser.add_argument("--thresholds", default=THRESHOLDS, help="the header the logic is built with")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        grid, pins = read_grid(args.grid), read_pins(args.thresholds)
    except BenchError as error:
        sys.exit(f"error: {error}")
    table = folder / "points.txt"
    table.write_text("\n".join(cases(grid, pins)) + "\n")

    status, log = run(folder, table)
    (folder / "logic.log").write_text(log)
    for line in log.splitlines():
        if line.startswith(("FAIL", "VIOLATION", "error", "ERROR")) or "error:" in line:
            print(line)
    figures = dict(re.findall(r"(?m)^(failures|unknown_outputs) = (\d+)\s*$", log))
    if status != 0 or len(figures) != 2:
        sys.exit(f"error: the logic bench did not run to its end (exit status {status}); see {folder / 'logic.log'}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    print(f"failures = {figures['failures']}")


if __name__ == "__main__":
    main()
