# ----------------------------------------------------------------------------
# test_spice.py  deck assembly for command benches
# ----------------------------------------------------------------------------
import pytest

from chfilter import spice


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
