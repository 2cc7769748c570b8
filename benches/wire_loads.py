#!/usr/bin/env python3
"""Local nets of our subcircuits that carry no wire load, counted through the hierarchy."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RAILS = {"0", "gnd", "vdd", "vddq", "vss"}
WIRE_LOAD = re.compile(r"\{\s*0\.15f\s*\*\s*wire_scale\s*\*\s*cap_scale(\s*\*\s*\w+)?\s*\}")


class NetlistError(ValueError):
    pass


def statements(text):
    """Lines with comments dropped and continuations joined."""
    joined = []
    for raw in text.splitlines():
        line = "" if raw.lstrip().startswith("*") else raw.split("$")[0].rstrip()
        if line.startswith("+"):
            if not joined:
                raise NetlistError("a continuation line with nothing to continue")
            joined[-1] += " " + line[1:]
        elif line.strip():
            joined.append(line.strip())
    return joined


def subcircuits(texts):
    """Name to (ports, elements) for every .subckt in TEXTS; an element is its list of fields."""
    found, current = {}, None
    for text in texts:
        for line in statements(text):
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"subcircuit {fields[1]} opens inside {current}")
                current = fields[1].lower()
                found[current] = ([f.lower() for f in fields[2:] if "=" not in f], [])
            elif keyword.startswith(".ends"):
                if current is None:
                    raise NetlistError(".ends without a subcircuit")
                current = None
            elif current is not None and not keyword.startswith("."):
                found[current][1].append(fields)
        if current is not None:
            raise NetlistError(f"subcircuit {current} is not closed")
    return found


def nodes(fields):
    kind = fields[0][0].lower()
    if kind == "n":
        return fields[1:5]
    if kind in "rc":
        return fields[1:3]
    if kind == "x":
        return [f for f in fields[1:] if "=" not in f][:-1]
    raise NetlistError(f"element {fields[0]} is of a kind this check does not read")


def child(fields):
    return [f for f in fields[1:] if "=" not in f][-1].lower()


def loads(circuits):
    """Per subcircuit, the number of wire loads on each of its nets, those of its children included."""
    counted = {}

    def count(name):
        if name in counted:
            return counted[name]
        if name not in circuits:
            raise NetlistError(f"subcircuit {name} is used but not defined")
        _, elements = circuits[name]
        result = {}
        for fields in elements:
            kind = fields[0][0].lower()
            if kind == "c" and WIRE_LOAD.search(" ".join(fields[3:])):
                for net in nodes(fields):
                    if net.lower() not in RAILS:
                        result[net.lower()] = result.get(net.lower(), 0) + 1
            elif kind == "x":
                inner = count(child(fields))
                for port, net in zip(circuits[child(fields)][0], nodes(fields)):
                    if inner.get(port):
                        result[net.lower()] = result.get(net.lower(), 0) + inner[port]
        counted[name] = result
        return result

    for name in circuits:
        count(name)
    return counted


def unloaded(circuits):
    """(subcircuit, net) for every net that is neither a port nor a rail and carries no wire load."""
    counted = loads(circuits)
    missing = []
    for name, (ports, elements) in circuits.items():
        nets = {net.lower() for fields in elements for net in nodes(fields)}
        for net in sorted(nets - RAILS - set(ports)):
            if not counted[name].get(net):
                missing.append((name, net))
    return missing


def main(paths):
    paths = paths or sorted((ROOT / "circuits").glob("*.sp")) + sorted((ROOT / "circuits" / "top").glob("*.sp"))
    try:
        missing = unloaded(subcircuits(Path(path).read_text() for path in paths))
    except (NetlistError, OSError) as error:
        print(f"wire loads: {error}", file=sys.stderr)
        return 1
    for name, net in missing:
        print(f"{name}: {net} carries no wire load")
    print(f"wire loads: {len(paths)} files, {len(missing)} local nets without a wire load")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
