import pathlib
import re
import sys

# ngspice's own functions of a node voltage
VOLTAGE = re.compile(r"\bv(?:db|m|p|r|i)?\(([^()]*)\)", re.IGNORECASE)
DEVICE_PROBE = re.compile(r"@[\w.#]+\[", re.IGNORECASE)


def logical_lines(text, path):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s\$|;", raw, 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{path}:{number}: a continuation line opens the deck")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def netlist_nodes(path):
    nodes = set()
    subcircuits = 0
    for number, line in logical_lines(path.read_text(), path):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            subcircuits += 1
            nodes.update(field.lower() for field in fields[2:] if "=" not in field)
        elif head[0] in "xmcrdq":
            for field in fields[1:]:
                if "=" in field:
                    break
                nodes.add(field.lower())
    if subcircuits != 1:
        raise ValueError(f"{path}: {subcircuits} subcircuit lines, not one")
    return nodes


def deck_references(path):
    instances = {}
    top_nodes = {"0", "gnd"}
    references = []
    depth = 0
    control = False
    for number, line in logical_lines(path.read_text(), path):
        fields = line.split()
        head = fields[0].lower()
        if head in (".control", ".endc"):
            control = head == ".control"
            continue
        if head == ".subckt":
            depth += 1
            continue
        if head == ".ends":
            depth -= 1
            continue
        if depth == 0 and not control and head[0] != "." and len(fields) > 2:
            nodes = [field for field in fields[1:] if "=" not in field]
            if head[0] == "x":
                instances[head] = nodes[-1].lower()
                nodes = nodes[:-1]
            top_nodes.update(node.lower() for node in nodes)
        for match in VOLTAGE.finditer(line):
            for node in match.group(1).split(","):
                node = node.strip().lower()
                if not node:
                    raise ValueError(f"{path}:{number}: an empty node in {line!r}")
                references.append((number, node))
        if DEVICE_PROBE.search(line) and "." in DEVICE_PROBE.search(line).group(0):
            raise ValueError(f"{path}:{number}: a device probe inside a subcircuit cannot be checked: {line!r}")
        if head in (".ic", ".nodeset") and not VOLTAGE.search(line):
            raise ValueError(f"{path}:{number}: cannot parse {line!r}")
    return instances, top_nodes, references


def missing_nodes(deck, merged):
    instances, top_nodes, references = deck_references(deck)
    missing = []
    nodes_of = {}
    for number, node in references:
        if "." not in node:
            if node not in top_nodes:
                missing.append(f"{deck}:{number}: no node {node} in the deck")
            continue
        instance, inner = node.split(".", 1)
        if instance not in instances:
            missing.append(f"{deck}:{number}: no instance {instance} for {node}")
            continue
        cell = instances[instance]
        if cell not in nodes_of:
            netlist = merged / f"{cell}.spice"
            if not netlist.is_file():
                raise ValueError(f"{deck}:{number}: no merged netlist {netlist} for {node}")
            nodes_of[cell] = netlist_nodes(netlist)
        if inner not in nodes_of[cell]:
            missing.append(f"{deck}:{number}: no node {inner} in the merged {cell} for {node}")
    return missing


def main(arguments):
    if len(arguments) < 3:
        print("usage: deck_nodes.py MERGED_FOLDER DECK ...", file=sys.stderr)
        return 2
    merged = pathlib.Path(arguments[1])
    if not merged.is_dir():
        print(f"deck_nodes: no folder {merged}", file=sys.stderr)
        return 2
    status = 0
    for deck in map(pathlib.Path, arguments[2:]):
        try:
            missing = missing_nodes(deck, merged)
        except (OSError, ValueError) as problem:
            print(f"deck_nodes: {problem}", file=sys.stderr)
            status = 2
            continue
        for line in missing:
            print(f"missing: {line}")
        if missing:
            status = max(status, 1)
        else:
            print(f"deck {deck}: every set or probed node exists")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
