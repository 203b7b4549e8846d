#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# read_tone.py  figures of a whole-filter tone run
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from chfilter import readout, response, tone  # noqa: E402

# The reading fits the pole-pair transient beside the tone, so settling only
# has to cover the deck's raised-cosine onset (tonset) and the 12-sample
# memory of the numerator cells. The stopband reading settles 8 samples more,
# because its residual falls from 0.44 to 0.27 of the tone at slow_hot.
# The stopband tone is read at the passband's full-scale input (0.44 V peak
# differential, 0.3 V peak out at 200 kHz) and leaves about 0.23 mV at the
# output, beside the harmonics of the input that the filter makes and that
# alias into the band: up to the seventh they land at 0.4, 0.8, 1.6 and
# 2.0 MHz, and the reading fits them all. A residual of a quarter of the tone
# is accepted (about 0.3 dB of reading error).
STOPBAND_ALIASES = tone.aliases(1.2e6, response.SAMPLE_RATE, range(2, 8))
STOPBAND_THIRD = tone.aliases(1.2e6, response.SAMPLE_RATE, [3])[0]
# bench       tone (Hz)  input (V diff peak)  settle  read  aliases (Hz)       residual  record
BENCHES = {
    "response": (200e3,    0.2,                 16,     20,   (),                2e-3,     "response.dat"),
    "edge":     (800e3,    0.2,                 16,     20,   (),                2e-3,     "edge.dat"),
    "stopband": (1.2e6,    0.44,                24,     40,   STOPBAND_ALIASES,  0.25,     "stopband.dat"),
}
TONE_START = 0.75e-6


def figures(bench, folder, vdd):
    frequency, amplitude, settle, count, aliases, residual, name = BENCHES[bench]
    record = readout.Record(Path(folder) / name, vdd)
    start = TONE_START + settle * readout.SAMPLE_PERIOD
    measured, ideal, edges = readout.gain_error(record, frequency, amplitude, TONE_START, start, count,
                                                aliases, residual)
    error = abs(20 * math.log10(abs(measured)) - 20 * math.log10(abs(ideal)))
    stop = edges[-1]
    begin = stop - count * readout.SAMPLE_PERIOD
    out = {}
    if bench == "response":
        out["passband_error_db"] = error
        out["gain_db"] = 20 * math.log10(abs(measured))
        out["ivdd_ma"] = record.mean_current("ivdd", begin, stop) * 1e3
        out["ivddh_ma"] = record.mean_current("ivddh", begin, stop) * 1e3
    elif bench == "edge":
        out["pretrim_error_db"] = error
        out["gain_db"] = 20 * math.log10(abs(measured))
        out["phase_error_deg"] = math.degrees(math.atan2((measured / ideal).imag, (measured / ideal).real))
    else:
        out["error_db"] = error
        out["attenuation_db"] = -20 * math.log10(abs(measured))
        tones = readout.output_tones(record, frequency, start, count, aliases, residual)
        out["tone_uv"] = tones[frequency] * 1e6
        out["third_harmonic_uv"] = tones[STOPBAND_THIRD] * 1e6
    return out


def main(bench):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in figures(bench, folder, float(os.environ["SIGNOFF_VDD"])).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (KeyError, IndexError, ValueError, OSError) as error:
        print(f"read_tone: {error}", file=sys.stderr)
        sys.exit(1)
