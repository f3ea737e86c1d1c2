#!/usr/bin/env python3
import os
from pathlib import Path

import runs
from model import measure
from model.thresholds import T_REF

TMAX = 2e-12        # f_B moves < 0.02 % when this halves: printed as f_b_tmax_shift_pct
SETTLE = 5e-9       # enable at 0.1 ns; the ring's period is steady from its second lap
STOP = 24e-9        # >= 4 periods of the slowest process after the settle time
VDD, TEMP = 1.80, 27

DECK = """* balanced ring {label}
{header}
.include "{netlist}"
.include "{wires}"
Vdd vdd 0 {{vdd}}

* the enable through a bench source impedance, 100 ps edge
Ven en_source 0 PWL(0 0 100p {{vdd}})
Ren en_source en 1k
xbring en tap vdd 0 skewring_bring

* the tap sees its input of the drawn mux, unselected, and the drawn macro's wire
xmux 0 0 tap 0 0 0 0 0 muxo vdd 0 skewring_mux
Cwire tap 0 {{wire_out_b}}

.save v(tap)
.control
tran {tmax} {stop} 0 {tmax}
wrdata wave.txt v(tap)
.endc
.end
"""


def main():
    header = runs.environment_file("SIGNOFF_HEADER").read_text()
    netlist = runs.environment_file("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/bring"))
    found = runs.committed_thresholds()

    # the five processes at 1.80 V 27 C, then tt again at half the step
    _, jobs = runs.grid_jobs(folder, header, netlist, DECK, TMAX, STOP, supply_temp=[(VDD, TEMP)])
    # one run at a time: signoff counts a command bench as one core
    results = runs.run_all(jobs, int(os.environ.get("BRING_WORKERS", "1")))

    f_b = {}
    for name, (place, _) in zip(runs.PROCESSES + ["half"], jobs):
        time, (tap,) = measure.read_wrdata(place / "wave.txt")
        f_b[name] = measure.frequency(time, tap, VDD / 2, SETTLE)

    # the speed code at the committed fast-mode window and thresholds, both edges counted, at every
    # start phase and with -1, 0, +1 on each of the two counters
    window = found["WIN_B"] * T_REF
    wrong = 0
    for process in runs.PROCESSES:
        label = runs.point_label(process, VDD, TEMP)
        counts = {rising + falling + change for rising, falling in measure.counts_over_phase(f_b[process], window)
                  for change in (-2, -1, 0, 1, 2)}
        codes = {measure.speed_code(count, found["THR_SLOW"], found["THR_FAST"]) for count in counts}
        wrong += codes != {measure.SPEED_CLASS[process]}
        print(f"f_b_{label} = {f_b[process]:.6e}")
        print(f"count_min_{label} = {min(counts)}")
        print(f"count_max_{label} = {max(counts)}")

    typical = [f_b[p] for p in runs.PROCESSES if measure.SPEED_CLASS[p] == measure.TYPICAL]
    print(f"speed_margin_slow = {min(typical) / f_b['ss']:.5f}")
    print(f"speed_margin_fast = {f_b['ff'] / max(typical):.5f}")
    print(f"f_b_tmax_shift_pct = {abs(f_b['half'] / f_b['tt'] - 1) * 100:.5f}")
    print(f"cpu_s = {sum(seconds for _, seconds in results):.1f}")
    print(f"speed_codes_wrong = {wrong}")


if __name__ == "__main__":
    main()
