import math

import pytest

from model import datasheet

PINS = {"THR_LO": 1185, "THR_HI": 1392}


def row(process, r, sigma=0.003):
    return {"process": process, "vdd": 1.8, "temp": 27.0, "r": r, "sigma_r": sigma}


def test_margin_to_the_nearer_threshold():
    # tt at R 1.20 lies 3.7 % above thr_lo and 13.3 % below thr_hi
    margin, _ = datasheet.class_margins([row("tt", 1.20)], PINS)[0]
    assert margin == pytest.approx(math.log(1.20 / (1185 / 1024)) / 0.003)


def test_smallest_margin_first_in_both_orders():
    near, far = row("sf", 1.14), row("fs", 1.60)
    for grid in ([near, far], [far, near]):
        margins = datasheet.class_margins(grid, PINS)
        assert margins[0][1] is near
        assert margins[0][0] < margins[1][0]


def test_least_counts_both_edges():
    # 250 MHz for 400 reference cycles of 4 ns: 100 DIV periods, so 200 edges at every phase
    grid = [{"f_n": 250e6, "f_p": 250e6, "f_b": 500e6}]
    pins = {"FAST_WIN_W": 400, "FAST_WIN_B": 100}
    assert datasheet.least_counts(grid, pins, "FAST") == (200, 100)


def test_missing_and_garbled_inputs(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "none.csv")
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value,unit,netlist\nactive_power,tt,lots,mW,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(garbled)
    header = tmp_path / "thresholds.svh"
    header.write_text("`define SKEWRING_WIN_W 16'd328\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_header(header)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figure({}, "active_power")
