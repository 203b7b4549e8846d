# ----------------------------------------------------------------------------
# netlist.py  flattened device list of a cell from its SPICE files
# ----------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?(?!\w)", re.I)
TOKEN = re.compile(r"\S*\{[^}]*\}\S*|\S+")
FUNCTIONS = {"ceil": math.ceil, "floor": math.floor, "sqrt": math.sqrt, "max": max, "min": min,
             "abs": abs, "exp": math.exp, "log": math.log}

# kit device models and the PCell that draws each
MODELS = {
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "sg13_hv_nmos": "nmosHV",
    "sg13_hv_pmos": "pmosHV",
    "cap_cmim":     "cmim",
    "rhigh":        "rhigh",
    "rppd":         "rppd",
    "rsil":         "rsil",
}


class NetlistError(ValueError):
    pass


def number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def evaluate(text, scope):
    """Value of a SPICE parameter, a plain number or a braced expression."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    python = NUMBER.sub(lambda m: repr(number(m.group(0))), text)
    try:
        return float(eval(python, {"__builtins__": {}}, {**FUNCTIONS, **scope}))
    except Exception as error:
        raise NetlistError(f"cannot evaluate '{text}': {error}") from None


@dataclass
class Subckt:
    name: str
    ports: list
    defaults: dict
    params: list = field(default_factory=list)      # (name, expression) in order
    elements: list = field(default_factory=list)    # (name, nodes, model, params)
    ideal: list = field(default_factory=list)       # names of the estimate capacitors


@dataclass
class Device:
    name: str          # flattened instance path
    kind: str          # PCell name
    nets: list         # d g s b for MOS, plus minus for a capacitor, a b for a resistor
    w: float           # um
    l: float           # um
    ng: int = 1
    block: str = ""    # subcircuit of the top cell's instance that holds it


def logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse(paths):
    """Every subcircuit defined in the files."""
    subckts, current = {}, None
    for path in paths:
        for line in logical_lines(path):
            tokens = TOKEN.findall(line)
            head = tokens[0].lower()
            if head == ".subckt":
                ports = [t for t in tokens[2:] if "=" not in t]
                defaults = dict(t.split("=", 1) for t in tokens[2:] if "=" in t)
                current = Subckt(tokens[1].lower(), [p.lower() for p in ports], defaults)
                subckts[current.name] = current
            elif head == ".ends":
                current = None
            elif head == ".param" and current is not None:
                name, expression = " ".join(tokens[1:]).split("=", 1)
                current.params.append((name.strip(), expression.strip()))
            elif current is None or head.startswith("."):
                continue
            elif head[0] == "x":
                positional = [t for t in tokens if "=" not in t]
                params = dict(t.split("=", 1) for t in tokens if "=" in t)
                current.elements.append((positional[0].lower(), [n.lower() for n in positional[1:-1]],
                                         positional[-1].lower(), params))
            elif head[0] == "c":
                current.ideal.append(head)
            else:
                raise NetlistError(f"{path}: element kind not handled: {tokens[0]}")
    return subckts


def flatten(subckts, top):
    """Kit devices of the top cell with nets named from the top, and its ports."""
    if top not in subckts:
        raise NetlistError(f"no subcircuit {top}")
    devices, ideal = [], []

    def walk(cell, nets, scope, prefix, block=""):
        scope = dict(scope)
        for name, expression in cell.params:
            scope[name] = evaluate(expression, scope)
        ideal.extend(prefix + name for name in cell.ideal)
        for name, nodes, model, params in cell.elements:
            mapped = [nets.get(node, prefix + node) for node in nodes]
            if model in subckts:
                child = subckts[model]
                if len(nodes) != len(child.ports):
                    raise NetlistError(f"{prefix}{name}: {len(nodes)} nodes for {len(child.ports)} ports of {model}")
                inner = {key: evaluate(value, {}) for key, value in child.defaults.items()}
                inner.update({key: evaluate(value, scope) for key, value in params.items()})
                walk(child, dict(zip(child.ports, mapped)), inner, f"{prefix}{name}/", block or model)
            elif model in MODELS:
                values = {key.lower(): evaluate(value, scope) for key, value in params.items()}
                if "m" in values and values["m"] != 1:
                    raise NetlistError(f"{prefix}{name}: m is not drawn")
                devices.append(Device(prefix + name, MODELS[model], mapped[:4] if model.startswith("sg13") else mapped,
                                      values["w"] * 1e6, values["l"] * 1e6, int(round(values.get("ng", 1))), block))
            else:
                raise NetlistError(f"{prefix}{name}: unknown model {model}")

    cell = subckts[top]
    defaults = {key: evaluate(value, {}) for key, value in cell.defaults.items()}
    walk(cell, {port: port for port in cell.ports}, defaults, "")
    return devices, cell.ports, ideal


def drawn_schematic(paths, title):
    """The cells' SPICE without the estimate capacitors, which extraction replaces."""
    rule = "*" + "-" * 77
    out = [rule, f"* {title}", rule]
    for path in paths:
        out += ["", f"* from {Path(path).name}"]
        for line in logical_lines(path):
            if line.lstrip()[0].lower() == "c":
                continue
            out.append(line)
    return "\n".join(out) + "\n"
