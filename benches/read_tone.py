#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# read_tone.py  figures of a whole-filter tone run
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from chfilter import readout, response  # noqa: E402

# Reading error of the ideal filter after an 8-sample raised-cosine onset:
# 0.001 dB for fs/20 after 20 samples, 0.04 dB for the edge tone after 40,
# and 0.07 dB for the stopband tone after 60.
# bench       tone (Hz)  input (V diff peak)  settle  read  record
BENCHES = {
    "response": (200e3,    0.2,                 20,     20,   "response.dat"),
    "edge":     (800e3,    0.2,                 40,     20,   "edge.dat"),
    "stopband": (1.2e6,    0.6,                 60,     40,   "stopband.dat"),
}
TONE_START = 0.75e-6


def main(bench):
    frequency, amplitude, settle, count, name = BENCHES[bench]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    record = readout.Record(folder / name, vdd)
    start = TONE_START + settle * readout.SAMPLE_PERIOD
    measured, ideal, edges = readout.gain_error(record, frequency, amplitude, TONE_START, start, count)
    error = abs(20 * math.log10(abs(measured)) - 20 * math.log10(abs(ideal)))
    stop = edges[-1]
    begin = stop - count * readout.SAMPLE_PERIOD
    if bench == "response":
        print(f"passband_error_db = {error:.4f}")
        print(f"gain_db = {20*math.log10(abs(measured)):.4f}")
        print(f"ivdd_ma = {record.mean_current('ivdd', begin, stop)*1e3:.4f}")
        print(f"ivddh_ma = {record.mean_current('ivddh', begin, stop)*1e3:.4f}")
    elif bench == "edge":
        print(f"pretrim_error_db = {error:.4f}")
        print(f"gain_db = {20*math.log10(abs(measured)):.4f}")
        print(f"phase_error_deg = {math.degrees(math.atan2((measured/ideal).imag, (measured/ideal).real)):.3f}")
    else:
        print(f"error_db = {error:.4f}")
        print(f"attenuation_db = {-20*math.log10(abs(measured)):.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (KeyError, IndexError, ValueError) as error:
        print(f"read_tone: {error}", file=sys.stderr)
        sys.exit(1)
