#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# read_short.py  strobes and rail currents of a short whole-filter record
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from chfilter import phases, readout, tone  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    record = readout.Record(folder / "response_short.dat", vdd)
    edges = phases.strobes_after_ready(record)
    print(f"strobes = {len(edges)}")
    print(f"strobe_slips = {phases.count_slips(edges)}")
    print(f"ivdd_ma = {record.mean_current('ivdd', edges[0], edges[-1])*1e3:.4f}")
    print(f"ivddh_ma = {record.mean_current('ivddh', edges[0], edges[-1])*1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, tone.RecordError) as error:
        print(f"read_short: {error}", file=sys.stderr)
        sys.exit(1)
