import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import lef_pins  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases/lef_pins"


def test_the_macro_pins_pass(capsys):
    lef_pins.main(CASES / "pins_known.txt")
    assert "10 pins with their direction and use" in capsys.readouterr().out


@pytest.mark.parametrize("case", ["pins_use_swapped.txt", "pins_missing.txt", "pins_bare_ports.txt"])
def test_a_wrong_or_missing_pin_fails(case):
    with pytest.raises(SystemExit) as failure:
        lef_pins.main(CASES / case)
    assert failure.value.code == 1


def test_a_garbled_or_empty_listing_fails(tmp_path):
    with pytest.raises(SystemExit, match="unread line"):
        lef_pins.main(CASES / "pins_garbled.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(SystemExit):
        lef_pins.main(empty)
