"""Tests of the logic bench's table: the grid and header readers and the counts and codes it expects."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

BASE = {"tt": (400e6, 390e6, 350e6), "ss": (330e6, 320e6, 290e6), "ff": (490e6, 480e6, 420e6),
        "sf": (380e6, 420e6, 345e6), "fs": (430e6, 350e6, 345e6)}
POINTS = [(1.80, 27.0, 1.00), (1.71, -20.0, 0.92), (1.89, 85.0, 1.05), (1.71, 85.0, 0.90), (1.89, -20.0, 1.10)]
HEADER = "process,vdd,temp,f_n,f_p,f_b,r,sigma_r,jitter_n,jitter_p,jitter_b"


def rows():
    lines = []
    for process, (f_n, f_p, f_b) in BASE.items():
        for vdd, temp, scale in POINTS:
            lines.append(f"{process},{vdd},{temp},{f_n * scale:.7e},{f_p * scale:.7e},{f_b * scale:.7e},"
                         f"{f_n / f_p:.7f},0.003,2e-12,3e-12,4e-12")
    return lines


def write(path, header=HEADER, lines=None):
    path.write_text("# synthetic\n" + header + "\n" + "\n".join(rows() if lines is None else lines) + "\n")
    return path


def pins(**change):
    values = {"thr_lo": 1000, "thr_hi": 1100, "r_min": 900, "r_max": 1700}
    for mode, scale in (("fast", 1), ("production", 30)):
        values.update({f"{mode}_win_w": 100 * scale, f"{mode}_win_b": 50 * scale, f"{mode}_thr_slow": 40 * scale,
                       f"{mode}_thr_fast": 45 * scale, f"{mode}_cnt_min_w": 60 * scale, f"{mode}_cnt_max_w": 300 * scale,
                       f"{mode}_cnt_min_b": 20 * scale, f"{mode}_cnt_max_b": 90 * scale,
                       f"{mode}_balance_min": 150, f"{mode}_balance_max": 260})
    values.update(change)
    return values


def write_pins(path, values):
    narrow = ("thr_lo", "thr_hi", "r_min", "r_max", "balance_min", "balance_max")
    widths = {name: 12 if name.endswith(narrow) else 16 for name in values}
    path.write_text("`ifndef SKEWRING_THRESHOLDS_SVH\n`define SKEWRING_THRESHOLDS_SVH\n"
                    + "".join(f"`define SKEWRING_{name.upper()} {widths[name]}'d{value}\n" for name, value in values.items())
                    + "`endif\n")
    return path


def test_grid_columns_are_taken_by_name(tmp_path):
    # the same table with its columns in another order reads the same
    plain = logic.read_grid(write(tmp_path / "a.csv"))
    order = HEADER.split(",")
    shuffled = order[::-1]
    lines = [",".join(dict(zip(order, line.split(",")))[name] for name in shuffled) for line in rows()]
    reordered = logic.read_grid(write(tmp_path / "b.csv", ",".join(shuffled), lines))
    assert reordered == plain
    assert len(plain) == 25
    assert plain[0]["jitter_p"] == 3e-12 and plain[0]["f_b"] == pytest.approx(350e6)


def test_missing_grid_and_missing_column_fail(tmp_path):
    with pytest.raises(logic.BenchError, match="no grid table"):
        logic.read_grid(tmp_path / "none.csv")
    header = HEADER.replace(",jitter_b", "")
    lines = [line.rsplit(",", 1)[0] for line in rows()]
    with pytest.raises(logic.BenchError, match="no column jitter_b"):
        logic.read_grid(write(tmp_path / "short.csv", header, lines))


@pytest.mark.parametrize("garble, match", [
    (lambda line: line.replace("2e-12", "2e-12x"), "jitter_n is not a number"),
    (lambda line: line.replace("2e-12", "2.0"), "not a period jitter in seconds"),
    (lambda line: line.replace("3e-12", "nan"), "jitter_p is not finite"),
    (lambda line: line + ",1", "12 fields"),
    (lambda line: "typ" + line[2:], "unknown process"),
])
def test_garbled_grid_rows_fail(tmp_path, garble, match):
    lines = rows()
    lines[7] = garble(lines[7])
    with pytest.raises(logic.BenchError, match=match):
        logic.read_grid(write(tmp_path / "garbled.csv", lines=lines))


def test_swapped_frequency_columns_fail(tmp_path):
    # r no longer agrees with f_n / f_p
    header = HEADER.replace("f_n,f_p", "f_p,f_n")
    with pytest.raises(logic.BenchError, match="is not f_n / f_p"):
        logic.read_grid(write(tmp_path / "swapped.csv", header))


def test_grid_needs_every_point_once(tmp_path):
    lines = rows()
    with pytest.raises(logic.BenchError, match="listed twice"):
        logic.read_grid(write(tmp_path / "twice.csv", lines=lines + lines[:1]))
    with pytest.raises(logic.BenchError, match="ss has 4 points"):
        logic.read_grid(write(tmp_path / "short.csv", lines=lines[:6] + lines[7:]))


def test_threshold_header_is_read_for_both_modes(tmp_path):
    read = logic.read_pins(write_pins(tmp_path / "t.svh", pins()))
    assert read["fast"]["win_w"] == 100 and read["production"]["win_w"] == 3000
    assert read["fast"]["thr_lo"] == read["production"]["thr_lo"] == 1000


def test_missing_and_garbled_threshold_header_fail(tmp_path):
    with pytest.raises(logic.BenchError, match="no threshold header"):
        logic.read_pins(tmp_path / "none.svh")
    values = pins()
    del values["production_cnt_max_b"]
    with pytest.raises(logic.BenchError, match="SKEWRING_PRODUCTION_CNT_MAX_B"):
        logic.read_pins(write_pins(tmp_path / "short.svh", values))
    path = write_pins(tmp_path / "garbled.svh", pins())
    path.write_text(path.read_text().replace("16'd100\n", "16'd1OO\n"))
    with pytest.raises(logic.BenchError, match="unreadable define"):
        logic.read_pins(path)


def test_count_range_at_a_known_frequency():
    # 400 MHz over 100 cycles of 4 ns: DIV has exactly 40 periods, 80 edges, at every start phase
    assert logic.count_range(400e6, 100, 0.0) == (79, 81)
    # 41.25 periods: 82 or 83 edges as the start phase moves
    assert logic.count_range(412.5e6, 100, 0.0) == (81, 84)
    # a period jitter of 20 ps gathers to about 0.25 ns over 80 edges, far under a half period of 5 ns
    assert logic.count_range(400e6, 100, 20e-12) == (79, 81)
    # 200 ps gathers to 2.53 ns: four sigma is two half periods more each side
    assert logic.count_range(400e6, 100, 200e-12) == (77, 83)


def test_speed_mask_from_the_process_at_nominal_and_from_the_counts_elsewhere():
    mode = {"thr_slow": 40, "thr_fast": 45}
    nominal = {"process": "ss", "vdd": 1.80, "temp": 27.0}
    assert logic.speed_mask(nominal, mode, 50, 52) == 1 << 1
    away = {"process": "ss", "vdd": 1.89, "temp": 85.0}
    assert logic.speed_mask(away, mode, 41, 44) == 1 << 2
    # counts that straddle a threshold allow both classes, in either direction
    assert logic.speed_mask(away, mode, 39, 41) == (1 << 1) | (1 << 2)
    assert logic.speed_mask(away, mode, 45, 47) == (1 << 2) | (1 << 3)


def test_start_phases_are_distinct_within_half_a_period():
    for count in (2, 8):
        phases = [logic.start_phase(index, count) for index in range(count)]
        assert len({round(phase % 0.5, 9) for phase in phases}) == count
        assert any(phase < 0.5 for phase in phases) and any(phase >= 0.5 for phase in phases)


def test_table_lines_carry_the_model_classes(tmp_path):
    grid = logic.read_grid(write(tmp_path / "g.csv"))
    lines = logic.cases(grid, logic.read_pins(write_pins(tmp_path / "t.svh", pins())))
    assert len(lines) == 25 * (logic.PHASES["fast"] + logic.PHASES["production"])
    fields = lines[0].split()
    assert len(fields) == 21
    # tt at 1.80 V 27 C in the fast mode: skew 2, speed 2, the count of 400 MHz over 100 cycles
    assert fields[:3] == ["0", "tt_1.80V_27C", "0"]
    assert fields[11:13] == ["2", "2"]
    assert [int(value) for value in fields[14:16]] == [79, 81]
    # the ring's period jitter scaled to a half period of DIV, in ns
    assert float(fields[6]) == pytest.approx(2 ** 0.5 * 2e-3)
    sf = next(line.split() for line in lines if line.split()[1].startswith("sf_"))
    assert sf[11] == "1"
