# ----------------------------------------------------------------------------
# blocks.py  figures of the OTA block benches
# ----------------------------------------------------------------------------
import re

import numpy as np

SWING_STEP = 0.05                     # per side, the gain bench's grid
SWING_POINTS = np.round(np.arange(-6, 7) * SWING_STEP, 3)
SWING_USED = 0.25                     # per side, the most that a cell uses
SWING_BUDGET = 0.3                    # per side, the plan's budget
CM_SCALES = (0.8, 0.85, 1.0, 1.2, 1.6, 2.15, 2.2)

POINT = re.compile(r"^swing\s+(\S+)\s+gain_db\s+(\S+)\s+held\s+(\S+)\s*$", re.M)
CM_LINE = re.compile(r"^k\s+(\S+)\s+reset_error_v\s+(\S+)\s+release_step_v\s+(\S+)\s+cm_error_v\s+(\S+)\s*$", re.M)


def millivolts(swing):
    """Figure suffix of a per-side swing: m250 for -0.25 V, p150 for +0.15 V."""
    sign = "m" if swing < 0 else "p"
    return f"{sign}{round(abs(swing) * 1000):03d}" if swing else "0"


def read_gain(text):
    """Gain against the per-side swing, from the lines of the gain bench."""
    curve = {}
    for swing, gain, held in POINT.findall(text):
        try:
            swing, gain, held = float(swing), float(gain), int(float(held))
        except ValueError:
            raise ValueError(f"garbled gain point '{swing} {gain} {held}'") from None
        if not np.isfinite(gain):
            raise ValueError(f"gain at {swing:+.3f} V is not finite")
        if not held:
            raise ValueError(f"operating point check failed at {swing:+.3f} V per side")
        curve[round(swing, 3)] = gain
    missing = [s for s in SWING_POINTS if round(float(s), 3) not in curve]
    if missing:
        raise ValueError(f"no gain point at {', '.join(f'{s:+.2f}' for s in missing)} V per side")
    return dict(sorted(curve.items()))


def gain_figures(curve):
    """The curve point by point, and its least gain over the used and budget swings."""
    figures = {f"gain_{millivolts(s)}_db": g for s, g in curve.items()}
    figures["gain_min_250_db"] = min(g for s, g in curve.items() if abs(s) <= SWING_USED + 1e-9)
    figures["gain_min_300_db"] = min(g for s, g in curve.items() if abs(s) <= SWING_BUDGET + 1e-9)
    return figures


def read_cm(text):
    """Worst reset error, release step and settled CMFB error over the scales, in mV."""
    rows = {}
    for scale, *values in CM_LINE.findall(text):
        try:
            rows[float(scale)] = [float(v) for v in values]
        except ValueError:
            raise ValueError(f"garbled common-mode line at k {scale}") from None
    missing = [k for k in CM_SCALES if k not in rows]
    if missing:
        raise ValueError(f"no common-mode result at k {', '.join(str(k) for k in missing)}")
    worst = np.max(np.abs(np.array(list(rows.values()))), axis=0) * 1e3
    return {"reset_error_mv": worst[0], "release_step_mv": worst[1], "cm_error_mv": worst[2]}
