#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# convergence.py  whole-filter bench with halved step and tighter reltol
# ----------------------------------------------------------------------------
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "channel_filter.toml"
TRAN = re.compile(r"^(\s*tran\s+)(\S+)(\s+.*)$", re.M)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}

# The edge bench is a command bench, and its whole-filter run at the mid
# trim code is the deck that is checked.
COMMAND_DECKS = {"edge": {"deck": "benches/edge.sp", "post": "python3 benches/read_tone.py edge"}}


def seconds(text):
    return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)


def fine_deck(deck):
    """The deck with every tran step halved and reltol ten times tighter."""
    text = deck.read_text()
    if not TRAN.search(text):
        raise ValueError(f"{deck.name}: no tran line")
    text = TRAN.sub(lambda m: f"{m.group(1)}{seconds(m.group(2)) / 2:.4g}{m.group(3)}", text)
    return text.replace("\n.control", "\n.options reltol=1e-4\n.control", 1)


def main(bench, corner="typical"):
    benches = {b["name"]: b for b in tomllib.loads(CONFIG.read_text())["bench"]}
    entry = COMMAND_DECKS.get(bench, benches[bench])
    folder = ROOT / "build" / "convergence"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{bench}_fine.sp"
    deck.write_text(fine_deck(ROOT / entry["deck"]))
    lines = [f'include = "{CONFIG.relative_to(ROOT)}"', "", "[[bench]]", f'name = "{bench}_fine"',
             f'deck = "{deck.relative_to(ROOT)}"']
    if "post" in entry:
        lines.append(f'post = "{entry["post"]}"')
    lines.append("minutes = 240")
    config = folder / f"{bench}.toml"
    config.write_text("\n".join(lines) + "\n")
    out = folder / f"{bench}_{corner}"
    subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), f"{bench}_fine", "--corner", corner,
                    "--out", str(out.relative_to(ROOT))], cwd=ROOT, check=True)


if __name__ == "__main__":
    main(*sys.argv[1:])
