#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

import runs
from model.thresholds import T_REF

ROOT = runs.ROOT
SO = ROOT / "build/cosim/skewring_cosim.so"

# step settings, from the step table (make step-table)
TMAX = 18e-12
OPTIONS = ".option bypass=1 klu"

# reset released at 10 ns, start at 20 ns
START = 20e-9

# the few nodes of a timing diagram, kept when SKEWRING_WAVES is set (make demo)
WAVES = "v(en_n) v(en_p) v(en_b) v(hold) v(div) v(done_l)"

# start to done with every ring at its watchdog limit, besides the windows (skewring_ctrl)
WATCHDOG_CYCLES = 242

CIRCUIT = """{header}
.include "{netlist}"
{top}
{options}

* ip and bench standard cells on separate supplies
Vdd vdd 0 {{vdd}}
Vddb vddb 0 {{vdd}}

* reference clock, 250 MHz, 100 ps edges, 50 ohm
Vref ref_src 0 PULSE(0 {{vdd}} 2n 100p 100p 1.9n 4n)
Rref ref_src ref_pad 50
xrefbuf ref_pad 0 0 vddb vddb ref_in sky130_fd_sc_hd__clkbuf_1

Vrst rst_src 0 PWL(0 0 10n 0 10.1n {{vdd}})
Rrst rst_src rst_pad 50
xrstbuf rst_pad 0 0 vddb vddb rst_in sky130_fd_sc_hd__buf_1
Vstart start_src 0 PWL(0 0 20n 0 20.1n {{vdd}})
Rstart start_src start_pad 50
xstartbuf start_pad 0 0 vddb vddb start_in sky130_fd_sc_hd__buf_1

xdivbuf div 0 0 vddb vddb div_in sky130_fd_sc_hd__buf_1

* logic outputs to the analog inputs through kit buffers
xb_en_n  en_n_l  0 0 vddb vddb en_n  sky130_fd_sc_hd__buf_2
xb_en_p  en_p_l  0 0 vddb vddb en_p  sky130_fd_sc_hd__buf_2
xb_en_b  en_b_l  0 0 vddb vddb en_b  sky130_fd_sc_hd__buf_2
xb_sel_n sel_n_l 0 0 vddb vddb sel_n sky130_fd_sc_hd__buf_2
xb_sel_p sel_p_l 0 0 vddb vddb sel_p sky130_fd_sc_hd__buf_2
xb_sel_b sel_b_l 0 0 vddb vddb sel_b sky130_fd_sc_hd__buf_2
xb_hold  hold_l  0 0 vddb vddb hold  sky130_fd_sc_hd__buf_2

xdut en_n en_p en_b sel_n sel_p sel_b hold div vdd 0 skewring
"""

LOGIC = """
aadc [ref_in rst_in start_in div_in] [d_ref d_rst d_start d_div] adc_in
.model adc_in adc_bridge(in_low={{0.5*vdd}} in_high={{0.5*vdd}} rise_delay=7p fall_delay=7p)

* Delays are odd multiples of a picosecond: with round ones an output event fell on another
* breakpoint and ngspice stopped with "Timestep too small".
acos [d_ref d_rst d_start d_div] [d_en_n d_en_p d_en_b d_sel_n d_sel_p d_sel_b d_hold d_done d_err] ctrl
.model ctrl d_cosim simulation="./skewring_cosim.so" delay=1.0037n

adac [d_en_n d_en_p d_en_b d_sel_n d_sel_p d_sel_b d_hold d_done] [en_n_l en_p_l en_b_l sel_n_l sel_p_l sel_b_l hold_l done_l] dac_out
.model dac_out dac_bridge(out_low=0 out_high={{vdd}} out_undef={{0.5*vdd}} t_rise=17p t_fall=17p)

.save v(done_l) v(div) {waves_saved}
.control
stop when v(done_l) > {half}
tran {tmax} {stop} 0 {tmax}
{waves_written}
meas tran done_at when v(done_l)={half} rise=1
let done_ns = done_at*1e9
echo "done_time_ns = $&done_ns"
.endc
.end
"""


def top_includes(netlist):
    """The analog top's schematic and the drawn macro's wires, or nothing where signoff's netlist is the
    drawn macro itself, which defines skewring with its wires extracted (DR-17)."""
    if re.search(r"(?mi)^\.subckt\s+skewring\s", Path(netlist).read_text()):
        return ""
    return "\n".join(f'.include "{ROOT}/{path}"' for path in
                     ("ip/skewring.spice", "benches/wires.spice", "benches/top_wires.spice"))


def deck(label, header, netlist, body, options=OPTIONS):
    """A point's deck: title, the shared circuit, then the bench's own part."""
    return f"* {label}\n" + CIRCUIT.format(header=header, netlist=netlist, top=top_includes(netlist),
                                           options=options) + body


def read_point(log):
    values = {}
    for name, number in re.findall(r"(?m)^(cnt_n|cnt_p|cnt_b|skew|speed|err|done_time_ns) = (-?\d+(?:\.\d+)?)\s*$", log):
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

    # the watchdog's bound is the fixed end; a point normally stops at done
    stop = START + T_REF * (WATCHDOG_CYCLES + 2 * win_w + win_b + 8)
    nominal = os.environ.get("SKEWRING_POINTS") == "nominal" or "--nominal" in sys.argv[1:]
    points = runs.POINTS[:1] if nominal else runs.POINTS
    jobs = []
    for vdd, temp in points:
        label = runs.point_label(os.environ.get("SIGNOFF_CORNER", "x"), vdd, temp)
        place = folder / label
        place.mkdir(parents=True, exist_ok=True)
        link = place / "skewring_cosim.so"
        link.unlink(missing_ok=True)
        link.symlink_to(SO)
        keep = bool(os.environ.get("SKEWRING_WAVES"))
        body = LOGIC.format(tmax=TMAX, stop=f"{stop:.4g}", half=vdd / 2, waves_saved=WAVES if keep else "",
                            waves_written=f"wrdata waves.txt {WAVES}" if keep else "")
        jobs.append((place, deck(f"system point {label}", runs.header_at(header, vdd, temp), netlist, body)))
    # Every point starts at once at the lowest priority, each in a core's slot: signoff counts this
    # bench as one core, so its runs take only the cores that the other benches leave.
    results = runs.run_all(jobs, int(os.environ.get("SYSTEM_WORKERS", len(jobs))), background=True)

    wrong = wrong_nominal = 0
    weighted, balanced, missing = [], [], []
    for (vdd, temp), (log, cpu) in zip(points, results):
        label = runs.point_label("", vdd, temp).lstrip("_")
        got = read_point(log)
        for name in ("cnt_n", "cnt_p", "cnt_b", "skew", "speed", "err", "done_time_ns"):
            if name in got:
                print(f"{name}_{label} = {got[name]:g}")
        print(f"cpu_s_{label} = {cpu:.1f}")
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
