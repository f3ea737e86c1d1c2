"""Tests of the flow bench's reading of its report (benches/flow.py)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).parent / "cases" / "flow"


def test_known_report():
    figures = flow.read_figures(CASES / "figures_known.txt")
    assert figures["route_drc_violations"] == 3
    assert figures["hold_slack_fast_ns"] == pytest.approx(-0.015)
    # the slow corner has the worst setup and the fast corner the worst hold
    assert flow.summary(figures) == {"violations": 5, "setup_slack_ns": pytest.approx(0.1375),
                                     "hold_slack_ns": pytest.approx(-0.015)}


def test_worst_corner_either_way_round(tmp_path):
    text = (CASES / "figures_known.txt").read_text()
    swapped = text.replace("_slow_", "_other_").replace("_fast_", "_slow_").replace("_other_", "_fast_")
    path = tmp_path / "figures.txt"
    path.write_text(swapped)
    assert flow.summary(flow.read_figures(path)) == {"violations": 5, "setup_slack_ns": pytest.approx(0.1375),
                                                     "hold_slack_ns": pytest.approx(-0.015)}


def test_missing_report_fails(tmp_path):
    with pytest.raises(ValueError, match="no figures"):
        flow.read_figures(tmp_path / "figures.txt")


def test_garbled_report_fails():
    with pytest.raises(ValueError, match="unparsed line"):
        flow.read_figures(CASES / "figures_garbled.txt")


def test_missing_corner_fails():
    with pytest.raises(ValueError, match="missing setup_slack_fast_ns, hold_slack_fast_ns"):
        flow.read_figures(CASES / "figures_missing_corner.txt")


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
    ("setup_slack_fast_ns", "slack", "not a number"),
    ("setup_slack_fast_ns", "inf", "is inf"),
    ("route_drc_violations", "2.5", "not a count"),
    ("antenna_violations", "-1", "not a count"),
])
def test_bad_value_fails(tmp_path, name, text, message):
    with pytest.raises(ValueError, match=message):
        flow.read_figures(write_changed(tmp_path, name, text))


def test_repeated_figure_fails(tmp_path):
    with pytest.raises(ValueError, match="given twice"):
        flow.read_figures(write_changed(tmp_path, "setup_slack_slow_ns", "0.2", append=True))
