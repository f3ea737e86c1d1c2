import os
import subprocess
from pathlib import Path

import gdstk

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "implants.py"
LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20)}


def check(tmp_path, shapes):
    library = gdstk.Library("case", unit=1e-6, precision=1e-9)
    cell = library.new_cell("case")
    for layer, corner, opposite in shapes:
        layer, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle(corner, opposite, layer=layer, datatype=datatype))
    path = tmp_path / "case.gds"
    library.write_gds(path)
    return run(path)


def run(path):
    return subprocess.run(["klayout", "-zz", "-r", str(SCRIPT)], env={**os.environ, "GDS": str(path)},
                          capture_output=True, text=True)


def test_a_tap_flush_with_its_implant_is_a_finding(tmp_path):
    run = check(tmp_path, [("tap", (0, 0), (1, 0.41)), ("nsdm", (0, -0.2), (1.5, 0.6))])
    assert run.returncode == 1
    assert "case/nsd.5a: 1 of" in run.stdout and "at (0, 0.205)" in run.stdout
    assert "psd.5a" not in run.stdout


def test_an_enclosure_under_the_rule_is_a_finding(tmp_path):
    run = check(tmp_path, [("diff", (0, 0), (1, 0.41)), ("psdm", (-0.12, -0.2), (1.2, 0.6))])
    assert run.returncode == 1
    assert "case/psd.5a: 1 of" in run.stdout and "at (0, 0.205)" in run.stdout


def test_tap_butting_diffusion_of_the_other_implant_is_allowed(tmp_path):
    run = check(tmp_path, [("diff", (3, 0), (4, 0.41)), ("tap", (4, 0), (5, 0.41)),
                           ("psdm", (2.8, -0.2), (4, 0.6)), ("nsdm", (4, -0.2), (5.2, 0.6))])
    assert run.returncode == 0, run.stdout
    assert "clean" in run.stdout


def test_a_missing_layout_fails(tmp_path):
    missing = run(tmp_path / "none.gds")
    assert missing.returncode == 2
    assert "missing" in missing.stdout
