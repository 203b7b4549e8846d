# ----------------------------------------------------------------------------
# test_taps.py  tap reading and the response built from taps
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from chfilter import counts, netlist, response, taps, tone

from .test_sizing import ROOT

VDD = 1.2
ONE_PERCENT_DB = 20 * np.log10(1.01)


def scaled(block, index, factor):
    measured = taps.ideal_taps()
    measured[block] = measured[block].copy()
    measured[block][index] *= factor
    return measured


# ----------------------------------------------------------------------------
# response from taps
# ----------------------------------------------------------------------------

def test_ideal_taps_give_the_ideal_filter():
    freq = np.linspace(0, response.SAMPLE_RATE / 2, 101)
    built = response.evaluate(*taps.transfer(taps.ideal_taps()), freq)
    ideal = response.evaluate(*response.transfer(counts.TYPED), freq)
    assert np.max(np.abs(built - ideal)) < 1e-12
    assert taps.errors_db(taps.ideal_taps()) == pytest.approx((0.0, 0.0), abs=1e-12)


def test_summer_input_tap_scales_the_whole_filter():
    passband, edge = taps.errors_db(scaled("summer", 0, 1.01))
    assert passband == pytest.approx(ONE_PERCENT_DB, abs=1e-9)
    assert edge == pytest.approx(ONE_PERCENT_DB, abs=1e-9)


def test_one_numerator_tap_by_hand():
    # Cell 1 is z^-1 (t0 + t1 z^-1 + t2 z^-2). One percent more t2 adds
    # 0.01 t2 z^-3 to it, and the rest of the filter divides out.
    t0, t1, t2 = taps.ideal_taps()["cell1"]
    w = 2 * np.pi / 20
    z = np.exp(-1j * w)
    cell = z * (t0 + t1 * z + t2 * z ** 2)
    expected = 20 * np.log10(abs((cell + 0.01 * t2 * z ** 3) / cell))
    passband, _ = taps.errors_db(scaled("cell1", 2, 1.01))
    assert passband == pytest.approx(expected, abs=1e-9)
    assert abs(passband) > 0.01


def test_loop_tap_by_hand():
    # With D one percent stronger, H changes by (1 + F) / (1 + 1.01 F).
    f0, f1 = taps.ideal_taps()["cell5"]
    z = np.exp(-1j * 2 * np.pi / 5)
    loop = z * (f0 + f1 * z)
    expected = 20 * np.log10(abs((1 + loop) / (1 + 1.01 * loop)))
    _, edge = taps.errors_db(scaled("summer", 1, 1.01))
    assert edge == pytest.approx(expected, abs=1e-9)
    assert abs(edge) > 0.05


def test_tail_adds_a_tap():
    tails = {"cell1": [0.01]}
    t0, t1, t2 = taps.ideal_taps()["cell1"]
    z = np.exp(-1j * 2 * np.pi / 20)
    cell = t0 + t1 * z + t2 * z ** 2
    expected = 20 * np.log10(abs((cell + 0.01 * z ** 3) / cell))
    passband, _ = taps.errors_db(taps.ideal_taps(), tails)
    assert passband == pytest.approx(expected, abs=1e-9)


def test_attribution_finds_the_block():
    rows = {row[0]: row for row in taps.attribution(scaled("cell4", 1, 0.99))}
    assert rows["cell4"][1] == pytest.approx(0.0, abs=1e-12)
    assert rows["cell4"][3] == pytest.approx(rows["none"][1], abs=1e-12)
    for name in ("cell1", "cell2", "cell3", "cell5", "summer"):
        assert rows[name][1] == pytest.approx(rows["none"][1], abs=1e-12)


@pytest.mark.parametrize("change", [
    lambda t: t.pop("cell3"),
    lambda t: t.update(cell2=t["cell2"][:2]),
    lambda t: t.update(cell5=[np.nan, 0.769]),
    lambda t: t.update(summer=["one", -1.0]),
    lambda t: t.update(cell1=-t["cell1"]),
    lambda t: t.update(cell6=[1.0]),
])
def test_missing_or_garbled_taps_fail(change):
    measured = taps.ideal_taps()
    change(measured)
    with pytest.raises(taps.TapError):
        taps.errors_db(measured)


def test_garbled_tails_fail():
    with pytest.raises(taps.TapError):
        taps.errors_db(taps.ideal_taps(), {"summer": [0.0]})


# ----------------------------------------------------------------------------
# pulse records
# ----------------------------------------------------------------------------

START = 100e-9
PERIOD = 250e-9
PHASE = 62.5e-9


def phase_wave(time, index):
    """Phase index high from 2 ns after its slot opens until it closes."""
    offset = (time - START - (index - 1) * PHASE) % PERIOD
    return np.where((time > START) & (offset > 2e-9) & (offset < PHASE), VDD, 0.0)


def write_record(path, sample_phase, read_phase, pulses, tap_sets, tail_sets, added=None):
    """A bench record whose output holds the given taps.

    pulses holds one list of (sample index, value) per input, and added
    (reading index, value) pairs go onto the held output. Away from its
    reading instants the output carries junk, so a reader that looks at the
    wrong time fails.
    """
    time = np.arange(0, 4.1e-6, 0.25e-9)
    ph1, ph3 = phase_wave(time, 1), phase_wave(time, 3)
    sample_falls = START + np.arange(16) * PERIOD + sample_phase * PHASE
    read_falls = START + np.arange(16) * PERIOD + read_phase * PHASE
    inputs, held = [], np.zeros(16)
    for pulse_list, tap_set, tail in zip(pulses, tap_sets, tail_sets):
        signal = np.zeros_like(time)
        for index, value in pulse_list:
            signal[np.abs(time - sample_falls[index]) < 100e-9] = value
            first = np.searchsorted(read_falls, sample_falls[index], side="right")
            for lag, tap in enumerate(list(tap_set) + [tail]):
                if first + lag < 16:
                    held[first + lag] += tap * value
        inputs.append(signal)
    for index, value in added or []:
        held[index] += value
    output = np.sin(time * 7.3e7) * 0.3
    for fall, value in zip(read_falls, held + 2e-3):
        output[np.abs(time - fall + 10e-9) < 15e-9] = value
    np.savetxt(path, np.column_stack([time, ph1, ph3] + inputs + [output]))


def test_numerator_taps_read_back(tmp_path):
    known = [0.125, -0.5, -0.625]
    write_record(tmp_path / "tap.dat", 1, 1, [[(5, 0.2), (11, -0.2)]], [known], [-0.0015])
    measured, tails, residual = taps.read_bench(tmp_path / "tap.dat", "tap_cell1", VDD)
    assert measured == pytest.approx(known, abs=1e-9)
    assert tails == pytest.approx([-0.0015], abs=1e-9)
    assert residual < 1e-9
    assert taps.relative_errors("cell1", measured) == pytest.approx([0, 0, 0], abs=1e-8)


def test_pole_cell_reads_a_phase_later(tmp_path):
    known = [-0.538, 0.769]
    write_record(tmp_path / "tap.dat", 3, 1, [[(5, 0.2), (11, -0.2)]], [known], [0.0])
    measured, _, _ = taps.read_bench(tmp_path / "tap.dat", "tap_cell5", VDD)
    assert measured == pytest.approx(known, abs=1e-9)


def test_summer_taps_of_two_inputs(tmp_path):
    pulses = [[(5, 0.2), (8, -0.2)], [(11, 0.2), (14, -0.2)]]
    write_record(tmp_path / "tap.dat", 1, 3, pulses, [[0.98], [-1.01]], [0.002, -0.003])
    measured, tails, _ = taps.read_bench(tmp_path / "tap.dat", "tap_summer", VDD)
    assert measured == pytest.approx([0.98, -1.01], abs=1e-9)
    assert tails == pytest.approx([0.002, -0.003], abs=1e-9)
    assert taps.relative_errors("summer", measured) == pytest.approx([-0.02, 0.01], abs=1e-9)


def test_halved_and_inverted_taps_are_seen(tmp_path):
    known = np.array([0.125, -0.5, -0.625])
    write_record(tmp_path / "tap.dat", 1, 1, [[(5, 0.2), (11, -0.2)]], [-0.5 * known], [0.0])
    measured, _, _ = taps.read_bench(tmp_path / "tap.dat", "tap_cell1", VDD)
    assert taps.relative_errors("cell1", measured) == pytest.approx([-1.5] * 3, abs=1e-8)


def test_record_without_pulse_fails(tmp_path):
    write_record(tmp_path / "tap.dat", 1, 1, [[]], [[0.125, -0.5, -0.625]], [0.0])
    with pytest.raises(tone.RecordError):
        taps.read_bench(tmp_path / "tap.dat", "tap_cell1", VDD)


def test_record_with_wrong_columns_fails(tmp_path):
    write_record(tmp_path / "tap.dat", 1, 1, [[(5, 0.2), (11, -0.2)]], [[0.125, -0.5, -0.625]], [0.0])
    with pytest.raises(tone.RecordError):
        taps.read_bench(tmp_path / "tap.dat", "tap_summer", VDD)
    with pytest.raises(tone.RecordError):
        taps.read_bench(tmp_path / "none.dat", "tap_cell1", VDD)


# A +d -d -d +d pattern on readings 5 to 8, clear of both pulse responses,
# holds no constant and no slope, so the fit leaves all of it in the
# residual: d times sqrt(4/12) rms over the 12 readings after the fit start.
PATTERN_READINGS = 12


def disturbed_record(path, size):
    pattern = [(5, size), (6, -size), (7, -size), (8, size)]
    write_record(path, 1, 1, [[(9, 0.2), (12, -0.2)]], [[0.125, -0.5, -0.625]], [0.0], pattern)


def test_residual_share_is_the_rms_residual_over_the_pulse(tmp_path):
    size = 0.5 * taps.RESIDUAL_SHARE_MAX * 0.2 * np.sqrt(PATTERN_READINGS / 4)
    disturbed_record(tmp_path / "tap.dat", size)
    measured, tails, share = taps.read_settled(tmp_path / "tap.dat", "tap_cell1", VDD)
    assert share == pytest.approx(size * np.sqrt(4 / PATTERN_READINGS) / 0.2, rel=1e-6)
    assert measured == pytest.approx([0.125, -0.5, -0.625], abs=1e-9)
    assert taps.read_bench(tmp_path / "tap.dat", "tap_cell1", VDD)[2] == pytest.approx(share * 0.2, rel=1e-9)


def test_residual_share_past_the_limit_fails(tmp_path):
    size = 1.5 * taps.RESIDUAL_SHARE_MAX * 0.2 * np.sqrt(PATTERN_READINGS / 4)
    disturbed_record(tmp_path / "tap.dat", size)
    with pytest.raises(taps.TapError, match="fit residual"):
        taps.read_settled(tmp_path / "tap.dat", "tap_cell1", VDD)


# The pole cell's record from a typical model run, with rows kept every 10 ns
# and around every phase and input edge, which the fit reads exactly as the
# whole record. Its faulty copies stall the output from 2.0 us on, or add
# 30 mV at the reset's release that decays over 0.5 us.
CASES = ROOT / "tests" / "cases"


def test_the_pole_cell_record_of_a_typical_run_passes():
    measured, tails, share = taps.read_settled(CASES / "tap_cell5_settled.dat", "tap_cell5", VDD, 0.7e-6)
    assert measured == pytest.approx([-0.546667, 0.772174], abs=1e-5)
    assert tails == pytest.approx([0.002891], abs=1e-5)
    assert share == pytest.approx(2.887e-4, rel=1e-3)


@pytest.mark.parametrize("case", ["tap_cell5_stalled.dat", "tap_cell5_unsettled.dat"])
def test_a_stalled_or_unsettled_record_fails(case):
    with pytest.raises(taps.TapError, match="fit residual"):
        taps.read_settled(CASES / case, "tap_cell5", VDD, 0.7e-6)


def test_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(tone.RecordError):
        taps.read_settled(tmp_path / "none.dat", "tap_cell5", VDD, 0.7e-6)
    lines = (CASES / "tap_cell5_settled.dat").read_text().splitlines()
    lines[400] = lines[400].replace("e", "x", 1)
    (tmp_path / "tap.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(tone.RecordError):
        taps.read_settled(tmp_path / "tap.dat", "tap_cell5", VDD, 0.7e-6)


# ----------------------------------------------------------------------------
# run logs
# ----------------------------------------------------------------------------

def test_figures_from_log(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("tap0 = 0.124\ntap1 = -0.497\ntap2 = -0.623\ntap0_error_pct = -0.5\ntail0 = -0.0016\n")
    assert taps.figures_from_log(log) == [[0.124, -0.497, -0.623], [-0.0016]]


def test_log_with_a_gap_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("tap0 = 0.124\ntap2 = -0.623\ntail0 = 0.0\n")
    with pytest.raises(taps.TapError):
        taps.figures_from_log(log)
    with pytest.raises(taps.TapError):
        taps.figures_from_log(tmp_path / "missing.log")


# ----------------------------------------------------------------------------
# bench decks
# ----------------------------------------------------------------------------

DECK_BLOCKS = {"tap_cell1": "fir_cell1", "tap_cell2": "fir_cell2", "tap_cell3": "fir_cell3",
               "tap_cell4": "fir_cell4", "tap_cell5": None, "tap_summer": "summer"}


@pytest.mark.parametrize("bench", sorted(DECK_BLOCKS))
def test_decks_load_the_shared_lines_as_the_filter(bench):
    blocks = {block.name: block for block, _, _ in netlist.build()}
    shared = netlist.shared_load(netlist.build())
    own = blocks[DECK_BLOCKS[bench]].gate_load if DECK_BLOCKS[bench] else {}
    load = dict.fromkeys(shared, 0.0)
    for line in (ROOT / "benches" / f"{bench}.sp").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("CG"):
            load[fields[1]] += float(fields[3].rstrip("f")) * 1e-15
        elif fields and fields[0].startswith("XLS"):
            width = float(fields[6].split("=")[1].rstrip("u")) * 1e-6
            load[fields[2]] += width * netlist.GATE_PER_W
    for line, total in shared.items():
        assert load[line] + own.get(line, 0.0) == pytest.approx(total, abs=10e-15), line
