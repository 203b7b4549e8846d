#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ladder.py  whole-filter figures against the integration options
# ----------------------------------------------------------------------------
import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "channel_filter.toml"
FOLDER = ROOT / "build" / "ladder"
RESULTS = FOLDER / "results.csv"
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

TRAN = re.compile(r"^(\s*tran\s+)(.*)$", re.M)
INIT = re.compile(r'^init\s*=\s*\[.*"set xtrtol=[0-9.]+"\]\s*$', re.M)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}

# ----------------------------------------------------------------------------
# rungs
# ----------------------------------------------------------------------------
# Each rung sets some of the integration options: trtol, maximum step (s),
# reltol and chgtol. None keeps the deck's own value (trtol 7 from the
# configuration, reltol 1e-3). The one-at-a-time rungs start from "loose",
# the options that CI ran the tone benches at before the ladder (a 5 ns step
# limit and chgtol 1e-13), so that they stay as recorded whatever the decks
# now hold.
# rung          trtol  step     reltol  chgtol
RUNGS = {
    "deck":      (None,  None,    None,   None),
    "loose":     (None,  5e-9,    None,   1e-13),
    "trtol1":    (1,     5e-9,    None,   1e-13),
    "step2n5":   (None,  2.5e-9,  None,   1e-13),
    "step1n":    (None,  1e-9,    None,   1e-13),
    "step0n5":   (None,  0.5e-9,  None,   1e-13),
    "reltol":    (None,  5e-9,    1e-4,   1e-13),
    "chgtol":    (None,  5e-9,    None,   1e-14),
    "tight0":    (None,  2.5e-9,  None,   1e-14),
    "tight1":    (None,  1e-9,    None,   1e-14),
    "tight2":    (None,  0.5e-9,  1e-4,   1e-14),
    "tight3":    (1,     0.5e-9,  1e-4,   1e-14),
}

# bench        kind      source                  figure
BENCHES = {
    "edge":     ("deck",   "benches/edge.sp",      "pretrim_error_db"),
    "response": ("deck",   "benches/response.sp",  "passband_error_db"),
    "stopband": ("deck",   "benches/stopband.sp",  "error_db"),
    "wakeup":   ("variants", "wakeup",             "wake_ns"),
    "startup":  ("variants", "startup",            "failures"),
    "model":    ("model",  "tap runs",             "edge_gain_db"),
}
READER = {"edge": "edge", "response": "response", "stopband": "stopband"}


def seconds(text):
    return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)


def with_rung(text, rung, name="deck", stop=None):
    """Deck text with the rung's step limit and tolerances, and a stop time."""
    _, step, reltol, chgtol = RUNGS[rung]
    match = TRAN.search(text)
    if not match:
        raise ValueError(f"{name}: no tran line")
    fields = match.group(2).split()
    numbers = [index for index, field in enumerate(fields) if field != "uic"]
    if len(numbers) < 2:
        raise ValueError(f"{name}: tran line without a step and a stop time")
    if stop is not None:
        fields[numbers[1]] = f"{stop:.4g}"
    if step is not None:
        while len(numbers) < 4:
            fields.insert(numbers[-1] + 1, "0")
            numbers = [index for index, field in enumerate(fields) if field != "uic"]
        fields[numbers[0]] = f"{min(seconds(fields[numbers[0]]), step):.4g}"
        fields[numbers[3]] = f"{step:.4g}"
    text = text[:match.start(2)] + " ".join(fields) + text[match.end(2):]
    options = " ".join(f"{key}={value:g}" for key, value in (("reltol", reltol), ("chgtol", chgtol))
                       if value is not None)
    if options:
        if "\n.control" not in text:
            raise ValueError(f"{name}: no .control block")
        text = text.replace("\n.control", f"\n.options {options}\n.control", 1)
    return text


def config_text(trtol):
    """The sign-off configuration with the rung's trtol for XSPICE runs."""
    text = CONFIG.read_text()
    if trtol is None:
        return text
    text, count = INIT.subn(f'init = ["set num_threads=1", "set xtrtol={trtol}"]', text)
    if count != 1:
        raise ValueError(f"{CONFIG.name}: no single init line with xtrtol")
    return text


# ----------------------------------------------------------------------------
# one rung of one bench
# ----------------------------------------------------------------------------

def inside_model(rung):
    """The model bench with its tap runs at a rung."""
    import model as model_bench
    import model_blocks
    step = RUNGS[rung][1]
    if step is not None:
        model_blocks.TAP_STEP = step
    short = model_blocks.short_tap_deck
    model_blocks.short_tap_deck = lambda bench: with_rung(short(bench), rung, bench)
    model_bench.main()


def inside(bench, rung):
    """A variants bench at a rung, run by signoff as a command bench."""
    if bench == "model":
        inside_model(rung)
        return
    import variants
    from chfilter import spice
    deck, runs = variants.VARIANTS[bench]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    text = with_rung(spice.signoff_deck(ROOT / deck), rung, deck)
    for name, values in runs.items():
        spice.run(bench, variants.with_parameters(text, values), folder / name)
    __import__(f"read_{bench}").report(folder, float(os.environ["SIGNOFF_VDD"]))


def run(bench, rung, corner, stop=None):
    """One rung of a bench, or with stop given only the first part of its
    record, which shows whether the run stalls but gives no figure."""
    kind, source, figure = BENCHES[bench]
    trtol = RUNGS[rung][0]
    name = f"{bench}_{rung}" + ("" if stop is None else "_stall")
    out = FOLDER / f"{name}_{corner}"
    out.mkdir(parents=True, exist_ok=True)
    lines = [config_text(trtol), "", "[[bench]]", f'name = "{name}"']
    if kind == "deck":
        deck = out / f"{name}.sp"
        text = with_rung((ROOT / source).read_text(), rung, source, stop)
        if stop is not None:
            figure = "completed"
            text = text.replace("\n.endc", "\necho completed = 1\n.endc", 1)
        deck.write_text(text)
        lines.append(f'deck = "{deck.relative_to(ROOT)}"')
        if stop is None:
            lines.append(f'post = "python3 benches/read_tone.py {READER[bench]}"')
    else:
        lines += [f'command = "python3 benches/ladder.py --inside {bench} {rung}"',
                  'cell = ["ota", "phase_driver", "phase_delay", "trim_bank", "bias_gen", "supply_ok", "den_cell"]']
    lines.append("minutes = 300")
    config = out / "ladder.toml"
    config.write_text("\n".join(lines) + "\n")
    # wait4 gives this run's own CPU time while other rungs run beside it
    log = out / "sim.log"
    with log.open("w") as handle:
        process = subprocess.Popen(["signoff", "sim", str(config.relative_to(ROOT)), name, "--corner", corner,
                                    "--out", str((out / "sim").relative_to(ROOT))],
                                   cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    value = figure_of(log.read_text(), figure) if os.waitstatus_to_exitcode(status) == 0 else None
    return {"bench": bench, "rung": rung, "corner": corner, "figure": figure,
            "value": "" if value is None else f"{value:.4f}", "cpu_s": f"{cpu:.0f}",
            "status": "ok" if value is not None else f"failed ({out / 'sim.log'})"}


def figure_of(output, figure):
    """The last value printed under a figure's name, or None."""
    values = re.findall(rf"\b{figure}\s*[=:]?\s*([-+0-9.eE]+)", output)
    return float(values[-1]) if values else None


def record(rows):
    new = not RESULTS.exists()
    with RESULTS.open("a", newline="") as handle:
        writer = csv.DictWriter(handle, ["bench", "rung", "corner", "figure", "value", "cpu_s", "status"])
        if new:
            writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("rungs", nargs="+", choices=RUNGS)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--stop", type=float, help="stall check over the first STOP seconds")
    parser.add_argument("-j", type=int, default=1)
    args = parser.parse_args()
    FOLDER.mkdir(parents=True, exist_ok=True)
    runs = [(rung, corner) for corner in args.corner.split(",") for rung in args.rungs]
    with ThreadPoolExecutor(args.j) as pool:
        rows = list(pool.map(lambda job: run(args.bench, job[0], job[1], args.stop), runs))
    record(rows)
    for row in rows:
        print(f"{row['bench']} {row['corner']} {row['rung']}: {row['figure']} = {row['value'] or '-'} "
              f"({row['cpu_s']} CPU s) {row['status']}")
    return 0 if all(row["status"] == "ok" for row in rows) else 1


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "--inside":
        try:
            inside(sys.argv[2], sys.argv[3])
        except Exception as error:
            print(f"ladder: {error}", file=sys.stderr)
            sys.exit(1)
    else:
        sys.exit(main())
