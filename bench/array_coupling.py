import os
import re
import sys

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def parse_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*", text, re.IGNORECASE)
    if not match:
        raise ValueError(f"not a value: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$", raw, 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def count(parameters, line):
    found = 1
    for field in parameters:
        key, equals, value = field.partition("=")
        if not equals:
            raise ValueError(f"cannot parse {field!r} in {line!r}")
        if key.lower() == "m":
            if not value.isdigit() or int(value) < 1:
                raise ValueError(f"M is not a device count in {line!r}")
            found = int(value)
    return found


def group_side(net):
    match = re.fullmatch(r"(\w+?)_(TOP|BOT|B\d+)", net)
    if not match:
        return None
    return match.group(1).upper(), "top" if match.group(2) == "TOP" else "bottom"


def couplings(text):
    pairs = {}
    seen_capacitor = False
    ports = None
    for line in logical_lines(text):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            ports = fields[2:]
        elif head.startswith("c"):
            if len(fields) < 4:
                raise ValueError(f"short capacitor line: {line!r}")
            value = parse_value(fields[3]) * count(fields[4:], line)
            seen_capacitor = True
            first, second = fields[1], fields[2]
            for top, bottom in ((first, second), (second, first)):
                top_key, bottom_key = group_side(top), group_side(bottom)
                if not top_key or not bottom_key:
                    continue
                if top_key[1] == "top" and bottom_key[1] == "bottom" and top_key[0] != bottom_key[0]:
                    pairs[(top, bottom)] = pairs.get((top, bottom), 0.0) + value
    if ports is None:
        raise ValueError("no .subckt line")
    sides = {group_side(port)[1] for port in ports if group_side(port)}
    if sides != {"top", "bottom"}:
        raise ValueError("the subcircuit has no group top and bottom ports")
    if not seen_capacitor:
        raise ValueError("the netlist holds no parasitic capacitor")
    return pairs


def main(arguments):
    path = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_NETLIST", "")
    if not path:
        print("array_coupling: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    try:
        with open(path) as handle:
            pairs = couplings(handle.read())
    except (OSError, ValueError) as problem:
        print(f"array_coupling: {path}: {problem}", file=sys.stderr)
        return 2
    if pairs:
        (top, bottom), worst = max(pairs.items(), key=lambda item: item[1])
        print(f"worst pair: {top} {bottom}")
    else:
        worst = 0.0
        print("worst pair: none")
    print(f"coupling_ff = {worst * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
