#!/usr/bin/env python3
import csv
import itertools
import os
from pathlib import Path

import runs
from model import measure
from model.thresholds import T_REF

TMAX = 5e-12        # R moves < 0.05 % when this halves: printed as r_tmax_shift_pct
STOP = 32e-9        # >= 5 periods of the slowest ring (214 MHz) after the settle time
SETTLE = 8e-9       # enable at 0.1 ns; start-up is below 10 ns (startup bench)

DECK = """* grid point {label}
{header}
.include "{netlist}"
.include "{wires}"
Vdd vdd 0 {{vdd}}
Ven en 0 PWL(0 0 100p {{vdd}})
Vseln seln 0 {{vdd}}
Vhold hold 0 0
xcore en en n_out p_out vdd 0 skewring_core
xbring en b_out vdd 0 skewring_bring
* The mux passes the N ring to the prescaler, which the kit buffer of the logic loads.
xmux n_out p_out b_out 0 seln 0 0 0 mux_out vdd 0 skewring_mux
xpre mux_out hold div vdd 0 skewring_prescaler
xload div 0 0 vdd vdd div_buf sky130_fd_sc_hd__buf_1
* the drawn macro's wires
Cw_n n_out 0 {{wire_out_n}}
Cw_p p_out 0 {{wire_out_p}}
Cw_b b_out 0 {{wire_out_b}}
Cw_mux mux_out 0 {{wire_muxo}}
Cw_div div 0 {{wire_div}}
.save v(n_out) v(p_out) v(b_out)
.control
tran {tmax} {stop} 0 {tmax}
wrdata wave.txt v(n_out) v(p_out) v(b_out)
.endc
.end
"""


def main():
    header = runs.environment_file("SIGNOFF_HEADER").read_text()
    netlist = runs.environment_file("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/grid"))
    points, jobs = runs.grid_jobs(folder, header, netlist, DECK, TMAX, STOP)
    # one run at a time: signoff counts a command bench as one core
    runs.run_all(jobs, int(os.environ.get("GRID_WORKERS", "1")))

    table = {}
    for (process, vdd, temp), (place, _) in zip(points + [("tt_half", 1.80, 27)], jobs):
        time, (n_out, p_out, b_out) = measure.read_wrdata(place / "wave.txt")
        level = vdd / 2
        f_n, f_p, f_b = (measure.frequency(time, wave, level, SETTLE) for wave in (n_out, p_out, b_out))
        table[(process, vdd, temp)] = {"f_n": f_n, "f_p": f_p, "f_b": f_b, "r": measure.ratio(f_n, f_p)}

    half = table.pop(("tt_half", 1.80, 27))
    with open(folder / "grid.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["process", "vdd", "temp", "f_n", "f_p", "f_b", "r"])
        for (process, vdd, temp), row in table.items():
            writer.writerow([process, vdd, temp, *(f"{row[key]:.6e}" for key in ("f_n", "f_p", "f_b")), f"{row['r']:.6f}"])
            label = runs.point_label(process, vdd, temp)
            print(f"r_{label} = {row['r']:.6f}")
            for key in ("f_n", "f_p", "f_b"):
                print(f"{key}_{label} = {row[key]:.6e}")

    supply_temp = runs.POINTS + runs.CROSS_POINTS
    r = {key: row["r"] for key, row in table.items()}
    separation = runs.separation(r)
    diagonal = runs.separation(r, runs.POINTS)
    by_class = {cls: [value for (p, _, _), value in r.items() if measure.SKEW_CLASS[p] == cls] for cls in (measure.SF, measure.TT, measure.FS)}
    gap_low = min(by_class[measure.TT]) / max(by_class[measure.SF])
    gap_high = min(by_class[measure.FS]) / max(by_class[measure.TT])
    drift = max(abs(r[("tt", v, t)] / r[("tt", 1.80, 27)] - 1) for v, t in supply_temp) * 100
    print(f"separation = {separation:.5f}")
    print(f"separation_diagonal = {diagonal:.5f}")
    print(f"class_gap = {min(gap_low, gap_high):.5f}")
    print(f"class_gap_sf_tt = {gap_low:.5f}")
    print(f"class_gap_tt_fs = {gap_high:.5f}")
    print(f"r_drift_pct = {drift:.4f}")
    f_b = {p: table[(p, 1.80, 27)]["f_b"] for p in runs.PROCESSES}
    typical = [f_b[p] for p in runs.PROCESSES if measure.SPEED_CLASS[p] == measure.TYPICAL]
    print(f"speed_margin_slow = {min(typical) / f_b['ss']:.5f}")
    print(f"speed_margin_fast = {f_b['ff'] / max(typical):.5f}")
    weighted = [row[key] for row in table.values() for key in ("f_n", "f_p")]
    print(f"f_weighted_min = {min(weighted):.6e}")
    print(f"f_weighted_max = {max(weighted):.6e}")
    print(f"f_b_min = {min(row['f_b'] for row in table.values()):.6e}")
    print(f"f_b_max = {max(row['f_b'] for row in table.values()):.6e}")
    print(f"r_tmax_shift_pct = {abs(half['r'] / r[('tt', 1.80, 27)] - 1) * 100:.5f}")
    print(f"codes_wrong_cross = {cross_codes_wrong(table)}")


def cross_codes_wrong(table):
    """Wrong skew codes at the cross points of every process, from the grid's frequencies at the
    committed fast-mode window and thresholds: both edges counted, every start phase, and -1, 0,
    +1 on each of the four counters."""
    found = runs.committed_thresholds()
    window = found["WIN_W"] * T_REF
    wrong = 0
    for (process, vdd, temp), row in table.items():
        if (vdd, temp) not in runs.CROSS_POINTS:
            continue
        n_counts, p_counts = ({rising + falling + change for rising, falling in measure.counts_over_phase(row[key], window)
                               for change in (-2, -1, 0, 1, 2)} for key in ("f_n", "f_p"))
        wrong += any(measure.skew_code(n, p, found["THR_LO"], found["THR_HI"]) != measure.SKEW_CLASS[process]
                     for n, p in itertools.product(n_counts, p_counts))
    return wrong


if __name__ == "__main__":
    main()
