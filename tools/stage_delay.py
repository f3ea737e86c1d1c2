#!/usr/bin/env python3
"""Stage-delay tables of the ring stages and the rings and pairs predicted from them.

Usage: python3 tools/stage_delay.py [--out build/tables] [--n K,WN,LN,WP,LP[,KU] ...]
       [--p K,WP,LP,WN,LN[,KU] ...] [--b WN,LN,WP,LP ...] [--choose N_INDEX,P_INDEX]
"""
import argparse
import csv
import itertools
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
LIB = os.path.join(PDK, "sky130.lib.spice")
# the kit names its skew sections the other way round from the specification
KIT_SECTION = {"tt": "tt", "ff": "ff", "ss": "ss", "sf": "fs", "fs": "sf"}
PROCESSES = ["tt", "ff", "ss", "sf", "fs"]
POINTS = [(1.80, 27), (1.71, -20), (1.89, 85), (1.71, 85), (1.89, -20)]
NOMINAL = (1.80, 27)
CLASSES = [["sf"], ["tt", "ss", "ff"], ["fs"]]
PARALLEL = int(os.environ.get("GRID_WORKERS", "2"))
TMAX = "2p"       # tran maximum step
DVTH = 0.010      # V, global Vth step for the mismatch sensitivity
END = 0.285       # um, contacted diffusion at the end of a strip
SHARED = 0.14     # um, half of the contacted region between two fingers

# Wire loads, estimated from the drawn core's extraction: each ring net, each finger of a stack's
# inner node, and the tap output to the mux 3 fF plus the core's own 0.2 fF.
CW_RING = 4.5e-15
CW_INNER = 0.12e-15
# Tap inverter (the same in both rings) and the mux input it drives: two TG drains of w = 1.
TAP = dict(wn=0.5, ln=0.15, wp=1.0, lp=0.20)
TAP_LOAD_C = 3.2e-15
# NAND enable pfet (on while stopped, off while running).
EN_PFET = dict(w=0.42, l=0.15)

# Candidates. N stage: K fingers in each position of the nfet stack (Wn, Ln), then the pull-up
# (Wp, Lp). P stage: K fingers in each position of the pfet stack (Wp, Lp), then the pull-down
# (Wn, Ln). An optional last number KU gives the unweighted device KU fingers of that width;
# the kit's models depend on the finger width, not only on the total.
# Balanced stage: Wn, Ln, Wp, Lp. The first N and P entries are the core's sizes (--choose 0,0).
DEFAULT_N = ["9,0.42,0.15,2.75,0.2,2", "9,0.42,0.15,5.5,0.2", "10,0.42,0.15,2.75,0.2,2", "9,0.42,0.15,3.2,0.2,2"]
DEFAULT_P = ["14,0.42,0.15,2.9,0.25,2", "13,0.42,0.15,2.8,0.25,2", "12,0.42,0.15,3.2,0.25,2", "11,0.42,0.15,2.55,0.2,2"]
DEFAULT_B = ["0.42,0.15,0.84,0.18", "0.84,0.15,1.68,0.18", "0.42,0.18,0.84,0.18", "0.84,0.18,1.68,0.18"]


def write_spiceinit(folder):
    """The kit's models need ngspice's HSPICE compatibility, as the benches run them: without it
    the ss and ff corners of devices at L 0.18 um read up to 2 % off."""
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")


def jn(w, shared_d=False, shared_s=False):
    """Junctions as drawn: a contacted region at a strip's end, or half of one between two
    fingers that share it."""
    def side(shared):
        return (w * SHARED, w + 2 * SHARED) if shared else (w * END, 2 * (w + END))
    (ad, pd), (as_, ps) = side(shared_d), side(shared_s)
    return f"ad={ad:.4g} pd={pd:.4g} as={as_:.4g} ps={ps:.4g}"


def folded(w, fingers):
    """Drain (OUT) and source junctions per finger of a device folded into `fingers` fingers whose
    regions alternate source, OUT, source from one end of the strip."""
    sums = {"d": [0.0, 0.0], "s": [0.0, 0.0]}
    for i in range(fingers + 1):
        end = i in (0, fingers)
        area, perimeter = (w * END, 2 * (w + END)) if end else (2 * w * SHARED, 2 * (w + 2 * SHARED))
        sums["d" if i % 2 else "s"][0] += area
        sums["d" if i % 2 else "s"][1] += perimeter
    (ad, pd), (as_, ps) = ([value / fingers for value in sums[k]] for k in ("d", "s"))
    return f"ad={ad:.4g} pd={pd:.4g} as={as_:.4g} ps={ps:.4g}"


def nfet(name, d, g, s, w, l, junctions=None, **kw):
    return f"X{name} {d} {g} {s} VSS sky130_fd_pr__nfet_01v8 w={w:g} l={l:g} {junctions or jn(w, **kw)}"


def pfet(name, d, g, s, w, l, junctions=None, **kw):
    return f"X{name} {d} {g} {s} VDD sky130_fd_pr__pfet_01v8 w={w:g} l={l:g} {junctions or jn(w, **kw)}"


def n_cells(tag, k, wn, ln, wp, lp, ku=1):
    """N-weighted inverter and NAND: K fingers of two stacked nfet (an even K drawn in pairs that
    share OUT), and a pull-up of KU fingers."""
    up = pfet("P", "OUT", "IN", "VDD", wp, lp, folded(wp, ku)) + unweighted(ku)
    inv = [f".subckt {tag}_inv IN OUT VDD VSS", up]
    nand = [f".subckt {tag}_nand EN IN OUT VDD VSS", up,
            pfet("PE", "OUT", "EN", "VDD", EN_PFET["w"], EN_PFET["l"])]
    group = f" m={k} mult={k}"
    paired = k % 2 == 0
    inv += [nfet("N1", "OUT", "IN", "X", wn, ln, shared_d=paired, shared_s=True) + group,
            nfet("N2", "X", "IN", "VSS", wn, ln, shared_d=True) + group]
    nand += [nfet("N1", "OUT", "IN", "X", wn, ln, shared_d=paired, shared_s=True) + group,
             nfet("N2", "X", "EN", "VSS", wn, ln, shared_d=True) + group]
    for c in (inv, nand):
        c += [f"Cw_x X VSS {CW_INNER * k:g}", ".ends"]
    return inv + nand


def p_cells(tag, k, wp, lp, wn, ln, ku=1):
    """P-weighted inverter and NAND: K fingers of two stacked pfet (an even K drawn in pairs that
    share OUT), and a pull-down of KU fingers; the NAND's pull-down stack (IN above EN) has twice
    as many fingers of the same width, drawn in pairs."""
    inv = [f".subckt {tag}_inv IN OUT VDD VSS",
           nfet("N", "OUT", "IN", "VSS", wn, ln, folded(wn, ku)) + unweighted(ku)]
    nand = [f".subckt {tag}_nand EN IN OUT VDD VSS",
            pfet("PE", "OUT", "EN", "VDD", EN_PFET["w"], EN_PFET["l"]),
            nfet("N1", "OUT", "IN", "Y", wn, ln, shared_d=True, shared_s=True) + unweighted(2 * ku),
            nfet("N2", "Y", "EN", "VSS", wn, ln, shared_d=True) + unweighted(2 * ku),
            f"Cw_y Y VSS {CW_INNER * 2 * ku:g}"]
    group = f" m={k} mult={k}"
    paired = k % 2 == 0
    for c in (inv, nand):
        c += [pfet("P1", "X", "IN", "VDD", wp, lp, shared_d=True) + group,
              pfet("P2", "OUT", "IN", "X", wp, lp, shared_d=paired, shared_s=True) + group]
    for c in (inv, nand):
        c += [f"Cw_x X VSS {CW_INNER * k:g}", ".ends"]
    return inv + nand


def b_cells(tag, wn, ln, wp, lp):
    return [f".subckt {tag}_inv IN OUT VDD VSS", pfet("P", "OUT", "IN", "VDD", wp, lp),
            nfet("N", "OUT", "IN", "VSS", wn, ln), ".ends"]


def unweighted(fingers):
    return f" m={fingers} mult={fingers}" if fingers > 1 else ""


def tap_cell():
    return [".subckt tap IN OUT VDD VSS", pfet("P", "OUT", "IN", "VDD", TAP["wp"], TAP["lp"]),
            nfet("N", "OUT", "IN", "VSS", TAP["wn"], TAP["ln"]), ".ends"]


def chain(tag, dut, vdd):
    """src -> two shaping inverters -> stage under test -> two load inverters. Returns the
    netlist lines and the measure lines (DUT input node a, output node b)."""
    lines = [f"v{tag} {tag}_s 0 pulse(0 {vdd} 100p 50p 50p 1n 2n)",
             f"X{tag}_0 {tag}_s {tag}_1 VDD 0 {tag}_inv",
             f"X{tag}_1 {tag}_1 {tag}_a VDD 0 {tag}_inv"]
    if dut == "inv":
        lines.append(f"X{tag}_2 {tag}_a {tag}_b VDD 0 {tag}_inv")
    else:
        lines.append(f"X{tag}_2 VDD {tag}_a {tag}_b VDD 0 {tag}_nand")
        lines.append(f"X{tag}_t {tag}_b {tag}_o VDD 0 tap")
        lines += [nfet(f"{tag}_ln", f"{tag}_o", "0", "0", 1, 0.15).replace(" VSS ", " 0 "),
                  pfet(f"{tag}_lp", f"{tag}_o", "VDD", "VDD", 1, 0.15),
                  f"C{tag}_o {tag}_o 0 {TAP_LOAD_C:g}"]
    lines += [f"X{tag}_3 {tag}_b {tag}_c VDD 0 {tag}_inv",
              f"X{tag}_4 {tag}_c {tag}_d VDD 0 {tag}_inv"]
    lines += [f"C{tag}_{n} {tag}_{n} 0 {CW_RING:g}" for n in ("1", "a", "b", "c", "d")]
    h = vdd / 2
    meas = [f"meas tran {tag}_ar when v({tag}_a)={h} rise=1",
            f"meas tran {tag}_bf when v({tag}_b)={h} fall=1",
            f"meas tran {tag}_af when v({tag}_a)={h} fall=1",
            f"meas tran {tag}_br when v({tag}_b)={h} rise=1",
            f"echo {tag}_hl = \"$&{tag}_bf\" \"$&{tag}_ar\"",
            f"echo {tag}_lh = \"$&{tag}_br\" \"$&{tag}_af\""]
    return lines, meas


def build_deck(process, vdd, temp, stages, extra=""):
    lines = [f"stage delays {process} {vdd} V {temp} C", f".lib {LIB} {KIT_SECTION[process]}", extra,
             f".temp {temp}", f"vdd VDD 0 {vdd}"]
    lines += tap_cell()
    meas = []
    for st in stages:
        lines += st["cells"]
        for dut in st["duts"]:
            tag = f"{st['id']}{dut[0]}"
            lines += [l.replace(f"{tag}_inv", f"{st['id']}_inv").replace(f"{tag}_nand", f"{st['id']}_nand")
                      for l in chain(tag, dut, vdd)[0]]
            meas += chain(tag, dut, vdd)[1]
    nodes = " ".join(f"{st['id']}{d[0]}_a {st['id']}{d[0]}_b" for st in stages for d in st["duts"])
    lines += [".control", "set num_threads=1", f"save {nodes}", f"tran 1p 2.1n 0 {TMAX}", *meas,
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(text, path):
    with open(path, "w") as f:
        f.write(text)
    r = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=os.path.dirname(path))
    if r.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path}:\n{r.stdout[-3000:]}{r.stderr[-3000:]}")
    out = {}
    for m in re.finditer(r"^(\w+)_(hl|lh) = (\S+) (\S+)$", r.stdout, re.M):
        out[(m.group(1), m.group(2))] = float(m.group(3)) - float(m.group(4))
    return out


def parse(spec, n):
    v = [float(x) for x in spec.split(",")]
    if len(v) not in (n, n + 1):
        raise SystemExit(f"bad size list {spec!r}: {n} or {n + 1} numbers expected")
    return v + [1] * (n + 1 - len(v))


def mm_coefficients():
    """sw_mm_vth0 of nfet_01v8 and pfet_01v8 from the kit (V um)."""
    text = open(os.path.join(PDK, "continuous/models_global.spice")).read()
    c = {}
    for dev in ("nfet_01v8", "pfet_01v8"):
        m = re.search(rf"sw_mm_vth0_sky130_fd_pr__{dev}\s*=\s*(\S+)", text)
        if not m:
            raise SystemExit(f"mismatch coefficient of {dev} not found in the kit")
        c[dev] = float(m.group(1))
    return c


def f_nfet(w, l):
    """Width and length factor of the nfet_01v8 process Vth shift and mismatch (the kit's model)."""
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def f_pfet(w, l):
    """Width and length factor of the pfet_01v8 process Vth shift (the kit's model)."""
    return (0.0230 * 8 / l + 0.9770) * (0.028 * 7 / w + 0.972) * (0.0005 * 56 / (w * l) + 0.9995)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/tables")
    ap.add_argument("--n", action="append", help="N stage K,Wn,Ln,Wp,Lp")
    ap.add_argument("--p", action="append", help="P stage K,Wp,Lp,Wn,Ln")
    ap.add_argument("--b", action="append", help="balanced stage Wn,Ln,Wp,Lp")
    ap.add_argument("--choose", default="0,0", help="indices N,P of the chosen pair (marked)")
    args = ap.parse_args()
    nspecs, pspecs, bspecs = args.n or DEFAULT_N, args.p or DEFAULT_P, args.b or DEFAULT_B

    stages = []
    for i, s in enumerate(nspecs):
        k, wn, ln, wp, lp, ku = parse(s, 5)
        stages.append(dict(id=f"n{i}", kind="n", sizes=s, k=int(k), duts=("inv", "nand"),
                           cells=n_cells(f"n{i}", int(k), wn, ln, wp, lp, int(ku)),
                           dev=dict(nfet=(wn, ln, 42 * int(k)), pfet=(wp, lp, 21 * int(ku)))))
    for i, s in enumerate(pspecs):
        k, wp, lp, wn, ln, ku = parse(s, 5)
        stages.append(dict(id=f"p{i}", kind="p", sizes=s, k=int(k), duts=("inv", "nand"),
                           cells=p_cells(f"p{i}", int(k), wp, lp, wn, ln, int(ku)),
                           dev=dict(nfet=(wn, ln, 21 * int(ku)), pfet=(wp, lp, 42 * int(k)))))
    for i, s in enumerate(bspecs):
        wn, ln, wp, lp = parse(s, 4)[:4]
        stages.append(dict(id=f"b{i}", kind="b", sizes=s, k=1, duts=("inv",),
                           cells=b_cells(f"b{i}", wn, ln, wp, lp),
                           dev=dict(nfet=(wn, ln, 41), pfet=(wp, lp, 41))))

    rundir = os.path.abspath(os.path.join(args.out, "run_stage_delay"))
    os.makedirs(rundir, exist_ok=True)
    write_spiceinit(rundir)
    jobs = [(p, v, t, "") for p in PROCESSES for v, t in POINTS]
    jobs += [("tt", *NOMINAL, f".param sw_vth0_sky130_fd_pr__{d} = {DVTH}") for d in ("nfet_01v8", "pfet_01v8")]

    def one(job):
        p, v, t, extra = job
        tag = f"{p}_{v:.2f}_{t:+d}" + ("_" + extra.split("__")[1].split()[0] if extra else "")
        return job, run_deck(build_deck(p, v, t, stages, extra), os.path.join(rundir, tag + ".sp"))

    with ThreadPoolExecutor(PARALLEL) as ex:
        results = list(ex.map(one, jobs))

    # t_pd table: tpd[(stage id, dut, process, vdd, temp, variant)]
    tpd = {}
    os.makedirs(args.out, exist_ok=True)
    path = os.path.join(args.out, "stage_delay.csv")
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["stage", "kind", "sizes", "cell", "process", "vdd_v", "temp_c", "variant",
                    "tphl_ps", "tplh_ps", "tpd_ps"])
        for (p, v, t, extra), out in results:
            variant = "nominal" if not extra else "vth_" + extra.split("__")[1].split()[0] + "_+10mV"
            for st in stages:
                for dut in st["duts"]:
                    tag = f"{st['id']}{dut[0]}"
                    if (tag, "hl") not in out or (tag, "lh") not in out:
                        raise SystemExit(f"no delay for {st['id']} {dut} at {p} {v} {t} {variant}")
                    hl, lh = out[(tag, "hl")], out[(tag, "lh")]
                    if hl <= 0 or lh <= 0:
                        raise SystemExit(f"non-positive delay for {st['id']} {dut} at {p} {v} {t}")
                    tpd[(st["id"], dut, p, v, t, variant)] = (hl + lh) / 2
                    w.writerow([st["id"], st["kind"], st["sizes"], dut, p, v, t, variant,
                                f"{hl * 1e12:.3f}", f"{lh * 1e12:.3f}", f"{(hl + lh) / 2 * 1e12:.3f}"])
    print(f"wrote {path}")

    def ring_sum(st, p, v, t, variant="nominal"):
        if st["kind"] == "b":
            return 41 * tpd[(st["id"], "inv", p, v, t, variant)]
        return tpd[(st["id"], "nand", p, v, t, variant)] + 20 * tpd[(st["id"], "inv", p, v, t, variant)]

    def freq(st, p, v, t):
        return 1 / (2 * ring_sum(st, p, v, t))

    mm = mm_coefficients()

    def sigma(st):
        """sigma_T/T of the ring from the Vth sensitivities of its two device types."""
        total = 0.0
        parts = {}
        base = ring_sum(st, "tt", *NOMINAL)
        per_volt = {}
        for dev in ("nfet", "pfet"):
            s = math.log(ring_sum(st, "tt", *NOMINAL, f"vth_{dev}_01v8_+10mV") / base) / DVTH
            wd, ld, n = st["dev"][dev]
            fw = f_nfet(wd, ld) if dev == "nfet" else f_pfet(wd, ld)
            per_volt[dev] = abs(s) / fw
            if dev == "pfet":
                s /= fw
            parts[dev] = abs(s) * mm[f"{dev}_01v8"] / math.sqrt(wd * ld) / math.sqrt(n)
            total += parts[dev] ** 2
        # weighting: share of the period's Vth sensitivity (per volt of actual shift) that
        # belongs to the weighted device type
        weighted = {"n": "nfet", "p": "pfet"}.get(st["kind"], "nfet")
        parts["w"] = per_volt[weighted] / (per_volt["nfet"] + per_volt["pfet"])
        return math.sqrt(total), parts

    grid = [(p, v, t) for p in PROCESSES for v, t in POINTS]
    print("\nRings predicted from the stage delays (f = 1/(2 sum t_pd); tmax %s)" % TMAX)
    print("fs/sf: the ring's f at fs over f at sf (1.80 V, 27 C); T85/-20 and V.18: f at 85 C over -20 C")
    print("and at 1.89 V over 1.71 V, at tt; w: the weighted device's share of the period's Vth")
    print("sensitivity; sigma: sigma_T/T of the ring from the kit's Vth mismatch")
    print("%-4s %-22s %9s %9s %8s %7s %7s %7s %6s %9s" % (
        "ring", "sizes", "f_min/MHz", "f_max/MHz", "f_tt/MHz", "fs/sf", "T85/-20", "V.18", "w", "sigma/%"))
    sig = {}
    for st in stages:
        fs_ = [freq(st, *g) for g in grid]
        s, parts = sigma(st)
        sig[st["id"]] = s
        # temperature and supply coefficients at tt: f(85 C)/f(-20 C) and f(1.89 V)/f(1.71 V),
        # each averaged over the two values of the other variable
        tco = math.sqrt(freq(st, "tt", 1.71, 85) / freq(st, "tt", 1.71, -20) *
                        freq(st, "tt", 1.89, 85) / freq(st, "tt", 1.89, -20))
        vco = math.sqrt(freq(st, "tt", 1.89, 85) / freq(st, "tt", 1.71, 85) *
                        freq(st, "tt", 1.89, -20) / freq(st, "tt", 1.71, -20))
        own = freq(st, "fs", *NOMINAL) / freq(st, "sf", *NOMINAL)
        print("%-4s %-22s %9.0f %9.0f %8.0f %7.4f %7.4f %7.4f %6.3f %9.3f  (nfet %.3f, pfet %.3f)" % (
            st["id"], st["sizes"], min(fs_) / 1e6, max(fs_) / 1e6, freq(st, "tt", *NOMINAL) / 1e6,
            own, tco, vco, parts["w"], 100 * s, 100 * parts["nfet"], 100 * parts["pfet"]))

    chosen = tuple(int(x) for x in args.choose.split(",")) if args.choose else None
    rows = []
    for (i, sn), (j, sp) in itertools.product(enumerate(s for s in stages if s["kind"] == "n"),
                                               enumerate(s for s in stages if s["kind"] == "p")):
        R = {g: freq(sn, *g) / freq(sp, *g) for g in grid}
        sep = min(R[("fs", v, t)] / R[("sf", v, t)] for v, t in POINTS)
        gaps = []
        for lo, hi in zip(CLASSES, CLASSES[1:]):
            gaps.append(min(R[(p, v, t)] for p in hi for v, t in POINTS) /
                        max(R[(p, v, t)] for p in lo for v, t in POINTS))
        r0 = R[("tt", *NOMINAL)]
        drift = max(abs(R[("tt", v, t)] / r0 - 1) for v, t in POINTS) * 100
        sr = math.hypot(sig[sn["id"]], sig[sp["id"]]) * 100
        fmax = max(max(freq(sn, *g), freq(sp, *g)) for g in grid)
        fmin = min(min(freq(sn, *g), freq(sp, *g)) for g in grid)
        rows.append((i, j, sn["sizes"], sp["sizes"], r0, sep, min(gaps), gaps, drift, sr, fmax, fmin))
    print("\nPairs: R at tt 1.80 V 27 C, separation (>= 1.35 target, 1.25 binding), class gap "
          "(>= 1.08, 1.05 binding; sf|tt and tt|fs), drift at tt (<= 2 %), sigma(R) (<= 0.3 %)")
    print("%-3s %-18s %-18s %6s %6s %6s %13s %7s %8s %7s %7s" % (
        "", "N K,Wn,Ln,Wp,Lp", "P K,Wp,Lp,Wn,Ln", "R_tt", "sep", "gap", "gaps", "drift%", "sigR%",
        "fmaxG", "fminG"))
    for r in sorted(rows, key=lambda r: -min(r[5] / 1.35, r[6] / 1.08, 0.3 / r[9])):
        mark = "*" if chosen == (r[0], r[1]) else " "
        print("%-3s %-18s %-18s %6.3f %6.3f %6.3f %6.3f,%6.3f %7.2f %8.3f %7.3f %7.3f" % (
            mark + f"{r[0]}{r[1]}", r[2], r[3], r[4], r[5], r[6], r[7][0], r[7][1], r[8], r[9],
            r[10] / 1e9, r[11] / 1e9))
    if chosen:
        r = next(r for r in rows if (r[0], r[1]) == chosen)
        print("\nchosen: N %s, P %s: separation %.3f, class gap %.3f, drift %.2f %%, sigma(R) %.3f %%, "
              "f %.3f to %.3f GHz" % (r[2], r[3], r[5], r[6], r[8], r[9], r[11] / 1e9, r[10] / 1e9))
        sn = [s for s in stages if s["kind"] == "n"][chosen[0]]
        sp = [s for s in stages if s["kind"] == "p"][chosen[1]]
        print("%-6s %6s %6s  %9s %9s %7s" % ("proc", "vdd", "temp", "f_N/MHz", "f_P/MHz", "R"))
        for g in grid:
            print("%-6s %6.2f %6d  %9.1f %9.1f %7.4f" % (g[0], g[1], g[2], freq(sn, *g) / 1e6,
                                                         freq(sp, *g) / 1e6, freq(sn, *g) / freq(sp, *g)))


if __name__ == "__main__":
    sys.exit(main())
