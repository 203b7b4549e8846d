#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# compare_held.py  held outputs of two whole-filter records, strobe by strobe
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from chfilter import phases, readout, tone  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Compare the held outputs of two records of the same stimulus.")
    parser.add_argument("first", help="reference record (wrdata of a response-style bench)")
    parser.add_argument("second", help="record to compare with the reference")
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args()

    first = readout.Record(args.first, args.vdd)
    second = readout.Record(args.second, args.vdd)
    edges, held, difference = phases.held_differences(first, second)
    for instant, value, delta in zip(edges, held, difference):
        print(f"{instant*1e9:9.2f} ns  {value*1e3:9.3f} mV  {delta*1e3:+8.3f} mV")
    print(f"strobes = {len(edges)}")
    print(f"max_difference_mv = {np.max(np.abs(difference))*1e3:.3f}")
    print(f"rms_difference_mv = {np.sqrt(np.mean(difference**2))*1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, tone.RecordError) as error:
        print(f"compare_held: {error}", file=sys.stderr)
        sys.exit(1)
