#!/usr/bin/env python3
import os
from pathlib import Path

import runs
from model import measure

TMAX = 5e-12
SETTLE = 6e-9
STOP = 30e-9

DECK = """* core point {label}
{header}
.include "{netlist}"
.include "{wires}"
Vdd vdd 0 {{vdd}}

* both enables through a bench source impedance, 100 ps edges
Ven en_source 0 PWL(0 0 100p {{vdd}})
Ren en_source en 1k
xcore en en tap_n tap_p vdd 0 skewring_core

* each tap sees its input of the drawn mux, here unselected since both rings run, and the drawn
* macro's wire
xmux tap_n tap_p 0 0 0 0 0 0 muxo vdd 0 skewring_mux
Cwire_n tap_n 0 {{wire_out_n}}
Cwire_p tap_p 0 {{wire_out_p}}

.save v(tap_n) v(tap_p)
.control
tran {tmax} {stop} 0 {tmax}
wrdata wave.txt v(tap_n) v(tap_p)
.endc
.end
"""


def main():
    header = runs.environment_file("SIGNOFF_HEADER").read_text()
    netlist = runs.environment_file("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/core"))
    # the separation is R_fs/R_sf, so only the two skewed processes are simulated
    points, jobs = runs.grid_jobs(folder, header, netlist, DECK, TMAX, STOP, processes=["sf", "fs"])
    # one run at a time: signoff counts a command bench as one core
    runs.run_all(jobs, int(os.environ.get("CORE_WORKERS", "1")))

    table = {}
    for point, (place, _) in zip(points + [None], jobs):
        vdd = point[1] if point else 1.80
        time, (tap_n, tap_p) = measure.read_wrdata(place / "wave.txt")
        f_n, f_p = (measure.frequency(time, wave, vdd / 2, SETTLE) for wave in (tap_n, tap_p))
        table[point] = (f_n, f_p, measure.ratio(f_n, f_p))

    for process, vdd, temp in points:
        f_n, f_p, r = table[(process, vdd, temp)]
        label = runs.point_label(process, vdd, temp)
        print(f"r_{label} = {r:.6f}")
        print(f"f_n_{label} = {f_n:.6e}")
        print(f"f_p_{label} = {f_p:.6e}")

    r = {point: row[2] for point, row in table.items()}
    print(f"separation = {runs.separation(r):.5f}")
    print(f"r_tmax_shift_pct = {abs(r[None] / r[points[0]] - 1) * 100:.5f}")


if __name__ == "__main__":
    main()
