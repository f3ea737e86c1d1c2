"""Tests of the finger merge of the core's extraction (layout/merge_fingers.py)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_fingers  # noqa: E402

NETLIST = """* extracted
.subckt core A B VDD VSS
X0 A B x VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.2 ps=2.0 w=0.42 l=0.15
X1 x B A VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.0 as=0.1 ps=1.0 w=0.42 l=0.15
X2 A B x VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=3.0 as=0.2 ps=2.0 w=0.42 l=0.15
X3 A B x VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.2 ps=2.0 w=0.50 l=0.15
X4 x B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=0.42 l=0.15
C0 A VSS 1.5f
.ends
"""


def merged(tmp_path, text):
    source, target = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(text)
    merge_fingers.main(source, target)
    return target.read_text().splitlines()


def test_parallel_fingers_either_way_round_become_one_instance(tmp_path):
    lines = merged(tmp_path, NETLIST)
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == 3
    three = [line for line in devices if "m=3" in line]
    assert len(three) == 1 and "mult=3" in three[0] and "w=0.42" in three[0]
    # drain A in every finger once turned round: ad 0.1, 0.1, 0.3 and as 0.2 each
    assert "ad=0.166667" in three[0] and "as=0.2 " in three[0]
    assert any("w=0.5" in line and "m=1 " in line for line in devices)
    assert "C0 A VSS 1.5f" in lines
    assert "5 fingers as 3 instances" in lines[0]


def test_a_garbled_device_and_a_continuation_line_fail(tmp_path):
    with pytest.raises(SystemExit):
        merged(tmp_path, NETLIST.replace("w=0.50", "w0.50"))
    with pytest.raises(SystemExit):
        merged(tmp_path, NETLIST.replace(" l=0.15\nX4", "\n+ l=0.15\nX4"))
    with pytest.raises(SystemExit):
        merged(tmp_path, NETLIST.replace("X4 x B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1", "X4 x B VSS VSS sky130_fd_pr__nfet_01v8 m=2 ad=0.1"))
