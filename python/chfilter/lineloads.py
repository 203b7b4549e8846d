# ----------------------------------------------------------------------------
# lineloads.py  loads on the phase generator's lines in decks and cells
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
# Numbers, tokens and expressions are read as the layout script reads them.
sys.path.insert(0, str(ROOT / "layout"))
from netlist import TOKEN, NetlistError, evaluate, number  # noqa: E402,F401

INCLUDE = re.compile(r"^\.include\s+(\S+)$", re.I)
KIT_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rhigh", "rppd", "rsil"}
KIT_SIZES = ("w", "l", "ng")
WIRING = "_wiring"

# Wiring capacitance of a drawn port, bench against extraction
WIRING_TOLERANCE = 0.02
WIRING_FLOOR = 0.5e-15


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    params: dict = field(default_factory=dict)


@dataclass
class Circuit:
    name: str
    ports: list
    defaults: dict = field(default_factory=dict)
    elements: list = field(default_factory=list)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def logical_lines(path, root, skip, title):
    """Lines of a file with comments and control blocks dropped, continuations
    joined and project includes inlined, except the files named in skip."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    lines, control = [], False
    raw_lines = path.read_text().splitlines()[1 if title else 0:]
    for raw in raw_lines:
        line = raw.split(" $ ")[0].split(";")[0].rstrip()
        lower = line.strip().lower()
        if lower.startswith(".control"):
            control = True
        if control:
            control = not lower.startswith(".endc")
            continue
        if not lower or lower.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation with no line before it")
            lines[-1] += " " + line[1:]
            continue
        include = INCLUDE.match(line.strip())
        if include and "$ROOT" in include.group(1):
            relative = include.group(1).replace("$ROOT/", "")
            if relative not in skip:
                lines.extend(logical_lines(Path(root) / relative, root, skip, False))
            continue
        lines.append(line.strip())
    return lines


def parse(paths, root=ROOT, skip=(), title=False):
    """Subcircuits of the files, the top level under the name ''."""
    circuits = {"": Circuit("", [])}
    current = circuits[""]
    for path in paths:
        for line in logical_lines(path, root, skip, title):
            tokens = TOKEN.findall(line)
            head = tokens[0].lower()
            if head == ".subckt":
                if current.name:
                    raise NetlistError(f"{path}: .subckt {tokens[1]} inside {current.name}")
                ports = [token.lower() for token in tokens[2:] if "=" not in token]
                defaults = dict(token.lower().split("=", 1) for token in tokens[2:] if "=" in token)
                current = Circuit(tokens[1].lower(), ports, defaults)
                circuits[current.name] = current
            elif head == ".ends":
                if not current.name:
                    raise NetlistError(f"{path}: .ends with no .subckt")
                current = circuits[""]
            elif head.startswith(".") or head[0] == "a":
                continue
            else:
                current.elements.append(element(tokens, path))
    if current.name:
        raise NetlistError(f"{paths[-1]}: .subckt {current.name} has no .ends")
    return circuits


def element(tokens, path):
    name = tokens[0].lower()
    positional = [token.lower() for token in tokens if "=" not in token]
    params = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
    if name[0] == "x":
        if len(positional) < 3:
            raise NetlistError(f"{path}: instance {tokens[0]} has no nodes")
        return Element(name, positional[1:-1], positional[-1], params)
    if name[0] in "cr":
        if len(positional) != 4:
            raise NetlistError(f"{path}: {tokens[0]} is not 'name node node value'")
        return Element(name, positional[1:3], name[0], {"value": positional[3]})
    # sources and other two-terminal elements: nodes only
    if len(positional) < 3:
        raise NetlistError(f"{path}: {tokens[0]} has no nodes")
    return Element(name, positional[1:3], name[0])


# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------

def loads(circuits, cell, net, leaves, drawn=(), skip=()):
    """Leaf loads on one net of a cell, counted.

    Instances of the cells in leaves count as (cell, port, parameters). Other
    project cells are descended. Kit devices count as (model, terminal,
    w, l, ng) and capacitors as ("c", value). A drawn cell adds
    ("wiring", cell, port) for each of its ports on the net and loses its
    capacitors, which extraction replaces. A bench cell CELL_wiring of a drawn
    cell counts as that wiring. Elements named in skip are left out.
    """
    found = Counter()
    _collect(circuits, circuits[cell], net.lower(), {}, found, leaves, set(drawn), set(skip), False)
    return found


def _collect(circuits, circuit, net, scope, found, leaves, drawn, skip, inside_drawn):
    for item in circuit.elements:
        if net not in item.nodes or item.name in skip:
            continue
        positions = [index for index, node in enumerate(item.nodes) if node == net]
        if item.model in ("c", "r"):
            if item.model == "c" and inside_drawn:
                continue
            found[(item.model, round(evaluate(item.params["value"], scope), 18))] += 1
        elif item.name[0] != "x":
            raise NetlistError(f"{circuit.name or 'top level'}: {item.name} on {net} is not a load")
        elif item.model in KIT_MODELS:
            sizes = tuple(round(evaluate(item.params.get(key, "1"), scope), 12) for key in KIT_SIZES)
            for index in positions:
                found[(item.model, index, *sizes)] += 1
        elif item.model.endswith(WIRING) and item.model[:-len(WIRING)] in drawn:
            inner = _circuit(circuits, item)
            for index in positions:
                found[("wiring", item.model[:-len(WIRING)], inner.ports[index])] += 1
        else:
            inner = _circuit(circuits, item)
            params = {key: evaluate(value, scope) for key, value in inner.defaults.items()}
            params.update({key: evaluate(value, scope) for key, value in item.params.items()})
            for index in positions:
                port = inner.ports[index]
                if item.model in leaves:
                    found[(item.model, port, tuple(sorted(params.items())))] += 1
                    continue
                if item.model in drawn:
                    found[("wiring", item.model, port)] += 1
                _collect(circuits, inner, port, params, found, leaves, drawn, set(),
                         inside_drawn or item.model in drawn)


def _circuit(circuits, item):
    inner = circuits.get(item.model)
    if inner is None:
        raise NetlistError(f"{item.name}: no subcircuit {item.model}")
    if len(inner.ports) != len(item.nodes):
        raise NetlistError(f"{item.name}: {len(item.nodes)} nodes for the {len(inner.ports)} ports of {item.model}")
    return inner


def instance_nets(circuits, cell, name):
    """Port name to net of one instance of a cell."""
    for item in circuits[cell].elements:
        if item.name == name.lower():
            return dict(zip(_circuit(circuits, item).ports, item.nodes))
    raise NetlistError(f"{cell or 'top level'}: no instance {name}")


# ----------------------------------------------------------------------------
# Drawn wiring
# ----------------------------------------------------------------------------

def port_capacitance(path, ports):
    """Total capacitance on each port net of an extracted netlist, in F.

    Every capacitor counts in full for each of its two nets, so a coupling
    between two ports counts for both.
    """
    circuits = parse([path])
    totals = {port.lower(): 0.0 for port in ports}
    seen = False
    for circuit in circuits.values():
        for item in circuit.elements:
            if item.model != "c":
                continue
            seen = True
            for node in set(item.nodes):
                if node in totals:
                    totals[node] += evaluate(item.params["value"], {})
    if not seen:
        raise NetlistError(f"{path}: no capacitors")
    return totals


def wiring_table(path, cell, root=ROOT):
    """Port and capacitance of every capacitor of CELL_wiring in a bench file."""
    circuits = parse([path], root)
    wiring = circuits.get(cell.lower() + WIRING)
    if wiring is None:
        raise NetlistError(f"{path}: no subcircuit {cell}{WIRING}")
    table = {}
    ground = wiring.ports[-1]
    for item in wiring.elements:
        if item.model != "c" or ground not in item.nodes:
            raise NetlistError(f"{path}: {item.name} is not a capacitor to {ground}")
        port = next(node for node in item.nodes if node != ground)
        if port not in wiring.ports or port in table:
            raise NetlistError(f"{path}: {item.name} on {port}, not a port of its own")
        table[port] = evaluate(item.params["value"], {})
    missing = [port for port in wiring.ports[:-1] if port not in table]
    if missing:
        raise NetlistError(f"{path}: no capacitor on {', '.join(missing)}")
    return table


def compare_wiring(bench, cell, extracted, root=ROOT):
    """Lines of (port, bench F, extracted F, agrees) for every wiring port."""
    table = wiring_table(bench, cell, root)
    extracted_totals = port_capacitance(extracted, table)
    rows = []
    for port, value in table.items():
        other = extracted_totals[port]
        agrees = abs(value - other) <= max(WIRING_FLOOR, WIRING_TOLERANCE * other)
        rows.append((port, value, other, agrees))
    return rows


def main():
    parser = argparse.ArgumentParser(description="Compare a bench's drawn wiring with an extraction.")
    parser.add_argument("bench", help="file holding the subcircuit CELL_wiring")
    parser.add_argument("cell", help="drawn cell")
    parser.add_argument("extracted", help="its extracted netlist")
    args = parser.parse_args()
    try:
        rows = compare_wiring(args.bench, args.cell, args.extracted)
    except (OSError, NetlistError) as error:
        print(f"lineloads: {error}", file=sys.stderr)
        return 1
    for port, value, other, agrees in rows:
        verdict = "" if agrees else "  differs"
        print(f"lineloads: {args.cell} {port:6s} {value * 1e15:7.2f} fF in the bench, "
              f"{other * 1e15:7.2f} fF extracted{verdict}")
    return 0 if all(row[3] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
