"""Tests of the measurement, count and classification code (model/measure.py)."""

import math
from pathlib import Path

import pytest

from model import measure

CASES = Path(__file__).parent / "cases"


def square(frequency, stop, vdd=1.8, step=10e-12, edge=50e-12, delay=0.3e-9):
    """A trapezoid wave sampled every step: rises at delay + k/frequency."""
    period, time, volts, t = 1 / frequency, [], [], 0.0
    while t <= stop:
        phase = (t - delay) % period if t >= delay else period / 2 + (t - delay) % period
        volts.append(vdd * min(1.0, phase / edge) if phase < period / 2 else vdd * max(0.0, 1 - (phase - period / 2) / edge))
        time.append(t)
        t += step
    return time, volts


def write(path, time, *vectors):
    path.write_text("".join(" ".join(f"{t:.15e} {v[i]:.15e}" for v in vectors) + "\n" for i, t in enumerate(time)))
    return path


def test_known_square_wave_frequency_and_count(tmp_path):
    time, volts = square(100e6, 1.05e-6)
    path = write(tmp_path / "sq.txt", time, volts)
    t, (v,) = measure.read_wrdata(path)
    assert measure.frequency(t, v, 0.9, settle=1e-9) == pytest.approx(100e6, rel=1e-4)
    # Rising edges at 0.3 ns + k * 10 ns: 100 of them lie in [1 ns, 1001 ns).
    assert measure.count_edges(t, v, 0.9, 1e-9, 1001e-9) == 100


def test_count_takes_both_edges_of_the_divided_ring():
    # 400 MHz / 4 over 1 us: 100 rising and 100 falling edges; one edge alone would give 100
    assert measure.count(400e6, 1e-6) == 200
    assert measure.edge_counts(400e6, 1e-6) == (100, 100)
    assert measure.count(100e6, 1e-6, divide=1) == 200
    # 100.3 periods: the plan's floor(x + phase) + floor(x + phase + 1/2)
    assert measure.edge_counts(401.2e6, 1e-6, phase=0.3) == (100, 101)
    assert measure.count(401.2e6, 1e-6, phase=0.3) == math.floor(100.3 + 0.3) + math.floor(100.3 + 0.3 + 0.5)
    # falling edge first: the roles swap, so a swapped edge shows
    assert measure.edge_counts(401.2e6, 1e-6, phase=0.8) == (101, 100)
    assert measure.counts_over_phase(401.2e6, 1e-6) == [(100, 100), (100, 101), (101, 100)]


def test_count_matches_the_edges_of_a_divided_wave():
    # DIV at 100.3 MHz (a 401.2 MHz ring); crossings of 0.9 V lie 25 ps into each 50 ps edge
    f_div, delay = 100.3e6, 0.3e-9
    time, volts = square(f_div, 1.3e-6, delay=delay)
    inverted = [1.8 - v for v in volts]
    window = 1e-6
    for start in (1.0e-9, 3.1e-9, 5.7e-9, 8.2e-9, 9.6e-9):
        rising = measure.count_edges(time, volts, 0.9, start, start + window)
        falling = measure.count_edges(time, inverted, 0.9, start, start + window)
        phase = ((start - delay - 25e-12) * f_div) % 1.0
        assert measure.edge_counts(4 * f_div, window, phase=phase) == (rising, falling)
        assert measure.count(4 * f_div, window, phase=phase) == rising + falling


def test_falling_edges_are_not_counted():
    time, volts = square(50e6, 0.5e-6)
    inverted = [1.8 - v for v in volts]
    rising = measure.rising_edges(time, volts, 0.9)
    falling_as_rising = measure.rising_edges(time, inverted, 0.9)
    assert len(rising) == pytest.approx(len(falling_as_rising), abs=1)
    # The inverted wave crosses half a period later: a swapped edge shows as a 10 ns shift.
    assert falling_as_rising[0] - rising[0] == pytest.approx(10e-9, rel=1e-3)


def test_unequal_rings_in_both_orders(tmp_path):
    time, fast = square(200e6, 0.3e-6)
    _, slow = square(125e6, 0.3e-6)
    t, (a, b) = measure.read_wrdata(write(tmp_path / "two.txt", time, fast, slow))
    f_a, f_b = measure.frequency(t, a, 0.9, 2e-9), measure.frequency(t, b, 0.9, 2e-9)
    assert measure.ratio(f_a, f_b) == pytest.approx(1.6, rel=1e-4)
    assert measure.ratio(f_b, f_a) == pytest.approx(0.625, rel=1e-4)
    assert measure.skew_class(measure.ratio(f_a, f_b), 0.9, 1.1) == measure.FS
    assert measure.skew_class(measure.ratio(f_b, f_a), 0.9, 1.1) == measure.SF
    assert measure.skew_class(1.0, 0.9, 1.1) == measure.TT


def test_integer_compare_matches_the_logic():
    # thr_lo = 0.9 (922/1024), thr_hi = 1.1 (1126/1024)
    assert measure.skew_code(150, 200, 922, 1126) == measure.SF
    assert measure.skew_code(200, 150, 922, 1126) == measure.FS
    assert measure.skew_code(200, 200, 922, 1126) == measure.TT
    # Exactly on a threshold is tt, as in the logic (strict compares).
    assert measure.skew_code(922, 1024, 922, 1126) == measure.TT
    assert measure.speed_code(30, 40, 60) == measure.SLOW
    assert measure.speed_code(70, 40, 60) == measure.FAST
    assert measure.speed_code(50, 40, 60) == measure.TYPICAL


def test_garbled_waveform_raises():
    with pytest.raises(measure.MeasureError, match="not a row of numbers"):
        measure.read_wrdata(CASES / "garbled_wave.txt")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_wrdata(CASES / "short_row_wave.txt")


def test_missing_waveform_raises(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such waveform"):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_a_stopped_ring_raises():
    time = [i * 1e-11 for i in range(1000)]
    with pytest.raises(measure.MeasureError, match="does not run"):
        measure.frequency(time, [1.8] * 1000, 0.9)


def test_bad_inputs_raise():
    with pytest.raises(measure.MeasureError):
        measure.ratio(0.0, 1e9)
    with pytest.raises(measure.MeasureError):
        measure.skew_class(1.0, 1.1, 0.9)


def test_corner_mapping_dr1():
    # The project's sf (slow NMOS, fast PMOS) is the kit's section "fs", and the reverse.
    assert measure.kit_section("sf") == "fs"
    assert measure.kit_section("fs") == "sf"
    assert [measure.kit_section(p) for p in ("tt", "ss", "ff")] == ["tt", "ss", "ff"]
    with pytest.raises(measure.MeasureError):
        measure.kit_section("nokit")
    assert measure.SKEW_CLASS["sf"] == measure.SF and measure.SKEW_CLASS["fs"] == measure.FS
    assert math.isclose(measure.count(1e9, 0), 0)
