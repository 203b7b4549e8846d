#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# read_block.py  figures of one OTA block bench run
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from chfilter import blocks, noise  # noqa: E402

WHITE_BAND = (1e6, 30e6)


def check_operating_point(log):
    """Fail when ngspice fell back to a transient operating point."""
    text = log.lower()
    if "transient op" in text or "gmin stepping failed" in text:
        raise ValueError("the operating point fell back to a transient")


def gain(folder, log):
    for name, value in blocks.gain_figures(blocks.read_gain(log)).items():
        print(f"{name} = {value:.3f}")


def contributions(folder, log):
    names, values = noise.read_raw(folder / "ota_noise.raw")
    frequency = values[:, names.index("frequency")]
    density = np.abs(values[:, names.index("inoise_spectrum")])
    inside = (frequency >= WHITE_BAND[0]) & (frequency <= WHITE_BAND[1])
    if not np.any(inside):
        raise ValueError("no point inside the white band")
    floor = frequency[inside][np.argmin(density[inside])]
    at, ranked = noise.largest_contributions(names, values, floor, noise.LARGEST)
    print(f"# largest output noise contributions at {at / 1e6:.2f} MHz")
    for name, share in ranked:
        print(f"#   {name.split('.')[-1]:10s} {share * 100:5.1f} %")


def common_mode(folder, log):
    for name, value in blocks.read_cm(log).items():
        print(f"{name} = {value:.3f}")


def main(mode):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = (folder / "run.log").read_text()
    check_operating_point(log)
    {"gain": gain, "noise": contributions, "cm": common_mode}[mode](folder, log)


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (ValueError, OSError, IndexError, KeyError) as error:
        print(f"read_block: {error}", file=sys.stderr)
        sys.exit(1)
