#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  datasheet plots from a sign-off run
# ----------------------------------------------------------------------------
# Generates doc/response.png, doc/passband.png, doc/trim.png and
# doc/wakeup.png from the run folder given (default build/signoff/channel_filter/spec).
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from chfilter import response, trim, wakeup  # noqa: E402

CORNERS = ("typical", "slow_hot", "slow_cold", "fast_hot")
VDD = {"typical": 1.2, "slow_hot": 1.08, "slow_cold": 1.08, "fast_hot": 1.32}
FIGURE = re.compile(r"^(\w+) = (-?[0-9.eE+-]+)$", re.M)
TONES = {"response": 200e3, "edge": 800e3, "stopband": 1.2e6}


def figures(folder):
    """Figures printed by a bench run, from its logs."""
    out = {}
    for log in sorted(Path(folder).glob("*.log")):
        out.update({name: float(value) for name, value in FIGURE.findall(log.read_text())})
    return out


def transistor_points(spec):
    """Gain at each bench tone and corner, from the whole-filter runs."""
    points = {}
    for corner in CORNERS:
        for bench, frequency in TONES.items():
            found = figures(spec / bench / corner)
            if bench == "stopband" and "attenuation_db" in found:
                points.setdefault(corner, []).append((frequency, -found["attenuation_db"]))
            elif "gain_db" in found:
                points.setdefault(corner, []).append((frequency, found["gain_db"]))
    return points


def model_sweep(spec, corner):
    path = spec / "model" / corner / "model_sweep.csv"
    if not path.exists():
        return None
    return np.genfromtxt(path, delimiter=",", names=True)


# ---------------------------------------------------------------- plots

def plot_response(spec, out):
    frequency = np.linspace(10e3, 2e6, 400)
    ideal = response.gain_db(response.ideal(frequency))
    fig, axis = plt.subplots(figsize=(6, 3.6))
    axis.plot(frequency / 1e6, ideal, "k-", label="ideal")
    sweep = model_sweep(spec, "typical")
    if sweep is not None:
        axis.plot(sweep["frequency_hz"] / 1e6, sweep["model_db"], "C0--", label="model, typical")
    for index, (corner, points) in enumerate(transistor_points(spec).items()):
        f, g = zip(*points)
        axis.plot(np.array(f) / 1e6, g, "o", color=f"C{index + 1}", label=f"transistors, {corner}")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-90, 5)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "response.png", dpi=90)


def plot_passband(spec, out):
    fig, axis = plt.subplots(figsize=(6, 3.6))
    for index, corner in enumerate(CORNERS):
        sweep = model_sweep(spec, corner)
        if sweep is not None:
            inside = sweep["frequency_hz"] <= response.PASSBAND_EDGE
            axis.plot(sweep["frequency_hz"][inside] / 1e3, sweep["error_db"][inside], color=f"C{index}",
                      label=f"model, {corner}")
        for frequency, gain in transistor_points(spec).get(corner, []):
            if frequency <= response.PASSBAND_EDGE:
                error = gain - float(response.gain_db(response.ideal(frequency)))
                axis.plot(frequency / 1e3, error, "o", color=f"C{index}")
    axis.axhline(0.3, color="k", lw=0.8, ls=":")
    axis.axhline(-0.3, color="k", lw=0.8, ls=":")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("gain error against the ideal (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "passband.png", dpi=90)


def plot_trim(out):
    codes = np.arange(16)
    nominal = complex(trim.part_response(response.PASSBAND_EDGE))
    fig, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    for error, style in ((-0.03, "C0o-"), (0.0, "ko-"), (0.03, "C3o-")):
        values = np.array([complex(trim.part_response(response.PASSBAND_EDGE, error, int(code))) for code in codes])
        gain_axis.plot(codes, 20 * np.log10(np.abs(values / nominal)), style, ms=3, label=f"C21 {error:+.0%}")
        phase_axis.plot(codes, np.degrees(np.angle(values / nominal)), style, ms=3)
    gain_axis.set_ylabel("edge gain (dB)\nagainst nominal C21")
    phase_axis.set_ylabel("edge phase (deg)\nagainst nominal C21")
    phase_axis.set_xlabel("trim code")
    gain_axis.legend(fontsize=7)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "trim.png", dpi=90)


def plot_wakeup(spec, out):
    path = spec / "wakeup" / "typical" / "after" / "wake.dat"
    data = np.loadtxt(path)
    time, outp, outn, denp, denn = data[:, 0], data[:, 5], data[:, 6], data[:, 7], data[:, 8]
    supply = -(data[:, 10] + data[:, 11] + data[:, 12])
    fig, (cm_axis, current_axis) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    cm_axis.plot(time * 1e6, (outp + outn) / 2, label="output common mode")
    cm_axis.plot(time * 1e6, (denp + denn) / 2, label="pole cell common mode")
    cm_axis.set_ylabel("V")
    cm_axis.legend(fontsize=7)
    ends = np.arange(0.5e-6, time[-1], wakeup.SAMPLE_PERIOD)
    current_axis.step(ends * 1e6, wakeup.sample_means(time, supply, ends) * 1e3, where="pre")
    current_axis.set_ylabel("one-sample supply current (mA)")
    current_axis.set_xlabel("time (us), enable at 0.271 us")
    for axis in (cm_axis, current_axis):
        axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "wakeup.png", dpi=90)


def main(argv=sys.argv[1:]):
    spec = Path(argv[0]) if argv else ROOT / "build" / "signoff" / "channel_filter" / "spec"
    out = ROOT / "doc"
    plot_response(spec, out)
    plot_passband(spec, out)
    plot_trim(out)
    plot_wakeup(spec, out)


if __name__ == "__main__":
    main()
