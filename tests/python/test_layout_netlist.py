# ----------------------------------------------------------------------------
# test_layout_netlist.py  device list that the layout script reads
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "layout"))

import netlist  # noqa: E402

CELL = """* two levels
.subckt pair a b vss k=1
.param nf = {ceil(2*k-1e-6)}
xm1 a g vss vss sg13_lv_nmos w={4u*k} l=0.5u ng={nf} as=1p ad=1p ps=5u pd=5u
xc1 a b cap_cmim w=10u l=10u
cw a vss 5f
.ends
.subckt top x y vss
xp x y vss pair k=1.5
.ends
"""


def test_suffixes_and_expressions():
    assert netlist.evaluate("200u", {}) == pytest.approx(200e-6)
    assert netlist.evaluate("{240u*k/nsk}", {"k": 1.6, "nsk": 26}) == pytest.approx(240e-6 * 1.6 / 26)
    assert netlist.evaluate("3.5e5", {}) == pytest.approx(3.5e5)
    assert netlist.evaluate("2meg", {}) == pytest.approx(2e6)


def test_flatten_scales_and_names(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(CELL)
    devices, ports, ideal = netlist.flatten(netlist.parse([path]), "top")
    mos = next(d for d in devices if d.kind == "nmos")
    assert (mos.w, mos.ng) == (pytest.approx(6.0), 3)
    assert mos.nets == ["x", "xp/g", "vss", "vss"]
    assert ports == ["x", "y", "vss"]
    assert ideal == ["xp/cw"]
    text = netlist.drawn_schematic([path], "top as drawn")
    assert "cw a vss" not in text and "xc1 a b cap_cmim" in text


def test_unknown_model_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt top a vss\nxq a vss mystery w=1u l=1u\n.ends\n")
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(netlist.parse([path]), "top")


def test_ideal_resistor_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt top a vss\nr1 a vss 1k\n.ends\n")
    with pytest.raises(netlist.NetlistError):
        netlist.parse([path])


def test_garbled_expression_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.evaluate("{2u*}", {})
