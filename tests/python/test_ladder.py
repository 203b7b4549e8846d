# ----------------------------------------------------------------------------
# test_ladder.py  option rungs written into a deck, and the figure read back
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import ladder  # noqa: E402

DECK = "* bench\n.options klu chgtol=1e-13\n.control\ntran 2n 9.95u 0 5n uic\n.endc\n.end\n"


def tran(text):
    return [line for line in text.splitlines() if line.startswith("tran")]


def test_the_deck_rung_leaves_the_deck_alone():
    assert ladder.with_rung(DECK, "deck") == DECK


def test_a_rung_sets_the_step_limit_and_tolerances():
    text = ladder.with_rung(DECK, "tight2")
    assert tran(text) == ["tran 5e-10 9.95u 0 5e-10 uic"]
    assert ".options reltol=0.0001 chgtol=1e-14\n.control" in text


def test_a_longer_step_keeps_the_print_step_and_stop_can_shorten():
    text = ladder.with_rung(DECK, "step2n5", stop=3e-6)
    assert tran(text) == ["tran 2e-09 3e-06 0 2.5e-09 uic"]


def test_a_tran_line_without_a_limit_gains_one():
    text = ladder.with_rung(DECK.replace("tran 2n 9.95u 0 5n uic", "tran 2n 2.6u uic"), "tight1")
    assert tran(text) == ["tran 1e-09 2.6u 0 1e-09 uic"]


def test_a_deck_without_tran_or_control_fails():
    with pytest.raises(ValueError):
        ladder.with_rung(DECK.replace("tran", "op"), "tight1")
    with pytest.raises(ValueError):
        ladder.with_rung(DECK.replace(".control\n", ""), "reltol")


def test_the_last_printed_figure_is_read_and_a_missing_one_is_none():
    output = "pretrim_error_db = 0.2344\nx\npretrim_error_db = 0.1903\n"
    assert ladder.figure_of(output, "pretrim_error_db") == pytest.approx(0.1903)
    assert ladder.figure_of("error_db\n", "pretrim_error_db") is None


def test_the_loose_rung_undoes_a_tightened_deck():
    tight = DECK.replace("chgtol=1e-13", "chgtol=1e-14").replace("tran 2n 9.95u 0 5n uic", "tran 1n 9.95u 0 1n uic")
    text = ladder.with_rung(tight, "loose")
    assert tran(text) == ["tran 1e-09 9.95u 0 5e-09 uic"]
    assert ".options chgtol=1e-13\n.control" in text
