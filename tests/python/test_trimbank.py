# ----------------------------------------------------------------------------
# test_trimbank.py  trim bank reading on small banks
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from chfilter import spice, trimbank

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
UNIT = 10e-15


def read_bank(cell, tmp_path):
    """Differential C21 of a fixture bank at every code, through ngspice."""
    header = tmp_path / "models.spice"
    header.write_text(".model nsw nmos level=1 vto=0.7 kp=100u\n")
    lines, held = trimbank.bank_elements((CASES / "trim_bank.spice").read_text(), cell)
    text = trimbank.deck(lines, held, 1.2, 3.3, header, ROOT / "benches" / "run_cpu.py")
    values = trimbank.capacitances(spice.run(cell, text, tmp_path / cell))
    assert (tmp_path / cell / "run_cpu.txt").read_text().startswith("run_cpu_s = ")
    return values


# ---------------------------------------------------------------- through ngspice

def test_binary_bank_steps_one_unit(tmp_path):
    values = read_bank("bank_ideal", tmp_path)
    for code, value in enumerate(values):
        assert value == pytest.approx(code * UNIT, rel=1e-4, abs=1e-19)
    mean, dnl = trimbank.steps(values)
    assert mean == pytest.approx(UNIT, rel=1e-4)
    assert dnl < 1e-3


def test_coupled_bits_add_their_series_paths(tmp_path):
    # With bit 0 on, bit 1's two units hang on 5 fF from bit 0's bottom plate,
    # 5 fF in series with 20 fF, and the reverse for bit 1 alone.
    low = [0.0, 14e-15, 20e-15 + 10e-15 / 3, 30e-15]
    expected = [low[code & 3] + (code >> 2 & 1) * 4 * UNIT + (code >> 3 & 1) * 8 * UNIT
                for code in trimbank.CODES]
    values = read_bank("bank_coupled", tmp_path)
    for value, want in zip(values, expected):
        assert value == pytest.approx(want, rel=1e-4, abs=1e-19)
    mean, dnl = trimbank.steps(values)
    assert mean == pytest.approx(UNIT, rel=1e-4)
    assert dnl == pytest.approx(0.4, abs=1e-3)


# ---------------------------------------------------------------- netlist

def test_only_elements_on_bottom_plates_taken():
    lines, held = trimbank.bank_elements((CASES / "trim_bank.spice").read_text(), "bank_ideal")
    names = sorted(line.split()[0] for line in lines)
    assert "Cw0" not in names
    assert len(names) == 16
    assert "Mn2 xtn_n2 g2 c21bn vss nsw w=10u l=1u".split() in [line.split() for line in lines]
    assert held == ["c21bn", "c21bp", "c21tn", "c21tp", "g0", "g1", "g2", "g3", "vss"]


def test_bit_without_switch_fails():
    with pytest.raises(trimbank.BankError, match="xtn_n2"):
        trimbank.bank_elements((CASES / "trim_bank.spice").read_text(), "bank_open")


def test_missing_cell_fails():
    with pytest.raises(trimbank.BankError, match="no complete subcircuit"):
        trimbank.bank_elements((CASES / "trim_bank.spice").read_text(), "den_cell")


def test_garbled_netlists_fail():
    with pytest.raises(trimbank.BankError, match="continuation"):
        trimbank.bank_elements("+ c21tp xtp_n0 10f\n.subckt den_cell a\n.ends\n")
    with pytest.raises(trimbank.BankError, match="unknown kind"):
        trimbank.bank_elements(".subckt den_cell a\nQ1 c b e npn\n.ends\n")
    with pytest.raises(trimbank.BankError, match="no complete"):
        trimbank.bank_elements(".subckt den_cell a\nC1 a b 1f\n")


# ---------------------------------------------------------------- steps

def test_even_bank_has_no_departure():
    mean, dnl = trimbank.steps([code * 2.0 for code in range(16)])
    assert (mean, dnl) == (2.0, 0.0)


def cumulative(steps):
    values = [0.0]
    for step in steps:
        values.append(values[-1] + step)
    return values


def test_largest_departure_taken_in_either_order():
    # A short step worse than a long one, then a long one worse than a short
    for steps, worst in (([1.5, 1.0, 0.4, 1.1], 0.6), ([1.7, 0.8, 0.8, 0.7], 0.7)):
        for order in (steps, steps[::-1]):
            mean, dnl = trimbank.steps(cumulative(order))
            assert mean == pytest.approx(1.0)
            assert dnl == pytest.approx(worst)


def test_step_backwards_exceeds_one_mean_step():
    mean, dnl = trimbank.steps([0.0, 1.0, 2.0, 1.9, 4.0])
    assert mean == pytest.approx(1.0)
    assert dnl == pytest.approx(1.1)


def test_garbled_readings_fail():
    for values in ([0.0, 1.0], [0.0, math.nan, 2.0], [3.0, 2.0, 1.0], [1.0, 1.0, 1.0]):
        with pytest.raises(trimbank.BankError):
            trimbank.steps(values)
    with pytest.raises(trimbank.BankError, match="bank_c_7"):
        trimbank.capacitances({f"bank_c_{code}": 1e-15 for code in trimbank.CODES if code != 7})
