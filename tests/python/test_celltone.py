# ----------------------------------------------------------------------------
# test_celltone.py  tone and harmonic readings of a one-block bench
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from chfilter import celltone, tone

FS = 4e6
VDD = 1.2


def sampled(fundamental, third, count=10):
    n = np.arange(count)
    return (fundamental * np.cos(2 * np.pi * 1.2e6 * n / FS + 0.4)
            + third * np.cos(2 * np.pi * 3.6e6 * n / FS + 1.1))


def write_record(path, scale=1.0, garble=False, stop=4.35e-6):
    time = np.arange(0, stop, 0.5e-9)
    phase = (time - 0.1e-6) % 250e-9
    ph1 = np.where(phase < 62.5e-9, VDD, 0.0)
    ph2 = np.where((phase >= 62.5e-9) & (phase < 125e-9), VDD, 0.0)
    ph4 = np.where(phase >= 187.5e-9, VDD, 0.0)
    signal = scale * (0.22 * np.sin(2 * np.pi * 1.2e6 * time) + 0.002 * np.sin(2 * np.pi * 3.6e6 * time))
    columns = [time, ph1, ph2, ph4, 2 * signal, 2 * signal, 2 * signal, 2 * signal, 0.6 + signal, 0.6 - signal,
               np.full_like(time, -2e-3)]
    lines = [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    if garble:
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def test_known_tone_and_harmonic():
    fundamental, third = celltone.harmonic(sampled(0.3, 0.003))
    assert fundamental == pytest.approx(0.3, rel=1e-9)
    assert third == pytest.approx(0.003, rel=1e-9)


def test_factor_of_two_is_seen():
    small = celltone.harmonic(sampled(0.1, 0.001))
    large = celltone.harmonic(sampled(0.2, 0.002))
    assert large[0] / small[0] == pytest.approx(2.0, rel=1e-9)
    assert large[1] / small[1] == pytest.approx(2.0, rel=1e-9)


def test_record_reads_every_node(tmp_path):
    write_record(tmp_path / "one.dat")
    write_record(tmp_path / "two.dat", scale=2.0)
    one, swing, supply = celltone.read_record(tmp_path / "one.dat", VDD)
    two, _, _ = celltone.read_record(tmp_path / "two.dat", VDD)
    assert set(one) == set(celltone.READINGS)
    assert one["held_output"][0] == pytest.approx(0.44, rel=1e-3)
    assert one["held_output"][1] == pytest.approx(0.004, rel=1e-3)
    for name in one:
        assert two[name][0] / one[name][0] == pytest.approx(2.0, rel=1e-9)
    assert swing["outp"][1] == pytest.approx(0.818, abs=1e-3)
    assert supply == pytest.approx(2e-3, rel=1e-9)


def test_garbled_record_fails(tmp_path):
    write_record(tmp_path / "bad.dat", garble=True)
    with pytest.raises(tone.RecordError):
        celltone.read_record(tmp_path / "bad.dat", VDD)


def test_incoherent_count_fails():
    with pytest.raises(tone.RecordError):
        celltone.harmonic(sampled(0.3, 0.003, count=7))


def test_short_record_fails(tmp_path):
    write_record(tmp_path / "short.dat", stop=3e-6)
    with pytest.raises(tone.RecordError):
        celltone.read_record(tmp_path / "short.dat", VDD)
