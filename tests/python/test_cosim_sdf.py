# ----------------------------------------------------------------------------
# test_cosim_sdf.py  corner SDF files for the co-simulated logic
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[2] / "rtl" / "cosim_sdf.py"
spec = importlib.util.spec_from_file_location("cosim_sdf", SCRIPT)
cosim_sdf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cosim_sdf)

STA_SDF = """(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "phase_gen")
 (DIVIDER /)
 (VOLTAGE 1.200::1.200)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "phase_gen")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT clk clock_gate/CLK (0.0000:0.0000:0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dlygate4sd3_1")
  (INSTANCE gap_chain_0__stage_cell_0__delay_cell)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.3700:0.3800:0.3900) (0.4000:0.4100:0.4200))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbpq_1")
  (INSTANCE _33_)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.1600:0.1650:0.1700) (0.1500:0.1550:0.1600))
    (IOPATH RESET_B Q () (0.0000:0.0000:0.0000))
   )
  )
  (TIMINGCHECK
    (SETUP (posedge D) (posedge CLK) (0.1156:0.1200:0.1284))
  )
 )
)
"""


def test_delays_are_scaled_and_unread_entries_dropped():
    text = cosim_sdf.convert(STA_SDF, 2.0)
    assert "(IOPATH A X (0.7400:0.7600:0.7800) (0.8000:0.8200:0.8400))" in text
    assert "(IOPATH CLK Q (0.3200:0.3300:0.3400)" in text
    for word in ("INTERCONNECT", "TIMINGCHECK", "VOLTAGE", '(CELLTYPE "phase_gen")'):
        assert word not in text
    assert text.count("(CELLTYPE") == 2
    assert cosim_sdf.parse(text)[0] == "DELAYFILE"


def test_garbled_sdf_fails():
    with pytest.raises(cosim_sdf.SdfError):
        cosim_sdf.convert(STA_SDF[:-3], 1.0)
    with pytest.raises(cosim_sdf.SdfError):
        cosim_sdf.convert("(DELAYFILE (SDFVERSION \"3.0\"))", 1.0)


def test_corner_table_is_read_and_checked(tmp_path):
    table = tmp_path / "corners.txt"
    table.write_text("# corner Liberty scale\ntypical typ_1p20V_25C 0.9\nfast_hot fast_1p32V_m40C 1.1\n")
    assert cosim_sdf.read_table(table) == [("typical", "typ_1p20V_25C", 0.9), ("fast_hot", "fast_1p32V_m40C", 1.1)]
    table.write_text("typical typ_1p20V_25C ten\n")
    with pytest.raises(cosim_sdf.SdfError):
        cosim_sdf.read_table(table)
    table.write_text("typical typ_1p20V_25C 0\n")
    with pytest.raises(cosim_sdf.SdfError):
        cosim_sdf.read_table(table)
