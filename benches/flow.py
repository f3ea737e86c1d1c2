#!/usr/bin/env python3
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
# one core: signoff counts a command bench as one
CORES = int(os.environ.get("FLOW_CORES", "1"))
TOOLS = ("make", "yosys", "openroad", "klayout")
CORNERS = ("ss_n40C_1v60", "ss_100C_1v60", "ff_n40C_1v95", "ff_100C_1v95")
CHECKS = ("setup", "hold")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
REQUIRED = ["route_drc_violations", "antenna_violations"] + [
    f"{check}_slack_{corner}_ns" for corner in CORNERS for check in CHECKS
]


def read_figures(path):
    """Figures of the report script, every line `name = number`, each required name exactly once."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no figures; the report script did not finish")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise ValueError(f"{path}:{number}: unparsed line {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}:{number}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {name} is {text}")
        if name not in REQUIRED:
            raise ValueError(f"{path}:{number}: unknown figure {name}")
        if name in figures:
            raise ValueError(f"{path}:{number}: {name} given twice")
        figures[name] = value
    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    for name in ("route_drc_violations", "antenna_violations"):
        if figures[name] < 0 or figures[name] != int(figures[name]):
            raise ValueError(f"{path}: {name} is not a count: {figures[name]}")
    return figures


def summary(figures):
    """The bench's figures: violations of both kinds, and the worst slack over every corner."""
    result = {"violations": int(figures["route_drc_violations"] + figures["antenna_violations"])}
    for check in CHECKS:
        result[f"{check}_slack_ns"] = min(figures[f"{check}_slack_{corner}_ns"] for corner in CORNERS)
    return result


def run(command, log, environment):
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=log.parent, stdout=stream, stderr=subprocess.STDOUT, env=environment).returncode
    if status:
        tail = log.read_text().splitlines()[-30:]
        raise RuntimeError(f"{' '.join(map(str, command))} failed ({status}); end of {log}:\n" + "\n".join(tail))


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise RuntimeError(f"not installed: {', '.join(missing)}")
    if not (FLOW_HOME / "Makefile").is_file():
        raise RuntimeError(f"no OpenROAD flow in {FLOW_HOME}")

    # each run starts from an empty work folder
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    config = ROOT / "flow" / "config.mk"
    # the flow's own make starts afresh: flags and a job server inherited from `make check`, which
    # runs the configurations side by side, would reach its recursive calls
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment.update(FLOW_HOME=str(FLOW_HOME), TMPDIR="/tmp")

    def flow(log, *targets):
        run(["make", "-f", FLOW_HOME / "Makefile", f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
             f"NUM_CORES={CORES}", *targets], work / log, environment)

    start = time.monotonic()
    flow("flow.log", "finish")

    # the flow's own `run` target gives the script the flow's variables but hides its exit
    # status, so only a figures file that the script completed counts
    flow("report.log", "run", f"RUN_SCRIPT={ROOT / 'flow' / 'report.tcl'}", "RUN_LOG_NAME_STEM=7_figures")
    figures = read_figures(work / "reports" / "sky130hd" / "skewring_ctrl" / "base" / "figures.txt")
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    for name, value in summary(figures).items():
        print(f"{name} = {value:g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    print(f"wall_minutes = {(time.monotonic() - start) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
