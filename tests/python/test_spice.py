# ----------------------------------------------------------------------------
# test_spice.py  deck assembly for command benches
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from chfilter import spice

CASES = Path(__file__).resolve().parents[1] / "cases"


def test_nested_includes_are_inlined_with_the_root(tmp_path):
    (tmp_path / "inner.inc").write_text("R1 a b 1k\n.include $ROOT/leaf.inc\n")
    (tmp_path / "leaf.inc").write_text("C1 b 0 1p\n")
    (tmp_path / "deck.sp").write_text("Title\n.include $ROOT/inner.inc\nV1 a 0 {vdd}\n.end\n")
    lines = spice.expand(tmp_path / "deck.sp", tmp_path)
    assert lines == ["Title", "R1 a b 1k", "C1 b 0 1p", "V1 a 0 {vdd}", ".end"]


def test_other_includes_stay_as_they_are(tmp_path):
    (tmp_path / "deck.sp").write_text("Title\n.include /kit/models.lib\n.end\n")
    assert spice.expand(tmp_path / "deck.sp", tmp_path)[1] == ".include /kit/models.lib"


def test_header_follows_the_title(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    (tmp_path / "deck.sp").write_text("Title\nR1 a 0 1k\n.end\n")
    text = spice.signoff_deck(tmp_path / "deck.sp", tmp_path).splitlines()
    assert text[:3] == ["Title", ".include /run/header.spice", ".include /run/cells.spice"]


def test_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("Title\n.include $ROOT/none.inc\n.end\n")
    with pytest.raises(OSError):
        spice.expand(tmp_path / "deck.sp", tmp_path)


def test_missing_signoff_header_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    (tmp_path / "deck.sp").write_text("Title\n.end\n")
    with pytest.raises(KeyError):
        spice.signoff_deck(tmp_path / "deck.sp", tmp_path)


# ----------------------------------------------------------------------------
# ngspice logs and runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kept", spice.FALLBACK)
def test_each_fallback_line_of_a_log_fails(kept):
    lines = (CASES / "fallback.log").read_text().splitlines()
    dropped = [line for line in spice.FALLBACK if line != kept]
    text = "\n".join(line for line in lines if line.strip().lower() not in dropped)
    with pytest.raises(spice.SimulationError, match=kept):
        spice.check_log("fallback", text)
    spice.check_log("fallback", text, fallback_allowed=True)


def test_a_log_of_operating_points_that_converged_passes():
    spice.check_log("ota_gain", (CASES / "ota_gain_typical.log").read_text())


def test_a_deck_without_a_dc_solution_fails_unless_allowed(tmp_path):
    text = (CASES / "fallback.sp").read_text()
    with pytest.raises(spice.SimulationError, match="transient op started"):
        spice.run("fallback", text, tmp_path / "strict")
    figures = spice.run("fallback", text, tmp_path / "allowed", fallback_allowed=True)
    assert figures["vb_v"] == pytest.approx(0.25, rel=1e-3)


def test_a_garbled_deck_fails(tmp_path):
    text = (CASES / "fallback.sp").read_text().replace("c2    b 0 3p", "c2    b 0 3p 9 9 9\nq1 b")
    with pytest.raises(spice.SimulationError):
        spice.run("garbled", text, tmp_path)
