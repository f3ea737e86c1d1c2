"""Tests of the first-cut threshold script (model/thresholds.py) on synthetic grids."""

import math

import pytest

from model import thresholds

# R and f at 1.80 V 27 C for each process; the other supply-temperature points scale f alike.
BASE = {"tt": (400e6, 390e6, 350e6), "ss": (330e6, 320e6, 290e6), "ff": (490e6, 480e6, 420e6),
        "sf": (380e6, 420e6, 345e6), "fs": (430e6, 350e6, 345e6)}
POINTS = [(1.80, 27.0, 1.00), (1.71, -20.0, 0.92), (1.89, 85.0, 1.05), (1.71, 85.0, 0.90), (1.89, -20.0, 1.10)]


def grid(change=None):
    rows = []
    for process, (f_n, f_p, f_b) in BASE.items():
        for vdd, temp, scale in POINTS:
            row = {"process": process, "vdd": vdd, "temp": temp, "f_n": f_n * scale, "f_p": f_p * scale, "f_b": f_b * scale}
            if change:
                change(row)
            row["r"] = row["f_n"] / row["f_p"]
            rows.append(row)
    return rows


def write(path, rows):
    path.write_text("# synthetic\nprocess,vdd,temp,f_n,f_p,f_b,r\n"
                    + "".join(f"{r['process']},{r['vdd']},{r['temp']},{r['f_n']},{r['f_p']},{r['f_b']},{r['r']}\n" for r in rows))
    return path


def test_thresholds_sit_between_the_classes(tmp_path):
    chosen = thresholds.choose(grid())
    r_sf, r_fs = 380 / 420, 430 / 350
    tt_low, tt_high = min(400 / 390, 330 / 320, 490 / 480), max(400 / 390, 330 / 320, 490 / 480)
    assert r_sf < chosen["thr_lo"] / 1024 < tt_low <= tt_high < chosen["thr_hi"] / 1024 < r_fs
    assert chosen["thr_lo"] == round(1024 * math.sqrt(r_sf * tt_low))
    assert chosen["thr_hi"] == round(1024 * math.sqrt(tt_high * r_fs))
    # Windows give at least 150 and 45 counts at the slowest point (f_P of ss at 0.90).
    assert math.floor(320e6 * 0.90 / 4 * chosen["win_w"] * 4e-9) >= 150
    assert math.floor(290e6 * 0.90 / 4 * chosen["win_b"] * 4e-9) >= 45
    assert thresholds.misclassified(grid(), chosen) == []
    out = tmp_path / "t.svh"
    assert thresholds.main([str(write(tmp_path / "g.csv", grid())), "--out", str(out)]) == 0
    assert f"`define SKEWRING_THR_LO 12'd{chosen['thr_lo']}" in out.read_text()


def test_a_point_that_crosses_a_threshold_fails(tmp_path):
    def ff_hot_reads_fs(row):
        if row["process"] == "ff" and row["temp"] == 85.0 and row["vdd"] == 1.71:
            row["f_n"] *= 1.19
    out = tmp_path / "t.svh"
    assert thresholds.main([str(write(tmp_path / "g.csv", grid(ff_hot_reads_fs))), "--out", str(out)]) == 1
    assert not out.exists()


def test_missing_or_garbled_grid_fails(tmp_path):
    with pytest.raises(SystemExit):
        thresholds.read_grid(tmp_path / "absent.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("process,vdd,temp,f_n,f_p,f_b,r\ntt,1.8,27,x,1,1,1\n")
    with pytest.raises(SystemExit):
        thresholds.read_grid(bad)
