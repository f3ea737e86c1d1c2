import fcntl
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager, nullcontext
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.measure import MeasureError, kit_section, read_header  # noqa: E402

# The specification's supply-temperature points, and the two cross points that the grid adds
# (low supply hot, high supply cold), where supply and temperature no longer move together.
POINTS = [(1.80, 27), (1.71, -20), (1.89, 85)]
CROSS_POINTS = [(1.71, 85), (1.89, -20)]
PROCESSES = ["tt", "ff", "ss", "sf", "fs"]
SECTION_FILES = (r"parameters_fet_{}\.spice", r"corners/{}\.spice", r"corners/{}/specialized_cells\.spice")


THRESHOLDS = ROOT / "rtl/skewring_thresholds.svh"
# the drawn macro's wires between the blocks, as ngspice parameters (layout/top_wires.py)
WIRES = ROOT / "benches/wires.spice"


def committed_thresholds():
    """{WIN_W: int, ...}: the fast mode's windows, thresholds and bounds, which the logic is built
    with in the system bench, and the skew and ratio thresholds shared by both modes."""
    try:
        found = read_header(THRESHOLDS)
    except MeasureError as error:
        raise SystemExit(f"error: {error}") from None
    shared = ("THR_LO", "THR_HI", "R_MIN", "R_MAX")
    per_mode = ("WIN_W", "WIN_B", "THR_SLOW", "THR_FAST", "CNT_MIN_W", "CNT_MAX_W", "CNT_MIN_B", "CNT_MAX_B",
                "BALANCE_MIN", "BALANCE_MAX")
    wanted = shared + tuple("FAST_" + name for name in per_mode)
    if missing := [name for name in wanted if name not in found]:
        raise SystemExit(f"error: {THRESHOLDS} lacks SKEWRING_{', SKEWRING_'.join(missing)}")
    return {**{name: found[name] for name in shared}, **{name: found["FAST_" + name] for name in per_mode}}


def environment_file(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        sys.exit(f"error: ${name} is not set to a file; run this bench through signoff")
    return Path(value)


def point_label(process, vdd, temp):
    """A name part such as tt_1v80_27c or ss_1v71_m20c."""
    return f"{process}_{vdd:.2f}".replace(".", "v") + f"_{'m' if temp < 0 else ''}{abs(temp):g}c"


def header_at(header, vdd, temp, process=None, base_section=None):
    """signoff's header at the point's supply and temperature and, where process is given, with
    the kit's section base_section (the header's) exchanged for the project process's section
    (DR-1 mapping). Fails where an exchange matches nothing."""
    text = header
    if process is not None and kit_section(process) != base_section:
        old, new = base_section, kit_section(process)
        for pattern in SECTION_FILES:
            text, found = re.subn(pattern.format(old), pattern.format(new).replace("\\", ""), text)
            if found != 1:
                raise SystemExit(f"error: the header's kit section {old!r} matched {found} times for {pattern.format(old)}")
    text, temps = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
    text, supplies = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text)
    if temps != 1 or supplies != 1:
        raise SystemExit("error: the header has no single .temp and .param vdd to set")
    return text


def grid_jobs(folder, header, netlist, deck, tmax, stop, supply_temp=POINTS + CROSS_POINTS, processes=PROCESSES):
    """Each process at every supply-temperature point, the kit's section exchanged in the corner's
    header, then the first point again at half the step. Returns the points and (folder, deck) jobs."""
    base = os.environ.get("SIGNOFF_PROCESS", "tt")
    points = [(process, vdd, temp) for process in processes for vdd, temp in supply_temp]
    jobs = [(Path(folder) / point_label(process, vdd, temp),
             deck.format(label=point_label(process, vdd, temp), header=header_at(header, vdd, temp, process, base),
                         netlist=netlist, wires=WIRES, tmax=tmax, stop=stop))
            for process, vdd, temp in points]
    halved = jobs[0][1].replace(f"tran {tmax} {stop} 0 {tmax}", f"tran {tmax / 2} {stop} 0 {tmax / 2}")
    jobs.append((jobs[0][0].with_name(jobs[0][0].name + "_half_tmax"), halved))
    return points, jobs


def separation(r, supply_temp=POINTS + CROSS_POINTS):
    """Least R_fs / R_sf over the supply-temperature points, from {(process, vdd, temp): R}."""
    return min(r[("fs", vdd, temp)] / r[("sf", vdd, temp)] for vdd, temp in supply_temp)


# slots of the runs in the background, one for each core, shared by every bench of this checkout
SLOTS = ROOT / "build/slots"


def lowest_priority():
    """The kernel's idle policy: the run takes only the time that no other process wants."""
    os.sched_setscheduler(0, os.SCHED_IDLE, os.sched_param(0))


@contextmanager
def core_slot():
    """Hold one of as many slots as this machine has cores. Runs in the background wait for a slot
    rather than share a core: 16 runs on 8 cores took a third more CPU time each than 8, and ran a
    fifth slower in all (design notes)."""
    SLOTS.mkdir(parents=True, exist_ok=True)
    cores = len(os.sched_getaffinity(0))
    while True:
        for index in range(cores):
            with open(SLOTS / f"slot{index}", "w") as stream:
                try:
                    fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    continue
                yield
                return
        time.sleep(2)


def run_ngspice(folder, deck_text, background=False):
    """Write deck.sp in folder and run ngspice on it with one thread. Where `background` is set, the
    run waits for a core's slot and takes the lowest scheduling priority. Returns the log text and
    the run's CPU seconds; raises on an ngspice error, since a failed run is never a result."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck_text)
    with open(folder / "run.log", "w") as stream, core_slot() if background else nullcontext():
        child = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                 preexec_fn=lowest_priority if background else None)
        _, status, usage = os.wait4(child.pid, 0)
    child.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / "run.log").read_text(errors="replace")
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Unable to open", line)]
    if child.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {(bad or [f'exit code {child.returncode}'])[0]}")
    return log, usage.ru_utime + usage.ru_stime


def run_all(jobs, workers, background=False):
    """Run (folder, deck) pairs, `workers` one-thread runs at a time; (log, CPU seconds) in order."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run_ngspice(*job, background=background), jobs))
