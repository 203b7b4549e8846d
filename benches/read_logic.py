#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# read_logic.py  phase timing and core current of a logic run
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from chfilter import phases  # noqa: E402


def main(name):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    record = phases.LogicRecord(folder / name, vdd)
    gaps = record.gaps()
    rise, fall = record.edge_times()
    print(f"gap_ns = {gaps.mean()*1e9:.3f}")
    print(f"gap_min_ns = {gaps.min()*1e9:.3f}")
    print(f"gap_max_ns = {gaps.max()*1e9:.3f}")
    print(f"rise_ns = {rise*1e9:.4f}")
    print(f"fall_ns = {fall*1e9:.4f}")
    rise, fall = record.edge_times(["sample"])
    print(f"sample_rise_ns = {rise*1e9:.4f}")
    print(f"sample_fall_ns = {fall*1e9:.4f}")
    print(f"clock_to_fall_ns = {record.clock_to_fall()*1e9:.3f}")
    print(f"ready_ns = {record.ready_at*1e9:.1f}")
    print(f"strobes = {len(record.strobes())}")
    print(f"strobe_slips = {record.strobe_slips()}")
    print(f"ivdd_ua = {record.running_current()*1e6:.3f}")
    print(f"iidle_ua = {record.idle_current()*1e6:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "logic_alone.dat")
    except (KeyError, ValueError) as error:
        print(f"read_logic: {error}", file=sys.stderr)
        sys.exit(1)
