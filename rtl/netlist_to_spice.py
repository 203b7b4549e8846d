#!/usr/bin/env python3
# ============================================================================
# netlist_to_spice.py  Gate netlist to SPICE subcircuit of kit cells
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

PORTS = ["clk", "en", "p1", "p2", "p3", "p4", "cmrst", "bias_en", "ready", "sample"]
SUPPLIES = ["VDD", "VSS"]

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = rf"(?:{IDENTIFIER}\s*(?:\[\d+\])?|\d+'b[01])"
INSTANCE = re.compile(rf"^\s*({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*?)\)\s*;", re.S | re.M)
PIN = re.compile(rf"\.(\w+)\s*\(\s*({NET})?\s*\)")
ASSIGN = re.compile(rf"^\s*assign\s+({NET})\s*=\s*({NET})\s*;", re.M)
KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule"}


def read_cell_pins(spice_path):
    pins = {}
    for line in Path(spice_path).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


def net_key(text):
    return re.sub(r"\s+", "", text)


def spice_name(key):
    if key == "1'b1":
        return "VDD"
    if key == "1'b0":
        return "VSS"
    name = re.sub(r"[^A-Za-z0-9_]+", "_", key.lstrip("\\")).strip("_")
    if not name or name[0].isdigit():
        name = "n" + name
    return name


def convert(verilog_text, cell_pins):
    body = re.sub(r"/\*.*?\*/", "", verilog_text, flags=re.S)
    body = re.sub(r"//[^\n]*", "", body)
    module = re.search(r"\bmodule\s+phase_gen\s*\((.*?)\)\s*;(.*?)\bendmodule", body, re.S)
    if module is None:
        raise ValueError("module phase_gen not found")
    header_ports = [net_key(port) for port in module.group(1).split(",")]
    if sorted(header_ports) != sorted(PORTS):
        raise ValueError(f"unexpected ports {header_ports}")
    text = module.group(2)

    # Aliases from assign statements
    alias = {}

    def find(key):
        while key in alias:
            key = alias[key]
        return key

    for target, source in ASSIGN.findall(text):
        target, source = find(net_key(target)), find(net_key(source))
        if target == source:
            continue
        if target in PORTS and source in PORTS:
            raise ValueError(f"ports {target} and {source} are shorted")
        if source in PORTS or source.startswith(("1'b",)):
            alias[target] = source
        else:
            alias[source] = target

    # Cell instances
    lines = []
    used_names = set()
    for cell, instance, connections in INSTANCE.findall(text):
        if cell in KEYWORDS:
            continue
        if cell not in cell_pins:
            raise ValueError(f"cell {cell} has no SPICE subcircuit")
        pins = dict((pin, find(net_key(net)) if net else None) for pin, net in PIN.findall(connections))
        nodes = []
        for pin in cell_pins[cell]:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pins.get(pin) is None:
                raise ValueError(f"{instance} ({cell}) leaves pin {pin} open")
            else:
                nodes.append(spice_name(pins[pin]))
        extra = set(pins) - set(cell_pins[cell])
        if extra:
            raise ValueError(f"{instance} ({cell}) has unknown pins {sorted(extra)}")
        name = "X" + spice_name(instance)
        while name in used_names:
            name += "_"
        used_names.add(name)
        lines.append(f"{name} {' '.join(nodes)} {cell}")
    if not lines:
        raise ValueError("no cell instances found")

    # Ports driven through an alias to another port need a real node
    for port in PORTS:
        if find(port) != port:
            raise ValueError(f"port {port} is only an alias of {find(port)}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Write the phase_gen gate netlist as a SPICE subcircuit.")
    parser.add_argument("verilog")
    parser.add_argument("cell_spice")
    parser.add_argument("output")
    args = parser.parse_args()

    try:
        lines = convert(Path(args.verilog).read_text(), read_cell_pins(args.cell_spice))
    except (OSError, ValueError) as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1

    deck = [
        "* phase_gen gate netlist as kit standard cells",
        f".subckt phase_gen {' '.join(PORTS + SUPPLIES)}",
        *lines,
        ".ends phase_gen",
        "",
    ]
    Path(args.output).write_text("\n".join(deck))
    print(f"netlist_to_spice: {len(lines)} cells written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
