#!/usr/bin/env python3
# ============================================================================
# run.py  Icarus runs of the phase generator testbenches
# ============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

MODEL = [f"model/{name}.sv" for name in ("filter_model", "fir_cell", "den_cell", "summer")]

# bench    testbench                             figure             filter model
BENCHES = {
    "bench": ("tests/logic/tb_phase_gen.sv",       "failures",        MODEL),
    "reset": ("tests/logic/tb_phase_gen_reset.sv", "unknown_outputs", []),
}


def kit_models():
    root = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    models = [root / "sg13g2_stdcell.v", root / "sg13g2_udp.v"]
    missing = [str(path) for path in models if not path.is_file()]
    if missing:
        raise RuntimeError(f"kit Verilog models missing: {', '.join(missing)}")
    return models


def check_icarus():
    # Icarus 12 leaves the delayed_* nets of the kit's timing checks undriven,
    # which makes every kit flip-flop read X.
    result = subprocess.run(["iverilog", "-V"], capture_output=True, text=True)
    found = re.search(r"Icarus Verilog version (\d+)\.", result.stdout + result.stderr)
    if found is None or int(found.group(1)) < 13:
        raise RuntimeError("Icarus Verilog 13 or later is needed for the kit models")


def simulate(bench, design, figure, work, model):
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{Path(bench).stem}_{Path(design).suffix[1:]}.vvp"
    compile_command = ["iverilog", "-g2012", "-I", "model", "-o", str(image), bench, design, *model,
                       *map(str, kit_models())]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    # The kit models carry specify blocks that Icarus declines with a "sorry" note.
    messages = [line for line in result.stderr.splitlines() if "sorry: ifnone" not in line]
    if result.returncode != 0 or not image.is_file():
        raise RuntimeError(f"compile of {design} failed:\n" + "\n".join(messages))

    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    # Only the total is printed as a figure line.
    for line in result.stdout.splitlines():
        if not line.startswith(f"{figure} = "):
            print(line)
    if result.returncode != 0:
        raise RuntimeError(f"vvp on {design} ended with code {result.returncode}:\n{result.stderr}")
    found = re.findall(rf"^{figure} = (\d+)$", result.stdout, re.M)
    if len(found) != 1:
        raise RuntimeError(f"no single '{figure} = N' line from {design}")
    return int(found[0])


def main():
    parser = argparse.ArgumentParser(description="Run a phase generator testbench on the RTL and the gate netlist.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--rtl", default="rtl/phase_gen.sv")
    parser.add_argument("--netlist", default="build/logic/phase_gen.v")
    parser.add_argument("--work", default="build/logic/tests")
    args = parser.parse_args()

    bench, figure, model = BENCHES[args.bench]
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise RuntimeError(f"{tool} not found")
        check_icarus()
        total = 0
        for design in (args.rtl, args.netlist):
            if not Path(design).is_file():
                raise RuntimeError(f"{design} not found")
            count = simulate(bench, design, figure, Path(args.work), model)
            print(f"{design}: {figure} {count}")
            total += count
    except RuntimeError as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 2

    print(f"{figure} = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
