#!/usr/bin/env python3
import csv
import os
from pathlib import Path

import runs
import system
from model import measure

# each ring runs this long; DIV is measured from SETTLE after its enable to its disable
RING_TIME = 250e-9
GAP = 20e-9
SETTLE = 40e-9
FIRST = 20e-9

# name, tmax, options; the first is the reference
VARIANTS = [
    ("tmax5", 5e-12, ""),
    ("tmax20", 20e-12, ""),
    ("tmax20_bypass", 20e-12, ".option bypass=1"),
    ("tmax20_klu", 20e-12, ".option klu"),
    ("tmax20_bypass_klu", 20e-12, ".option bypass=1 klu"),
    ("tmax20_bypass_klu_reltol2m", 20e-12, ".option bypass=1 klu reltol=2e-3"),
    ("tmax20_bypass_klu_gear", 20e-12, ".option bypass=1 klu method=gear"),
    ("tmax15_bypass_klu", 15e-12, ".option bypass=1 klu"),
    ("tmax14_bypass_klu", 14e-12, ".option bypass=1 klu"),
    ("tmax13_bypass_klu", 13e-12, ".option bypass=1 klu"),
    ("tmax12_bypass_klu", 12e-12, ".option bypass=1 klu"),
    ("tmax10_bypass_klu", 10e-12, ".option bypass=1 klu"),
    ("tmax40_bypass_klu", 40e-12, ".option bypass=1 klu"),
]

CONTROL = """
{sources}
.save v(div)
.control
tran {tmax} {stop} 0 {tmax}
wrdata div.txt v(div)
.endc
.end
"""


def ring_start(k):
    return FIRST + k * (RING_TIME + GAP)


def sources(vdd):
    """Select, enable and HOLD of each ring in turn, 100 ps edges, into the logic's buffers."""
    def pulse(node, begin, end):
        return f"V{node} {node} 0 PWL(0 0 {begin:.4g} 0 {begin + 1e-10:.4g} {vdd} {end:.4g} {vdd} {end + 1e-10:.4g} 0)"

    lines, hold = [], [(0, vdd)]
    for k, ring in enumerate("npb"):
        start = ring_start(k)
        lines.append(pulse(f"sel_{ring}_l", start, start + RING_TIME + 8e-9))
        lines.append(pulse(f"en_{ring}_l", start + 4e-9, start + 4e-9 + RING_TIME))
        hold += [(start + 4e-9, vdd), (start + 4e-9 + 1e-10, 0), (start + 8e-9 + RING_TIME, 0), (start + 8e-9 + RING_TIME + 1e-10, vdd)]
    lines.append("Vhold_l hold_l 0 PWL(" + " ".join(f"{t:.4g} {v}" for t, v in hold) + ")")
    return "\n".join(lines)


def frequencies(path, vdd):
    time, (div,) = measure.read_wrdata(path)
    found = []
    for k in range(3):
        begin = ring_start(k) + 4e-9 + SETTLE
        edges = [edge for edge in measure.rising_edges(time, div, vdd / 2) if begin <= edge < ring_start(k) + 4e-9 + RING_TIME]
        if len(edges) < 10:
            raise measure.MeasureError(f"{path}: only {len(edges)} DIV edges for ring {k}")
        found.append(4 * (len(edges) - 1) / (edges[-1] - edges[0]))
    return found


def main():
    header = runs.environment_file("SIGNOFF_HEADER").read_text()
    netlist = runs.environment_file("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/step"))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    stop = ring_start(3)
    # a subset by name, the reference always first
    chosen = os.environ.get("STEP_VARIANTS")
    variants = [VARIANTS[0]] + [v for v in VARIANTS[1:] if v[0] in chosen.split(",")] if chosen else VARIANTS
    jobs = []
    for name, tmax, options in variants:
        body = CONTROL.format(sources=sources(vdd), tmax=tmax, stop=f"{stop:.4g}")
        jobs.append((folder / name, system.deck(f"step {name}", header, netlist, body, options)))
    results = runs.run_all(jobs, int(os.environ.get("STEP_WORKERS", "2")))

    rows = []
    for (name, tmax, options), (place, _), (_, cpu) in zip(variants, jobs, results):
        f_n, f_p, f_b = frequencies(place / "div.txt", vdd)
        rows.append({"variant": name, "tmax_ps": tmax * 1e12, "options": options, "cpu_s": cpu,
                     "cpu_min_per_us": cpu / 60 / (stop * 1e6), "f_n": f_n, "f_p": f_p, "f_b": f_b, "r": f_n / f_p})
    reference = rows[0]
    for row in rows:
        row["r_shift_pct"] = (row["r"] / reference["r"] - 1) * 100
        row["f_b_shift_pct"] = (row["f_b"] / reference["f_b"] - 1) * 100
        for key in ("cpu_min_per_us", "r", "f_b", "r_shift_pct", "f_b_shift_pct"):
            print(f"{key}_{row['variant']} = {row[key]:.6g}")
    with open(folder / "step.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


if __name__ == "__main__":
    main()
