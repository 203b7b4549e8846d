# ----------------------------------------------------------------------------
# model_blocks.py  block runs that set the filter model of a corner
# ----------------------------------------------------------------------------
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from chfilter import model, spice, taps  # noqa: E402

# ----------------------------------------------------------------------------
# shortened tap records
# ----------------------------------------------------------------------------
# The tap decks hold 4.1 us. Here the pulses come 500 ns earlier and closer
# together, and the fit starts at 0.7 us, 225 ns after the common-mode reset
# lets go. Each pulse edge stays in the phase that the deck puts it in.
FIT_START = 0.7e-6
# bench        stop (s)  pulse parameters
SHORT = {
    "tap_cell1":  (3.1e-6, {"tplus": "trun+660n", "tminus": "trun+1410n"}),
    "tap_cell3":  (3.1e-6, {"tplus": "trun+660n", "tminus": "trun+1410n"}),
    "tap_cell4":  (3.1e-6, {"tplus": "trun+660n", "tminus": "trun+1410n"}),
    "tap_cell2":  (3.1e-6, {"tplus": "trun+660n", "tminus": "trun+1410n"}),
    "tap_cell5":  (3.2e-6, {"tplus": "trun+780n", "tminus": "trun+1530n"}),
    "tap_summer": (3.3e-6, {"txplus": "trun+660n", "txminus": "trun+1160n",
                            "tdplus": "trun+1660n", "tdminus": "trun+2160n"}),
}
TRAN = re.compile(r"^tran\s+0\.1n\s+4\.1u\s+0\s+0\.5n\s+uic\s*$", re.M)
# Step limit of the tap runs, from the option ladder (make ladder,
# doc/design_failures.rst Section 50): against 0.5 ns, 2.5 ns moved the
# model's edge gain by 0.0006, 0.011 and 0.019 dB at typical, slow_hot and
# slow_cold and its THD by 0.005 dB at typical, for 26 % less CPU time.
TAP_STEP = 2.5e-9

# The gain bench is swept past the swing that the model uses, so that its
# compression holds where an overdriven node would take it. Points that fail
# the deck's own operating-point check (a railed booster) are refused inside
# model.USED_SWING and left out beyond it. The sweep reaches +/-0.8 V
# differential, where the gain has collapsed to about 32 dB at typical: a
# cell driven past its swing (the planted C13 count slip) must meet that
# collapse in the model, which holds the last point's gain beyond the sweep.
GAIN_SWEEP = "foreach vt " + " ".join(f"{0.1 * step:.1f}" for step in range(-8, 9))
FOREACH = re.compile(r"^foreach vt .*$", re.M)


def replace_once(pattern, replacement, text, what):
    text, count = pattern.subn(replacement, text)
    if count != 1:
        raise spice.SimulationError(f"{what}: {count} matches in the deck, expected 1")
    return text


def short_tap_deck(bench):
    stop, pulses = SHORT[bench]
    text = spice.signoff_deck(ROOT / "benches" / f"{bench}.sp")
    for name, value in pulses.items():
        text = replace_once(re.compile(rf"^\.param\s+{name}\s*=.*$", re.M), f".param {name} = {{{value}}}",
                            text, f"{bench} {name}")
    return replace_once(TRAN, f"tran 0.1n {stop * 1e6:.2f}u 0 {TAP_STEP * 1e9:g}n uic", text, f"{bench} tran")


def gain_deck():
    text = spice.signoff_deck(ROOT / "benches" / "ota_gain.sp")
    return replace_once(FOREACH, GAIN_SWEEP, text, "ota_gain sweep")


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------

class BlockRuns:
    """Tap and gain runs of one corner and sample, with their CPU seconds."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.cpu = {}
        self.residuals = {}

    def simulate(self, name, text):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        spice.run(name, text, self.folder / name)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        return self.folder / name

    def taps(self, vdd):
        found = {}
        for bench, spec in taps.BENCHES.items():
            folder = self.simulate(bench, short_tap_deck(bench))
            measured, tails, self.residuals[bench] = taps.read_settled(folder / "tap.dat", bench, vdd, FIT_START)
            found[spec.block] = (measured, tails)
        return found

    def gain_curve(self):
        folder = self.simulate("ota_gain", gain_deck())
        return model.gain_curve((folder / "ota_gain.log").read_text())

    def parameters(self, vdd):
        """Model parameters written beside the runs, and the folder."""
        curve = self.gain_curve()
        cells = model.parameters(self.taps(vdd), curve)
        return model.write_parameters(self.folder / "model", cells, curve), cells

    def report(self):
        for name, share in self.residuals.items():
            print(f"residual_share_{name} = {share:.3e}")
        for name, seconds in self.cpu.items():
            print(f"cpu_{name}_s = {seconds:.1f}")
        print(f"cpu_blocks_s = {sum(self.cpu.values()):.1f}")


def corner_vdd():
    return float(os.environ["SIGNOFF_VDD"])
