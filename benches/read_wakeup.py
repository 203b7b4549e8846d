#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# read_wakeup.py  wake-up time of the two enable runs
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import variants  # noqa: E402
from chfilter import tone, wakeup  # noqa: E402

COLUMNS = 13


def read(path, vdd, enable_at):
    data = tone.read_columns(path, COLUMNS)
    time, ph1, ph2, ph3, ph4, outp, outn, denp, denn, iref, ivdd, ivddh, imirror = data.T
    common_modes = [(outp + outn) / 2, (denp + denn) / 2]
    supply = -(ivdd + ivddh + imirror)
    wake = wakeup.wake_time(time, [ph1, ph2, ph3, ph4], common_modes, supply, vdd, enable_at)
    return wake, iref.min(), iref.max()


def report(folder, vdd):
    """Wake-up of the runs with en just after and just before a clock edge."""
    _, runs = variants.VARIANTS["wakeup"]
    results = {name: read(Path(folder) / name / "wake.dat", vdd, values["tenable"])
               for name, values in runs.items()}
    for name, (wake, _, _) in results.items():
        print(f"wake_{name}_ns = {wake*1e9:.1f}")
    print(f"wake_ns = {max(r[0] for r in results.values())*1e9:.1f}")
    print(f"iref_pin_min_v = {min(r[1] for r in results.values()):.4f}")
    print(f"iref_pin_max_v = {max(r[2] for r in results.values()):.4f}")


if __name__ == "__main__":
    try:
        report(Path(os.environ.get("SIGNOFF_DIR", ".")), float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        print(f"read_wakeup: {error}", file=sys.stderr)
        sys.exit(1)
