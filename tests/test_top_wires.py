import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import top_wires  # noqa: E402


def netlist(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return top_wires.net_capacitance(path)


def test_a_net_keeps_only_the_wiring_between_its_blocks(tmp_path):
    macro = netlist(tmp_path, "macro.spice", "C0 tap VSS 9e-15\nC1 tap div 1e-15\nC2 div VSS 4e-15\n")
    ring = netlist(tmp_path, "ring.spice", "C0 OUT VSS 2e-15\n")
    mux = netlist(tmp_path, "mux.spice", "C0 IN VSS 0.5e-15\nC1 OUT VSS 1e-15\n")
    instances = [("ring", {"out": "tap", "vss": "vss"}), ("mux", {"in": "tap", "out": "div"})]
    wire = top_wires.wiring(macro, instances, {"ring": ring, "mux": mux})
    assert wire["tap"] == pytest.approx(7.5e-15)
    assert wire["div"] == pytest.approx(4e-15)
    assert "vss" not in wire


def test_a_missing_net_or_an_empty_extraction_fails(tmp_path):
    macro = netlist(tmp_path, "macro.spice", "C0 tap VSS 9e-15\n")
    ring = netlist(tmp_path, "ring.spice", "C0 OUT VSS 2e-15\n")
    with pytest.raises(SystemExit):
        top_wires.wiring(macro, [("ring", {"out": "other"})], {"ring": ring})
    with pytest.raises(SystemExit):
        top_wires.wiring(macro, [("ring", {"en": "tap"})], {"ring": ring})
    with pytest.raises(SystemExit):
        netlist(tmp_path, "empty.spice", "* no capacitors\n")
