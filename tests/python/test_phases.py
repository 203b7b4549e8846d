# ----------------------------------------------------------------------------
# test_phases.py  logic timing and held-output comparison on known records
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from chfilter import phases, readout, tone

VDD = 1.2
PERIOD = 62.5e-9
GAP = 2e-9
RISE = 0.5e-9
FALL = 0.2e-9
READY_AT = 300e-9
DISABLE_AT = 1500e-9
END = 2000e-9


def pulses(starts, width, rise=RISE, fall=FALL):
    """Corner points of trapezoid pulses whose 50 % points are start and start + width."""
    points = [(0.0, 0.0)]
    for start in starts:
        stop = start + width
        points += [(start - rise / 2, 0.0), (start + rise / 2, VDD), (stop - fall / 2, VDD), (stop + fall / 2, 0.0)]
    points.append((END, 0.0))
    return points


def on_grid(time, points):
    t, v = zip(*points)
    return np.interp(time, t, v)


def write_logic_record(path, slip_at=None):
    edges = np.arange(PERIOD, END, PERIOD)
    corners = []
    columns = {}
    clock = pulses(edges, PERIOD / 2, 0.5e-9, 0.5e-9)
    for index in range(4):
        own = edges[(edges > 100e-9) & (edges < DISABLE_AT)][index::4]
        columns[f"ph{index+1}"] = pulses(own + GAP, PERIOD - GAP)
    strobes = edges[(edges > READY_AT) & (edges < DISABLE_AT)][2::4]
    if slip_at is not None:
        strobes = np.where(strobes > slip_at, strobes + PERIOD, strobes)
    columns["sample"] = pulses(strobes + GAP, PERIOD - GAP)
    enable = [(0, 0), (50e-9, 0), (50.5e-9, VDD), (DISABLE_AT, VDD), (DISABLE_AT + 0.5e-9, 0), (END, 0)]
    ready = [(0, 0), (READY_AT - 0.1e-9, 0), (READY_AT + 0.1e-9, VDD), (DISABLE_AT + 0.3e-9, VDD),
             (DISABLE_AT + 0.5e-9, 0), (END, 0)]
    for points in [clock, enable, ready, *columns.values()]:
        corners += [t for t, _ in points]
    time = np.unique(np.concatenate([np.array(corners), np.arange(0, END, 1e-9)]))
    current = np.where((time > READY_AT) & (time < DISABLE_AT), -5e-6, -0.2e-6)
    table = np.column_stack([time, on_grid(time, clock), on_grid(time, enable),
                             *(on_grid(time, columns[f"ph{i}"]) for i in range(1, 5)),
                             on_grid(time, columns["sample"]), on_grid(time, ready), current])
    np.savetxt(path, table)


def test_gap_edges_and_currents_of_a_known_record(tmp_path):
    write_logic_record(tmp_path / "logic.dat")
    record = phases.LogicRecord(tmp_path / "logic.dat", VDD)
    assert record.gaps() == pytest.approx(GAP, rel=1e-3)
    rise, fall = record.edge_times()
    assert rise == pytest.approx(0.8 * RISE, rel=1e-3)
    assert fall == pytest.approx(0.8 * FALL, rel=1e-3)
    assert record.strobe_slips() == 0
    assert record.running_current() == pytest.approx(5e-6, rel=1e-3)
    assert record.idle_current() == pytest.approx(0.2e-6, rel=1e-3)


def test_a_strobe_one_clock_late_is_a_slip(tmp_path):
    write_logic_record(tmp_path / "logic.dat", slip_at=800e-9)
    record = phases.LogicRecord(tmp_path / "logic.dat", VDD)
    assert record.strobe_slips() == 1


def test_missing_or_garbled_logic_record_fails(tmp_path):
    with pytest.raises(tone.RecordError):
        phases.LogicRecord(tmp_path / "absent.dat", VDD)
    (tmp_path / "short.dat").write_text("0 0 0\n1e-9 0 0\n")
    with pytest.raises(tone.RecordError):
        phases.LogicRecord(tmp_path / "short.dat", VDD)


def test_a_record_without_ready_fails(tmp_path):
    write_logic_record(tmp_path / "logic.dat")
    table = np.loadtxt(tmp_path / "logic.dat")
    table[:, 8] = 0.0
    np.savetxt(tmp_path / "logic.dat", table)
    with pytest.raises(tone.RecordError):
        phases.LogicRecord(tmp_path / "logic.dat", VDD)


def write_filter_record(path, offset, delay):
    """Whole-filter record whose held output is a ramp plus offset, strobes late by delay."""
    time = np.arange(0, 3e-6, 1e-9)
    sample = np.zeros_like(time)
    starts = np.arange(400e-9, 2.9e-6, readout.SAMPLE_PERIOD) + delay
    for start in starts:
        sample[(time >= start) & (time < start + 60e-9)] = VDD
    held = np.zeros_like(time)
    for fall in starts + 60e-9:
        held[time >= fall] = 1e-3 * fall * 1e6 + offset
    ready = np.where(time > 300e-9, VDD, 0.0)
    table = np.column_stack([time, sample, ready, 0.6 + held / 2, 0.6 - held / 2,
                             np.full_like(time, -4e-3), np.full_like(time, -1e-4)])
    np.savetxt(path, table)


def test_held_difference_has_size_and_sign(tmp_path):
    write_filter_record(tmp_path / "a.dat", 0.0, 0.0)
    write_filter_record(tmp_path / "b.dat", 2e-3, 1e-9)
    first = readout.Record(tmp_path / "a.dat", VDD)
    second = readout.Record(tmp_path / "b.dat", VDD)
    edges, held, difference = phases.held_differences(first, second)
    assert len(edges) >= 9
    assert difference == pytest.approx(2e-3, abs=1e-5)
    assert phases.count_slips(phases.strobes_after_ready(second)) == 0


def test_records_whose_strobes_never_pair_fail(tmp_path):
    write_filter_record(tmp_path / "a.dat", 0.0, 0.0)
    write_filter_record(tmp_path / "b.dat", 0.0, 100e-9)
    first = readout.Record(tmp_path / "a.dat", VDD)
    second = readout.Record(tmp_path / "b.dat", VDD)
    with pytest.raises(tone.RecordError):
        phases.held_differences(first, second)
