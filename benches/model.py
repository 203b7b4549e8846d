#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  distortion and frequency sweep of the filter model
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from chfilter import distortion, model, response, spice, tone  # noqa: E402
from model_blocks import BlockRuns, corner_vdd  # noqa: E402

OUTPUT_PEAK = 0.3             # V differential, 0.6 Vpp

# Distortion tones as bins of a 1200-sample record, after 300 samples of
# settling. Prime bins keep every harmonic up to the ninth off the
# fundamental.
THD_RECORD = 1200
THD_SETTLE = 300
# tone             bin
THD_TONES = {
    "near_dc":     7,
    "fs_15":       80,
    "0.13fs":      156,
    **{f"sweep_{index}": bin_ for index, bin_ in enumerate((23, 47, 71, 97, 121, 143, 167, 191, 217, 239))},
}

# Sweep to fs/2 at the level of the edge bench, bins of a 200-sample record
SWEEP_RECORD = 200
SWEEP_SETTLE = 100
SWEEP_AMPLITUDE = 0.2


def distortion_figures(filter_model):
    results = []
    for label, bin_ in THD_TONES.items():
        frequency = bin_ * response.SAMPLE_RATE / THD_RECORD
        amplitude = OUTPUT_PEAK / abs(response.ideal(frequency))
        _, values = filter_model.run(frequency, amplitude, THD_SETTLE + THD_RECORD)
        samples = values[THD_SETTLE:]
        results.append((f"{frequency / 1e3:.1f}", distortion.thd_dbc(samples, frequency, response.SAMPLE_RATE)))
    return results


def sweep(filter_model, path):
    rows = ["frequency_hz,model_db,model_deg,ideal_db,ideal_deg,error_db"]
    for bin_ in range(1, SWEEP_RECORD // 2):
        frequency = bin_ * response.SAMPLE_RATE / SWEEP_RECORD
        measured = filter_model.response(frequency, SWEEP_AMPLITUDE, settle=SWEEP_SETTLE, count=SWEEP_RECORD)
        ideal = complex(response.ideal(frequency))
        rows.append(f"{frequency:.1f},{20 * np.log10(abs(measured)):.6f},{np.degrees(np.angle(measured)):.4f},"
                    f"{20 * np.log10(abs(ideal)):.6f},{np.degrees(np.angle(ideal)):.4f},"
                    f"{20 * np.log10(abs(measured / ideal)):.6f}")
    Path(path).write_text("\n".join(rows) + "\n")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    runs = BlockRuns(folder)
    parameters, _ = runs.parameters(corner_vdd())
    filter_model = model.Model(parameters)

    results = distortion_figures(filter_model)
    for label, value in results:
        print(f"thd {label} kHz {value:.2f} dBc")
    label, value = distortion.worst(results)
    sweep(filter_model, folder / "model_sweep.csv")

    edge = filter_model.response(response.PASSBAND_EDGE)
    print(f"thd_dbc = {value:.3f}")
    print(f"thd_worst_khz = {float(label):.1f}")
    print(f"edge_gain_db = {20 * np.log10(abs(edge)):.4f}")
    runs.report()


if __name__ == "__main__":
    try:
        main()
    except (KeyError, IndexError, ValueError, OSError, spice.SimulationError, model.ModelError, tone.RecordError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
