"""Tests of the flow bench's reading of its report (benches/flow.py)."""

import itertools
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).parent / "cases" / "flow"


def test_known_report():
    figures = flow.read_figures(CASES / "figures_known.txt")
    assert figures["route_drc_violations"] == 3
    assert figures["hold_slack_ff_100C_1v95_ns"] == pytest.approx(-0.015)
    # the hot slow corner has the worst setup and the hot fast corner the worst hold
    assert flow.summary(figures) == {"violations": 5, "setup_slack_ns": pytest.approx(-0.042),
                                     "hold_slack_ns": pytest.approx(-0.015)}


def corner_lines(corners, setup, hold):
    return [f"{check}_slack_{corner}_ns = {value}"
            for corner, setup_value, hold_value in zip(corners, setup, hold)
            for check, value in (("setup", setup_value), ("hold", hold_value))]


@pytest.mark.parametrize("order", list(itertools.permutations(range(len(flow.CORNERS)))))
def test_worst_corner_in_every_order(tmp_path, order):
    setup = [0.1375, -0.042, 1.402, 1.331]
    hold = [0.221, 0.265, 0.031, -0.015]
    corners = [flow.CORNERS[index] for index in order]
    lines = corner_lines(corners, setup, hold)
    # the lines come in the order of the corners too
    path = tmp_path / "figures.txt"
    path.write_text("\n".join(["route_drc_violations = 0", "antenna_violations = 0"] + lines) + "\n")
    figures = flow.read_figures(path)
    assert figures[f"setup_slack_{corners[1]}_ns"] == pytest.approx(-0.042)
    assert flow.summary(figures) == {"violations": 0, "setup_slack_ns": pytest.approx(-0.042),
                                     "hold_slack_ns": pytest.approx(-0.015)}


def test_missing_report_fails(tmp_path):
    with pytest.raises(ValueError, match="no figures"):
        flow.read_figures(tmp_path / "figures.txt")


def test_garbled_report_fails():
    with pytest.raises(ValueError, match="unparsed line"):
        flow.read_figures(CASES / "figures_garbled.txt")


def test_missing_corner_fails():
    with pytest.raises(ValueError, match="missing setup_slack_ss_100C_1v60_ns, hold_slack_ss_100C_1v60_ns$"):
        flow.read_figures(CASES / "figures_missing_corner.txt")


@pytest.mark.parametrize("corner", flow.CORNERS)
@pytest.mark.parametrize("check", ["setup", "hold"])
def test_any_missing_slack_fails(tmp_path, corner, check):
    name = f"{check}_slack_{corner}_ns"
    lines = [line for line in (CASES / "figures_known.txt").read_text().splitlines() if not line.startswith(name + " ")]
    path = tmp_path / "figures.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=f"missing {name}$"):
        flow.read_figures(path)


@pytest.mark.parametrize("name", ["setup_slack_slow_ns", "hold_slack_tt_025C_1v80_ns"])
def test_unknown_corner_fails(tmp_path, name):
    with pytest.raises(ValueError, match=f"unknown figure {name}"):
        flow.read_figures(write_changed(tmp_path, name, "0.5", append=True))


def write_changed(tmp_path, name, text, append=False):
    lines = (CASES / "figures_known.txt").read_text().splitlines()
    if append:
        lines.append(f"{name} = {text}")
    else:
        lines = [f"{name} = {text}" if line.startswith(name + " ") else line for line in lines]
    path = tmp_path / "figures.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("name, text, message", [
    ("setup_slack_ff_n40C_1v95_ns", "slack", "not a number"),
    ("hold_slack_ss_100C_1v60_ns", "inf", "is inf"),
    ("route_drc_violations", "2.5", "not a count"),
    ("antenna_violations", "-1", "not a count"),
])
def test_bad_value_fails(tmp_path, name, text, message):
    with pytest.raises(ValueError, match=message):
        flow.read_figures(write_changed(tmp_path, name, text))


def test_repeated_figure_fails(tmp_path):
    with pytest.raises(ValueError, match="given twice"):
        flow.read_figures(write_changed(tmp_path, "setup_slack_ss_100C_1v60_ns", "0.2", append=True))
