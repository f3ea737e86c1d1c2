"""Tests of the model's equations (model/skewring_model.py)."""

import math

import pytest

from model import measure
from model import skewring_model as model

STAGES = {"n": 21, "p": 21, "b": 41}


def write_delays(path, rings, sample=0, change=None):
    """A delay table with every stage of each ring at rise 60 ps, fall 40 ps."""
    rows = ["ring,sample,stage,rise,fall"]
    for ring in rings:
        for stage in range(STAGES[ring]):
            rise, fall = 60e-12, 40e-12
            if change:
                rise, fall = change(ring, stage, rise, fall)
            rows.append(f"{ring},{sample},{stage},{rise!r},{fall!r}")
    path.write_text("\n".join(rows) + "\n")
    return path


def write_noise(path, rings=("n", "p", "b"), skip=None):
    rows = ["ring,cell,edge,density,current"]
    rows += [f"{ring},{cell},{edge},1e-23,1e-3" for ring in rings for cell in ("nand", "inverter")
             for edge in ("rise", "fall") if (ring, cell, edge) != skip]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_ring_of_known_stage_delays(tmp_path):
    delays = model.read_delays(write_delays(tmp_path / "d.csv", "npb"), STAGES)
    # 21 stages at 100 ps rise plus fall: T = 2.1 ns; 41 stages: 4.1 ns
    assert model.period(delays[("n", 0)]) == pytest.approx(2.1e-9)
    assert model.frequency(delays[("n", 0)]) == pytest.approx(1 / 2.1e-9)
    assert model.frequency(delays[("b", 0)]) == pytest.approx(1 / 4.1e-9)
    # a slower pull-down in the P ring only: R = T_P / T_N
    slow = model.read_delays(write_delays(tmp_path / "s.csv", "np", change=lambda ring, stage, rise, fall:
                                          (rise, fall * 1.5) if ring == "p" else (rise, fall)), {"n": 21, "p": 21})
    f_n, f_p = model.frequency(slow[("n", 0)]), model.frequency(slow[("p", 0)])
    assert model.ratio(f_n, f_p) == pytest.approx(21 * 120e-12 / 2.1e-9)
    assert model.ratio(f_p, f_n) == pytest.approx(2.1e-9 / (21 * 120e-12))


def test_counts_at_a_known_frequency_and_window():
    # 400.4 MHz over 1000 reference cycles (4 us): f/4 T_w = 400.4 periods of the divided ring
    assert model.count(400.4e6, 1000, 0.0) == 400 + 400
    assert model.count(400.4e6, 1000, 0.2) == 400 + 401
    assert model.count(400.4e6, 1000, 0.45) == 400 + 401
    # one edge only, or the ring divided by 2, would read about 400 or 1600
    assert model.count(400.0e6, 1000, 0.0) == 800
    # the rising edge's count leads: swapping the half-period term changes phase 0.2
    assert math.floor(400.4 + 0.2 - 0.5) + math.floor(400.4 + 0.2) != model.count(400.4e6, 1000, 0.2)
    for phase in (0.0, 0.1, 0.2, 0.3, 0.49):
        assert model.count(400.4e6, 1000, phase) == measure.count(400.4e6, 1000 * model.T_REF, phase=phase)
    with pytest.raises(model.ModelError):
        model.count(400e6, 1000, 0.5)


def test_mismatch_of_one_stage_and_of_neighbours():
    def samples(moves):
        base = [(60e-12, 40e-12)] * 21
        return [[(rise + moves.get(stage, 0) * step, fall) for stage, (rise, fall) in enumerate(base)]
                for step in (-1e-12, 0.0, 1e-12)]
    # one stage moving by 1 ps: sigma_T = 1 ps
    assert model.relative_sigma(samples({5: 1})) == pytest.approx(1e-12 / 2.1e-9)
    # two stages of 1 ps each add as independent, whichever way they move together
    assert model.relative_sigma(samples({5: 1, 6: 1})) == pytest.approx(math.sqrt(2) * 1e-12 / 2.1e-9)
    assert model.relative_sigma(samples({5: 1, 9: -1})) == pytest.approx(math.sqrt(2) * 1e-12 / 2.1e-9)
    assert model.ratio_sigma(0.003, 0.004) == pytest.approx(0.005)
    with pytest.raises(model.ModelError):
        model.relative_sigma(samples({5: 1})[:2])


def test_jitter_estimate():
    # sqrt(1e-23 A^2/Hz * 100 ps / 2) / 1 mA
    assert model.edge_jitter(1e-23, 1e-3, 1e-10) == pytest.approx(math.sqrt(5e-34) / 1e-3)
    assert model.period_jitter([2e-14] * 42) == pytest.approx(math.sqrt(42) * 2e-14)
    with pytest.raises(model.ModelError):
        model.edge_jitter(1e-23, 0.0, 1e-10)


def test_hurting_direction_picks_the_nearer_threshold_in_both_orders():
    thr_lo, thr_hi = 1024, 1200
    near_low, near_high = 1.01, 1.16
    assert model.hurting_direction("tt", near_low, thr_lo, thr_hi) == -1
    assert model.hurting_direction("tt", near_high, thr_lo, thr_hi) == +1
    assert model.hurting_direction("sf", 0.9, thr_lo, thr_hi) == +1
    assert model.hurting_direction("fs", 1.3, thr_lo, thr_hi) == -1


def test_mismatch_moves_r_by_k_sigma_either_way():
    f_n, f_p, sigma_n, sigma_p = 400e6, 300e6, 0.003, 0.001
    sigma_r = math.hypot(sigma_n, sigma_p)
    for direction in (+1, -1):
        n, p = model.mismatched(f_n, f_p, sigma_n, sigma_p, direction, 3)
        assert (n / p) / (f_n / f_p) - 1 == pytest.approx(direction * 3 * sigma_r, rel=0.02)
    # the N ring, with three times the sigma, carries nine tenths of the shift
    n, p = model.mismatched(f_n, f_p, sigma_n, sigma_p, +1, 3)
    assert (n / f_n - 1) / (1 - p / f_p) == pytest.approx(9.0)


def test_class_error_at_three_sigma_in_both_orders():
    # 1.1 and 1.3 in Q2.10
    thresholds = {"thr_lo": 1126, "thr_hi": 1331, "win_w": 9000}
    # R of 1.1 * 1.012 sits 1.2 % above thr_lo: 3 sigma of 0.5 % reaches it, 3 sigma of 0.3 % does not
    tt_low = {"process": "tt", "f_n": 300e6 * 1.1 * 1.012, "f_p": 300e6, "sigma_n": 0.004, "sigma_p": 0.003}
    assert model.class_error(tt_low, thresholds)
    assert not model.class_error({**tt_low, "sigma_n": 0.0024, "sigma_p": 0.0018}, thresholds)
    # the same distances below thr_hi
    tt_high = {**tt_low, "f_n": 300e6 * 1.3 / 1.012}
    assert model.class_error(tt_high, thresholds)
    assert not model.class_error({**tt_high, "sigma_n": 0.0024, "sigma_p": 0.0018}, thresholds)
    # an fs point above thr_hi and an sf point below thr_lo, each 1.2 % from it
    assert model.class_error({**tt_low, "process": "fs", "f_n": 300e6 * 1.3 * 1.012}, thresholds)
    assert not model.class_error({**tt_low, "process": "sf", "f_n": 300e6 * 1.1 / 1.05}, thresholds)


def test_evaluate_a_point(tmp_path):
    write_delays(tmp_path / "delays.csv", "npb")
    samples = ["ring,sample,stage,rise,fall"]
    for sample, step in enumerate((-1e-12, 0.0, 1e-12), 1):
        for ring in "np":
            for stage in range(21):
                rise = 60e-12 + (step if stage == 3 and ring == "n" else 0.0)
                samples.append(f"{ring},{sample},{stage},{rise!r},4e-11")
    (tmp_path / "mismatch.csv").write_text("\n".join(samples) + "\n")
    write_noise(tmp_path / "noise.csv")
    figures = model.evaluate(tmp_path, STAGES)
    assert figures["f_n"] == pytest.approx(1 / 2.1e-9)
    assert figures["r"] == pytest.approx(1.0)
    assert figures["sigma_n"] == pytest.approx(1e-12 / 2.1e-9)
    assert figures["sigma_p"] == pytest.approx(0.0, abs=1e-12)
    assert figures["sigma_r"] == pytest.approx(figures["sigma_n"])
    edge = math.sqrt(1e-23 * 50e-12) / 1e-3
    assert figures["jitter_n"] == pytest.approx(math.sqrt(21 * (math.sqrt(1e-23 * 30e-12) / 1e-3) ** 2
                                                          + 21 * (math.sqrt(1e-23 * 20e-12) / 1e-3) ** 2))
    assert figures["jitter_b"] > figures["jitter_n"] > edge


def test_missing_or_garbled_delay_table_raises(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_delays(tmp_path / "absent.csv", STAGES)
    garbled = write_delays(tmp_path / "garbled.csv", "npb")
    garbled.write_text(garbled.read_text().replace("6e-11", "6e-1x", 1))
    with pytest.raises(model.ModelError):
        model.read_delays(garbled, STAGES)
    lacking = write_delays(tmp_path / "lacking.csv", "npb")
    lacking.write_text("\n".join(line for line in lacking.read_text().splitlines() if not line.startswith("p,0,7,")) + "\n")
    with pytest.raises(model.ModelError, match="not 0 to 20"):
        model.read_delays(lacking, STAGES)
    with pytest.raises(model.ModelError, match="no delays of ring b"):
        model.read_delays(write_delays(tmp_path / "two.csv", "np"), STAGES)
    extra = write_delays(tmp_path / "extra.csv", "npb")
    extra.write_text(extra.read_text() + "n,0,21,6e-11,4e-11\n")
    with pytest.raises(model.ModelError, match="not 0 to 20"):
        model.read_delays(extra, STAGES)
    twice = write_delays(tmp_path / "twice.csv", "npb")
    twice.write_text(twice.read_text() + "n,0,4,6e-11,4e-11\n")
    with pytest.raises(model.ModelError, match="twice"):
        model.read_delays(twice, STAGES)
    negative = write_delays(tmp_path / "negative.csv", "npb", change=lambda ring, stage, rise, fall:
                            (rise, -fall) if stage == 9 else (rise, fall))
    with pytest.raises(model.ModelError, match="not positive"):
        model.read_delays(negative, STAGES)
    headless = tmp_path / "headless.csv"
    headless.write_text("n,0,0,6e-11,4e-11\n")
    with pytest.raises(model.ModelError):
        model.read_delays(headless, STAGES)
    empty = tmp_path / "empty.csv"
    empty.write_text("ring,sample,stage,rise,fall\n")
    with pytest.raises(model.ModelError, match="empty"):
        model.read_delays(empty, STAGES)


def test_missing_noise_raises(tmp_path):
    delays = model.read_delays(write_delays(tmp_path / "d.csv", "npb"), STAGES)
    noise = model.read_noise(write_noise(tmp_path / "noise.csv", skip=("p", "nand", "fall")))
    assert model.ring_jitter("n", delays[("n", 0)], noise) > 0
    with pytest.raises(model.ModelError, match="nand on its fall"):
        model.ring_jitter("p", delays[("p", 0)], noise)
    with pytest.raises(model.ModelError):
        model.read_noise(tmp_path / "absent.csv")


def test_thresholds_header_must_hold_the_mode(tmp_path):
    header = tmp_path / "t.svh"
    header.write_text("`define SKEWRING_THR_LO 12'd1185\n`define SKEWRING_THR_HI 12'd1391\n"
                      "`define SKEWRING_PRODUCTION_WIN_W 16'd9572\n")
    assert model.read_thresholds(header, "production") == {"thr_lo": 1185, "thr_hi": 1391, "win_w": 9572}
    with pytest.raises(model.ModelError, match="FAST_WIN_W"):
        model.read_thresholds(header, "fast")


def bench():
    """benches/model.py, which shares its name with the model package."""
    import importlib.util
    import sys
    from pathlib import Path
    folder = Path(__file__).resolve().parent.parent / "benches"
    sys.path.insert(0, str(folder))
    spec = importlib.util.spec_from_file_location("model_bench", folder / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_stage_delays_from_the_edges_of_a_log():
    model_bench = bench()
    nodes = ["n_2", "n_3", "n_4"]
    # n_2 (even) falls first, so its timed edges are its first rise and second fall
    log = "\n".join(["n_2_rise = 1.000e-09", "n_2_fall = 2.600e-09", "n_3_rise = 2.680e-09",
                     "n_3_fall = 1.050e-09", "n_4_rise = 1.110e-09", "n_4_fall = 2.740e-09"])
    assert model_bench.stage_delays(log, nodes) == [
        (pytest.approx(80e-12), pytest.approx(50e-12)), (pytest.approx(60e-12), pytest.approx(60e-12))]
    measures = model_bench.edge_measures(nodes, 1.8)
    assert "meas tran n_2_rise when v(n_2)=0.9 rise=1" in measures
    assert "meas tran n_3_rise when v(n_3)=0.9 rise=2" in measures
    assert "meas tran n_3_fall when v(n_3)=0.9 fall=1" in measures
    with pytest.raises(SystemExit):
        model_bench.stage_delays(log.replace("n_4_fall", "n_4_fell"), nodes)


def test_wiring_of_the_opened_ring():
    model_bench = bench()
    cells = model_bench.subcircuits("""* cells
.subckt inv IN OUT VDD VSS
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1
+ l=0.15
XN OUT IN X VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
Cw_x X VSS 0.1f
.ends inv
.subckt nand EN IN OUT VDD VSS
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends
.subckt tap IN OUT VDD VSS
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends
.subckt ring EN OUT VDD VSS
C1 xr_n4 VSS 2f
C2 xr_n4 xr_n5 0.5f
C3 xr_n4 xr_n9 0.25f
C4 xr_n5 xr_x5_x 3e-16
.ends
""")
    assert cells["inv"][1][0].split()[-2:] == ["w=1", "l=0.15"]
    assert model_bench.opened("inv", cells)[1] == ["X"]
    caps = model_bench.wiring(cells, "ring")
    assert caps[0] == ("xr_n4", "VSS", pytest.approx(2e-15))
    ring = model_bench.Ring("r", 7, "nand", "inv", "tap", 0, "xr_", "EN", "OUT", "ring", 0)
    text, idle, nodes = model_bench.chain(ring, cells, caps, "r", 1e-9, select=False, lead=1)
    lines = text.splitlines()
    # ring order 6, 0, 1, ..., 6, 0: stage 4 at position 5, stage 5 at position 6
    assert "Cwr_0 r_5 0 2e-15" in lines
    assert any(line.endswith("r_5 r_6 5e-16") for line in lines)
    assert any(line.endswith("r_5 0 2.5e-16") for line in lines)
    assert any(line.endswith("r_6 r_6_x 3e-16") for line in lines)
    assert sum(line.startswith("Cw") and " r_5 r_6 " in line for line in lines) == 1
    assert nodes == [f"r_{position}" for position in range(0, 8)]
    assert idle == ["r_1_tap"]
    assert model_bench.spice_number("1.5meg") == pytest.approx(1.5e6)
    with pytest.raises(ValueError):
        model_bench.spice_number("x1f")
