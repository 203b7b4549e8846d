# ----------------------------------------------------------------------------
# test_fingers.py  finger merging on a small extracted netlist
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from chfilter import fingers

CASES = Path(__file__).resolve().parents[1] / "cases"


def devices(text):
    """Instance lines by name, as token lists."""
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0][0] in "XCR":
            found[tokens[0]] = tokens
    return found


def params(tokens):
    return dict(token.split("=", 1) for token in tokens if "=" in token)


@pytest.fixture
def merged():
    return fingers.merge_netlist((CASES / "fingers.spice").read_text())


# ---------------------------------------------------------------- merging

def test_three_fingers_both_ways(merged):
    text, _ = merged
    device = devices(text)["X1"]
    assert device[1:6] == ["a", "g1", "b", "vss", "sg13_lv_nmos"]
    values = params(device)
    assert values["ng"] == "4"
    assert values["w"] == "8u"
    assert values["l"] == "0.13u"
    assert (values["ad"], values["as"]) == ("1.4p", "2.5p")
    assert (values["pd"], values["ps"]) == ("8.5u", "14u")
    assert values["pre_layout"] == "0"


def test_flipped_pair_summed_per_terminal(merged):
    values = params(devices(merged[0])["X8"])
    assert (values["ng"], values["w"]) == ("2", "2u")
    assert (values["ad"], values["as"]) == ("0.68p", "0.51p")
    assert (values["pd"], values["ps"]) == ("5.36u", "4.02u")


def test_other_gate_length_and_dummies_kept(merged):
    text, counts = merged
    found = devices(text)
    assert "X2" not in found and "X3" not in found and "X10" not in found
    source = (CASES / "fingers.spice").read_text().splitlines()
    for name in ("X4", "X5", "X6", "X7", "X9", "C1", "Rfloat0", "Cw0"):
        line = next(line for line in source if line.startswith(name + " "))
        assert line in text.splitlines()
    assert counts == {"mos_in": 9, "mos_out": 6, "dummies": 2, "merged": 2}


def test_order_and_subcircuit_lines_kept(merged):
    lines = merged[0].splitlines()
    assert lines[0].startswith("* fingers")
    assert lines[1] == ".subckt pair a b g1 g2 vdd vss"
    assert lines[-1] == ".ends pair"
    assert [line.split()[0] for line in lines[2:5]] == ["X1", "C1", "X4"]


def test_continuation_lines_are_read():
    text = ("X1 a g b 0 sg13_lv_nmos ad=1p pd=4u as=1p\n+ ps=4u w=2u l=0.13u\n"
            "X2 b g a 0 sg13_lv_nmos ad=1p pd=4u\n+ as=3p ps=8u w=2u l=0.13u\n")
    values = params(devices(fingers.merge_netlist(text)[0])["X1"])
    assert (values["ad"], values["as"], values["ng"]) == ("4p", "2p", "2")


def test_numbers():
    assert fingers.number("1.8962p") == fingers.number("1896.2f")
    assert fingers.number("0.45u") == fingers.number("450n")
    assert fingers.number("2meg") == 2_000_000
    with pytest.raises(ValueError):
        fingers.number("2x")


# ---------------------------------------------------------------- refusals

def test_garbled_line_fails():
    with pytest.raises(fingers.FingersError, match="line 7"):
        fingers.merge_netlist((CASES / "fingers_garbled.spice").read_text())


@pytest.mark.parametrize("line", [
    "X1 a g b 0 sg13_lv_nmos ad=1p pd=4u as=1p ps=4u l=0.13u",
    "X1 a g b 0 sg13_lv_nmos ad=1q pd=4u as=1p ps=4u w=2u l=0.13u",
    "X1 a g b 0 sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u ng=0",
    "C1 a b",
    "Cw0 a b fifteen",
    "X9 a b cap_cmim l= w=4u",
    "+ w=2u",
    "@ a b",
])
def test_unreadable_lines_fail(line):
    with pytest.raises(fingers.FingersError):
        fingers.merge_netlist(line + "\n")


def test_main_writes_and_refuses(tmp_path, capsys):
    target = tmp_path / "merged.spice"
    assert fingers.main([str(CASES / "fingers.spice"), str(target)]) == 0
    assert "9 MOS instances in, 6 out" in capsys.readouterr().out
    assert devices(target.read_text())["X1"][6:8] == ["ad=1.4p", "pd=8.5u"]

    assert fingers.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 2
    assert fingers.main([str(CASES / "fingers_garbled.spice"), str(tmp_path / "bad.spice")]) == 2
    assert not (tmp_path / "bad.spice").exists()
    assert fingers.main([str(target), str(target)]) == 2
