"""Ring frequency, ratio, counts and class codes from ngspice waveforms, as the monitor measures them."""

import math
import re
from pathlib import Path

# Codes of the monitor: skew 1 = sf, 2 = tt, 3 = fs; speed 1 = slow, 2 = typical, 3 = fast.
SF, TT, FS = 1, 2, 3
SLOW, TYPICAL, FAST = 1, 2, 3

# The kit names its skew sections the other way round from the specification: the project's
# corner sf (slow NMOS, fast PMOS) takes the kit's section "fs", and fs takes "sf" (DR-1).
KIT_SECTION = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "fs", "fs": "sf"}

# The class each process must report: ss and ff are skew class tt, sf and fs speed class typical.
SKEW_CLASS = {"sf": SF, "tt": TT, "ss": TT, "ff": TT, "fs": FS}
SPEED_CLASS = {"ss": SLOW, "tt": TYPICAL, "sf": TYPICAL, "fs": TYPICAL, "ff": FAST}


class MeasureError(ValueError):
    """A waveform that is missing, garbled, or holds too few edges to measure."""


def read_header(path):
    """{NAME: value} of every SKEWRING_NAME pin that rtl/skewring_thresholds.svh defines."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no threshold header")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.startswith("`define SKEWRING_") or line.split()[1] == "SKEWRING_THRESHOLDS_SVH":
            continue
        match = re.fullmatch(r"`define SKEWRING_(\w+) (\d+)'d(\d+)", line.strip())
        if not match:
            raise MeasureError(f"{path}:{number}: unreadable define: {line.strip()!r}")
        name, width, value = match[1], int(match[2]), int(match[3])
        if value >= 2 ** width:
            raise MeasureError(f"{path}:{number}: {value} does not fit {width} bits")
        found[name] = value
    return found


def kit_section(process):
    """The kit's model section for the project's process name."""
    try:
        return KIT_SECTION[process]
    except KeyError:
        raise MeasureError(f"no such process {process!r}; one of {', '.join(KIT_SECTION)}") from None


def read_wrdata(path):
    """(time, [vector, ...]) from an ngspice wrdata file, each a list of floats."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) % 2 or (rows and len(values) != len(rows[0])):
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected pairs of time and value"
                               + (f" ({len(rows[0])})" if rows else ""))
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    time = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [[row[column] for row in rows] for column in range(1, len(rows[0]), 2)]


def rising_edges(time, volts, level, hysteresis=0.1):
    """Times where the wave rises through level, interpolated; it must first fall below
    level - hysteresis*level, so that noise on a slow edge counts once."""
    low = level * (1 - hysteresis)
    edges, armed = [], False
    for (t0, v0), (t1, v1) in zip(zip(time, volts), zip(time[1:], volts[1:])):
        if v1 < low:
            armed = True
        if armed and v0 < level <= v1:
            edges.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
            armed = False
    return edges


def frequency(time, volts, level, settle=0.0, periods=None):
    """Frequency from the rising crossings after settle: whole periods over the time they span.
    With periods, exactly that many periods are taken (the first ones after settle)."""
    edges = [edge for edge in rising_edges(time, volts, level) if edge >= settle]
    if periods is not None:
        edges = edges[:periods + 1]
    if len(edges) < 3 or (periods is not None and len(edges) < periods + 1):
        raise MeasureError(f"only {len(edges)} rising edges after {settle:g} s: the ring does not run")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def count_edges(time, volts, level, start, stop):
    """Rising crossings in [start, stop): what a counter clocked by the wave would count."""
    return sum(start <= edge < stop for edge in rising_edges(time, volts, level))


def ratio(f_n, f_p):
    """R = f_N / f_P."""
    if not (f_n > 0 and f_p > 0):
        raise MeasureError(f"frequencies must be positive: f_N = {f_n}, f_P = {f_p}")
    return f_n / f_p


def skew_class(r, thr_lo, thr_hi):
    """sf below thr_lo, fs above thr_hi, else tt (the logic's compare, on real numbers)."""
    if not thr_lo < thr_hi:
        raise MeasureError(f"thresholds out of order: {thr_lo} >= {thr_hi}")
    return SF if r < thr_lo else FS if r > thr_hi else TT


def skew_code(cnt_n, cnt_p, thr_lo_q, thr_hi_q):
    """The logic's skew compare on counts, thresholds in Q2.10: exact integer arithmetic."""
    if 1024 * cnt_n < thr_lo_q * cnt_p:
        return SF
    if 1024 * cnt_n > thr_hi_q * cnt_p:
        return FS
    return TT


def speed_code(cnt_b, thr_slow, thr_fast):
    """slow below thr_slow, fast above thr_fast, else typical."""
    return SLOW if cnt_b < thr_slow else FAST if cnt_b > thr_fast else TYPICAL


def edge_counts(f, window_s, divide=4, phase=0.0):
    """(rising, falling) edges of the ring divided by `divide` inside a window, where phase is the
    divided wave's phase at the window's start in periods (it rises at 0 and falls at 1/2)."""
    x = f / divide * window_s
    if abs(x - round(x)) < 1e-9:
        x = round(x)
    rising = math.floor(x + phase) - math.floor(phase)
    falling = math.floor(x + phase - 0.5) - math.floor(phase - 0.5)
    return rising, falling


def count(f, window_s, divide=4, phase=0.0):
    """Both edges counted: floor(f/4 T + phase) + floor(f/4 T + phase + 1/2) for 0 <= phase < 1/2;
    a phase from 1/2 to 1 gives the same counts with the edges' roles swapped."""
    return sum(edge_counts(f, window_s, divide, phase))


def counts_over_phase(f, window_s, divide=4):
    """Every (rising, falling) pair that some start phase gives, in order."""
    x = f / divide * window_s
    steps = {0.0, 0.5} | {(k - x) % 1.0 for k in range(2)} | {(k + 0.5 - x) % 1.0 for k in range(2)}
    phases = sorted(steps)
    # each count is constant between breakpoints: sample at them and halfway to the next
    samples = phases + [(a + b) / 2 for a, b in zip(phases, phases[1:] + [1.0])]
    return sorted({edge_counts(f, window_s, divide, phase) for phase in samples})
