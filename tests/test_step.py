import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import step  # noqa: E402
from model.measure import MeasureError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "step"
VDD = 1.8
RISE, FALL, SETTLE = 100e-9, 1100e-9, 40e-9


def trapezoid(phase, edge_periods):
    """A wave of unit period in phase: rises at whole periods, falls at half periods."""
    fraction = phase % 1.0
    return VDD * numpy.where(fraction < 0.5, numpy.minimum(1.0, fraction / edge_periods),
                             numpy.maximum(0.0, 1.0 - (fraction - 0.5) / edge_periods))


def tap(time, before, inside, after, edge=50e-12):
    """A ring's tap at one frequency until the window opens, another in it, a third after the
    enable falls, with no jump of phase."""
    frequency = numpy.where(time < RISE + SETTLE, before, numpy.where(time < FALL, inside, after))
    phase = numpy.concatenate(([0.0], numpy.cumsum(frequency[:-1] * numpy.diff(time)))) + 0.25
    return trapezoid(phase, edge * inside)


def enable(time, rise=RISE, fall=FALL):
    return VDD * numpy.clip((time - rise) / 100e-12, 0, 1) * numpy.clip((fall + 100e-12 - time) / 100e-12, 0, 1)


def write(path, time, *vectors):
    numpy.savetxt(path, numpy.column_stack([time, *vectors]), fmt="%.10e")
    return path


def test_known_frequency_over_the_window(tmp_path):
    time = numpy.arange(0, 1300e-9, 10e-12)
    en = enable(time)
    path = write(tmp_path / "taps.txt", time, en, en, en, tap(time, 200e6, 333.3e6, 500e6), en, en)
    t, waves = step.read_waves(path, 6)
    found = step.window_frequency(t, waves[3], waves[0], VDD / 2, SETTLE)
    assert found == pytest.approx(333.3e6, rel=1e-4)


def test_wrong_window_edge_or_factor_is_caught(tmp_path):
    # the wave runs at 200 MHz before the window and 500 MHz after it, so a window without the
    # settle time, one taken after the enable's fall, or both edges counted each read wrong
    time = numpy.arange(0, 1300e-9, 10e-12)
    en, ring = enable(time), tap(time, 200e6, 333.3e6, 500e6)
    assert step.window_frequency(time, ring, en, VDD / 2, SETTLE) == pytest.approx(333.3e6, rel=1e-4)
    assert step.window_frequency(time, ring, en, VDD / 2, 0.0) < 333.3e6 * 0.99
    both = numpy.sort(numpy.concatenate([step.crossings(time, ring, VDD / 2),
                                         step.crossings(time, ring, VDD / 2, rising=False)]))
    both = both[(both >= RISE + SETTLE) & (both < FALL)]
    assert (len(both) - 1) / (both[-1] - both[0]) == pytest.approx(2 * 333.3e6, rel=1e-2)
    # an enable read upside down rises at the fall and never falls after
    with pytest.raises(MeasureError):
        step.window_frequency(time, ring, VDD - en, VDD / 2, SETTLE)


def test_noise_on_an_edge_counts_once():
    time = numpy.array([0, 1, 2, 3, 4, 5, 6, 7], float) * 1e-9
    volts = numpy.array([0, 0.95, 0.85, 0.95, 1.8, 0.0, 1.8, 1.8])
    assert list(step.crossings(time, volts, 0.9)) == pytest.approx([0.947368e-9, 5.5e-9], rel=1e-5)


def test_missing_or_garbled_input_raises(tmp_path):
    with pytest.raises(MeasureError):
        step.read_waves(tmp_path / "none.txt", 6)
    with pytest.raises(MeasureError):
        step.read_waves(CASES / "garbled_taps.txt", 6)
    with pytest.raises(MeasureError):
        step.read_waves(CASES / "short_row_taps.txt", 6)
    with pytest.raises(MeasureError):
        step.read_waves(write(tmp_path / "six.txt", numpy.arange(4.0), *[numpy.zeros(4)] * 5), 6)


def test_a_window_that_cannot_be_read_raises():
    time = numpy.arange(0, 1300e-9, 10e-12)
    ring, en = tap(time, 333.3e6, 333.3e6, 333.3e6), enable(time)
    # an enable that never rises, one that never falls, one that rises twice, a stopped ring
    with pytest.raises(MeasureError):
        step.window_frequency(time, ring, 0 * time, VDD / 2, SETTLE)
    with pytest.raises(MeasureError):
        step.window_frequency(time, ring, enable(time, fall=2e-6), VDD / 2, SETTLE)
    with pytest.raises(MeasureError):
        step.window_frequency(time, ring, numpy.maximum(en, enable(time, 1150e-9, 1200e-9)), VDD / 2, SETTLE)
    with pytest.raises(MeasureError):
        step.window_frequency(time, VDD + 0 * time, en, VDD / 2, SETTLE)


def test_margins_relative_to_the_nearest_threshold():
    thresholds = {"THR_LO": 1024, "THR_HI": 2048, "WIN_B": 100, "THR_SLOW": 40, "THR_FAST": 60}
    rows = [{"process": "sf", "vdd": 1.89, "temp": 85.0, "r": 1.05, "f_b": 1e9},
            {"process": "tt", "vdd": 1.80, "temp": 27.0, "r": 1.5, "f_b": 210e6},
            # a cross point is no system point
            {"process": "fs", "vdd": 1.71, "temp": 85.0, "r": 2.01, "f_b": 1e9}]
    margin, row = step.least_skew_margin(rows, thresholds)
    assert margin == pytest.approx(0.05) and row["process"] == "sf"
    # thresholds at 2 * 40 / (100 * 4 ns) = 200 MHz and 300 MHz
    margin, row = step.least_speed_margin(rows, thresholds)
    assert margin == pytest.approx(0.05) and row["process"] == "tt"
