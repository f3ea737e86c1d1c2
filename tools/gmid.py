#!/usr/bin/env python3
"""gm/ID and off-current tables of sky130 nfet_01v8 and pfet_01v8, built in ngspice.

Usage: python3 tools/gmid.py [--out build/tables]
"""
import argparse
import csv
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
# the kit names its skew sections the other way round from the specification
KIT_SECTION = {"tt": "tt", "ff": "ff", "ss": "ss", "sf": "fs", "fs": "sf"}
PROCESSES = ["tt", "ff", "ss", "sf", "fs"]
POINTS = [(1.80, 27), (1.71, -20), (1.89, 85), (1.71, 85), (1.89, -20)]
LENGTHS = [0.15, 0.18, 0.20, 0.25]
DVDS = 0.05      # V, drain step for gds
VSTEP = 0.01     # V, gate sweep step
PARALLEL = int(os.environ.get("GRID_WORKERS", "2"))


def write_spiceinit(folder):
    """The kit's models need ngspice's HSPICE compatibility, as the benches run them: without it
    the ss and ff corners of devices at L 0.18 um read up to 2 % off."""
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")


def junction(w):
    """as/ad, ps/pd of a single-finger device with contacted diffusion (um, um^2)."""
    return f"ad={w * 0.29:.4g} as={w * 0.29:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}"


def sweep_deck(process, vdd, temp, datafile):
    """One process and supply-temperature point: all lengths, both devices, two drain biases."""
    lines = [f"gm/ID sweep {process} {vdd} V {temp} C",
             f".lib {LIB} {KIT_SECTION[process]}",
             f".temp {temp}",
             f"vdd vdd 0 {vdd}",
             "vg g 0 0",
             "* pfet gate at VDD - vg, so that |Vgs| sweeps with vg",
             "egp gp vdd 0 g 1"]
    saves = []
    for k, l in enumerate(LENGTHS):
        lines.append(f"vdn{k} dn{k} 0 {vdd}")
        lines.append(f"xn{k} dn{k} g 0 0 sky130_fd_pr__nfet_01v8 w=1 l={l} {junction(1)}")
        lines.append(f"vdp{k} dp{k} 0 0")
        lines.append(f"xp{k} dp{k} gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l={l} {junction(1)}")
        saves += [f"i(vdn{k})", f"i(vdp{k})"]
    alters = [f"alter vdn{k} dc = {vdd - DVDS}" for k in range(len(LENGTHS))]
    alters += [f"alter vdp{k} dc = {DVDS}" for k in range(len(LENGTHS))]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves),
              f"dc vg 0 {vdd} {VSTEP}",
              f"wrdata {datafile}_a.txt " + " ".join(saves),
              *alters,
              f"dc vg 0 {vdd} {VSTEP}",
              f"wrdata {datafile}_b.txt " + " ".join(saves),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ioff_deck(datafile):
    """Off current at ff, 1.89 V, 85 C: single devices at each L and a two-stack pfet."""
    vdd, temp = 1.89, 85
    lines = [f"off current ff {vdd} V {temp} C", f".lib {LIB} {KIT_SECTION['ff']}", f".temp {temp}",
             f"vdd vdd 0 {vdd}"]
    names = []
    for k, l in enumerate(LENGTHS):
        lines.append(f"vn{k} dn{k} 0 {vdd}")
        lines.append(f"xn{k} dn{k} 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l={l} {junction(1)}")
        lines.append(f"vp{k} dp{k} 0 0")
        lines.append(f"xp{k} dp{k} vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l={l} {junction(1)}")
        names += [("nfet_01v8", l, 1, f"vn{k}"), ("pfet_01v8", l, 1, f"vp{k}")]
    lines.append("vps dps 0 0")
    lines.append("xps1 x vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ps=2.58 ad=0.21 pd=2.42")
    lines.append("xps2 dps vdd x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 as=0.21 ps=2.42")
    names.append(("pfet_01v8", 0.15, 2, "vps"))
    lines += [".control", "set num_threads=1", "op",
              *[f"echo ioff_{src} = $&i({src})" for _, _, _, src in names], ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def run(deck, path):
    with open(path, "w") as f:
        f.write(deck)
    r = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=os.path.dirname(path))
    if r.returncode != 0 or "fatal" in r.stdout.lower():
        raise RuntimeError(f"ngspice failed on {path}:\n{r.stdout[-2000:]}{r.stderr[-2000:]}")
    return r.stdout


def read_wrdata(path):
    with open(path) as f:
        head = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10:
        raise RuntimeError(f"{path}: too few points")
    return head, data


def tables_for(process, vdd, temp, rundir):
    tag = f"{process}_{vdd:.2f}_{temp:+d}"
    base = os.path.join(rundir, tag)
    run(sweep_deck(process, vdd, temp, base), base + ".sp")
    head_a, a = read_wrdata(base + "_a.txt")
    head_b, b = read_wrdata(base + "_b.txt")
    vgs = a[:, 0]
    rows = {"nfet_01v8": [], "pfet_01v8": []}
    for k, l in enumerate(LENGTHS):
        for dev, src in (("nfet_01v8", f"vdn{k}"), ("pfet_01v8", f"vdp{k}")):
            col = head_a.index(f"i({src})")
            # current flows out of the nfet drain source's + node and into the pfet's: |I|
            ida = np.abs(a[:, col])
            idb = np.abs(b[:, head_b.index(f"i({src})")])
            gm = np.gradient(ida, vgs)
            gds = (ida - idb) / DVDS
            for v, i, g, o in zip(vgs, ida, gm, gds):
                if v <= 0:
                    continue
                rows[dev].append([process, vdd, temp, l, round(v, 4), f"{i:.5e}",
                                  f"{g / i:.4f}" if i > 0 else "", f"{o:.5e}"])
    return rows


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/tables")
    args = ap.parse_args()
    rundir = os.path.abspath(os.path.join(args.out, "run_gmid"))
    os.makedirs(rundir, exist_ok=True)
    write_spiceinit(rundir)
    jobs = [(p, v, t) for p in PROCESSES for v, t in POINTS]
    with ThreadPoolExecutor(PARALLEL) as ex:
        results = list(ex.map(lambda j: tables_for(*j, rundir), jobs))
        deck, names = ioff_deck(os.path.join(rundir, "ioff"))
        ioff_out = ex.submit(run, deck, os.path.join(rundir, "ioff.sp")).result()
    header = ["process", "vdd_v", "temp_c", "l_um", "vgs_v", "id_w_a_per_um", "gm_id_per_v", "gds_w_s_per_um"]
    for dev in ("nfet_01v8", "pfet_01v8"):
        path = os.path.join(args.out, f"gmid_{dev}.csv")
        with open(path, "w", newline="") as f:
            w = csv.writer(f)
            w.writerow(header)
            for r in results:
                w.writerows(r[dev])
        print(f"wrote {path}")
    values = {}
    for line in ioff_out.splitlines():
        if line.startswith("ioff_"):
            name, val = line.split("=")
            values[name.strip()[5:]] = abs(float(val))
    path = os.path.join(args.out, "ioff.csv")
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["device", "l_um", "stack", "process", "vdd_v", "temp_c", "ioff_na_per_um"])
        for dev, l, stack, src in names:
            if src not in values:
                raise RuntimeError(f"off current of {src} missing")
            w.writerow([dev, l, stack, "ff", 1.89, 85, f"{values[src] * 1e9:.4g}"])
            print(f"ioff {dev:10s} L={l:.2f} stack={stack}: {values[src] * 1e9:8.4g} nA/um")
    print(f"wrote {path}")


if __name__ == "__main__":
    sys.exit(main())
