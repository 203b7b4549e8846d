#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim_bank.py  C21 trim bank of the extracted cell at every code
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from chfilter import spice, trimbank  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")) / "trim_bank"
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    lines, held = trimbank.bank_elements(netlist)
    text = trimbank.deck(lines, held, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDH"]),
                         os.environ["SIGNOFF_HEADER"], ROOT / "benches" / "run_cpu.py")
    values = trimbank.capacitances(spice.run("trim_bank", text, folder))
    mean, dnl = trimbank.steps(values)

    print(f"# {len(lines)} elements on the bottom-plate nets, {len(held)} nets held")
    print("# code   added C21 (fF)   in mean steps   step (mean steps)")
    for code, value in enumerate(values):
        step = f"{(value - values[code - 1]) / mean:8.3f}" if code else "        "
        print(f"# {code:4d}   {(value - values[0]) * 1e15:14.3f}   {(value - values[0]) / mean:13.3f}   {step}")
    print(f"step_ff = {mean * 1e15:.4f}")
    print(f"least_step_lsb = {min(b - a for a, b in zip(values, values[1:])) / mean:.4f}")
    print(f"dnl_lsb = {dnl:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (trimbank.BankError, spice.SimulationError, KeyError, OSError, ValueError) as error:
        print(f"trim_bank: {error}", file=sys.stderr)
        sys.exit(1)
