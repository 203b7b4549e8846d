#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# read_startup.py  failures over the supply ramp orders
# ----------------------------------------------------------------------------
import os
import statistics
import sys
from pathlib import Path

ORDERS = ("core_first", "driver_first", "together")
# Each order is held against the median of the three, so a block that
# latches in another state in one order shows as a failure.
CM_TOLERANCE = 0.01           # V from the median common mode
CM_RANGE = (0.3, 0.9)         # V, a railed OTA lies outside
CURRENT_TOLERANCE = 0.05      # share of the median current


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    lines = (folder / "startup_runs.txt").read_text().split("\n")
    runs = {}
    for line in filter(None, lines):
        fields = line.split()
        if len(fields) != 7 or fields[0] not in ORDERS:
            raise ValueError(f"garbled line: {line!r}")
        runs[fields[0]] = [float(v) for v in fields[1:]]
    if set(runs) != set(ORDERS):
        raise ValueError(f"runs missing: {sorted(set(ORDERS) - set(runs))}")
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
        main()
    except (OSError, ValueError) as error:
        print(f"read_startup: {error}", file=sys.stderr)
        sys.exit(1)
