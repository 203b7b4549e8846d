# ----------------------------------------------------------------------------
# test_wakeup.py  wake-up reader on records with known answers
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from chfilter import tone, wakeup

VDD = 1.2
STEP = 1e-9


def record(cm_settle, current_settle, stop=3e-6, enable_at=0.27e-6):
    time = np.arange(0, stop, STEP)
    phases = []
    for index in range(4):
        start = 0.3e-6 + index * 62.5e-9
        inside = (time >= start) & (((time - start) % 250e-9) < 60e-9)
        phases.append(np.where(inside, VDD, 0.0))
    cm_a = 0.6 + np.where(time < cm_settle, 0.05, 0.001)
    cm_b = 0.6 + np.where(time < cm_settle / 2, -0.05, 0.0)
    current = np.where(time < current_settle, 2e-3, 4e-3)
    return time, phases, [cm_a, cm_b], current, enable_at


def test_common_mode_sets_the_time():
    time, phases, cms, current, enable = record(cm_settle=0.9e-6, current_settle=0.5e-6)
    wake = wakeup.wake_time(time, phases, cms, current, VDD, enable)
    assert 0.9e-6 - enable <= wake <= 0.9e-6 - enable + 62.5e-9


def test_current_sets_the_time_in_either_order():
    time, phases, cms, current, enable = record(cm_settle=0.5e-6, current_settle=0.9e-6)
    wake = wakeup.wake_time(time, phases, cms, current, VDD, enable)
    # the one-sample average needs a whole sample after the step
    assert 0.9e-6 + 250e-9 - enable <= wake <= 0.9e-6 + 250e-9 + 62.5e-9 - enable
    late = wakeup.wake_time(*record(cm_settle=1.6e-6, current_settle=0.9e-6)[:4], VDD, enable)
    assert late > wake


def test_record_that_never_settles_fails():
    time, phases, cms, current, enable = record(cm_settle=0.5e-6, current_settle=0.5e-6)
    cms[0] = cms[0] + np.where(time > 2.9e-6, 0.02, 0.0)
    with pytest.raises(tone.RecordError):
        wakeup.wake_time(time, phases, cms, current, VDD, enable)


def test_no_phases_fails():
    time, phases, cms, current, enable = record(cm_settle=0.5e-6, current_settle=0.5e-6)
    with pytest.raises(tone.RecordError):
        wakeup.wake_time(time, [np.zeros_like(time)] * 4, cms, current, VDD, enable)
