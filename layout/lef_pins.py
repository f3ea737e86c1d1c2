#!/usr/bin/env python3
import re
import sys
from pathlib import Path

INPUTS = ["EN_N", "EN_P", "EN_B", "SEL_N", "SEL_P", "SEL_B", "HOLD"]
EXPECTED = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "DIV": ("OUTPUT", "SIGNAL"),
            **{name: ("INPUT", "SIGNAL") for name in INPUTS}}
LINE = re.compile(r"([A-Za-z_]\w*) (INPUT|OUTPUT|INOUT|FEEDTHRU) (SIGNAL|POWER|GROUND|CLOCK|ANALOG|TIEOFF|SCAN|RESET)")


def read_listing(text):
    """{pin: (direction, use)} from OpenROAD's listing, one pin a line."""
    pins = {}
    for line in text.splitlines():
        match = LINE.fullmatch(line.strip())
        if not match:
            raise SystemExit(f"error: unread line in the pin listing: {line!r}")
        if match[1] in pins:
            raise SystemExit(f"error: pin {match[1]} listed twice")
        pins[match[1]] = (match[2], match[3])
    return pins


def problems(pins):
    found = [f"pin {name} missing" for name in EXPECTED if name not in pins]
    found += [f"pin {name} is not a pin of the macro" for name in pins if name not in EXPECTED]
    found += [f"pin {name} is {' '.join(pins[name])}, not {' '.join(kind)}"
              for name, kind in EXPECTED.items() if name in pins and pins[name] != kind]
    return found


def main(path):
    pins = read_listing(Path(path).read_text())
    for name, (direction, use) in pins.items():
        print(f"{name} {direction} {use}")
    wrong = problems(pins)
    for problem in wrong:
        print(f"error: {problem}")
    if wrong:
        raise SystemExit(1)
    print(f"{len(pins)} pins with their direction and use")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: lef_pins.py LISTING")
    main(sys.argv[1])
