#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# read_cell_tone.py  stopband tone and third harmonic of a one-block bench
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from chfilter import celltone, tone  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    readings, swing, supply = celltone.read_record(folder / "tone.dat", float(os.environ["SIGNOFF_VDD"]))
    for name, (fundamental, third) in readings.items():
        print(f"{name}_tone_mv = {fundamental*1e3:.4f}")
        print(f"{name}_h3_uv = {third*1e6:.3f}")
        print(f"{name}_h3_dbc = {20*math.log10(max(third, 1e-15)/fundamental):.2f}")
    for side, (low, high) in swing.items():
        print(f"{side}_min_v = {low:.4f}")
        print(f"{side}_max_v = {high:.4f}")
    print(f"ivdd_ma = {supply*1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, OSError) as error:
        print(f"read_cell_tone: {error}", file=sys.stderr)
        sys.exit(1)
