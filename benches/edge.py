#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# edge.py  passband-edge gain before and after trim from the model
# ----------------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import read_tone  # noqa: E402
from chfilter import model, response, spice, tone, trim  # noqa: E402
from model_blocks import BlockRuns, corner_vdd  # noqa: E402

MID_CODE = 8
TRIM_SOURCE = re.compile(r"^Vt([0-3])\s+trims\1\s+0\s+.*$", re.M)


def edge_deck(code):
    """The whole-filter edge deck with the trim pins tied to a code."""
    trim.code_factor(code)
    text = spice.signoff_deck(ROOT / "benches" / "edge.sp")

    def tie(match):
        bit = int(match.group(1))
        return f"Vt{bit} trims{bit} 0 {'pwl(0 0 50n {vdd})' if code >> bit & 1 else '0'}"

    text, count = TRIM_SOURCE.subn(tie, text)
    if count != 4:
        raise spice.SimulationError(f"edge deck has {count} trim sources, expected 4")
    return text


def transistor_edge(runs, code, vdd):
    folder = runs.simulate(f"filter_code{code}", edge_deck(code))
    return read_tone.figures("edge", folder, vdd)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = corner_vdd()
    runs = BlockRuns(folder)
    parameters, _ = runs.parameters(vdd)
    filter_model = model.Model(parameters)

    # Trim on the model
    model_edge = filter_model.response(trim.EDGE, code=MID_CODE)
    chosen = trim.search(filter_model.trim_readings)
    print("model edge error per code " + " ".join(f"{code}:{error:.5f}" for code, error in chosen.errors.items()))

    # Transistors at the chosen code, and at the mid code where it differs
    # A mismatch sample is judged on its trimmed error alone, so it skips the
    # mid-code run unless that is the chosen code.
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    trimmed = transistor_edge(runs, chosen.code, vdd)
    print(f"trim_code = {chosen.code}")
    print(f"trimmed_error_db = {trimmed['pretrim_error_db']:.4f}")
    if sample and chosen.code != MID_CODE:
        print("mid-code run skipped in a mismatch sample")
        runs.report()
        return
    pretrim = trimmed if chosen.code == MID_CODE else transistor_edge(runs, MID_CODE, vdd)
    model_gain = 20 * math.log10(abs(model_edge))

    print(f"pretrim_error_db = {pretrim['pretrim_error_db']:.4f}")
    print(f"model_error_db = {abs(model_gain - pretrim['gain_db']):.4f}")
    print(f"model_gain_db = {model_gain:.4f}")
    print(f"transistor_gain_db = {pretrim['gain_db']:.4f}")
    print(f"ideal_gain_db = {20 * math.log10(abs(response.ideal(trim.EDGE))):.4f}")
    runs.report()


if __name__ == "__main__":
    try:
        main()
    except (KeyError, IndexError, ValueError, OSError, spice.SimulationError, model.ModelError, tone.RecordError) as error:
        print(f"edge: {error}", file=sys.stderr)
        sys.exit(1)
