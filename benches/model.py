#!/usr/bin/env python3
import csv
import os
import re
from dataclasses import dataclass
from pathlib import Path

import runs
from model import measure
from model import skewring_model as model
from model.thresholds import read_grid

ROOT = runs.ROOT
CORE_SCHEMATIC = ROOT / "ip/skewring_core.spice"
BRING_SCHEMATIC = ROOT / "ip/skewring_bring.spice"
THRESHOLDS = ROOT / "rtl/skewring_thresholds.svh"
GRID = ROOT / "model/grid.csv"

STAGE_TMAX = 3e-12
PULSE_WIDTH = 1.6e-9
STAGE_STOP = 7e-9
MISMATCH_TMAX = 8e-12
MISMATCH_WIDTH = 0.8e-9
MISMATCH_STOP = 5e-9
EDGE = 50e-12
RING_TMAX = 5e-12
RING_STOP = 20e-9
SETTLE = 5e-9
SEEDS = [int(seed) for seed in os.environ.get("MODEL_SEEDS", "1").split()]
COPIES = 5
NOISE_FREQUENCY = 1e9
# one run at a time: signoff counts a command bench as one core
WORKERS = int(os.environ.get("MODEL_WORKERS", "1"))


@dataclass
class Ring:
    name: str
    stages: int
    nand: str
    inverter: str
    tap: str
    tap_stage: int
    prefix: str
    enable: str
    tap_net: str
    wiring_cell: str
    select: int


# the extraction names a ring net of the core xn_n5 and the inner net X of its stage 5 xn_x5_x,
# and those of the balanced ring n5 and x0_x, as its schematic does
RINGS = {
    "n": Ring("n", 21, "skewring_nnand", "skewring_ninv", "skewring_tap", 0, "xn_", "EN_N", "OUT_N",
              "skewring_core", 0),
    "p": Ring("p", 21, "skewring_pnand", "skewring_pinv", "skewring_tap", 0, "xp_", "EN_P", "OUT_P",
              "skewring_core", 1),
    "b": Ring("b", 41, "skewring_bnand", "skewring_binv", "skewring_btap", 39, "", "EN", "OUT",
              "skewring_bring", 2),
}

# the drawn macro's wire from each ring's tap to its mux input is wire_out_NAME of
# benches/wires.spice; the mux output's load is the drawn prescaler, dividing, with DIV into the
# counter's input buffer, and the macro's wires to them, as in the ratio bench
MUX_LOAD = """xload{tag} mux{tag} 0 div{tag} vdd 0 skewring_prescaler
xdivload{tag} div{tag} 0 0 vdd vdd div_q{tag} sky130_fd_sc_hd__buf_1
Cw_mux{tag} mux{tag} 0 {{wire_muxo}}
Cw_div{tag} div{tag} 0 {{wire_div}}
"""

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subcircuits(text):
    """{name: (ports, body lines)} of a SPICE file, comments and continuations folded."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            found[current][1].append(line)
    return found


def element_nodes(line):
    words = [word for word in line.split() if "=" not in word]
    if words[0][0] in "xX":
        return words[1:-1]
    return words[1:3]


def opened(name, cells):
    """The cell with its inner nets made ports, so that wiring can reach them: (text, inner nets)."""
    if name not in cells:
        raise SystemExit(f"error: no subcircuit {name} in the stage cells")
    ports, body = cells[name]
    inner = sorted({node for line in body for node in element_nodes(line)} - set(ports) - {"0"})
    text = "\n".join([f".subckt {name}_open {' '.join(ports + inner)}", *body, f".ends {name}_open"])
    return text, inner


def wiring(cells, cell):
    """[(net, net, farads)] of a subcircuit's capacitors."""
    if cell not in cells:
        raise SystemExit(f"error: no subcircuit {cell} in $SIGNOFF_NETLIST")
    caps = []
    for line in cells[cell][1]:
        if line[0] in "cC":
            words = line.split()
            caps.append((words[1], words[2], spice_number(words[3])))
    return caps


def mux_instance(ring, source, tag):
    inputs = ["0", "0", "0", "0"]
    selects = ["0", "0", "0", "0"]
    inputs[ring.select], selects[ring.select] = source, "vdd"
    return (f"xmux{tag} {' '.join(inputs)} {' '.join(selects)} mux{tag} vdd 0 skewring_mux\n"
            + MUX_LOAD.format(tag=tag))


def idle_muxes(taps, tag):
    """Taps that no measured stage drives, four to a mux with no input selected. Such a mux holds
    its output low, so the prescaler that it would clock never moves and is left off."""
    lines = []
    for index in range(0, len(taps), 4):
        inputs = (taps[index:index + 4] + ["0", "0", "0"])[:4]
        lines.append(f"xmux{tag}{index} {' '.join(inputs)} 0 0 0 0 mux{tag}{index} vdd 0 skewring_mux")
    return "\n".join(lines)


def stimulus(tag, width):
    """A pulse, a gap and a second edge, each width apart: every stage sees one edge of each
    direction whose last edge before it lies half a period back, as in the running ring."""
    times = [0.2e-9, 0.2e-9 + width, 0.2e-9 + 2 * width]
    points = ["0 0"]
    for index, time in enumerate(times):
        low, high = ("0", "{vdd}") if index % 2 == 0 else ("{vdd}", "0")
        points += [f"{time:.4g} {low}", f"{time + EDGE:.4g} {high}"]
    return (f"Vsrc{tag} src{tag} 0 PWL({' '.join(points)})\n"
            f"Rsrc{tag} src{tag} in{tag} 100")


def chain(ring, cells, caps, tag, width, select=True, lead=3):
    """The ring opened into a chain of its own stages, from `lead` stages before stage 0 to one
    after the last, each driven by the stage before it in the ring and loaded by the one after
    it, every net with the wiring that the ring gives it. Coupling between nets of neighbouring
    positions stays coupling; the rest goes to ground. The tap of the timed stage drives its
    mux input, selected where `select`; other taps go to idle mux inputs, and with no `select`
    only the timed stage has its tap, since a mismatch sample needs no more. Returns the netlist,
    the taps left for idle inputs, and the nodes from the last lead stage on, whose edges time
    stage 0 to the last."""
    order = [*range(ring.stages - lead, ring.stages), *range(ring.stages), 0]
    timed = range(lead, lead + ring.stages)
    inner_of = {cell: opened(cell, cells)[1] for cell in (ring.nand, ring.inverter)}
    lines, idle = [stimulus(tag, width)], []
    instances = {}
    for position, stage in enumerate(order):
        node = f"{tag}_{position}"
        before = f"in{tag}" if position == 0 else f"{tag}_{position - 1}"
        cell = ring.nand if stage == 0 else ring.inverter
        inner_nodes = [f"{node}_{name.lower()}" for name in inner_of[cell]]
        enable = ["en"] if stage == 0 else []
        lines.append(" ".join([f"X{node}", *enable, before, node, "vdd", "0", *inner_nodes, f"{cell}_open"]))
        instances.setdefault(f"{ring.prefix}n{stage}", []).append((position, node))
        for name, inner_node in zip(inner_of[cell], inner_nodes):
            instances.setdefault(f"{ring.prefix}x{stage}_{name.lower()}", []).append((position, inner_node))
        if stage == ring.tap_stage and (select or position in timed):
            tap = f"{node}_tap"
            lines.append(f"X{tap} {node} {tap} vdd 0 {ring.tap}_open")
            lines.append(f"Cw_{tap} {tap} 0 {{wire_out_{ring.name}}}")
            if position in timed and select:
                lines.append(mux_instance(ring, tap, node))
            else:
                idle.append(tap)
            instances.setdefault(ring.tap_net, []).append((position, tap))
    fixed = {"VDD": "vdd", "VSS": "0", ring.enable: "0"}

    def near(net, position):
        places = [(abs(where - position), node) for where, node in instances.get(net, [])
                  if abs(where - position) <= 1]
        return min(places)[1] if places else None

    count = 0
    for first, second, farads in caps:
        for net, other in ((first, second), (second, first)):
            for position, node in instances.get(net, []):
                neighbour = None if other in fixed else near(other, position)
                if neighbour is None:
                    lines.append(f"Cw{tag}_{count} {node} {fixed.get(other, '0')} {farads:.6g}")
                    count += 1
                elif node < neighbour:
                    lines.append(f"Cw{tag}_{count} {node} {neighbour} {farads:.6g}")
                    count += 1
    return "\n".join(lines), idle, [f"{tag}_{position}" for position in range(lead - 1, lead + ring.stages)]


def edge_measures(nodes, vdd):
    """The second and third edge of each node: the edges that follow the pulse's first. A node at
    an even position falls first, so its second edge is its first rise."""
    half, lines = vdd / 2, []
    for node in nodes:
        even = int(node.rsplit("_", 1)[1]) % 2 == 0
        rise, fall = (1, 2) if even else (2, 1)
        lines += [f"meas tran {node}_rise when v({node})={half:g} rise={rise}",
                  f"meas tran {node}_fall when v({node})={half:g} fall={fall}"]
    return "\n".join(lines)


def stage_delays(log, nodes):
    """[(rise, fall)] of each stage from the edges of its input and output node in the log."""
    times = {name: float(value) for name, value in re.findall(r"(?m)^(\S+_(?:rise|fall))\s*=\s*(\S+)", log)}
    delays = []
    for before, node in zip(nodes, nodes[1:]):
        try:
            delays.append((times[f"{node}_rise"] - times[f"{before}_fall"],
                           times[f"{node}_fall"] - times[f"{before}_rise"]))
        except KeyError as missing:
            raise SystemExit(f"error: no edge {missing} in the stage run: the pulse did not pass") from None
    return delays


NOISE_CIRCUIT = """Vin{id} in{id} 0 {level} ac 1
Vhold{id} out{id} 0 {half:g}
Hsense{id} sense{id} 0 Vhold{id} 1
X{id} {enable}in{id} out{id} vdd 0 {inner} {cell}_open
"""


def noise_cases(rings, cells, vdd):
    """Each stage cell held at mid-supply with its input at either rail: the drive current and
    the current noise density of the edge that the input starts."""
    cases, lines, commands = [], [], []
    for ring in rings:
        for cell in (ring.nand, ring.inverter):
            for edge, level in (("rise", "0"), ("fall", "{vdd}")):
                name = f"{ring.name}_{'nand' if cell == ring.nand else 'inverter'}_{edge}"
                inner = " ".join(f"noise_{name}_{node.lower()}" for node in opened(cell, cells)[1])
                lines.append(NOISE_CIRCUIT.format(id=f"_{name}", level=level, half=vdd / 2, inner=inner, cell=cell,
                                                  enable="en " if cell == ring.nand else ""))
                commands += [f"let current_{name} = abs(i(vhold_{name}))",
                             f"echo \"current_{name} = $&current_{name}\""]
                cases.append(name)
    noise = []
    for name in cases:
        noise += [f"noise v(sense_{name}) vin_{name} lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}",
                  "let density = onoise_spectrum", f"echo \"noise_{name} = $&density\""]
    return cases, "\n".join(lines), "\n".join(["op", *commands, *noise])


STAGE_DECK = """* model stages {label}
{header}
.include "{netlist}"
.include "{wires}"
{cells}
Vdd vdd 0 {{vdd}}
Ven en_source 0 {{vdd}}
Ren en_source en 1k
{circuit}
.control
tran {tmax:g} {stop:g} 0 {tmax:g}
{measures}
.endc
.end
"""

# KLU breaks .noise, so this deck keeps the default solver
NOISE_DECK = """* model stage noise {label}
{header}
{cells}
Vdd vdd 0 {{vdd}}
Ven en_source 0 {{vdd}}
Ren en_source en 1k
{circuit}
.control
{commands}
.endc
.end
"""

RING_DECK = """* model reference {label}
{header}
.include "{netlist}"
.include "{wires}"
.option bypass=1 klu
Vdd vdd 0 {{vdd}}
Ven en_source 0 PWL(0 0 100p {{vdd}})
Ren en_source en 1k
xcore en en tap_n tap_p vdd 0 skewring_core
xbring en tap_b vdd 0 skewring_bring
Cw_tap_n tap_n 0 {{wire_out_n}}
Cw_tap_p tap_p 0 {{wire_out_p}}
Cw_tap_b tap_b 0 {{wire_out_b}}
{muxes}
.save v(tap_n) v(tap_p) v(tap_b)
.control
tran {tmax:g} {stop:g} 0 {tmax:g}
wrdata wave.txt v(tap_n) v(tap_p) v(tap_b)
.endc
.end
"""


def mismatch_header(header, seed):
    text, switches = re.subn(r"(?m)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", header)
    text, seeds = re.subn(r"(?m)^\.option\s+seed\s*=\s*\S+\s*$", f".option seed={seed}", text)
    if switches != 1 or seeds != 1:
        raise SystemExit("error: the header has no single MC_MM_SWITCH=0 and .option seed to set")
    return text


def stage_jobs(label, vdd, header, netlist, cells, cell_text, caps):
    """The stage deck, the noise deck and each seed's mismatch deck of one point, as
    (kind, folder name, deck, what its log holds)."""
    circuits, nodes, idle = [], {}, []
    for name, ring in RINGS.items():
        text, spare, nodes[name] = chain(ring, cells, caps[name], name, PULSE_WIDTH)
        circuits.append(text)
        idle += spare
    circuits.append(idle_muxes(idle, "_idle"))
    measures = edge_measures([node for ring in nodes.values() for node in ring], vdd)
    yield "stages", f"{label}_stages", STAGE_DECK.format(
        label=label, header=header, netlist=netlist, wires=runs.WIRES, cells=cell_text, circuit="\n".join(circuits),
        tmax=STAGE_TMAX, stop=STAGE_STOP, measures=measures), nodes

    cases, circuit, commands = noise_cases(RINGS.values(), cells, vdd)
    yield "noise", f"{label}_noise", NOISE_DECK.format(
        label=label, header=header, cells=cell_text, circuit=circuit, commands=commands), cases

    for seed in SEEDS:
        circuits, copies, idle = [], {}, []
        for name in ("n", "p"):
            for copy in range(COPIES):
                sample = SEEDS.index(seed) * COPIES + copy + 1
                text, spare, copies[(name, sample)] = chain(RINGS[name], cells, caps[name], f"{name}{copy}",
                                                            MISMATCH_WIDTH, select=False, lead=1)
                circuits.append(text)
                idle += spare
        circuits.append(idle_muxes(idle, "_idle"))
        measures = edge_measures([node for ring in copies.values() for node in ring], vdd)
        yield "mismatch", f"{label}_seed{seed}", STAGE_DECK.format(
            label=f"{label} seed {seed}", header=mismatch_header(header, seed), netlist=netlist, wires=runs.WIRES, cells=cell_text,
            circuit="\n".join(circuits), tmax=MISMATCH_TMAX, stop=MISMATCH_STOP, measures=measures), copies


def main():
    header = runs.environment_file("SIGNOFF_HEADER").read_text()
    netlist = runs.environment_file("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    section = os.environ.get("SIGNOFF_PROCESS", "tt")
    process = next((name for name, kit in measure.KIT_SECTION.items() if kit == section), None)
    if process is None:
        raise SystemExit(f"error: no process of the project takes the kit's section {section!r}")
    expected = os.environ.get("SIGNOFF_SKEW_CLASS")
    if expected is not None and int(expected) != measure.SKEW_CLASS[process]:
        raise SystemExit(f"error: the corner's skew class {expected} is not that of process {process}")

    # stage cells of the three rings from their schematics, since a drawn ring's extraction is
    # flat; the wiring of each ring and the mux as signoff gives them
    given = subcircuits(netlist.read_text())
    cells = {**given, **subcircuits(CORE_SCHEMATIC.read_text()), **subcircuits(BRING_SCHEMATIC.read_text())}
    caps = {name: wiring(given, ring.wiring_cell) for name, ring in RINGS.items()}
    needed = sorted({cell for ring in RINGS.values() for cell in (ring.nand, ring.inverter, ring.tap)})
    cell_text = "\n".join(opened(cell, cells)[0] for cell in needed)

    # the cross points serve the thresholds (make thresholds), not the rows
    points = runs.POINTS + (runs.CROSS_POINTS if os.environ.get("MODEL_CROSS_POINTS") else [])
    jobs, plan = [], []
    for vdd, temp in points:
        label = runs.point_label(process, vdd, temp)
        point_header = runs.header_at(header, vdd, temp)
        for kind, name, deck, holds in stage_jobs(label, vdd, point_header, netlist, cells, cell_text, caps):
            jobs.append((folder / name, deck))
            plan.append((kind, (vdd, temp), holds))
        if (vdd, temp) in runs.POINTS:
            muxes = "\n".join(mux_instance(ring, f"tap_{name}", f"_{name}") for name, ring in RINGS.items())
            jobs.append((folder / f"{label}_rings", RING_DECK.format(
                label=label, header=point_header, netlist=netlist, wires=runs.WIRES, muxes=muxes, tmax=RING_TMAX,
                stop=RING_STOP)))
            plan.append(("rings", (vdd, temp), None))

    results = runs.run_all(jobs, WORKERS)
    cpu = {}
    for (kind, *_), (_, seconds) in zip(plan, results):
        cpu[kind] = cpu.get(kind, 0.0) + seconds

    tables = {}
    for (kind, point, holds), (place, _), (log, _) in zip(plan, jobs, results):
        entry = tables.setdefault(point, {"delays": [], "mismatch": [], "noise": []})
        if kind == "stages":
            for name, nodes in holds.items():
                entry["delays"] += [[name, 0, stage, *edges] for stage, edges in enumerate(stage_delays(log, nodes))]
        elif kind == "mismatch":
            for (name, sample), nodes in holds.items():
                entry["mismatch"] += [[name, sample, stage, *edges]
                                      for stage, edges in enumerate(stage_delays(log, nodes))]
        elif kind == "noise":
            for case in holds:
                ring, cell, edge = case.split("_")
                entry["noise"].append([ring, cell, edge, read_value(log, f"noise_{case}") ** 2,
                                       read_value(log, f"current_{case}")])
        else:
            time, waves = measure.read_wrdata(place / "wave.txt")
            entry["transistors"] = {name: measure.frequency(time, wave, point[0] / 2, SETTLE)
                                    for name, wave in zip(RINGS, waves)}

    figures = {}
    for (vdd, temp), entry in tables.items():
        place = folder / runs.point_label(process, vdd, temp)
        place.mkdir(parents=True, exist_ok=True)
        write_table(place / "delays.csv", model.DELAY_COLUMNS, entry["delays"])
        write_table(place / "mismatch.csv", model.DELAY_COLUMNS, entry["mismatch"])
        write_table(place / "noise.csv", model.NOISE_COLUMNS, entry["noise"])
        figures[(vdd, temp)] = {**model.evaluate(place, {name: ring.stages for name, ring in RINGS.items()}),
                                "transistors": entry.get("transistors")}

    report(process, figures, folder)
    for kind, seconds in cpu.items():
        print(f"cpu_{kind}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")


def write_table(path, columns, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(columns)
        writer.writerows([[f"{value:.6e}" if isinstance(value, float) else value for value in row] for row in rows])


def read_value(log, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise SystemExit(f"error: {name} printed {len(found)} times in the stage run")
    return float(found[0])


def report(process, figures, folder):
    thresholds = model.read_thresholds(THRESHOLDS, "production")
    errors, balanced_errors, class_errors, rows = [], [], 0, []
    for (vdd, temp), point in figures.items():
        label = runs.point_label(process, vdd, temp)
        print(f"r_{label} = {point['r']:.6f}")
        for name in RINGS:
            print(f"f_{name}_{label} = {point['f_' + name]:.6e}")
        for name in ("r", "n", "p"):
            print(f"sigma_{name}_pct_{label} = {point['sigma_' + name] * 100:.4f}")
        for name in RINGS:
            print(f"jitter_{name}_ps_estimate_{label} = {point['jitter_' + name] * 1e12:.4f}")
        error = ""
        if point["transistors"]:
            transistors = point["transistors"]
            r_transistors = model.ratio(transistors["n"], transistors["p"])
            errors.append(abs(point["r"] / r_transistors - 1) * 100)
            balanced_errors.append(abs(point["f_b"] / transistors["b"] - 1) * 100)
            error = f"{errors[-1]:.4f}"
            print(f"r_transistors_{label} = {r_transistors:.6f}")
            for name in RINGS:
                print(f"f_{name}_transistors_{label} = {transistors[name]:.6e}")
            print(f"r_error_pct_{label} = {error}")
            wrong = model.class_error({"process": process, **point}, thresholds)
            print(f"class_wrong_{label} = {int(wrong)}")
            class_errors += wrong
        values = [f"{point[key]:.6f}" if key == "r" else f"{point[key]:.6e}" for key in GRID_COLUMNS[3:-1]]
        rows.append([process, vdd, temp, *values, error])
    with open(folder / "model_grid.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(GRID_COLUMNS)
        writer.writerows(rows)
    print(f"r_error_pct = {max(errors):.4f}")
    print(f"f_b_error_pct = {max(balanced_errors):.4f}")
    print(f"class_errors = {class_errors}")
    print(f"grid_change_pct = {grid_change(process, figures):.4f}")


def grid_change(process, figures):
    """Largest change, in %, of R, f_N, f_P or f_B at this run's points from the committed table
    that set the thresholds: a ring changed since `make thresholds` shows here."""
    committed = {(row["process"], row["vdd"], row["temp"]): row for row in read_grid(GRID)}
    change = 0.0
    for (vdd, temp), point in figures.items():
        row = committed.get((process, vdd, temp))
        if row is None:
            raise SystemExit(f"error: {GRID} has no row for {process} {vdd} V {temp} C")
        change = max(change, *(abs(point[key] / row[key] - 1) * 100 for key in ("r", "f_n", "f_p", "f_b")))
    return change


GRID_COLUMNS = ["process", "vdd", "temp", "f_n", "f_p", "f_b", "r", "sigma_r", "sigma_n", "sigma_p",
                "jitter_n", "jitter_p", "jitter_b", "r_error_pct"]


if __name__ == "__main__":
    main()
