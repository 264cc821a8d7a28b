#!/usr/bin/env python3
"""Command bench: counts the npn13G2 instances of the analog blocks whose collector is not on
their base, in the netlist that signoff simulates (the drawn core as extracted)."""
import os
import sys

NPN_MODEL = "npn13g2"


class NetlistError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with comments dropped and '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(text):
    """Each .subckt's ports and instance lines, by lower-case name."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1]} inside .subckt {current}")
            current = words[1].lower()
            ports = [w.lower() for w in words[2:] if "=" not in w]
            subcircuits[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends with no .subckt")
            current = None
        elif current is not None and keyword.startswith("x"):
            subcircuits[current][1].append(words)
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return subcircuits


def instance_parts(words):
    """An x line's name, its nets and what it instantiates."""
    fields = [w for w in words[1:] if "=" not in w]
    if len(fields) < 2:
        raise NetlistError(f"instance without nets: {' '.join(words)}")
    return words[0], [f.lower() for f in fields[:-1]], fields[-1].lower()


def npn_instances(subcircuits, cell, nets=None, path=""):
    """(path, collector, base) of every npn13G2 under a cell, with nets as seen from the cell."""
    if cell not in subcircuits:
        raise NetlistError(f"no .subckt {cell} in the netlist")
    ports, instances = subcircuits[cell]
    nets = nets or {p: p for p in ports}
    found = []
    for words in instances:
        name, pins, model = instance_parts(words)
        here = [nets.get(p, f"{path}{p}") for p in pins]
        if model == NPN_MODEL:
            if len(pins) < 4:
                raise NetlistError(f"npn13G2 {path}{name} has {len(pins)} nets, not 4")
            found.append((f"{path}{name}", here[0], here[1]))
        elif model in subcircuits:
            inner_ports = subcircuits[model][0]
            if len(inner_ports) != len(pins):
                raise NetlistError(f"{path}{name}: {len(pins)} nets for the {len(inner_ports)} ports of {model}")
            found += npn_instances(subcircuits, model, dict(zip(inner_ports, here)), f"{path}{name}.")
    return found


def count(text, cells):
    """Per cell: its npn13G2 instances and those whose collector is not on their base."""
    subcircuits = read_subcircuits(text)
    result = {}
    for cell in cells:
        found = npn_instances(subcircuits, cell.lower())
        result[cell] = (len(found), [name for name, collector, base in found if collector != base])
    if not any(total for total, _ in result.values()):
        raise NetlistError("no npn13G2 in any of the blocks")
    return result


def main(argv):
    if len(argv) < 2:
        print("usage: npn_diode.py CELL... (netlist from SIGNOFF_NETLIST)", file=sys.stderr)
        return 2
    try:
        path = os.environ["SIGNOFF_NETLIST"]
        with open(path) as f:
            result = count(f.read(), argv[1:])
    except (KeyError, OSError, NetlistError) as err:
        print(f"npn_diode: {err}", file=sys.stderr)
        return 1
    for cell, (total, apart) in result.items():
        shown = " ".join(apart[:8]) + (" ..." if len(apart) > 8 else "")
        print(f"* {cell}: {total} npn13G2, {len(apart)} with the collector off the base {shown}".rstrip())
    print(f"npn_count = {sum(total for total, _ in result.values())}")
    print(f"npn_not_diode = {sum(len(apart) for _, apart in result.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
