import csv
import itertools
import math
import statistics
from pathlib import Path

from model import measure
from model.measure import FS, SF, SKEW_CLASS, MeasureError, counts_over_phase, ratio, read_header, skew_code

T_REF = 4e-9
DIVIDE = 4
DELAY_COLUMNS = ("ring", "sample", "stage", "rise", "fall")
NOISE_COLUMNS = ("ring", "cell", "edge", "density", "current")
TEXT_COLUMNS = ("ring", "cell", "edge")


class ModelError(ValueError):
    """A delay, noise or threshold table that is missing, garbled or incomplete."""


def read_table(path, columns):
    """Rows of a CSV table as dicts: every column present, and every value a finite number but
    those of the text columns."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such table")
    with open(path, newline="") as stream:
        reader = csv.DictReader(line for line in stream if not line.startswith("#"))
        if reader.fieldnames is None or not set(columns) <= set(reader.fieldnames):
            raise ModelError(f"{path}: the table needs the columns {', '.join(columns)}")
        rows = []
        for number, row in enumerate(reader, 2):
            try:
                values = {key: row[key] if key in TEXT_COLUMNS else float(row[key]) for key in columns}
            except (TypeError, ValueError):
                raise ModelError(f"{path}:{number}: not a row of numbers: {row}") from None
            if not all(math.isfinite(value) for key, value in values.items() if key not in TEXT_COLUMNS):
                raise ModelError(f"{path}:{number}: a value is not finite")
            rows.append(values)
    if not rows:
        raise ModelError(f"{path}: the table is empty")
    return rows


def read_delays(path, stages):
    """{(ring, sample): [(rise, fall) for each stage]} from a table of per-stage delays in seconds
    (columns ring, sample, stage, rise, fall). Every ring named in `stages` needs each of its
    stages exactly once in every sample, with positive delays."""
    table = {}
    for row in read_table(path, DELAY_COLUMNS):
        ring, sample, stage = row["ring"], int(row["sample"]), int(row["stage"])
        if ring not in stages:
            raise ModelError(f"{path}: unknown ring {ring!r}")
        if not (row["rise"] > 0 and row["fall"] > 0):
            raise ModelError(f"{path}: ring {ring} stage {stage}: a delay is not positive")
        delays = table.setdefault((ring, sample), {})
        if stage in delays:
            raise ModelError(f"{path}: ring {ring} stage {stage} twice in sample {sample}")
        delays[stage] = (row["rise"], row["fall"])
    for ring in stages:
        if not any(key[0] == ring for key in table):
            raise ModelError(f"{path}: no delays of ring {ring}")
    for (ring, sample), delays in table.items():
        if sorted(delays) != list(range(stages[ring])):
            raise ModelError(f"{path}: ring {ring} sample {sample} has stages {sorted(delays)[:3]}..., "
                             f"not 0 to {stages[ring] - 1}")
    return {key: [delays[stage] for stage in sorted(delays)] for key, delays in table.items()}


def period(delays):
    """T = sum over the stages of the rise and the fall delay: every stage switches both ways
    once in a period of an odd ring."""
    return sum(rise + fall for rise, fall in delays)


def frequency(delays):
    """f = 1 / (2 sum t_pd), with t_pd the mean of a stage's rise and fall delays."""
    t_pd = [(rise + fall) / 2 for rise, fall in delays]
    return 1 / (2 * sum(t_pd))


def count(f, cycles, phase):
    """Both edges of f/4 over `cycles` reference cycles, the divided wave at `phase` of its period
    (0 <= phase < 1/2) when the window opens: floor(f/4 T_w + phase) + floor(f/4 T_w + phase + 1/2)."""
    if not 0 <= phase < 0.5:
        raise ModelError(f"start phase {phase} outside [0, 1/2)")
    return measure.count(f, cycles * T_REF, DIVIDE, phase)


def relative_sigma(samples):
    """sigma_T / T of a ring from per-stage delays of seeded mismatch samples, each a list of
    (rise, fall): the variances of the stages' shares of the period, summed as independent. A slow
    edge also lengthens the next stage's delay, but with delays taken from mid-swing to mid-swing
    the covariances of all the stage pairs largely cancel, while the nearest neighbours' alone do
    not; the whole-ring sums of the samples show both."""
    samples = list(samples)
    if len(samples) < 3:
        raise ModelError(f"{len(samples)} mismatch samples: at least 3 are needed")
    if len({len(sample) for sample in samples}) != 1:
        raise ModelError("mismatch samples of different stage counts")
    shares = [[rise + fall for rise, fall in sample] for sample in samples]
    by_stage = list(zip(*shares))
    variance = sum(statistics.variance(stage) for stage in by_stage)
    return math.sqrt(variance) / sum(statistics.fmean(stage) for stage in by_stage)


def ratio_sigma(sigma_n, sigma_p):
    """sigma(R)/R of two rings that mismatch independently."""
    return math.hypot(sigma_n, sigma_p)


def edge_jitter(noise_psd, current, delay):
    """sigma_t of one edge: the noise charge of the driving device over the edge, over the current
    that moves the node. noise_psd is the one-sided current noise density (A^2/Hz) with the
    output held at mid-supply, current the drive there, delay the edge's delay."""
    if not (noise_psd >= 0 and current > 0 and delay > 0):
        raise ModelError("edge jitter needs a noise density >= 0 and a positive current and delay")
    return math.sqrt(noise_psd * delay / 2) / current


def period_jitter(edge_sigmas):
    """sigma_T of a period: independent edge jitter of every stage, rising and falling."""
    return math.sqrt(sum(sigma ** 2 for sigma in edge_sigmas))


def read_noise(path):
    """{(ring, cell, edge): (density, current)} from a table of each stage cell held at
    mid-supply: its one-sided current noise density (A^2/Hz) and its drive (A)."""
    noise = {}
    for row in read_table(path, NOISE_COLUMNS):
        key = (row["ring"], row["cell"], row["edge"])
        if key in noise or row["edge"] not in ("rise", "fall") or row["cell"] not in ("nand", "inverter"):
            raise ModelError(f"{path}: {' '.join(key)} twice or unknown")
        noise[key] = (row["density"], row["current"])
    return noise


def ring_jitter(ring, delays, noise):
    """Period jitter sigma_T of a ring from the edge jitter of its stages, stage 0 the NAND:
    an estimate, since ngspice has no periodic noise analysis."""
    sigmas = []
    for stage, (rise, fall) in enumerate(delays):
        cell = "nand" if stage == 0 else "inverter"
        for edge, delay in (("rise", rise), ("fall", fall)):
            if (ring, cell, edge) not in noise:
                raise ModelError(f"no noise of ring {ring}'s {cell} on its {edge}")
            sigmas.append(edge_jitter(*noise[(ring, cell, edge)], delay))
    return period_jitter(sigmas)


def evaluate(folder, stages):
    """The model at one point from the tables in folder (delays.csv, mismatch.csv, noise.csv):
    every ring's frequency and jitter estimate, R, and sigma/mean of f_N, f_P and R."""
    folder = Path(folder)
    delays = read_delays(folder / "delays.csv", stages)
    samples = read_delays(folder / "mismatch.csv", {ring: stages[ring] for ring in ("n", "p")})
    noise = read_noise(folder / "noise.csv")
    figures = {f"f_{ring}": frequency(delays[(ring, 0)]) for ring in stages}
    figures["r"] = ratio(figures["f_n"], figures["f_p"])
    for ring in ("n", "p"):
        figures[f"sigma_{ring}"] = relative_sigma(table for (name, _), table in samples.items() if name == ring)
    figures["sigma_r"] = ratio_sigma(figures["sigma_n"], figures["sigma_p"])
    for ring in stages:
        figures[f"jitter_{ring}"] = ring_jitter(ring, delays[(ring, 0)], noise)
    return figures


def read_thresholds(path, mode):
    """{thr_lo, thr_hi, win_w}: the shared skew thresholds (Q2.10) and the mode's weighted window."""
    try:
        found = read_header(path)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    keys = {"thr_lo": "THR_LO", "thr_hi": "THR_HI", "win_w": f"{mode.upper()}_WIN_W"}
    missing = [name for name in keys.values() if name not in found]
    if missing:
        raise ModelError(f"{path}: lacks SKEWRING_{', SKEWRING_'.join(missing)}")
    return {key: found[name] for key, name in keys.items()}


def mismatched(f_n, f_p, sigma_n, sigma_p, direction, k=3.0):
    """f_N and f_P at k sigma of mismatch that moves R up (direction +1) or down (-1): the most
    likely pair of ring shifts that moves R by k sigma(R)."""
    sigma_r = ratio_sigma(sigma_n, sigma_p)
    if sigma_r == 0:
        return f_n, f_p
    return (f_n * (1 + direction * k * sigma_n ** 2 / sigma_r),
            f_p * (1 - direction * k * sigma_p ** 2 / sigma_r))


def hurting_direction(process, r, thr_lo, thr_hi):
    """The way mismatch must move R to reach the class's nearer threshold: sf and fs toward tt,
    tt toward whichever of thr_lo and thr_hi lies nearer on a log scale."""
    expected = SKEW_CLASS[process]
    if expected == SF:
        return +1
    if expected == FS:
        return -1
    return -1 if r / (thr_lo / 1024) < (thr_hi / 1024) / r else +1


def skew_wrong(process, f_n, f_p, cycles, thr_lo, thr_hi):
    """True when some start phase of either ring, with -1, 0 or +1 on each of the four counters
    (rising and falling of each ring), gives a skew code other than the process's class."""
    def counts(f):
        return {rising + falling + d_rise + d_fall for rising, falling in counts_over_phase(f, cycles * T_REF)
                for d_rise, d_fall in itertools.product((-1, 0, 1), repeat=2)}
    expected = SKEW_CLASS[process]
    return any(skew_code(n, p, thr_lo, thr_hi) != expected for n in counts(f_n) for p in counts(f_p))


def class_error(point, thresholds, k=3.0):
    """A point (process, f_n, f_p, sigma_n, sigma_p) read wrong at k sigma of mismatch toward the
    nearer threshold, at the thresholds' window."""
    thr_lo, thr_hi = thresholds["thr_lo"], thresholds["thr_hi"]
    r = ratio(point["f_n"], point["f_p"])
    direction = hurting_direction(point["process"], r, thr_lo, thr_hi)
    f_n, f_p = mismatched(point["f_n"], point["f_p"], point["sigma_n"], point["sigma_p"], direction, k)
    return skew_wrong(point["process"], f_n, f_p, thresholds["win_w"], thr_lo, thr_hi)
