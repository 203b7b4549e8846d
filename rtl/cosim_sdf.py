#!/usr/bin/env python3
# ============================================================================
# cosim_sdf.py  Corner SDF files of the phase generator for Icarus
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

# Icarus rejects or warns on these, and every interconnect delay is zero
# without parasitics.
DROPPED = {"INTERCONNECT", "TIMINGCHECK", "VOLTAGE", "PROCESS", "TEMPERATURE"}
TOKEN = re.compile(r'\(|\)|"[^"]*"|(?:\\.|[^\s()"])+')
NUMBER = re.compile(r"^-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?$")
VALUE = re.compile(r"^[-+0-9.eE]*(?::[-+0-9.eE]*){0,2}$")


class SdfError(ValueError):
    """An SDF file or corner table that cannot be used."""


def parse(text):
    stack = [[]]
    for token in TOKEN.findall(text):
        if token == "(":
            stack.append([])
        elif token == ")":
            if len(stack) < 2:
                raise SdfError("unbalanced ')'")
            node = stack.pop()
            stack[-1].append(node)
        else:
            stack[-1].append(token)
    if len(stack) != 1 or len(stack[0]) != 1 or not isinstance(stack[0][0], list):
        raise SdfError("not a single bracketed DELAYFILE")
    root = stack[0][0]
    if not root or root[0] != "DELAYFILE":
        raise SdfError("DELAYFILE missing")
    return root


def head(node):
    return node[0] if isinstance(node, list) and node and isinstance(node[0], str) else None


def is_value(node):
    return bool(node) and all(isinstance(item, str) and VALUE.match(item) for item in node)


def scaled(value, scale):
    """A delay triplet such as 0.37:0.38:0.39, each number times scale."""
    parts = value.split(":")
    out = []
    for part in parts:
        if part == "":
            out.append(part)
        elif NUMBER.match(part):
            out.append(f"{float(part) * scale:.4f}")
        else:
            raise SdfError(f"unexpected delay value {value}")
    return ":".join(out)


def prune(node, scale):
    """Copy of node without the dropped entries, delays scaled, empty blocks removed."""
    if not isinstance(node, list):
        return node
    name = head(node)
    if name in DROPPED:
        return None
    if is_value(node):
        return [scaled(item, scale) for item in node]
    children = [prune(item, scale) for item in node]
    children = [item for item in children if item is not None]
    if name in {"DELAY", "ABSOLUTE", "INCREMENT"} and len(children) == 1:
        return None
    if name == "CELL" and not any(head(item) == "DELAY" for item in children):
        return None
    return children


def write(node, depth=0):
    if not isinstance(node, list):
        return node
    inline = all(not isinstance(item, list) or all(not isinstance(x, list) for x in item) for item in node)
    if inline:
        return "(" + " ".join(write(item) for item in node) + ")"
    pad = " " * (depth + 1)
    lines = ["(" + " ".join(write(item) for item in node if not isinstance(item, list))]
    lines += [pad + write(item, depth + 1) for item in node if isinstance(item, list)]
    return "\n".join(lines) + "\n" + " " * depth + ")"


def convert(text, scale):
    root = prune(parse(text), scale)
    if root is None or not any(head(item) == "CELL" for item in root):
        raise SdfError("no cell delays left")
    return write(root) + "\n"


def read_table(path):
    """Rows of corner, Liberty corner and delay scale."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        if len(fields) != 3:
            raise SdfError(f"{path}:{number}: expected corner, Liberty corner and scale")
        try:
            scale = float(fields[2])
        except ValueError:
            raise SdfError(f"{path}:{number}: scale {fields[2]} is not a number") from None
        if not 0.2 < scale < 5:
            raise SdfError(f"{path}:{number}: scale {scale} is out of range")
        rows.append((fields[0], fields[1], scale))
    if not rows:
        raise SdfError(f"{path}: no corners")
    return rows


def main():
    parser = argparse.ArgumentParser(description="Write the corner SDF files that the co-simulated logic reads.")
    parser.add_argument("table", help="corner, Liberty corner and delay scale, one corner a line")
    parser.add_argument("folder", help="holds sta_LIBERTY.sdf and receives CORNER.sdf")
    args = parser.parse_args()

    folder = Path(args.folder)
    try:
        for corner, liberty, scale in read_table(args.table):
            source = folder / f"sta_{liberty}.sdf"
            text = convert(source.read_text(), scale)
            (folder / f"{corner}.sdf").write_text(text)
            print(f"cosim_sdf: {corner}.sdf from {source.name}, delays times {scale}")
    except (OSError, SdfError) as error:
        print(f"cosim_sdf: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
