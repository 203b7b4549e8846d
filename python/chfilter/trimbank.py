# ----------------------------------------------------------------------------
# trimbank.py  C21 trim bank steps from an extracted netlist
# ----------------------------------------------------------------------------
import math

BITS = 4
FREQUENCY = 1e6

# instance of the bank on each side, its top and bottom C21 nets
SIDES = (("xtp", "c21tp", "c21bp"), ("xtn", "c21tn", "c21bn"))
GATES = tuple(f"g{bit}" for bit in range(BITS))
CODES = tuple(range(2 ** BITS))


class BankError(ValueError):
    pass


def bottom_nets():
    """Bottom-plate nets of the bank's units, as extraction names them."""
    return [f"{instance}_n{bit}" for instance, _, _ in SIDES for bit in range(BITS)]


def statements(text):
    """Logical lines of a netlist, continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BankError(f"line {number}: continuation with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def cell_body(text, cell):
    """Element lines of one subcircuit."""
    body, inside = [], False
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
        elif keyword == ".ends" and inside:
            return body
        elif inside:
            if keyword.startswith("."):
                raise BankError(f"{cell}: unexpected {words[0]} inside the cell")
            body.append(line)
    raise BankError(f"no complete subcircuit {cell}")


def element_nets(line):
    """Nets of one element line."""
    words = [word for word in line.split() if "=" not in word]
    kind = words[0][0].lower()
    if kind == "x":
        if len(words) < 3:
            raise BankError(f"instance with no nets: {line}")
        return [net.lower() for net in words[1:-1]]
    if kind in "crl":
        if len(words) < 4:
            raise BankError(f"two-terminal element without nodes and value: {line}")
        return [net.lower() for net in words[1:3]]
    if kind == "m":
        if len(words) < 6:
            raise BankError(f"MOS without four nodes and a model: {line}")
        return [net.lower() for net in words[1:5]]
    raise BankError(f"element of unknown kind: {line}")


def bank_elements(text, cell="den_cell"):
    """Every element that touches a bottom-plate net, and the nets held still.

    Each bottom-plate net must reach its side's bottom C21 net through one
    element (its switch) and its side's top net through another (its units).
    """
    bottoms = set(bottom_nets())
    chosen, touched = [], {}
    for line in cell_body(text, cell):
        nets = element_nets(line)
        if bottoms & set(nets):
            chosen.append(line)
            for net in nets:
                if net in bottoms:
                    touched.setdefault(net, set()).update(nets)
    for instance, top, bottom in SIDES:
        for bit in range(BITS):
            net = f"{instance}_n{bit}"
            reach = touched.get(net, set())
            if top not in reach or bottom not in reach:
                raise BankError(f"{net} reaches {'neither' if not reach else 'not both'} of {top} and {bottom}")
    held = sorted({net for line in chosen for net in element_nets(line)} - bottoms)
    return chosen, held


def deck(lines, held, vdd, vddh, header=None, cpu=None):
    """ngspice deck reading the bank's differential C21 at every code.

    cpu names a script that the run calls last to log its own CPU time.
    """
    tops = [top for _, top, _ in SIDES]
    drives = {bottom: 0 if index == 0 else 180 for index, (_, _, bottom) in enumerate(SIDES)}
    out = ["trim bank differential C21 against code"]
    if header:
        out.append(f".include {header}")
    out.append("")
    out.append("* bottom C21 nets driven differentially, every other net still")
    for net in held:
        if net in drives:
            out.append(f"vhold_{net} {net} 0 dc {vdd / 2:.4g} ac 0.5 {drives[net]}")
        else:
            out.append(f"vhold_{net} {net} 0 dc {vdd / 2 if net in tops else 0:.4g}")
    out.append("")
    out.append("* elements on the bottom-plate nets")
    out.extend(lines)
    out.append("")
    out.append(".options rshunt=1e12")
    out.append(".control")
    out.append("set num_threads=1")
    for code in CODES:
        out.append(f"* code {code}")
        for bit, gate in enumerate(GATES):
            if gate not in held:
                raise BankError(f"gate {gate} drives no element of the bank")
            out.append(f"alter vhold_{gate} dc = {vddh if code >> bit & 1 else 0:.4g}")
        out.append(f"ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}")
        out.append(f"let bank_c_{code} = (imag(i(vhold_{tops[0]})) - imag(i(vhold_{tops[1]}))) / (2 * pi * {FREQUENCY:.6g})")
        out.append(f"print bank_c_{code}")
    if cpu:
        out.append(f"shell python3 {cpu}")
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n"


def capacitances(figures):
    """Differential C21 of the bank at every code, in farads."""
    values = []
    for code in CODES:
        name = f"bank_c_{code}"
        if name not in figures or not math.isfinite(figures[name]):
            raise BankError(f"no {name} in the run's output")
        values.append(figures[name])
    return values


def steps(values):
    """Mean step and the largest departure of one step from it, in mean steps."""
    if len(values) < 3 or not all(math.isfinite(value) for value in values):
        raise BankError("a bank needs three or more finite readings")
    mean = (values[-1] - values[0]) / (len(values) - 1)
    if mean <= 0:
        raise BankError(f"the bank's range is not positive ({mean:.3g} per step)")
    each = [after - before for before, after in zip(values, values[1:])]
    return mean, max(abs(step - mean) for step in each) / mean
