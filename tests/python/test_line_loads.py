# ----------------------------------------------------------------------------
# test_line_loads.py  logic benches loaded as the filter loads the logic
# ----------------------------------------------------------------------------
import tomllib
from pathlib import Path

import pytest

from chfilter import lineloads

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "line_loads"
LEAVES = {"phase_driver", "supply_ok", "chip_pin"}
LINES = ("p1", "p2", "p3", "p4", "cmrst", "bias_en", "ready", "sample", "en")
LOGIC = {"build/logic/phase_gen.spice", "cells/phase_gen_cosim.spice"}
PIN = ("chip_pin", "pin", ())


def drawn_cells():
    config = tomllib.loads((ROOT / "signoff" / "channel_filter.toml").read_text())
    return {cell["name"] for cell in config["cell"] if cell.get("layout")}


def filter_circuits():
    return lineloads.parse(sorted((ROOT / "cells").glob("*.spice")))


def bench_circuits(deck, cells, root=ROOT, skip=LOGIC):
    circuits = dict(cells)
    circuits.update(lineloads.parse([deck], root, skip, title=True))
    return circuits


def line_loads(circuits, cell, instance, port, drawn, leaves=LEAVES):
    net = lineloads.instance_nets(circuits, cell, instance)[port]
    return lineloads.loads(circuits, cell, net, leaves, drawn, {instance})


# ----------------------------------------------------------------------------
# The logic benches against channel_filter
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("deck", ["logic_alone.sp", "logic_cosim.sp"])
def test_logic_bench_loads_every_line_as_the_filter(deck):
    cells = filter_circuits()
    bench = bench_circuits(ROOT / "benches" / deck, cells)
    drawn = drawn_cells()
    assert "den_cell" in drawn
    for port in LINES:
        expected = line_loads(cells, "channel_filter", "xl", port, drawn)
        found = line_loads(bench, "", "xl", port, drawn)
        assert found == expected, f"{deck}: loads on the logic's {port} differ from channel_filter's"
    assert line_loads(cells, "channel_filter", "xl", "p2", drawn)[("wiring", "den_cell", "ph2")] == 1


@pytest.mark.parametrize("deck", ["logic_alone.sp", "logic_cosim.sp"])
def test_logic_bench_drives_clock_and_enable_through_pins(deck):
    bench = bench_circuits(ROOT / "benches" / deck, filter_circuits())
    assert line_loads(bench, "", "xl", "clk", set()) == {PIN: 1}
    enable = lineloads.instance_nets(bench, "", "xk")["en"]
    assert lineloads.loads(bench, "", enable, LEAVES) == {PIN: 1, ("supply_ok", "en", ()): 1}


# ----------------------------------------------------------------------------
# Known cases
# ----------------------------------------------------------------------------

def case_loads(tmp_path, replace=None):
    """Loads of the small bench against those of its filter, line by line."""
    inc = (CASES / "bench_loads.inc").read_text()
    if replace:
        assert replace[0] in inc
        inc = inc.replace(*replace)
    (tmp_path / "bench.sp").write_text((CASES / "bench.sp").read_text())
    (tmp_path / "bench_loads.inc").write_text(inc)
    cells = lineloads.parse([CASES / "filter.spice"])
    bench = bench_circuits(tmp_path / "bench.sp", cells, tmp_path, {"gen.spice"})
    return [(line_loads(cells, "top", "xl", port, {"drawn"}, {"drv"}),
             line_loads(bench, "", "xl", port, {"drawn"}, {"drv"}))
            for port in ("ph", "en")]


def test_case_as_built_agrees_and_is_counted(tmp_path):
    (ph_filter, ph_bench), (en_filter, en_bench) = case_loads(tmp_path)
    assert ph_bench == ph_filter
    assert en_bench == en_filter
    assert ph_filter == {("drv", "in", (("k", 3.0), ("kin", 1.0))): 1,
                         ("drv", "in", (("k", 1.0), ("kin", 4.0))): 1,
                         ("c", 40e-15): 1, ("wiring", "drawn", "ph"): 1}
    assert en_filter == {("sg13_hv_nmos", 1, 3e-6, 0.45e-6, 1.0): 1,
                         ("sg13_hv_nmos", 1, 2e-6, 0.45e-6, 1.0): 1,
                         ("wiring", "drawn", "en"): 1}


@pytest.mark.parametrize("replace", [
    ("drv k=3", "drv k=1.5"),                      # k halved
    ("k=1 kin=4", "k=1 kin=1"),                    # kin of the drawn cell's driver
    ("amp k=1.5", "amp k=3"),                      # enable gate doubled
    ("CW  ph 0 40f", "CW  ph 0 80f"),              # wire load doubled
    ("CW  ph 0 40f", "CW  ph 0 40f\nCX  ph 0 7f"), # the drawn cell's estimate kept
    ("XW  ph en 0 drawn_wiring", ""),              # drawn wiring left out
    ("XD  ph h  vload", "XD  h ph  vload"),        # driver turned round
    ("XB  en vload 0 amp k=1\n", ""),              # one enable copy missing
])
def test_case_with_one_load_changed_differs(tmp_path, replace):
    loads = case_loads(tmp_path, replace)
    assert any(filter_loads != bench_loads for filter_loads, bench_loads in loads)


def test_source_on_a_line_is_refused(tmp_path):
    with pytest.raises(lineloads.NetlistError):
        case_loads(tmp_path, ("CW  ph 0 40f", "Vph ph 0 0"))


def test_instance_with_too_few_nodes_is_refused(tmp_path):
    with pytest.raises(lineloads.NetlistError):
        case_loads(tmp_path, ("XD  ph h  vload 0 drv", "XD  ph h  vload drv"))


def test_garbled_capacitor_is_refused(tmp_path):
    with pytest.raises(lineloads.NetlistError):
        case_loads(tmp_path, ("CW  ph 0 40f", "CW  ph 40f"))


def test_missing_include_is_refused(tmp_path):
    (tmp_path / "bench.sp").write_text("Title\n.include $ROOT/none.inc\n.end\n")
    with pytest.raises(lineloads.NetlistError):
        lineloads.parse([tmp_path / "bench.sp"], tmp_path, title=True)


def test_values_and_expressions():
    assert lineloads.evaluate("18.95f", {}) == pytest.approx(18.95e-15)
    assert lineloads.evaluate("{2u*sqrt(kin)}", {"kin": 4.0}) == pytest.approx(4e-6)
    assert lineloads.evaluate("2meg", {}) == pytest.approx(2e6)
    with pytest.raises(lineloads.NetlistError):
        lineloads.evaluate("{w*k}", {"k": 1.0})


# ----------------------------------------------------------------------------
# Drawn wiring against extraction
# ----------------------------------------------------------------------------

def test_port_capacitance_counts_a_coupling_for_both_nets():
    totals = lineloads.port_capacitance(CASES / "drawn_extracted.spice", ["ph", "en"])
    assert totals["ph"] == pytest.approx(12e-15)
    assert totals["en"] == pytest.approx(9e-15)


def test_wiring_agrees_with_its_extraction():
    rows = lineloads.compare_wiring(CASES / "bench_loads.inc", "drawn", CASES / "drawn_extracted.spice", CASES)
    assert [(port, agrees) for port, _, _, agrees in rows] == [("ph", True), ("en", True)]


def test_doubled_wiring_differs_from_its_extraction(tmp_path):
    text = (CASES / "bench_loads.inc").read_text().replace("Cph ph vss 12f", "Cph ph vss 24f")
    (tmp_path / "loads.inc").write_text(text)
    rows = lineloads.compare_wiring(tmp_path / "loads.inc", "drawn", CASES / "drawn_extracted.spice", tmp_path)
    assert [agrees for *_, agrees in rows] == [False, True]


def test_wiring_without_a_port_capacitor_is_refused(tmp_path):
    text = (CASES / "bench_loads.inc").read_text().replace("Cen en vss 9f\n", "")
    (tmp_path / "loads.inc").write_text(text)
    with pytest.raises(lineloads.NetlistError):
        lineloads.wiring_table(tmp_path / "loads.inc", "drawn", tmp_path)


def test_missing_extraction_is_refused(tmp_path):
    with pytest.raises(lineloads.NetlistError):
        lineloads.compare_wiring(CASES / "bench_loads.inc", "drawn", tmp_path / "none.spice", CASES)
