#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# read_taps.py  taps of one block from its pulse bench
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from chfilter import taps  # noqa: E402


def main(bench_name):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    measured, tails, residual = taps.read_bench(folder / "tap.dat", bench_name, vdd)
    errors = taps.relative_errors(taps.BENCHES[bench_name].block, measured) * 100
    for index, value in enumerate(measured):
        print(f"tap{index} = {value:.6f}")
    for index, value in enumerate(errors):
        print(f"tap{index}_error_pct = {value:.4f}")
    for index, value in enumerate(tails):
        print(f"tail{index} = {value:.6f}")
    print(f"tap_error_max_pct = {max(abs(errors)):.4f}")
    print(f"fit_residual_mv = {residual*1e3:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (KeyError, IndexError, ValueError) as error:
        print(f"read_taps: {error}", file=sys.stderr)
        sys.exit(1)
