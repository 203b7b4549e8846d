#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# variants.py  one deck run once per stimulus variant
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from chfilter import spice  # noqa: E402

# The co-simulated logic does not come back after an ngspice reset, so every
# variant runs in its own ngspice process and folder.
# bench      deck                   variant         parameters
VARIANTS = {
    "wakeup":  ("benches/wakeup.sp", {"after":        {"tenable": 271e-9},
                                      "before":       {"tenable": 269e-9}}),
    "startup": ("benches/startup.sp", {"core_first":   {"tcore": 0.1e-6, "tdriver": 0.6e-6},
                                       "driver_first": {"tcore": 0.6e-6, "tdriver": 0.1e-6},
                                       "together":     {"tcore": 0.1e-6, "tdriver": 0.1e-6}}),
}


def with_parameters(text, values):
    """Deck text with the .param lines of the given names replaced."""
    for name, value in values.items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=.*$", re.M)
        if len(pattern.findall(text)) != 1:
            raise spice.SimulationError(f"the deck has no single .param line for {name}")
        text = pattern.sub(f".param {name} = {value:.6g}", text)
    return text


def main(bench):
    deck, variants = VARIANTS[bench]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    text = spice.signoff_deck(ROOT / deck)
    for name, values in variants.items():
        spice.run(bench, with_parameters(text, values), folder / name)
    reader = __import__(f"read_{bench}")
    reader.report(folder, float(os.environ["SIGNOFF_VDD"]))


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (KeyError, IndexError, ValueError, OSError, spice.SimulationError) as error:
        print(f"variants: {error}", file=sys.stderr)
        sys.exit(1)
