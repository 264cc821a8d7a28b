#!/usr/bin/env python3
"""Command bench: the least headroom |V_DS| - V_DSsat of the analog part's mirror, cascode and
bias devices at the DC command benches' calibrated operating point, and the device that sets it.

The drawn core is simulated extracted, where signoff renumbers the devices and only labelled nets
keep their names: each listed core device is found in the simulated netlist by its schematic's
nets and size, takes V_DS from those nets and V_DSsat from its own devices' PSP vdss.
"""
import argparse
import os
import re
import sys
from dataclasses import dataclass

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from dcsearch import (BenchError, check_core, deck_text, op_check, parse_figures,  # noqa: E402
                      run_ngspice, sar_control)

TABLE_FILE = "headroom.txt"
CORE_SCHEMATIC = "build/xschem/vref_core.spice"

# block instances in vref_blocks
INSTANCES = {"vref_core": "xcore", "supply_ok": "xsok", "ptat_trim": "xtrim",
             "ctat_amp": "xamp", "ctat_follower": "xfol"}

# vref_blocks' supply ports as the DC deck ties them (xa's VDD and VSS)
DECK_NODES = {"vdd": "VDD", "vss": "0"}

# Blocks simulated from their schematics. A series stack of units acts as one long device whose
# drain-end device alone saturates; the others work in their linear region by design, so only
# the drain-end device is listed (ptat_trim MS4, MT8, MLB*, MLTB; ctat_amp MDHA, MDF2A;
# ctat_follower: none, each a single device). Left out: switches, inverters and the comparators' input pairs, and
# devices on a node that a comparator has decided (startup's detector MD and MPD on DET, supply_ok's
# output sides MNO on OUTN, MNC and MLC on OUT1 and MLOK on OUTK, and the sink MNQ on BAD), which sit
# at a rail by design once the core runs. The amplifier's second stage M5, the follower MF and the VGR
# replica MR are listed with the rest.
SCHEMATIC_DEVICES = {
    "supply_ok": "MR MK MB MNB MNTK MTA MNL MLDK",
    "ptat_trim": "MA1_1 MAC1_1 MA2_1 MAC2_1 MS4 MSC MT8 MTC MLB5 MLB4 MLB3 MLB2 MLB1 MLB0 MLTB",
    "ctat_amp": "MU1 MU2 MB1 MB2 MB3 MP0 MT1 MT2 MT3 MT4 M3 M4 M5 ML1 ML2 ML3 ML4 "
                "MD MD5 MD4 MD3 MD2 MD1 MD0 MDHA MDF1 MDF2A",
    "ctat_follower": "MT1 MC1 MT2 MC2 MT3 MC3 MT4 MC4 MF MR MP1 MP6 MQ1 MQ6",
}

# the drawn core, found in the simulated netlist by each device's nets and size (signoff renumbers
# the extraction's devices, but keeps the nets that the layout labels). Each reads V_DS from its
# nets and V_DSsat from PSP's own vdss of the devices found (the largest of a unit's halves or a
# pair's fingers): the mirror units and cascodes are drawn as 2u halves, which no block simulated
# from its schematic has. One half stands for its unit: both halves share its nets and size.
CORE_DEVICES = ("MP2_1", "MC2_1", "MP1A_1", "MC1A_1", "MP1B_1", "MC1B_1", "MP1C_1", "MC1C_1",
            "MP1D_1", "MC1D_1", "MP3_1", "MC3_1", "MPB", "MPU", "MNU", "MNK", "MN1", "MN2")


@dataclass
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    ng: int


@dataclass
class Row:
    block: str
    device: str
    pmos: bool
    v_ds: float          # V_D - V_S as drawn
    v_gs: float          # V_G - V_S as drawn
    v_dssat: float
    dssat_from: str
    own_v_dssat: float | None = None


SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def si_value(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.strip().lower())
    if not m:
        raise BenchError(f"not a number: {text!r}")
    return float(m.group(1)) * SI.get(m.group(2), 1.0)


def subckt_mos(text, name):
    """The MOS instances (X lines on an sg13_*mos model) of subcircuit `name` in a netlist."""
    body = None
    for line in joined(text).splitlines():
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name:
            body = []
        elif body is not None and tokens[0].lower().startswith(".ends"):
            break
        elif body is not None:
            body.append(tokens)
    if body is None:
        raise BenchError(f"no subcircuit {name} in the netlist")
    out = []
    for tokens in body:
        if not tokens[0].lower().startswith("x") or len(tokens) < 6:
            continue
        model = tokens[5].lower()
        if not re.fullmatch(r"sg13_(hv|lv)_[np]mos", model):
            continue
        params = dict(t.lower().split("=", 1) for t in tokens[6:] if "=" in t)
        if "w" not in params or "l" not in params:
            raise BenchError(f"{name}: {tokens[0]} has no w or l")
        out.append(Mos(tokens[0].lower(), *(t.lower() for t in tokens[1:5]), model,
                       si_value(params["w"]), si_value(params["l"]),
                       int(si_value(params.get("ng", "1")))))
    return out


def by_name(devices, name, where):
    for d in devices:
        if d.name == name.lower():
            return d
    raise BenchError(f"{where}: no device {name} in the simulated netlist")


def same_nets(a, b):
    """Same model, gate and drain-source nets (either way round, as the extraction writes them)."""
    return a.model == b.model and a.gate == b.gate and {a.drain, a.source} == {b.drain, b.source}


def matching(devices, drawn, schematic=()):
    """The simulated devices that stand for the drawn device `drawn`: on its nets, of its finger
    size, and adding up to the width of every schematic device on those nets (the halves of a
    unit are two schematic devices on the same nets)."""
    found = [d for d in devices if same_nets(d, drawn)]
    if not found:
        return found, "no such device"
    width = sum(d.w for d in schematic if same_nets(d, drawn)) or drawn.w
    finger = drawn.w / drawn.ng
    same = [d for d in found if close(d.w / d.ng, finger) and close(d.l, drawn.l)]
    if len(same) != len(found) or not close(sum(d.w for d in same), width):
        return [], "devices on these nets, but not of its size"
    return same, ""


def close(a, b):
    return abs(a - b) <= 1e-3 * max(abs(a), abs(b))


def psp_path(instance, mos):
    return f"@n.xa.xblocks.{instance}.{mos.name}.n{mos.model}"


def instance_ports(analog_text, instance, ports):
    """A block's ports mapped to the nets of vref_blocks, from its instance in the product's
    netlist."""
    line = re.search(rf"(?mi)^{instance}\s+(.*)$", joined(analog_text))
    if not line:
        raise BenchError(f"vref_analog: no instance {instance}")
    nodes = line.group(1).split()
    if len(nodes) - 1 != len(ports):
        raise BenchError(f"vref_analog: {instance}'s nodes do not match its block's ports")
    return {p: n.lower() for p, n in zip(ports, nodes[:-1])}


def deck_node(net, ports, blocks_ports):
    """The deck's name of a net of the core: through the core's instance in vref_blocks, and
    through the hierarchy for an inner net."""
    outer = ports.get(net)
    if outer is None:
        return f"xa.xblocks.xcore.{net}"
    if outer in DECK_NODES:
        return DECK_NODES[outer]
    if outer in blocks_ports:
        raise BenchError(f"vref_core's {net} is vref_blocks' port {outer}, which the bench "
                         "does not map")
    return f"xa.xblocks.{outer}"


def voltage(node):
    """ngspice's expression of a node's voltage; ground is no vector."""
    return "0" if node == "0" else f"v({node})"


def subckt_ports(text, name):
    m = re.search(rf"(?mi)^\.subckt\s+{name}\s+(.*)$", joined(text))
    if not m:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return [p.lower() for p in m.group(1).split()]


class Reads:
    """ngspice lines that print each wanted value as `hr<n> = value`, and their names."""

    def __init__(self):
        self.lines, self.keys = [], {}

    def add(self, key, expression):
        if key not in self.keys:
            name = f"hr{len(self.keys)}"
            self.keys[key] = name
            self.lines += [f"let {name} = {expression}", f'echo "{name} = $&{name}"']
        return key

    def values(self, out):
        got = parse_figures(out, list(self.keys.values()))
        return {key: got[name] for key, name in self.keys.items()}


def joined(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return "\n".join(lines)


def plan(root, netlist_text):
    """What the deck must read, and a maker for each listed device's row from the values."""
    reads = Reads()
    core_makers, makers = [], []

    def psp(instance, mos, wanted=("vds", "vdss", "vgs", "sdint")):
        path = psp_path(instance, mos)
        return {p: reads.add((path, p), f"{path}[{p}]") for p in wanted}

    # blocks from their schematics
    for block, names in SCHEMATIC_DEVICES.items():
        devices = subckt_mos(netlist_text, block)
        for name in names.split():
            mos = by_name(devices, "x" + name.lower(), block)
            keys = psp(INSTANCES[block], mos)
            makers.append(lambda v, b=block, n=name, m=mos, k=keys: psp_row(b, n, m, v, k))

    # the drawn core, each device matched by its schematic's nets and size
    try:
        with open(os.path.join(root, CORE_SCHEMATIC)) as f:
            drawn = subckt_mos(f.read(), "vref_core")
        with open(os.path.join(root, "spice", "vref_analog.spice")) as f:
            analog = joined(f.read())
    except OSError as e:
        raise BenchError(f"cannot read the product's netlist: {e} (make netlist)") from e
    core_ports = instance_ports(analog, "xcore", subckt_ports(netlist_text, "vref_core"))
    blocks_ports = subckt_ports(analog, "vref_blocks")
    found = match_core(drawn, subckt_mos(netlist_text, "vref_core"))
    for name, devices in found.items():
        mos = by_name(drawn, "x" + name.lower(), "vref_core schematic")
        nets = {t: reads.add(("v", t), voltage(deck_node(t, core_ports, blocks_ports)))
                for t in (mos.drain, mos.gate, mos.source)}
        own = [psp(INSTANCES["vref_core"], d, ("vdss",)) for d in devices]
        core_makers.append(lambda v, n=name, m=mos, nt=nets, o=own: core_row(n, m, v, nt, o))
    return reads, core_makers + makers


def match_core(drawn, simulated):
    """The simulated devices of each listed core device, found by its schematic's nets and size;
    every one must be there."""
    found, missing = {}, []
    for name in CORE_DEVICES:
        mos = by_name(drawn, "x" + name.lower(), "vref_core schematic")
        devices, why = matching(simulated, mos, drawn)
        if devices:
            found[name] = devices
        else:
            missing.append(f"{name} on {mos.source}, {mos.gate}, {mos.drain} ({why})")
    if missing:
        raise BenchError("the simulated vref_core lacks " + "; ".join(missing) +
                         ": the extraction keeps only the nets that the layout labels")
    return found


def drawn_v_ds(pmos, vds, sdint):
    """V_D - V_S as drawn, from PSP's vds: PSP gives it positive, from the source that conducts
    as such (sdint = -1 when drain and source have swapped roles)."""
    return (-1.0 if pmos else 1.0) * sdint * vds


def margin_mv(pmos, v_ds, v_dssat):
    """|V_DS| - V_DSsat in mV for a device that conducts as drawn: V_DS for NMOS, V_SD for PMOS.
    A device whose drain and source have swapped roles gets a negative margin."""
    return ((-v_ds if pmos else v_ds) - v_dssat) * 1000.0


def psp_row(block, name, mos, values, keys):
    pmos = mos.model.endswith("pmos")
    sign = -1.0 if pmos else 1.0
    return Row(block, name, pmos, drawn_v_ds(pmos, values[keys["vds"]], values[keys["sdint"]]),
               sign * values[keys["vgs"]], values[keys["vdss"]], "own")


def core_row(name, mos, values, nets, own):
    """A core device: V_DS and V_GS from its nets, V_DSsat the largest of its halves' or
    fingers' own."""
    v = {t: values[k] for t, k in nets.items()}
    dssat = max(values[k["vdss"]] for k in own)
    return Row("vref_core", name, mos.model.endswith("pmos"), v[mos.drain] - v[mos.source],
               v[mos.gate] - v[mos.source], dssat, "own")


def least(margins):
    """Index (from 1) and value of the least of the margins; the first of equal ones."""
    if not margins:
        raise BenchError("no device to judge")
    index = min(range(len(margins)), key=lambda i: margins[i])
    return index + 1, margins[index]


def table_text(rows, margins):
    lines = ["# index block device type v_ds_v v_gs_v v_dssat_v margin_mv v_dssat_from "
             "own_v_dssat_v",
             "# v_ds and v_gs as drawn (negative on a conducting PMOS); margin = |V_DS| - V_DSsat"]
    for i, (r, m) in enumerate(zip(rows, margins), 1):
        own = "-" if r.own_v_dssat is None else f"{r.own_v_dssat:.4f}"
        lines.append(f"{i} {r.block} {r.device} {'pmos' if r.pmos else 'nmos'} {r.v_ds:.4f} "
                     f"{r.v_gs:.4f} {r.v_dssat:.4f} {m:.1f} {r.dssat_from} {own}")
    return "\n".join(lines) + "\n"


def run(root, header, netlist, work):
    try:
        with open(netlist) as f:
            netlist_text = f.read()
    except OSError as e:
        raise BenchError(f"cannot read {netlist}: {e}") from e
    reads, makers = plan(root, netlist_text)
    ctl = sar_control("op") + "\nop\n" + op_check() + "\n" + "\n".join(reads.lines)
    out = run_ngspice(deck_text(root, header, netlist, ctl), work, "headroom")
    f = parse_figures(out, ["sar_code", "vbe3_v", "vref"])
    check_core(f)
    values = reads.values(out)
    rows = [make(values) for make in makers]
    margins = [margin_mv(r.pmos, r.v_ds, r.v_dssat) for r in rows]
    with open(os.path.join(work, TABLE_FILE), "w") as fh:
        fh.write(table_text(rows, margins))
    index, value = least(margins)
    return [("headroom_mv", value), ("headroom_index", index), ("vref", f["vref"]),
            ("code", f["sar_code"])]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.parse_args(argv)
    try:
        env = {k: os.environ[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
    except KeyError as e:
        print(f"headroom: {e.args[0]} is not set (run it through signoff)", file=sys.stderr)
        return 2
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    try:
        figs = run(root, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"])
    except BenchError as e:
        print(f"headroom: {e}", file=sys.stderr)
        return 1
    for name, value in figs:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
