# ----------------------------------------------------------------------------
# test_blocks.py  readers of the OTA block benches
# ----------------------------------------------------------------------------
import pytest

from chfilter import blocks


def gain_log(gain, skip=None, failed=None):
    lines = ["idd_ma = 0.5"]
    for swing in blocks.SWING_POINTS:
        if skip is not None and abs(swing - skip) < 1e-9:
            continue
        held = 0 if failed is not None and abs(swing - failed) < 1e-9 else 1
        lines.append(f"swing {swing:.3f} gain_db {gain(swing):.6f} held {held}")
    return "\n".join(lines) + "\n"


def test_gain_curve_known_answer():
    # 80 dB at zero, falling 100 dB per V^2, and 3 dB lower on the negative side
    curve = blocks.read_gain(gain_log(lambda s: 80 - 100 * s * s - (3 if s < 0 else 0)))
    figures = blocks.gain_figures(curve)
    assert figures["gain_0_db"] == pytest.approx(80.0)
    assert figures["gain_p150_db"] == pytest.approx(80 - 2.25)
    assert figures["gain_m250_db"] == pytest.approx(80 - 6.25 - 3)
    assert figures["gain_min_250_db"] == pytest.approx(80 - 6.25 - 3)
    assert figures["gain_min_300_db"] == pytest.approx(80 - 9 - 3)
    assert len([name for name in figures if name.startswith("gain_") and "min" not in name]) == 13


def test_gain_swing_is_per_side():
    curve = blocks.read_gain(gain_log(lambda s: 70 + 10 * s))
    assert max(curve) == pytest.approx(0.3)
    assert curve[0.3] - curve[-0.3] == pytest.approx(6.0)


def test_gain_missing_or_failed_point_fails():
    with pytest.raises(ValueError):
        blocks.read_gain(gain_log(lambda s: 80.0, skip=0.25))
    with pytest.raises(ValueError):
        blocks.read_gain(gain_log(lambda s: 80.0, failed=-0.3))
    with pytest.raises(ValueError):
        blocks.read_gain(gain_log(lambda s: 80.0).replace("gain_db 80.000000", "gain_db nan", 1))
    with pytest.raises(ValueError):
        blocks.read_gain("operating point check failed\n")


def cm_log(scale=1.0, skip=None):
    lines = []
    for k in blocks.CM_SCALES:
        if k == skip:
            continue
        lines.append(f"k {k} reset_error_v {1e-3 * scale * k} release_step_v {-2e-3 * scale} "
                     f"cm_error_v {0.5e-3 * scale}")
    return "\n".join(lines) + "\n"


def test_cm_worst_in_millivolts():
    figures = blocks.read_cm(cm_log())
    assert figures["reset_error_mv"] == pytest.approx(2.2)
    assert figures["release_step_mv"] == pytest.approx(2.0)
    assert figures["cm_error_mv"] == pytest.approx(0.5)
    doubled = blocks.read_cm(cm_log(scale=2.0))
    assert doubled["cm_error_mv"] / figures["cm_error_mv"] == pytest.approx(2.0)


def test_cm_missing_or_garbled_scale_fails():
    with pytest.raises(ValueError):
        blocks.read_cm(cm_log(skip=2.15))
    with pytest.raises(ValueError):
        blocks.read_cm(cm_log().replace("cm_error_v 0.0005", "cm_error_v 0.0.5", 1))
