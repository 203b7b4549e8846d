#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loops.py  phase margin and noise of every OTA loop
# ----------------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from chfilter import loops, margin, noise, spice, tone  # noqa: E402

LOOP_DECK = ROOT / "benches" / "ota_loop.sp"
NOISE_DECK = ROOT / "benches" / "ota_noise.sp"
CELL_DECK = ROOT / "benches" / "den_cell_loop.sp"


class BenchError(RuntimeError):
    pass


def deck(template, values):
    """Copy of a block deck with the signoff models and its parameters set."""
    lines = template.read_text().splitlines()
    found = set()
    # The bias generator feeds the OTA in these decks but is not the cell
    # under test, so it comes from its schematic.
    out = [lines[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
           f".include {ROOT / 'cells' / 'bias_gen.spice'}"]
    for line in lines[1:]:
        line = line.replace("$ROOT", str(ROOT))
        match = re.match(r"^\.param\s+(\w+)\s*=", line)
        if match and match.group(1) in values:
            name = match.group(1)
            line = f".param {name} = {values[name]:.6g}"
            found.add(name)
        out.append(line)
    missing = set(values) - found
    if missing:
        raise BenchError(f"{template.name} has no .param line for {sorted(missing)}")
    return "\n".join(out) + "\n"


def simulate(name, text, folder, states_checked=False):
    # A failed operating point silently turns into a transient one, which can
    # leave a latch between its states. Where the caller checks every latch
    # itself, the transient one stands.
    try:
        figures = spice.run(name, text, folder, fallback_allowed=states_checked)
    except spice.SimulationError as error:
        raise BenchError(str(error)) from None
    log = (folder / f"{name}.log").read_text().lower()
    if not states_checked and "gmin stepping failed" in log:
        raise BenchError(f"{name}: the operating point fell back to a transient")
    return figures


def need(figures, name, run):
    if name not in figures or not math.isfinite(figures[name]):
        raise BenchError(f"{run}: no {name} printed")
    return figures[name]


# Operating point against the settled transient (R7)
CURRENT_RATIO = (0.98, 1.02)
CM_SHIFT = 0.01


AC_SWEEP = "ac dec 20 100k 10g"


def phase_lines(loop, plot):
    """Control lines of one phase's loops; plot is the number of the last ac plot."""
    sides = [("cfp", loop.cf + 1e-18), ("cfn", loop.cf + 1e-18), ("cip", loop.cin), ("cin", loop.cin),
             ("clp", loop.cl), ("cln", loop.cl)]
    lines = [f"* {loop.phase}"] + [f"alter {name} c = {value:.6g}" for name, value in sides]
    lines.append(f"alter rsh r = {1e15 if loop.differential else 200:.6g}")
    more, plot = sweep_lines(loop, plot)
    return lines + more, plot


def sweep_lines(loop, plot):
    """Closed and opened sweeps of one phase's loops, written to its records."""
    lines = []
    if loop.differential:
        lines += ["alter idp acmag = 0.5", "alter idn acmag = 0.5", "alter icp acmag = 0", "alter icn acmag = 0",
                  AC_SWEEP, "let zdm_closed = v(outp) - v(outn)",
                  "alter copp c = 1", "alter copn c = 1",
                  AC_SWEEP, "let zdm_open = v(outp) - v(outn)",
                  "alter copp c = 1e-18", "alter copn c = 1e-18",
                  f"wrdata {loop.phase}_dm.dat real(ac{plot + 1}.zdm_closed) imag(ac{plot + 1}.zdm_closed) "
                  f"real(ac{plot + 2}.zdm_open) imag(ac{plot + 2}.zdm_open)"]
        plot += 2
    lines += ["alter idp acmag = 0", "alter idn acmag = 0", "alter icp acmag = 0.5", "alter icn acmag = 0.5",
              AC_SWEEP, "let zcm_closed = (v(outp) + v(outn)) / 2",
              "alter coc c = 1",
              AC_SWEEP, "let zcm_open = (v(outp) + v(outn)) / 2",
              "alter coc c = 1e-18",
              f"wrdata {loop.phase}_cm.dat real(ac{plot + 1}.zcm_closed) imag(ac{plot + 1}.zcm_closed) "
              f"real(ac{plot + 2}.zcm_open) imag(ac{plot + 2}.zcm_open)"]
    return lines, plot + 2


def block_deck(block, block_loops):
    """The loop deck of one OTA with every phase's loops appended."""
    first = block_loops[0]
    text = deck(LOOP_DECK, {"cf": first.cf, "cin": first.cin, "cl": first.cl, "k": loops.ota_scale(block), "kc": loops.ota_compensation(block),
                            "ks": loops.ota_source(block), "short": 0 if first.differential else 1})
    marker = "* phases\n"
    if text.count(marker) != 1:
        raise BenchError(f"{LOOP_DECK.name} has no single '* phases' line")
    lines, plot = [], 0
    for loop in block_loops:
        more, plot = phase_lines(loop, plot)
        lines += more
    return text.replace(marker, marker + "\n".join(lines) + "\n")


def cell_phase_lines(loop, plot, vdd):
    """One phase of the extracted cell held, its next stage on the outputs."""
    level = int(loop.phase[-1])
    load = next_load(loop)
    lines = [f"* {loop.phase}"]
    lines += [f"alter vph{index} dc = {vdd if index == level else 0:.4g}" for index in range(1, 5)]
    lines += [f"alter clp c = {load + 1e-18:.6g}", f"alter cln c = {load + 1e-18:.6g}",
              "op",
              "let out_cm = (v(outp) + v(outn)) / 2 - v(vcmo)",
              "let vg_dm = v(xp.vgp) - v(xp.vgn)",
              "let vg_cm = (v(xp.vgp) + v(xp.vgn)) / 2 - v(vcmi)",
              f'echo "op_{loop.phase}_cm_v = $&out_cm"',
              f'echo "op_{loop.phase}_vg_dm_v = $&vg_dm"',
              f'echo "op_{loop.phase}_vg_cm_v = $&vg_cm"']
    for line in DRIVEN_LINES:
        lines += [f"let line_{line} = v(xp.{line})", f'echo "op_{loop.phase}_{line}_v = $&line_{line}"']
    more, plot = sweep_lines(loop, plot)
    return lines + more, plot


def next_load(loop):
    """Capacitance outside the cell that its outputs charge in this phase."""
    entry = loops.schedule(loop.block)[loop.phase]
    if entry is None or "next" not in entry[2]:
        return 0.0
    return loops.next_stage(loop.block, loop.phase)


# Operating point of the held cell: output common mode against vcmo, the
# virtual grounds against each other and against vcmi, and every driven
# line of the cell at the rail of its state, trim code 8
CELL_CM_SHIFT = 0.02
CELL_VG_OFFSET = 0.01
DRIVEN_LINES = ("h1", "h2", "h3", "h4", "l1", "l2", "l3", "l4", "hr", "g0", "g1", "g2", "g3")
TRIM_HIGH = ("g3",)
RAIL_SHARE = 0.1


def check_lines(figures, loop, vddh):
    """Every phase, late and trim line at its rail; a latch between states fails."""
    level = loop.phase[-1]
    for line in DRIVEN_LINES:
        value = need(figures, f"op_{loop.phase}_{line}_v", f"den_cell_{loop.phase}")
        high = line in TRIM_HIGH or (line[0] in "hl" and line[1:] == level)
        target = vddh if high else 0.0
        if abs(value - target) > RAIL_SHARE * vddh:
            raise BenchError(f"den_cell_{loop.phase}: {line} at {value:.3f} V, not at {target:.2f} V")


def run_cell_loops(folder):
    """Margins of the OTA inside the extracted denominator cell, phase by phase."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    cell_loops = [loop for loop in loops.loops() if loop.block == "cell5"]
    text = deck(CELL_DECK, {})
    marker = "* phases\n"
    if text.count(marker) != 1:
        raise BenchError(f"{CELL_DECK.name} has no single '* phases' line")
    lines, plot = [], 0
    for loop in cell_loops:
        more, plot = cell_phase_lines(loop, plot, vdd)
        lines += more
    figures = simulate("den_cell", text.replace(marker, marker + "\n".join(lines) + "\n"), folder,
                       states_checked=True)
    vddh = float(os.environ["SIGNOFF_VDDH"])
    results = []
    for loop in cell_loops:
        run = f"den_cell_{loop.phase}"
        check_lines(figures, loop, vddh)
        shift = need(figures, f"op_{loop.phase}_cm_v", run)
        # With the outputs shorted there is no differential loop to hold them.
        offset = need(figures, f"op_{loop.phase}_vg_dm_v", run) if loop.differential else 0.0
        ground = need(figures, f"op_{loop.phase}_vg_cm_v", run)
        if abs(shift) > CELL_CM_SHIFT or abs(offset) > CELL_VG_OFFSET or abs(ground) > CELL_CM_SHIFT:
            raise BenchError(f"{run}: operating point off (output common mode {shift*1e3:.1f} mV from vcmo, "
                             f"virtual grounds {offset*1e3:.1f} mV apart and {ground*1e3:.1f} mV from vcmi)")
        try:
            _, cm = margin.crossover(*margin.read_loop(folder / f"{loop.phase}_cm.dat"))
            dm, crossing = None, None
            if loop.differential:
                crossing, dm = margin.crossover(*margin.read_loop(folder / f"{loop.phase}_dm.dat"))
        except tone.RecordError as error:
            raise BenchError(f"{run}: {error}") from None
        results.append((loop, dm, cm, crossing))
    return results


def run_loops(folder):
    """Differential and common-mode margin of every loop, with crossovers."""
    results = []
    every = loops.loops()
    for block in loops.BLOCKS:
        block_loops = [loop for loop in every if loop.block == block]
        place = folder / block
        figures = simulate(block, block_deck(block, block_loops), place)
        ratio = need(figures, "op_current_ratio", block)
        shift = need(figures, "op_cm_shift_v", block)
        if not CURRENT_RATIO[0] <= ratio <= CURRENT_RATIO[1] or shift > CM_SHIFT:
            raise BenchError(f"{block}: operating point off the transient (current x{ratio:.3f}, "
                             f"output {shift*1e3:.1f} mV)")
        for loop in block_loops:
            run = f"{block}_{loop.phase}"
            try:
                _, cm = margin.crossover(*margin.read_loop(place / f"{loop.phase}_cm.dat"))
                dm, crossing = None, None
                if loop.differential:
                    crossing, dm = margin.crossover(*margin.read_loop(place / f"{loop.phase}_dm.dat"))
            except tone.RecordError as error:
                raise BenchError(f"{run}: {error}") from None
            results.append((loop, dm, cm, crossing))
    return results


def stability(folder, results=None):
    results = run_loops(folder) if results is None else results
    worst_dm = min(results, key=lambda r: r[1] if r[1] is not None else math.inf)
    worst_cm = min(results, key=lambda r: r[2])
    for loop, dm, cm, _ in results:
        text = f"{dm:6.1f}" if dm is not None else "   -  "
        print(f"# {loop.block:7s} {loop.phase:7s} beta {loop.beta:5.3f} dm {text} cm {cm:6.1f}")
    print(f"dm_margin_deg = {worst_dm[1]:.2f}")
    print(f"cm_margin_deg = {worst_cm[2]:.2f}")
    print(f"phase_margin_deg = {min(worst_dm[1], worst_cm[2]):.2f}")
    print(f"# least margin: {worst_dm[0].block} {worst_dm[0].phase} (dm), "
          f"{worst_cm[0].block} {worst_cm[0].phase} (cm)")


def cell_stability(folder):
    stability(folder, run_cell_loops(folder))


def ota_noise(folder):
    results = run_loops(folder)
    white, inband, devices = {}, {}, {}
    for block in loops.BLOCKS:
        run = f"noise_{block}"
        place = folder / run
        figures = simulate(run, deck(NOISE_DECK, {"k": loops.ota_scale(block), "kc": loops.ota_compensation(block),
                                                       "ks": loops.ota_source(block)}), place)
        white[block] = need(figures, "white_noise_nv", run) * 1e-9
        inband[block] = need(figures, "inband_noise_nv", run) * 1e-9
        floor = need(figures, "white_noise_hz", run)
        if white[block] <= 0 or inband[block] <= 0:
            raise BenchError(f"{run}: input noise is not positive")
        try:
            names, values = noise.read_raw(place / "ota_noise.raw")
            devices[block] = noise.device_shares(names, values, floor)
        except ValueError as error:
            raise BenchError(f"{run}: {error}") from None
        print(f"# {block:7s} white {white[block] * 1e9:5.2f} nV/rtHz  in band {inband[block] * 1e9:5.2f} nV/rtHz")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    ktc = noise.ktc_variance(noise.netlist_capacitors(ROOT / "cells"), temperature)
    amplifier = noise.ota_variance(results, white, inband)
    shares = noise.block_variances(results, white, inband)
    print("# largest OTA noise devices at the white floor, share of OTA output noise power")
    for name, share in noise.combined_shares(devices, shares)[:noise.LARGEST]:
        print(f"#   {name:10s} {share * 100:5.1f} %")
    total = math.sqrt(ktc + amplifier)
    print(f"ktc_uvrms = {math.sqrt(ktc)*1e6:.1f}")
    print(f"ota_uvrms = {math.sqrt(amplifier)*1e6:.1f}")
    print(f"out_uvrms = {total*1e6:.1f}")


def main(mode):
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")) / mode
    {"stability": stability, "noise": ota_noise, "cell": cell_stability}[mode](folder)


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (BenchError, KeyError, IndexError, OSError, ValueError) as error:
        print(f"loops: {error}", file=sys.stderr)
        sys.exit(1)
