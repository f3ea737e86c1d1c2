#!/usr/bin/env python3
"""System bench (command): the whole circuit with its logic, on transistors. At the corner's
process it runs the specification's three supply-temperature points as three one-thread ngspice
runs in parallel, each in its own folder, each through $SIGNOFF_HEADER and $SIGNOFF_NETLIST.

The logic (rtl/skewring_ctrl.sv in the wrapper tb/skewring_cosim.sv, windows, thresholds and
bounds from rtl/skewring_thresholds.svh) runs in ngspice through d_cosim with Verilator. Its
outputs reach the analog top through kit standard-cell buffers and DIV reaches it through one;
those cells sit on a bench supply of their own. The reference clock is a PULSE with 100 ps edges
behind 50 ohm.

Prints, for each point, the counts and codes the logic reported, then
  codes_wrong          wrong skew codes at the three points + wrong speed code at 1.80 V 27 C
  codes_wrong_nominal  wrong skew and speed codes at 1.80 V 27 C alone
  count_weighted_min   least count of either weighted ring over the three points
  count_balanced_min   least count of the balanced ring over the three points
A point whose logic never raised done counts every code as wrong and has no counts: the bench
then exits 1, since the run did not measure. SKEWRING_POINTS=nominal runs 1.80 V 27 C alone.
"""

import os
import re
import sys
from pathlib import Path

import runs
from model.thresholds import T_REF

ROOT = runs.ROOT
TMAX = 20e-12         # system step: R moves < 0.1 % from 2 ps and < 0.05 % from 10 ps (DR-5, doc/design-notes.md)
SETTLE_CYCLES = 16    # the logic's settle time before each window
OVERHEAD_CYCLES = 60  # handshakes, one lap, HOLD, for each ring
SO = ROOT / "build/cosim/skewring_cosim.so"

DECK = """* system point {label}
{header}
.include "{netlist}"
.include "{root}/ip/skewring.spice"

* The IP and the bench's standard cells on separate supplies of the same voltage.
Vdd vdd 0 {{vdd}}
Vddb vddb 0 {{vdd}}

* Reference clock 250 MHz, 100 ps edges, 50 ohm source, into a kit clock buffer.
Vref ref_src 0 PULSE(0 {{vdd}} 2n 100p 100p 1.9n 4n)
Rref ref_src ref_pad 50
xrefbuf ref_pad 0 0 vddb vddb ref_in sky130_fd_sc_hd__clkbuf_1
* Reset released at 10 ns, start at 20 ns, each through 50 ohm and a kit buffer.
Vrst rst_src 0 PWL(0 0 10n 0 10.1n {{vdd}})
Rrst rst_src rst_pad 50
xrstbuf rst_pad 0 0 vddb vddb rst_in sky130_fd_sc_hd__buf_1
Vstart start_src 0 PWL(0 0 20n 0 20.1n {{vdd}})
Rstart start_src start_pad 50
xstartbuf start_pad 0 0 vddb vddb start_in sky130_fd_sc_hd__buf_1

* DIV reaches the logic through a kit buffer.
xdivbuf div 0 0 vddb vddb div_in sky130_fd_sc_hd__buf_1

aadc [ref_in rst_in start_in div_in] [d_ref d_rst d_start d_div] adc_in
.model adc_in adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=7p fall_delay=7p)

* The logic: one input vector (clk_ref rst_n start ring_clk, MSB first), one output vector.
* Bridge and output delays are odd multiples of a picosecond: with round values (5 ps, 1 ns,
* 20 ps) an output event fell on a breakpoint within rounding of another, and ngspice stopped
* with "Timestep too small" (doc/design-notes.md).
acos [d_ref d_rst d_start d_div] [d_en_n d_en_p d_en_b d_sel_n d_sel_p d_sel_b d_hold d_done d_err] ctrl
.model ctrl d_cosim simulation="./skewring_cosim.so" delay=1.0037n

adac [d_en_n d_en_p d_en_b d_sel_n d_sel_p d_sel_b d_hold d_done] [en_n_l en_p_l en_b_l sel_n_l sel_p_l sel_b_l hold_l done_l] dac_out
.model dac_out dac_bridge(out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}} t_rise=17p t_fall=17p)

* The logic's outputs drive the analog inputs through kit buffers.
xb_en_n  en_n_l  0 0 vddb vddb en_n  sky130_fd_sc_hd__buf_2
xb_en_p  en_p_l  0 0 vddb vddb en_p  sky130_fd_sc_hd__buf_2
xb_en_b  en_b_l  0 0 vddb vddb en_b  sky130_fd_sc_hd__buf_2
xb_sel_n sel_n_l 0 0 vddb vddb sel_n sky130_fd_sc_hd__buf_2
xb_sel_p sel_p_l 0 0 vddb vddb sel_p sky130_fd_sc_hd__buf_2
xb_sel_b sel_b_l 0 0 vddb vddb sel_b sky130_fd_sc_hd__buf_2
xb_hold  hold_l  0 0 vddb vddb hold  sky130_fd_sc_hd__buf_2

xdut en_n en_p en_b sel_n sel_p sel_b hold div vdd 0 skewring

.save v(done_l) v(div)
.control
tran {tmax} {stop} 0 {tmax}
meas tran done_at when v(done_l)={half} rise=1
.endc
.end
"""


def read_point(log):
    """The logic's printed lines of one run: {name: int}."""
    values = {}
    for name, number in re.findall(r"(?m)^(cnt_n|cnt_p|cnt_b|skew|speed|err|done_ns) = (-?\d+(?:\.\d+)?)\s*$", log):
        values.setdefault(name, float(number))
    return values


def main():
    header = runs.environment_file("SIGNOFF_HEADER").read_text()
    netlist = runs.environment_file("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/system"))
    if not SO.is_file():
        raise SystemExit(f"error: {SO} is missing; run make cosim")
    skew_expected = int(os.environ["SIGNOFF_SKEW_CLASS"])
    speed_expected = int(os.environ["SIGNOFF_SPEED_CLASS"])
    found = runs.committed_thresholds()
    win_w, win_b = found["WIN_W"], found["WIN_B"]
    stop = (20 + 4) * 1e-9 + T_REF * (2 * win_w + win_b + 3 * (SETTLE_CYCLES + OVERHEAD_CYCLES)) + 100e-9
    points = runs.POINTS[:1] if os.environ.get("SKEWRING_POINTS") == "nominal" else runs.POINTS
    jobs = []
    for vdd, temp in points:
        label = runs.point_label(os.environ.get("SIGNOFF_CORNER", "x"), vdd, temp)
        place = folder / label
        place.mkdir(parents=True, exist_ok=True)
        link = place / "skewring_cosim.so"
        link.unlink(missing_ok=True)
        link.symlink_to(SO)
        jobs.append((place, DECK.format(label=label, header=runs.header_at(header, vdd, temp), netlist=netlist,
                                        root=ROOT, tmax=TMAX, stop=f"{stop:.4g}", half=vdd / 2)))
    logs = runs.run_all(jobs, len(jobs))

    wrong = wrong_nominal = 0
    weighted, balanced, missing = [], [], []
    for (vdd, temp), log in zip(points, logs):
        label = runs.point_label("", vdd, temp).lstrip("_")
        got = read_point(log)
        for name in ("cnt_n", "cnt_p", "cnt_b", "skew", "speed", "err", "done_ns"):
            if name in got:
                print(f"{name}_{label} = {got[name]:g}")
        if "skew" not in got:
            missing.append(label)
        nominal = (vdd, temp) == runs.POINTS[0]
        bad = int(got.get("skew") != skew_expected) + (int(got.get("speed") != speed_expected) if nominal else 0)
        wrong += bad
        wrong_nominal += bad if nominal else 0
        weighted += [got[name] for name in ("cnt_n", "cnt_p") if name in got]
        balanced += [got["cnt_b"]] if "cnt_b" in got else []
    print(f"codes_wrong = {wrong}")
    print(f"codes_wrong_nominal = {wrong_nominal}")
    if missing:
        sys.exit(f"error: the logic printed no result at {', '.join(missing)}; see the run.log in {folder}")
    print(f"count_weighted_min = {min(weighted):g}")
    print(f"count_balanced_min = {min(balanced):g}")


if __name__ == "__main__":
    main()
