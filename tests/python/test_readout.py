# ----------------------------------------------------------------------------
# test_readout.py  whole-filter record reading with known answers
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from chfilter import readout, response, tone

VDD = 1.2


def write_record(path, gain, slip_at=None, ready_at=0.0):
    """A record whose held output is gain times the bench tone at fs/20."""
    step = 1e-9
    time = np.arange(0, 20e-6, step)
    starts = np.arange(400e-9, 20e-6, 250e-9)
    if slip_at is not None:
        starts = np.where(starts > slip_at, starts + 62.5e-9, starts)
    sample = np.zeros_like(time)
    for start in starts:
        sample[(time >= start) & (time < start + 60e-9)] = VDD
    falls = starts + 60e-9
    phasor = readout.input_phasor(0.2, 200e3, 1.5e-6, 0.0)
    held = np.zeros_like(time)
    for fall in falls:
        value = (gain * phasor * np.exp(2j * np.pi * 200e3 * fall)).real
        held[time >= fall] = value
    ready = np.where(time >= ready_at, VDD, 0.0)
    table = np.column_stack([time, sample, ready, held / 2 + 0.6,
                             -held / 2 + 0.6, np.full_like(time, -4e-3), np.full_like(time, -1e-4)])
    np.savetxt(path, table)


def test_gain_and_phase_of_a_known_record(tmp_path):
    target = complex(response.ideal(200e3))
    write_record(tmp_path / "r.dat", target)
    record = readout.Record(tmp_path / "r.dat", VDD)
    measured, ideal, _ = readout.gain_error(record, 200e3, 0.2, 1.5e-6, 9e-6, 20)
    assert abs(measured / ideal - 1) < 2e-3
    assert record.mean_current("ivdd", 9e-6, 14e-6) == pytest.approx(4e-3)


def test_half_gain_and_inverted_record(tmp_path):
    target = complex(response.ideal(200e3))
    write_record(tmp_path / "half.dat", -0.5 * target)
    record = readout.Record(tmp_path / "half.dat", VDD)
    measured, ideal, _ = readout.gain_error(record, 200e3, 0.2, 1.5e-6, 9e-6, 20)
    assert measured / ideal == pytest.approx(-0.5, abs=2e-3)


def test_strobe_slip_before_the_window_fails(tmp_path):
    write_record(tmp_path / "slip.dat", 1.0, slip_at=1.0e-6)
    with pytest.raises(tone.RecordError, match="period"):
        readout.Record(tmp_path / "slip.dat", VDD)


def test_strobe_slip_inside_the_window_fails(tmp_path):
    write_record(tmp_path / "slip.dat", 1.0, slip_at=10e-6)
    with pytest.raises(tone.RecordError, match="period"):
        readout.Record(tmp_path / "slip.dat", VDD)


def test_strobe_slip_before_ready_is_ignored(tmp_path):
    write_record(tmp_path / "early.dat", 1.0, slip_at=1.0e-6, ready_at=2.0e-6)
    record = readout.Record(tmp_path / "early.dat", VDD)
    assert len(record.window(9e-6, 20)) == 20


def test_record_without_ready_fails(tmp_path):
    write_record(tmp_path / "idle.dat", 1.0, ready_at=1.0)
    with pytest.raises(tone.RecordError, match="ready"):
        readout.Record(tmp_path / "idle.dat", VDD)


def test_output_tones_read_the_held_amplitude(tmp_path):
    target = complex(response.ideal(200e3))
    write_record(tmp_path / "one.dat", target)
    write_record(tmp_path / "two.dat", 2 * target)
    one = readout.output_tones(readout.Record(tmp_path / "one.dat", VDD), 200e3, 9e-6, 20, (400e3,))
    two = readout.output_tones(readout.Record(tmp_path / "two.dat", VDD), 200e3, 9e-6, 20, (400e3,))
    assert one[200e3] == pytest.approx(0.2 * abs(target), rel=2e-3)
    assert one[400e3] < 1e-3 * one[200e3]
    assert two[200e3] / one[200e3] == pytest.approx(2.0, rel=1e-6)
