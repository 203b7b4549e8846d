# ----------------------------------------------------------------------------
# fingers.py  parallel MOS fingers merged into one device
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
REQUIRED = ("w", "l", "ad", "as", "pd", "ps")
SUMMED = ("ng", "w", "ad", "as", "pd", "ps")

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
EXPONENT = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}

# Scale of each written sum
UNIT = {"w": ("u", -6), "ad": ("p", -12), "as": ("p", -12), "pd": ("u", -6), "ps": ("u", -6)}


class FingersError(ValueError):
    pass


def number(text):
    """A SPICE number with its scale suffix, as an exact Decimal."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    mantissa, suffix = match.groups()
    return Decimal(mantissa).scaleb(EXPONENT[suffix.lower()] if suffix else 0)


def written(value, name):
    if name == "ng":
        return str(int(value))
    suffix, exponent = UNIT[name]
    return format(value.scaleb(-exponent).normalize(), "f") + suffix


# ----------------------------------------------------------------------------
# devices
# ----------------------------------------------------------------------------

@dataclass
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: list
    values: dict

    @property
    def dummy(self):
        return self.drain == self.gate == self.source == self.bulk

    def key(self, scope):
        """Devices with equal keys are fingers of one device."""
        others = tuple(sorted((k, v) for k, v in self.params if k not in SUMMED and k != "l"))
        finger = self.values["w"] / self.values["ng"]
        return (scope, self.model, self.values["l"], finger, self.gate, self.bulk,
                frozenset((self.drain, self.source)), others)


def parse_mos(tokens):
    positional = [token for token in tokens if "=" not in token]
    if len(positional) != 6 or tokens[:6] != positional:
        raise ValueError("a MOS needs four nodes and its model ahead of key=value parameters")
    params, values = [], {}
    for token in tokens[6:]:
        key, text = token.split("=", 1)
        key = key.lower()
        if not key or not text:
            raise ValueError(f"broken parameter {token!r}")
        if any(key == name for name, _ in params):
            raise ValueError(f"{key} given twice")
        if key in REQUIRED or key in ("ng", "m"):
            values[key] = number(text)
        params.append((key, text))
    missing = [key for key in REQUIRED if key not in values]
    if missing:
        raise ValueError(f"no {', '.join(missing)}")
    values.setdefault("ng", Decimal(1))
    if values["ng"] < 1 or values["ng"] != values["ng"].to_integral_value():
        raise ValueError(f"ng is not a whole count: {values['ng']}")
    name, drain, gate, source, bulk, model = positional
    return Mos(name, drain, gate, source, bulk, model, params, values)


def check_element(tokens):
    """Everything but the MOS devices is kept as written, once it reads as SPICE."""
    kind = tokens[0][0].lower()
    positional = [token for token in tokens if "=" not in token]
    if kind == "x":
        if len(positional) < 3 or tokens[:len(positional)] != positional:
            raise ValueError("a subcircuit instance needs nodes and a model ahead of its parameters")
    elif kind in "rc":
        if len(positional) < 4:
            raise ValueError("an R or C needs two nodes and a value")
        number(tokens[3])
    elif len(positional) < 3:
        raise ValueError("an element needs a name and nodes")
    for token in tokens[len(positional):]:
        key, _, text = token.partition("=")
        if not key or not text or "=" not in token:
            raise ValueError(f"broken parameter {token!r}")


def merge(fingers):
    """One device from its fingers, oriented as the first one."""
    first = fingers[0]
    sums = {name: Decimal(0) for name in SUMMED}
    for finger in fingers:
        flipped = finger.drain != first.drain
        sums["ng"] += finger.values["ng"]
        sums["w"] += finger.values["w"]
        sums["ad"] += finger.values["as" if flipped else "ad"]
        sums["as"] += finger.values["ad" if flipped else "as"]
        sums["pd"] += finger.values["ps" if flipped else "pd"]
        sums["ps"] += finger.values["pd" if flipped else "ps"]

    params = []
    for key, text in first.params:
        params.append((key, written(sums[key], key) if key in SUMMED else text))
        if key == "l" and "ng" not in dict(first.params):
            params.append(("ng", written(sums["ng"], "ng")))
    words = [first.name, first.drain, first.gate, first.source, first.bulk, first.model]
    return " ".join(words + [f"{key}={text}" for key, text in params]) + "\n"


# ----------------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------------

def statements(lines):
    """(first line number, physical lines) of each statement with its continuations."""
    start, group = None, []
    for index, line in enumerate(lines, 1):
        if line.startswith("+"):
            if not group:
                raise FingersError(f"line {index}: continuation with nothing to continue")
            group.append(line)
            continue
        if group:
            yield start, group
        start, group = index, [line]
    if group:
        yield start, group


def merge_netlist(text):
    """The netlist with its fingers merged, and counts of MOS devices in and out."""
    entries = []
    groups = {}
    scope = 0
    counts = {"mos_in": 0, "mos_out": 0, "dummies": 0, "merged": 0}

    for start, lines in statements(text.splitlines(keepends=True)):
        joined = " ".join(line.lstrip("+").strip() for line in lines)
        tokens = joined.split()
        try:
            if not tokens or tokens[0].startswith("*"):
                entries.append(lines)
                continue
            if tokens[0].startswith("."):
                if tokens[0].lower() == ".subckt":
                    scope += 1
                entries.append(lines)
                continue
            if not tokens[0][0].isalpha():
                raise ValueError(f"unknown statement {tokens[0]!r}")

            model = next((token for token in reversed(tokens) if "=" not in token), "")
            if tokens[0][0] in "xX" and model.lower() in MOS_MODELS:
                device = parse_mos(tokens)
                counts["mos_in"] += 1
                if device.dummy:
                    counts["dummies"] += 1
                    entries.append(lines)
                    continue
                key = device.key(scope)
                if key in groups:
                    groups[key].append(device)
                else:
                    groups[key] = [device]
                    entries.append((key, lines))
                continue

            check_element(tokens)
            entries.append(lines)
        except ValueError as error:
            raise FingersError(f"line {start}: {error}: {joined[:120]}") from None

    out = []
    for entry in entries:
        if isinstance(entry, tuple):
            key, lines = entry
            fingers = groups[key]
            if len(fingers) == 1:
                out.extend(lines)
            else:
                out.append(merge(fingers))
                counts["merged"] += 1
            counts["mos_out"] += 1
        else:
            out.extend(entry)
    counts["mos_out"] += counts["dummies"]
    return "".join(out), counts


def merge_file(source, target):
    source, target = Path(source), Path(target)
    if source.resolve() == target.resolve():
        raise FingersError(f"{source}: the merged netlist must go to another file")
    merged, counts = merge_netlist(source.read_text())
    if counts["mos_in"] == 0:
        raise FingersError(f"{source}: no MOS devices")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merged)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge parallel MOS fingers of an extracted netlist")
    parser.add_argument("source", help="extracted netlist, left untouched")
    parser.add_argument("target", help="netlist written with the fingers merged")
    args = parser.parse_args(argv)
    try:
        counts = merge_file(args.source, args.target)
    except (OSError, FingersError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 2
    print(f"fingers: {counts['mos_in']} MOS instances in, {counts['mos_out']} out "
          f"({counts['merged']} merged devices, {counts['dummies']} shorted dummies kept) -> {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
