#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# convergence.py  whole-filter bench with halved step and tighter reltol
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "channel_filter.toml"
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))
TRAN = re.compile(r"^(\s*tran\s+)(.*)$", re.M)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def seconds(text):
    return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)


def halved(match):
    """tran line with its step and any maximum step halved."""
    fields = match.group(2).split()
    numbers = [index for index, field in enumerate(fields) if field != "uic"]
    for index in (numbers[0], *numbers[3:4]):
        fields[index] = f"{seconds(fields[index]) / 2:.4g}"
    return match.group(1) + " ".join(fields)


def fine_text(text, name):
    """Deck text with every tran step halved and reltol ten times tighter."""
    if not TRAN.search(text):
        raise ValueError(f"{name}: no tran line")
    text = TRAN.sub(halved, text)
    return text.replace("\n.control", "\n.options reltol=1e-4\n.control", 1)


def fine_deck(deck):
    return fine_text(deck.read_text(), deck.name)


def variants_inside(bench):
    """The variants of a command bench, fine, inside a sign-off run."""
    import variants
    from chfilter import spice
    deck, runs = variants.VARIANTS[bench]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    text = fine_text(spice.signoff_deck(ROOT / deck), deck)
    for name, values in runs.items():
        spice.run(bench, variants.with_parameters(text, values), folder / name)
    __import__(f"read_{bench}").report(folder, float(os.environ["SIGNOFF_VDD"]))


def main(bench, corner="typical"):
    benches = {b["name"]: b for b in tomllib.loads(CONFIG.read_text())["bench"]}
    entry = benches[bench]
    folder = ROOT / "build" / "convergence"
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f'include = "{CONFIG.relative_to(ROOT)}"', "", "[[bench]]", f'name = "{bench}_fine"']
    if "deck" in entry:
        deck = folder / f"{bench}_fine.sp"
        deck.write_text(fine_deck(ROOT / entry["deck"]))
        lines.append(f'deck = "{deck.relative_to(ROOT)}"')
        if "post" in entry:
            lines.append(f'post = "{entry["post"]}"')
    elif entry.get("command", "").startswith("python3 benches/variants.py"):
        lines.append(f'command = "python3 benches/convergence.py --inside {bench}"')
        lines.append("cell = [" + ", ".join(f'"{cell}"' for cell in entry["cell"]) + "]")
    else:
        raise ValueError(f"{bench}: neither a deck nor a variants bench")
    lines.append("minutes = 240")
    config = folder / f"{bench}.toml"
    config.write_text("\n".join(lines) + "\n")
    out = folder / f"{bench}_{corner}"
    subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), f"{bench}_fine", "--corner", corner,
                    "--out", str(out.relative_to(ROOT))], cwd=ROOT, check=True)


if __name__ == "__main__":
    if sys.argv[1] == "--inside":
        try:
            variants_inside(sys.argv[2])
        except Exception as error:
            print(f"convergence: {error}", file=sys.stderr)
            sys.exit(1)
    else:
        main(*sys.argv[1:])
