# ----------------------------------------------------------------------------
# test_rules.py  LU.b and wide-line spacing on small layouts
# ----------------------------------------------------------------------------
import klayout.db as db
import pytest

from chfilter import rules


def write(tmp_path, boxes, name="case.gds"):
    """A one-cell GDS of boxes given as (layer, x0, y0, x1, y1) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for spec, x0, y0, x1, y1 in boxes:
        cell.shapes(layout.layer(*spec)).insert(db.DBox(x0, y0, x1, y1))
    path = tmp_path / name
    layout.write(str(path))
    return path


def tie(x, y):
    return [(rules.ACTIV, x, y, x + 1, y + 1), (rules.PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            (rules.CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def nplus(x, y):
    return [(rules.ACTIV, x, y, x + 2, y + 2)]


# ---------------------------------------------------------------- LU.b

@pytest.mark.parametrize("gap, found", [(15.0, 0), (25.0, 1)])
def test_nplus_reach(tmp_path, gap, found):
    counts, facts = rules.check(write(tmp_path, tie(0, 0) + nplus(1 + gap - 2, 0)))
    assert counts["LU.b"] == found
    assert facts["ties"] == 1


def test_nplus_in_nwell_is_not_counted(tmp_path):
    boxes = tie(0, 0) + nplus(40, 0) + [(rules.NWELL, 39, -1, 43, 3)]
    counts, facts = rules.check(write(tmp_path, boxes))
    assert counts["LU.b"] == 0
    assert facts["nplus"] == 0


def test_tie_without_contact_is_no_tie(tmp_path):
    boxes = [box for box in tie(0, 0) if box[0] != rules.CONT] + nplus(4, 0)
    counts, _ = rules.check(write(tmp_path, boxes))
    assert counts["LU.b"] == 1


# ---------------------------------------------------------------- wide lines

def pair(spec, width, gap, run, neighbour=0.2):
    """A wide line and a narrow neighbour beside it over the given run."""
    return [(spec, 0, 0, 5, width), (spec, 0, width + gap, run, width + gap + neighbour)]


@pytest.mark.parametrize("gap, found", [(0.22, 1), (0.26, 0)])
def test_metal2_beside_wide_line(tmp_path, gap, found):
    counts, _ = rules.check(write(tmp_path, pair(rules.METAL["Metal2"], 1.0, gap, 5)))
    assert counts["Mn.wide"] == found


def test_short_run_passes(tmp_path):
    counts, _ = rules.check(write(tmp_path, pair(rules.METAL["Metal3"], 1.0, 0.22, 0.8)))
    assert counts["Mn.wide"] == 0


def test_narrow_lines_pass(tmp_path):
    counts, _ = rules.check(write(tmp_path, pair(rules.METAL["Metal2"], 0.3, 0.22, 5)))
    assert counts["Mn.wide"] == 0


@pytest.mark.parametrize("gap, found", [(0.2, 1), (0.25, 0)])
def test_metal1_beside_wide_line(tmp_path, gap, found):
    counts, _ = rules.check(write(tmp_path, pair(rules.METAL["Metal1"], 0.35, gap, 5)))
    assert counts["M1.wide"] == found


@pytest.mark.parametrize("gap, found", [(0.4, 1), (0.7, 0)])
def test_very_wide_line(tmp_path, gap, found):
    spec = rules.METAL["Metal4"]
    boxes = [(spec, 0, 0, 20, 12), (spec, 0, 12 + gap, 20, 12 + gap + 0.3)]
    counts, _ = rules.check(write(tmp_path, boxes))
    assert counts["Mx.wide10"] == found


@pytest.mark.parametrize("gap, found", [(4.0, 1), (5.5, 0)])
def test_topmetal2(tmp_path, gap, found):
    spec = rules.METAL["TopMetal2"]
    boxes = [(spec, 0, 0, 60, 6), (spec, 0, 6 + gap, 60, 6 + gap + 2)]
    counts, _ = rules.check(write(tmp_path, boxes))
    assert counts["TM2.wide"] == found


# ---------------------------------------------------------------- bad input

def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.RulesError):
        rules.check(tmp_path / "absent.gds")
    assert rules.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(rules.RulesError):
        rules.check(path)


def test_violation_fails_the_run(tmp_path):
    path = write(tmp_path, tie(0, 0) + nplus(30, 0))
    assert rules.main([str(path)]) == 1
