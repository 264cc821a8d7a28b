"""Writes the project's extraction of vref_core from signoff's: every npn13G2 instance gets
selft=0, as in the schematic, the dummy units with all four terminals on one net are left out,
and nothing else changes.

signoff's extraction writes each npn13G2 with nx alone, so the kit's default selft=1 comes back:
a thermal node on every unit and dummy, which the schematic leaves out (self-heating stays under
20 mK at these currents) and which has stalled cold transients of the npn13G2 here."""
import re
import sys
from pathlib import Path

NPN = re.compile(r"^x\S*\s.*\snpn13g2(\s|$)", re.IGNORECASE)
SELFT = re.compile(r"(\s)selft\s*=\s*\S+", re.IGNORECASE)


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def is_npn(line):
    return bool(NPN.match(line.strip()))


def missing_selft0(text):
    """Names of the npn13G2 instances that do not pass selft=0."""
    missing = []
    for line in logical_lines(text):
        if is_npn(line):
            values = [m.group(0).split("=")[1].strip() for m in SELFT.finditer(line)]
            if values != ["0"]:
                missing.append(line.split()[0])
    return missing


def is_dummy(line):
    """An npn13G2 whose collector, base, emitter and substrate are one net: it carries no current
    and holds no charge between nets, but at -40 C its near-zero conductances stopped operating
    points of the DC benches (design notes, failure T10)."""
    nets = line.split()[1:5]
    return len(nets) == 4 and len(set(nets)) == 1


def add_selft0(text):
    if not re.search(r"^\.subckt\s", text, re.IGNORECASE | re.MULTILINE):
        raise ValueError("no .subckt in the extracted netlist")
    if not re.search(r"^\.ends", text, re.IGNORECASE | re.MULTILINE):
        raise ValueError("no .ends in the extracted netlist")
    out = []
    count = 0
    for line in logical_lines(text):
        if is_npn(line) and is_dummy(line):
            continue
        if is_npn(line):
            count += 1
            if SELFT.search(line):
                line = SELFT.sub(r"\1selft=0", line)
            else:
                line = line.rstrip() + " selft=0"
        out.append(line)
    if count == 0:
        raise ValueError("no npn13G2 instance other than dummies in the extracted netlist")
    return "\n".join(out) + "\n", count


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: selft0.py EXTRACTED.spice OUT.spice")
    source, target = Path(argv[1]), Path(argv[2])
    text, count = add_selft0(source.read_text())
    missing = missing_selft0(text)
    if missing:
        raise SystemExit(f"npn13G2 without selft=0: {' '.join(missing[:5])}")
    target.write_text(text)
    print(f"{target}: selft=0 on {count} npn13G2 instances")


if __name__ == "__main__":
    main(sys.argv)
