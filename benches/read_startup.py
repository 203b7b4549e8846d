#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# read_startup.py  failures over the supply ramp orders
# ----------------------------------------------------------------------------
import os
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import variants  # noqa: E402

ORDERS = tuple(variants.VARIANTS["startup"][1])
# Each order is held against the median of the three, so a block that
# latches in another state in one order shows as a failure.
CM_TOLERANCE = 0.01           # V from the median common mode
CM_RANGE = (0.3, 0.9)         # V, a railed OTA lies outside
CURRENT_TOLERANCE = 0.05      # share of the median current


def report(folder, vdd):
    runs = {}
    for order in ORDERS:
        fields = (Path(folder) / order / "startup_run.txt").read_text().split()
        if len(fields) != 6:
            raise ValueError(f"{order}: garbled result {fields!r}")
        runs[order] = [float(v) for v in fields]
    median = statistics.median(-r[4] for r in runs.values())
    out_median = statistics.median(r[1] for r in runs.values())
    den_median = statistics.median(r[2] for r in runs.values())
    failures = 0
    for order in ORDERS:
        ready, out_cm, den_cm, _, core, _ = runs[order]
        faults = []
        if ready < vdd / 2:
            faults.append("ready low")
        if abs(out_cm - out_median) > CM_TOLERANCE or abs(den_cm - den_median) > CM_TOLERANCE:
            faults.append("common mode apart from the other orders")
        if not (CM_RANGE[0] < out_cm < CM_RANGE[1] and CM_RANGE[0] < den_cm < CM_RANGE[1]):
            faults.append("common mode at a rail")
        if abs(-core - median) > CURRENT_TOLERANCE * median:
            faults.append("core current off")
        print(f"{order}_core_ma = {-core*1e3:.4f}")
        if faults:
            print(f"{order}: {', '.join(faults)}", file=sys.stderr)
            failures += 1
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        report(Path(os.environ.get("SIGNOFF_DIR", ".")), float(os.environ["SIGNOFF_VDD"]))
    except (OSError, ValueError) as error:
        print(f"read_startup: {error}", file=sys.stderr)
        sys.exit(1)
