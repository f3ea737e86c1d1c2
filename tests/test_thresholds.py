"""Tests of model/thresholds.py on synthetic grids."""

import math
import sys
from pathlib import Path

import pytest

from model import thresholds

ROOT = Path(__file__).resolve().parent.parent

# f_N, f_P, f_B at 1.80 V 27 C for each process; the other supply-temperature points scale f alike
BASE = {"tt": (400e6, 390e6, 350e6), "ss": (330e6, 320e6, 290e6), "ff": (490e6, 480e6, 420e6),
        "sf": (380e6, 420e6, 345e6), "fs": (430e6, 350e6, 345e6)}
POINTS = [(1.80, 27.0, 1.00), (1.71, -20.0, 0.92), (1.89, 85.0, 1.05), (1.71, 85.0, 0.90), (1.89, -20.0, 1.10)]
T_REF = 4e-9
# mismatch sigma/mean of each weighted ring, and the model's error where transistors were run
SIGMA_N, SIGMA_P, ERROR_PCT = 0.003, 0.001, 0.05
COLUMNS = ["process", "vdd", "temp", "f_n", "f_p", "f_b", "r", "sigma_n", "sigma_p", "r_error_pct"]


def grid(change=None):
    rows = []
    for process, (f_n, f_p, f_b) in BASE.items():
        for vdd, temp, scale in POINTS:
            row = {"process": process, "vdd": vdd, "temp": temp, "f_n": f_n * scale, "f_p": f_p * scale, "f_b": f_b * scale,
                   "sigma_n": SIGMA_N, "sigma_p": SIGMA_P, "r_error_pct": ERROR_PCT if scale in (1.00, 0.92, 1.05) else None}
            if change:
                change(row)
            row["r"] = row["f_n"] / row["f_p"]
            rows.append(row)
    return rows


def write(path, rows, columns=COLUMNS):
    def text(value):
        return "" if value is None else str(value)
    path.write_text("# synthetic\n" + ",".join(columns) + "\n"
                    + "".join(",".join(text(row[key]) for key in columns) + "\n" for row in rows))
    return path


def test_shared_thresholds_sit_between_the_classes():
    shared = thresholds.choose_shared(grid())
    r_sf, r_fs = 380 / 420, 430 / 350
    tt_low, tt_high = min(400 / 390, 330 / 320, 490 / 480), max(400 / 390, 330 / 320, 490 / 480)
    assert r_sf < shared["thr_lo"] / 1024 < tt_low <= tt_high < shared["thr_hi"] / 1024 < r_fs
    assert shared["thr_lo"] == round(1024 * math.sqrt(r_sf * tt_low))
    assert shared["thr_hi"] == round(1024 * math.sqrt(tt_high * r_fs))
    # the span of R over the grid, 10 % wider each side, in Q2.10
    assert shared["r_min"] == math.floor(1024 * 0.9 * r_sf)
    assert shared["r_max"] == math.ceil(1024 * 1.1 * r_fs)


def test_windows_count_both_edges():
    chosen = thresholds.choose(grid())
    slowest_weighted, slowest_balanced = 320e6 * 0.90, 290e6 * 0.90
    for mode, weighted, balanced in (("fast", 140, 36), ("production", 4096, 1024)):
        pins = chosen[mode]
        # both edges of f/4: f/2 counts a second at the worst start phase
        assert math.floor(slowest_weighted / 2 * pins["win_w"] * T_REF) >= weighted
        assert math.floor(slowest_balanced / 2 * pins["win_b"] * T_REF) >= balanced
        # and no longer than needed: one edge would need twice the window
        assert pins["win_w"] < 1.2 * weighted * 2 / (slowest_weighted * T_REF)
        assert pins["win_b"] < 1.2 * balanced * 2 / (slowest_balanced * T_REF)
        assert thresholds.failures(grid(), pins) == []
    assert chosen["production"]["win_w"] == math.ceil(4096 * 2 / (slowest_weighted * T_REF))


def test_speed_thresholds_and_bounds_belong_to_each_mode():
    rows = grid()
    for pins in thresholds.choose(rows).values():
        count = {p: f_b / 2 * pins["win_b"] * T_REF for p, (_, _, f_b) in BASE.items()}
        assert pins["thr_slow"] == round((count["ss"] + min(count[p] for p in ("tt", "sf", "fs"))) / 2)
        assert pins["thr_fast"] == round((max(count[p] for p in ("tt", "sf", "fs")) + count["ff"]) / 2)
        weighted = [c for row in rows for key in ("f_n", "f_p") for c in thresholds.sums(row[key], pins["win_w"])]
        balanced = [c for row in rows for c in thresholds.sums(row["f_b"], pins["win_b"])]
        assert pins["cnt_min_w"] == math.floor(0.85 * min(weighted))
        assert pins["cnt_max_w"] == math.ceil(1.15 * max(weighted))
        assert pins["cnt_min_b"] == math.floor(0.85 * min(balanced))
        assert pins["cnt_max_b"] == math.ceil(1.15 * max(balanced))
        # cnt_b / cnt_n in Q2.10, from the grid's span of f_B / f_N at the mode's windows, 20 % wider
        balance = [row["f_b"] / row["f_n"] * pins["win_b"] / pins["win_w"] for row in rows]
        assert pins["balance_min"] == math.floor(1024 * 0.8 * min(balance))
        assert pins["balance_max"] == math.ceil(1024 * 1.2 * max(balance))
    fast, production = thresholds.choose(rows).values()
    assert production["thr_slow"] > 20 * fast["thr_slow"]
    assert production["cnt_min_w"] > fast["cnt_max_w"]


def test_a_tight_class_gap_lengthens_the_window():
    def near_thr_lo(row):
        if row["process"] == "ss" and row["vdd"] == 1.71 and row["temp"] == 85.0:
            row["f_n"] = row["f_p"] * 0.947
    rows = grid(near_thr_lo)
    shared = thresholds.choose_shared(rows)
    pins, least = thresholds.choose_mode(rows, shared, thresholds.MODES["fast"])
    assert pins["win_w"] > least["win_w"]
    assert thresholds.failures(rows, pins) == []
    shorter = {**pins, **thresholds.pins_at(rows, least["win_w"], pins["win_b"])}
    assert {kind for kind, _ in thresholds.failures(rows, shorter)} == {"weighted"}


def test_a_point_that_crosses_a_threshold_fails(tmp_path):
    def ff_hot_reads_fs(row):
        if row["process"] == "ff" and row["temp"] == 85.0 and row["vdd"] == 1.71:
            row["f_n"] *= 1.19
    out = tmp_path / "t.svh"
    assert thresholds.main([str(write(tmp_path / "g.csv", grid(ff_hot_reads_fs))), "--out", str(out)]) == 1
    assert not out.exists()


def test_balanced_ring_at_half_or_double_rate_leaves_the_balance_bounds():
    rows = grid()
    for pins in thresholds.choose(rows).values():
        for row in rows:
            n_counts = thresholds.perturbed(thresholds.counts_over_phase(row["f_n"], pins["win_w"] * T_REF))
            for factor in (0.5, 2.0):
                b_pairs = thresholds.counts_over_phase(row["f_b"] * factor, pins["win_b"] * T_REF)
                for b in thresholds.perturbed(b_pairs):
                    assert all(1024 * b < pins["balance_min"] * n or 1024 * b > pins["balance_max"] * n
                               for n in n_counts)


def test_balance_bounds_tighter_than_the_grid_fail():
    pins = thresholds.choose(grid())["fast"]
    narrow = {**pins, "balance_min": pins["balance_min"] + 60}
    assert "balance" in {kind for kind, _ in thresholds.failures(grid(), narrow)}
    assert thresholds.failures(grid(), pins) == []


def test_rising_and_falling_counts_apart_fail(monkeypatch):
    pins = thresholds.choose(grid())["fast"]
    monkeypatch.setattr(thresholds, "counts_over_phase", lambda f, window: [(70, 73)])
    assert "edges" in {kind for kind, _ in thresholds.failures(grid(), pins)}


def test_header_holds_both_modes_and_check_compares_it(tmp_path):
    source = write(tmp_path / "g.csv", grid())
    out = tmp_path / "t.svh"
    assert thresholds.main([str(source), "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("// Generated by model/thresholds.py")
    chosen = thresholds.choose(grid())
    for mode in ("fast", "production"):
        for key in ("win_w", "win_b", "thr_slow", "thr_fast", "cnt_min_w", "cnt_max_w", "cnt_min_b", "cnt_max_b"):
            assert f"`define SKEWRING_{mode.upper()}_{key.upper()} 16'd{chosen[mode][key]}\n" in text
        for key in ("balance_min", "balance_max"):
            assert f"`define SKEWRING_{mode.upper()}_{key.upper()} 12'd{chosen[mode][key]}\n" in text
    for key in ("thr_lo", "thr_hi", "r_min", "r_max"):
        assert f"`define SKEWRING_{key.upper()} 12'd{chosen['fast'][key]}\n" in text
    assert thresholds.main([str(source), "--out", str(out), "--check"]) == 0
    out.write_text(text.replace("SKEWRING_FAST_WIN_W 16'd", "SKEWRING_FAST_WIN_W 16'd1"))
    assert thresholds.main([str(source), "--out", str(out), "--check"]) == 1


def test_missing_or_garbled_grid_fails(tmp_path):
    assert len(thresholds.read_grid(write(tmp_path / "whole.csv", grid()))) == 25
    with pytest.raises(SystemExit):
        thresholds.read_grid(tmp_path / "absent.csv")
    with pytest.raises(SystemExit):
        thresholds.read_grid(write(tmp_path / "no_sigma.csv", grid(), [key for key in COLUMNS if key != "sigma_p"]))
    with pytest.raises(SystemExit):
        thresholds.read_grid(write(tmp_path / "no_error.csv", grid(), COLUMNS[:-1]))
    unmeasured = grid()
    for row in unmeasured:
        row["r_error_pct"] = None
    with pytest.raises(SystemExit):
        thresholds.read_grid(write(tmp_path / "unmeasured.csv", unmeasured))
    with pytest.raises(SystemExit):
        thresholds.read_grid(write(tmp_path / "short_grid.csv", grid()[:-1]))
    with pytest.raises(SystemExit):
        thresholds.read_grid(write(tmp_path / "twice.csv", grid()[:-1] + grid()[:1]))
    bad = tmp_path / "bad.csv"
    bad.write_text("process,vdd,temp,f_n,f_p,f_b,r\ntt,1.8,27,x,1,1,1\n")
    with pytest.raises(SystemExit):
        thresholds.read_grid(bad)
    short = tmp_path / "short.csv"
    short.write_text("process,vdd,temp,f_n,f_p,f_b,r\ntt,1.8,27,1e8,1e8\n")
    with pytest.raises(SystemExit):
        thresholds.read_grid(short)


def test_benches_read_the_committed_fast_pins():
    sys.path.insert(0, str(ROOT / "benches"))
    import runs
    found = runs.committed_thresholds()
    fast = thresholds.choose(thresholds.read_grid(ROOT / "model/grid.csv"))["fast"]
    assert found == {key.upper(): value for key, value in fast.items()}
    assert {"BALANCE_MIN", "BALANCE_MAX"} <= set(found)


def test_every_single_misdivision_is_caught_and_a_wide_balance_band_misses_one():
    rows = grid()
    pins = thresholds.choose(rows)["fast"]
    assert thresholds.misdivisions_missed(rows, pins) == []
    wide = {**pins, "balance_min": 1, "balance_max": 4095}
    missed = thresholds.misdivisions_missed(rows, wide)
    assert missed and all("f_b at" in line for line in missed)


def near_threshold(rows, factor):
    """Moves the sf point at 1.71 V 85 C to `factor` times thr_lo of the unmoved grid."""
    shared = thresholds.choose_shared(grid())
    for row in rows:
        if row["process"] == "sf" and (row["vdd"], row["temp"]) == (1.71, 85.0):
            row["f_n"] = row["f_p"] * shared["thr_lo"] / 1024 * factor
            row["r"] = row["f_n"] / row["f_p"]
    return rows


def test_the_model_error_moves_r_toward_the_nearer_threshold():
    rows = near_threshold(grid(), 0.994)
    pins = {**thresholds.choose_shared(grid()), **thresholds.pins_at(rows, 6000, 2000)}
    assert thresholds.failures(rows, pins, error=0.0) == []
    wrong = thresholds.failures(rows, pins, error=0.01)
    assert [kind for kind, _ in wrong] == ["weighted"] and "sf 1.71 V 85 C" in wrong[0][1]
    assert thresholds.model_error(grid()) == pytest.approx(ERROR_PCT / 100)


def test_production_mode_stands_three_sigma_of_mismatch():
    rows = near_threshold(grid(), 0.99)
    pins = {**thresholds.choose_shared(grid()), **thresholds.pins_at(rows, 6000, 2000)}
    # 3 sigma of R is 3 * hypot(0.003, 0.001) = 0.95 %, past the 1 % left to thr_lo with the error
    assert thresholds.failures(rows, pins, error=0.0005, sigmas=0) == []
    assert [kind for kind, _ in thresholds.failures(rows, pins, error=0.0005, sigmas=3)] == ["weighted"]
    # mismatch in the direction that hurts: an sf point only up, toward thr_lo
    up = thresholds.variants(rows[0] | {"process": "sf"}, 0.0, 3)
    assert max(f_n / f_p for f_n, f_p in up) == pytest.approx(rows[0]["f_n"] / rows[0]["f_p"] * (1 + 3 * math.hypot(SIGMA_N, SIGMA_P)), rel=1e-4)
