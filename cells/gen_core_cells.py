#!/usr/bin/env python3
"""Types out the xschem schematics of vref_core, startup, supply_ok and ptat_trim.

The .sch files are this script's output: edit the device lists here and run
`python3 cells/gen_core_cells.py` from the project's root. PMOS bulks are VDD unless a device names its own;
NMOS bulks, npn substrates and rppd bodies are VSS.
"""
import sys
from pathlib import Path

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
SELFT = "selft=0: self-heating under 20 mK at these currents, and the kit's thermal node stalls cold"

# pin offsets of the kit symbols at rotation 0 (checked against the .sym files of sg13g2_pr)
PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "npn": {"C": (20, -30), "B": (-20, 0), "E": (20, 30), "S": (20, 0)},
    "rppd": {"P": (0, -30), "M": (0, 30)},
    "cpara": {"c0": (0, -30), "c1": (0, 30)},
    "cmim": {"c0": (0, -30), "c1": (0, 30)},
}
SYMBOL = {
    "nmos": "sg13g2_pr/sg13_hv_nmos.sym", "pmos": "sg13g2_pr/sg13_hv_pmos.sym",
    "npn": "sg13g2_pr/npn13G2.sym", "rppd": "sg13g2_pr/rppd.sym", "cpara": "sg13g2_pr/cap_cpara.sym",
    "cmim": "sg13g2_pr/cap_cmim.sym",
}


class Cell:
    """A leaf cell: its ports in order, and rows of devices."""

    def __init__(self, name, ports, title):
        self.name, self.ports, self.title = name, ports, title
        self.rows = []  # each row: (caption, [devices])
        self.labels = 0

    def row(self, caption):
        self.rows.append((caption, []))

    def mos(self, kind, name, d, g, s, w, l, note="", ng=1, bulk=None):
        bulk = bulk or ("VDD" if kind == "pmos" else "VSS")
        attrs = f"name={name}\nl={l}\nw={w}\nng={ng}\nm=1\nmodel=sg13_hv_{kind}\nspiceprefix=X\n"
        self.rows[-1][1].append((kind, {"D": d, "G": g, "S": s, "B": bulk}, attrs, note))

    def npn(self, name, node, note=""):
        attrs = (f"name={name}\nmodel=npn13G2\nspiceprefix=X\nNx=1\nselft=0\n"
                 'format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"\n')
        self.rows[-1][1].append(("npn", {"C": node, "B": node, "E": "VSS", "S": "VSS"}, attrs, note))

    def res(self, name, p, m, w, l, note=""):
        attrs = f"name={name}\nw={w}\nl={l}\nmodel=rppd\nbody=VSS\nspiceprefix=X\nb=0\nm=1\n"
        self.rows[-1][1].append(("rppd", {"P": p, "M": m}, attrs, note))

    def mim(self, name, top, bottom, w, l, note=""):
        attrs = f"name={name}\nmodel=cap_cmim\nw={w}\nl={l}\nm=1\nspiceprefix=X\n"
        self.rows[-1][1].append(("cmim", {"c0": top, "c1": bottom}, attrs, note))

    def wire_cap(self, name, net, c, note=""):
        attrs = f"name={name} model=cparasitic C={c} spiceprefix=X"
        self.rows[-1][1].append(("cpara", {"c0": net, "c1": "VSS"}, attrs, note))

    def label(self, x, y, net, flip=False):
        self.labels += 1
        return f"C {{lab_pin.sym}} {x} {y} 0 {1 if flip else 0} {{name=l{self.labels} sig_type=std_logic lab={net}}}\n"

    def text(self):
        out = [HEADER]
        # ports first: their order is the .subckt's port order
        for i, (port, kind) in enumerate(self.ports):
            sym = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}[kind]
            out.append(f"C {{{sym}}} {-400} {i * 30} 0 0 {{name=p{i + 1} lab={port}}}\n")
        out.append(f"T {{{self.title}}} -400 -120 0 0 0.4 0.4 {{}}\n")
        out.append("T {Typed out by cells/gen_core_cells.py from its device list: edit there.} "
                   "-400 -70 0 0 0.25 0.25 {}\n")
        y = 0
        for caption, devices in self.rows:
            out.append(f"T {{{caption}}} 0 {y - 90} 0 0 0.3 0.3 {{}}\n")
            for i, (kind, nets, attrs, note) in enumerate(devices):
                x = (i % 12) * 260
                yy = y + (i // 12) * 220
                rot = 0
                out.append(f"C {{{SYMBOL[kind]}}} {x} {yy} {rot} 0 {{{attrs}}}\n")
                for pin, (dx, dy) in PINS[kind].items():
                    out.append(self.label(x + dx, yy + dy, nets[pin], flip=dx > 0))
                if note:
                    for k, line in enumerate(note.split("\n")):
                        out.append(f"T {{{line}}} {x - 30} {yy + 45 + 16 * k} 0 0 0.15 0.15 {{}}\n")
            y += ((len(devices) - 1) // 12 + 1) * 220 + 160
        return "".join(out)


# unit sizes shared by the cells
UNIT_W, UNIT_L = "4u", "20u"       # PTAT mirror unit: I_U about 2 uA at tt 27 C (contract)
CASC_W, CASC_L = "4u", "2u"        # its cascode (contract)
MPB_W = "1.85u"                     # the cascode bias diode's width (L as a unit's)
HALF_W = "2u"                      # the drawn core's half unit and half cascode
RU_W, RU_L = "2u", "38.3u"         # rppd unit of the ratioed array: 35 + 260*38.3/2.006 = 5.0 kOhm
RH_W, RH_L = "0.5u", "100u"        # rppd unit of the high-value strings: 140 + 260*100/0.506 = 51.5 kOhm


def vref_core():
    c = Cell("vref_core", [("VDD", "io"), ("VSS", "io"), ("VBP", "out"), ("VBPC", "out"), ("SU", "io"),
                           ("VBE3", "out"), ("RCT", "io"), ("VREF", "io")],
             "vref_core: self-biased PTAT core (Q1:Q2 = 1:8 as 16 and 128 units, 1x side at four times the current), "
             "Q3 for the CTAT current, R_PTAT, R_CTAT, R_OUT")
    k1, k2 = 16, 128
    c.row("PMOS mirror (bulk VDD): the diode side (over R_PTAT and Q2) is one unit pair carrying I_U; the 1x side "
          "carries 4 I_U, so dV_BE = V_T ln(8*4) = 89.6 mV at 27 C: a larger dV_BE divides the Is draws' share of "
          "V_REF. Every unit and cascode is drawn as two halves (2u wide) in a common-centroid row, so MP2 and MP3 "
          "share MP1's centroid; two halves carry 2 % more than one 4u device (narrow-width effect), so the "
          "schematic has the halves too")

    def unit(name, drain, gate, source, w, l, note):
        for half in (1, 2):
            c.mos("pmos", f"{name}_{half}", drain, gate, source, w, l, note if half == 1 else "")

    unit("MP2", "n2", "VBP", "VDD", HALF_W, UNIT_L,
         "diode side: one unit as two\n2u/20u halves, I_U = dV_BE / R_PTAT;\na whole unit so VBP settles fast")
    unit("MC2", "VBP", "VBPC", "n2", HALF_W, CASC_L, "unit cascode (two halves); its\ndrain is tied to VBP (diode)")
    for s_ in "ABCD":
        unit(f"MP1{s_}", f"n1{s_.lower()}", "VBP", "VDD", HALF_W, UNIT_L,
             "1x-side mirror: a unit as two\nhalves, four units give 4 I_U")
        unit(f"MC1{s_}", "SU", "VBPC", f"n1{s_.lower()}", HALF_W, CASC_L, "unit cascode (two halves)")
    unit("MP3", "n3", "VBP", "VDD", HALF_W, UNIT_L, "Q3 feed: one unit copy (two\nhalves), I_U (CTAT npn budget 2 uA)")
    unit("MC3", "VBE3", "VBPC", "n3", HALF_W, CASC_L, "unit cascode (two halves)")
    c.mos("pmos", "MPB", "VBPC", "VBPC", "VDD", MPB_W, UNIT_L,
          f"cascode bias diode at I_U: W/L {MPB_W}/20u, Vov\nabout 1.5 x a unit's: the units keep 0.13 V\n"
          "over V_DSsat at slow_cold and the 1x-side\ncascodes 0.14 V at fast_hot, both at 2.7 V")
    c.mos("pmos", "MPU", "nbu", "VBP", "VDD", UNIT_W, UNIT_L, "bias copy: one unit, I_U")
    c.mos("nmos", "MNU", "nbu", "nbu", "VSS", "10u", "2u", "bias mirror diode")
    c.mos("nmos", "MNK", "VBPC", "nbu", "VSS", "10u", "2u",
          "bias sink into MPB: V_DSsat about 0.15 V,\nfrom VSS, so VBPC may sit 0.4 V low")
    c.row("NMOS forcing pair (bulk VSS): gates tied at SU, sources forced equal; fingers 30u/30u "
          "at 0.5 uA each (weak inversion); MN2 3600 um2, MN1 14400 um2: pair offset 0.13 mV -> 0.6 mV on V_REF")
    c.mos("nmos", "MN1", "SU", "SU", "e1", "480u", "30u",
          "diode side over Q1: 16 fingers\n(4 I_U at the density of MN2)", ng=16)
    c.mos("nmos", "MN2", "VBP", "SU", "x", "120u", "30u", "over R_PTAT + Q2: 4 fingers", ng=4)
    c.row(f"Q1: {k1} unit npn13G2, diode-connected, 0.51 uA each; {SELFT}")
    for i in range(k1):
        c.npn(f"Q1_{i + 1}", "e1", "Q1 unit (1x side)\n" + ("selft=0, reason above" if i == 0 else ""))
    c.row(f"Q2: {k2} unit npn13G2 (8 x {k1}), diode-connected, 16 nA each; dV_BE sigma from the Is draws "
          f"2.6 mV * sqrt(1/{k1} + 1/{k2}) = 0.69 mV -> 3.1 mV on V_REF (4.5 mV per mV of dV_BE; with 12 and 96 "
          f"units at 2:1 current it was 0.80 mV -> 4.5 mV, the spread's largest term); {SELFT}")
    for i in range(k2):
        c.npn(f"Q2_{i + 1}", "e2", "Q2 unit (8x side)" if i == 0 else "")
    c.row(f"Q3 (8 units, 0.25 uA each, V_BE3 sigma 0.9 mV); {SELFT}")
    for i in range(8):
        c.npn(f"Q3_{i + 1}", "VBE3", "Q3 unit: V_BE3 for the CTAT\ncurrent (8 average the Is draw)" if i == 0 else "")
    c.row("R_PTAT = 8.75 units = 43.75 kOhm (8 in series, then two in parallel, then four in parallel): "
          "I_U = 89.6 mV / 43.75k = 2.05 uA at 27 C. All ratioed resistors are one rppd unit 2u x 38.3u = 5.0 kOhm")
    nodes = ["x"] + [f"rp{i}" for i in range(1, 10)]
    for i in range(8):
        c.res(f"RP{i + 1}", nodes[i], nodes[i + 1], RU_W, RU_L, "R_PTAT unit 5k" if i == 0 else "")
    for i in range(2):
        c.res(f"RP{9 + i}", "rp8", "rp9", RU_W, RU_L, "half unit: two\nunits in parallel" if i == 0 else "")
    for i in range(4):
        c.res(f"RP{11 + i}", "rp9", "e2", RU_W, RU_L, "quarter unit: four\nunits in parallel" if i == 0 else "")
    c.row("R_CTAT = 16.75 units = 83.75 kOhm (16 in series, then two in parallel, then four in parallel), RCT to "
          "VSS: I_CTAT = V_BE3 / R_CTAT (7.5 uA at 27 C); R_OUT / R_CTAT = 0.955 puts V_REF at the flattest trim "
          "code near 1.000 V (V_BE3 falls 1.46 mV/K at tt)")
    nodes = ["RCT"] + [f"rc{i}" for i in range(1, 17)]
    for i in range(16):
        c.res(f"RC{i + 1}", nodes[i], nodes[i + 1], RU_W, RU_L, "R_CTAT unit 5k" if i == 0 else "")
    for i in range(2):
        c.res(f"RC{17 + i}", "rc16", "rc17", RU_W, RU_L, "half unit: two\nunits in parallel" if i == 0 else "")
    for i in range(4):
        c.res(f"RC{19 + i}", "rc17", "VSS", RU_W, RU_L, "quarter unit: four\nunits in parallel" if i == 0 else "")
    c.row("R_OUT = 16 units = 80 kOhm, VREF to VSS: R_OUT * I_U = 164 mV, "
          "so a trim LSB of I_U/128 is 1.28 mV")
    nodes = ["VREF"] + [f"ro{i}" for i in range(1, 16)] + ["VSS"]
    for i in range(16):
        c.res(f"RO{i + 1}", nodes[i], nodes[i + 1], RU_W, RU_L, "R_OUT unit 5k" if i == 0 else "")
    return c


def startup():
    c = Cell("startup", [("VDD", "io"), ("VSS", "io"), ("VBP", "in"), ("SU", "io"), ("OK", "out")],
             "startup: injects into SU while the core carries no current; OK = core running (VDD level)")
    c.row("Detector: a unit copy of the core current against a weak pull-down; DET high = core running")
    c.mos("pmos", "MD", "DET", "VBP", "VDD", "1u", UNIT_L, "quarter-unit copy: about 0.5 uA\nonce the core runs "
          "(small, to\nkeep VBP's load light)")
    c.mos("nmos", "MPD", "DET", "VBP", "VSS", "0.3u", "200u",
          "weak pull-down, gate at VBP: strong\nwith the core off (VBP near VDD),\n"
          "about 0.1 uA with it running")
    c.mim("CD", "DET", "VSS", "12u", "12u", "DET hold-down, about 0.2 pF:\nkeeps DET (and OK) low against\n"
          "the coupling of a fast VDD ramp")
    c.row("Injector: PMOS on while DET is low, pushes current into SU (the forcing-pair gate node)")
    c.mos("pmos", "MI", "SU", "DET", "VDD", "1u", "4u",
          "injector: some uA at DET = 0,\noff once DET is within |Vth| of VDD")
    c.row("OK: two inverters from DET (long channels to limit crowbar current while DET moves)")
    c.mos("pmos", "MPI1", "DETB", "DET", "VDD", "1u", "2u", "inverter 1")
    c.mos("nmos", "MNI1", "DETB", "DET", "VSS", "1u", "2u", "inverter 1")
    c.mos("pmos", "MPI2", "OK", "DETB", "VDD", "2u", "1u", "inverter 2 (drives ls_down)")
    c.mos("nmos", "MNI2", "OK", "DETB", "VSS", "1u", "1u", "inverter 2")
    c.row("Wire load")
    c.wire_cap("CW_DET", "DET", "2f", "wire load DET")
    return c


def supply_ok():
    c = Cell("supply_ok", [("VDD", "io"), ("VSS", "io"), ("VBP", "in"), ("GOOD", "out")],
             "supply_ok: GOOD = VDD above about 2.55 V (falls below about 2.43 V) with the core's current near its nominal; "
             "a bandgap threshold of its own, made from the divided VDD, so the trip does not follow the core")
    c.row("Divider VDD -> RT2 + RT1 (28.75 units) -> DIV -> RB (20 units) -> VSS, with the two threshold branches "
          "from DIV beside RB; RT2 shorted once GOOD is high: trips about 2.55 V up, 2.43 V down")
    top = ["VDD", "dt1", "dh"]
    for i in range(2):
        c.res(f"RT2_{i + 1}", top[i], top[i + 1], RH_W, RH_L, "RT2: hysteresis,\nshorted by MH" if i == 0 else "")
    nodes = ["dh"] + [f"dt{i}" for i in range(2, 28)]
    for i in range(26):
        c.res(f"RT1_{i + 1}", nodes[i], nodes[i + 1], RH_W, RH_L,
              "RT1 = 26.75 units: centres\nboth trips in their ranges" if i == 0 else "")
    for i in range(2):
        c.res(f"RT1_{27 + i}", "dt27", "dq", RH_W, RH_L, "half unit: two\nin parallel" if i == 0 else "")
    for i in range(4):
        c.res(f"RT1_{29 + i}", "dq", "DIV", RH_W, RH_L, "quarter unit: four\nin parallel" if i == 0 else "")
    nodes = ["DIV"] + [f"db{i}" for i in range(1, 20)] + ["VSS"]
    for i in range(20):
        c.res(f"RB{i + 1}", nodes[i], nodes[i + 1], RH_W, RH_L, "RB = 20 units" if i == 0 else "")
    c.mos("pmos", "MH", "dh", "GOODB", "VDD", "1u", "1u", "hysteresis switch:\non when GOOD is high")
    c.mim("CF", "DIV", "VSS", "12u", "12u", "DIV filter, about 0.2 pF: 50 ns\nwith the divider; smooths the\n"
          "hysteresis step at the branches")
    c.row("Threshold branches from DIV, every npn diode-connected: RLA (14 units) into QA (4 units) makes TA; RLB "
          "(28 units) and RP (10.5 units) into QB (32 units) make TB. TA = TB only where both sides meet "
          "V_BE(QA) - V_BE(QB) = V_T ln 16 across RP (QB at 8 times the area and half the current), which "
          "puts VDD at about 2.45 (V_BE(QA) + 0.45 V of PTAT), flat over temperature whatever the core carries; "
          "TA < TB above it. The V_BE draws (2.6 mV a unit) reach VDD about 18 times: 1.4 mV, 25 mV (sigma); "
          + SELFT)
    nodes = ["DIV"] + [f"ta{i}" for i in range(1, 14)] + ["TA"]
    for i in range(14):
        c.res(f"RLA{i + 1}", nodes[i], nodes[i + 1], RH_W, RH_L,
              "RLA = 14 units: 0.26 uA\ninto QA at the trip" if i == 0 else "")
    for i in range(4):
        c.npn(f"QA{i + 1}", "TA", "QA: 4 units" if i == 0 else "")
    nodes = ["DIV"] + [f"tb{i}" for i in range(1, 28)] + ["TB"]
    for i in range(28):
        c.res(f"RLB{i + 1}", nodes[i], nodes[i + 1], RH_W, RH_L,
              "RLB = 2 RLA: half the\ncurrent at the trip" if i == 0 else "")
    nodes = ["TB"] + [f"rp{i}" for i in range(1, 11)]
    for i in range(10):
        c.res(f"RP{i + 1}", nodes[i], nodes[i + 1], RH_W, RH_L,
              "RP = 10.5 units = 540k:\nV_T ln 16 / RP = 0.13 uA" if i == 0 else "")
    for i in range(2):
        c.res(f"RP{11 + i}", "rp10", "eb", RH_W, RH_L, "half unit: two\nin parallel" if i == 0 else "")
    for i in range(32):
        c.npn(f"QB{i + 1}", "eb", "QB: 32 units" if i == 0 else "")
    c.row("Threshold comparator, a PMOS pair (bulk on its tail) on a 1 uA PTAT tail with a degenerated NMOS "
          "mirror load, and a second stage: OUTN low and OUT1 high once TA < TB. Small gates keep GOOD's fall "
          "within 0.7 us of a 1.3 V/us supply drop, since the pair's gates load TA and TB and the mirror's gates lda")
    c.mos("pmos", "MTA", "tail1", "VBP", "VDD", "2u", UNIT_L, "tail copy: half a unit's\nW/L = I_U/2")
    c.mos("pmos", "MPA", "lda", "TA", "tail1", "10u", "8u",
          "pair: 80 um2, 0.5 mV (sigma),\n11 mV of trip; L = 8u, since\nat 4u its output conductance\n"
          "put 0.1 V on the trip at 125 C", bulk="tail1")
    c.mos("pmos", "MPB", "OUTN", "TB", "tail1", "10u", "8u", "pair (TB side)", bulk="tail1")
    c.mos("nmos", "MNL", "lda", "lda", "sl", "3u", "6u", "mirror load, diode on\nthe TA side: 18 um2 for\n"
          "its V_th draws; a longer L\nslows GOOD's fall in a dip")
    c.mos("nmos", "MNO", "OUTN", "lda", "so", "3u", "6u", "mirror load: OUTN low\nwhile TA is below TB")
    for side in ("l", "o"):
        nodes = ["s" + side] + [f"s{side}{i}" for i in range(1, 5)] + ["VSS"]
        for i in range(5):
            c.res(f"RD{side.upper()}{i + 1}", nodes[i], nodes[i + 1], RH_W, RH_L,
                  "degeneration, 5 units:\nthe mirror's V_th draws\nreach the trip 8 times,\n"
                  "the pair's 22 times" if side == "l" and i == 0 else "")
    c.mos("nmos", "MNC", "OUT1", "OUTN", "VSS", "1u", "2u", "second stage")
    c.mos("pmos", "MLC", "OUT1", "VBP", "VDD", "1u", UNIT_L, "its load: I_U/4")
    c.row("Core-current check: VCK = V_BE(QK, 8 units) + I_U/4 * (R_REF + 3 units) against "
          "VTH = V_BE(QR) + I_U/4 * R_REF: VCK > VTH once I_U/4 * 154k > V_T ln 8, i.e. once the core carries 2/3 "
          "of its nominal current (a ratio, flat over temperature); " + SELFT)
    c.mos("pmos", "MR", "VTH", "VBP", "VDD", "1u", UNIT_L, "reference copy: a quarter of\na unit's W/L = I_U/4 = 0.5 uA")
    nodes = ["VTH"] + [f"rr{i}" for i in range(1, 14)] + ["eqr"]
    for i in range(14):
        c.res(f"RR{i + 1}", nodes[i], nodes[i + 1], RH_W, RH_L,
              "R_REF = 14 x 51.5k = 720k:\n0.37 V PTAT at 27 C" if i == 0 else "")
    c.npn("QR", "eqr", "QR: one unit")
    c.mos("pmos", "MK", "VCK", "VBP", "VDD", "1u", UNIT_L, "check copy: I_U/4, as MR")
    nodes = ["VCK"] + [f"rk{i}" for i in range(1, 17)] + ["eqk"]
    for i in range(17):
        c.res(f"RK{i + 1}", nodes[i], nodes[i + 1], RH_W, RH_L, "R_REF + 3 units (17 units)" if i == 0 else "")
    for i in range(8):
        c.npn(f"QK{i + 1}", "eqk", "QK: 8 units (V_T ln 8 = 54 mV\nbelow QR at equal current)" if i == 0 else "")
    c.row("Check comparator, an NMOS pair on a 0.25 uA PTAT tail, PMOS mirror load with the diode on the VCK side: "
          "OUTK high when VCK > VTH; with too little VDD for the load it reads low (bad)")
    c.mos("pmos", "MB", "NB", "VBP", "VDD", "1u", UNIT_L, "bias copy: a quarter of a\nunit's W/L = I_U/4 = 0.5 uA")
    c.mos("nmos", "MNB", "NB", "NB", "VSS", "2u", "10u", "NMOS bias diode")
    c.mos("nmos", "MNTK", "tailk", "NB", "VSS", "1u", "10u", "tail of the check: 0.25 uA")
    c.mos("nmos", "MNAK", "ldk", "VCK", "tailk", "8u", "4u", "check pair")
    c.mos("nmos", "MNRK", "OUTK", "VTH", "tailk", "8u", "4u", "check pair (reference side)")
    c.mos("pmos", "MLDK", "ldk", "ldk", "VDD", "2u", "10u", "check mirror load,\ndiode on the VCK side")
    c.mos("pmos", "MLOK", "OUTK", "ldk", "VDD", "2u", "10u", "check mirror load")
    c.row("Second stage: BAD is pulled up by either comparator reading low (parallel PMOS) and pulled down by a "
          "0.12 uA PTAT sink (none with the core off); a 0.2 pF cap to VDD holds BAD high while VDD ramps; "
          "GOOD = NOT BAD, GOODB drives the hysteresis switch")
    c.mos("pmos", "MQ1", "BAD", "OUT1", "VDD", "1u", "1u", "on while OUT1 is low\n(VDD below the trip)")
    c.mos("pmos", "MQK", "BAD", "OUTK", "VDD", "1u", "1u", "on while OUTK is low\n(core current low)")
    c.mos("nmos", "MNQ", "BAD", "NB", "VSS", "1u", "20u", "sink: a quarter of MNB,\n0.12 uA, 0 A with the core off")
    c.mim("CQ", "VDD", "BAD", "12u", "12u", "BAD hold-up to VDD, about 0.2 pF")
    c.mos("pmos", "MPI1", "GOOD", "BAD", "VDD", "2u", "1u", "inverter 1: GOOD\n(drives ls_down)")
    c.mos("nmos", "MNI1", "GOOD", "BAD", "VSS", "1u", "2u", "inverter 1")
    c.mos("pmos", "MPI2", "GOODB", "GOOD", "VDD", "1u", "1u", "inverter 2: GOODB")
    c.mos("nmos", "MNI2", "GOODB", "GOOD", "VSS", "1u", "1u", "inverter 2")
    c.row("Wire loads")
    for net in ["DIV", "TA", "TB", "OUTN", "OUT1", "VTH", "VCK", "OUTK"]:
        c.wire_cap(f"CW_{net}", net, "3f", f"wire load {net}")
    return c


N_ON_UNITS = 2        # always-on cascoded unit pairs


def ptat_trim():
    c = Cell("ptat_trim", [("VDD", "io"), ("VSS", "io"), ("VBP", "in"), ("VBPC", "in"), ("VREF", "io")]
             + [(f"T{i}", "in") for i in range(5, -1, -1)] + [(f"TB{i}", "in") for i in range(5, -1, -1)],
             "ptat_trim: always-on PTAT current plus six binary PTAT bits, each steered to VREF (T=1) "
             "or VSS (T=0)")
    c.row(f"Always-on: {N_ON_UNITS} cascoded unit pairs + a 1/16-unit and a 1/32-unit branch = 2.09375 I_U = 268 LSB, "
          "plus the ladder's terminating LSB: I_PTAT,out = (269 + code) I_U/128; at code 32 about 0.38 V on R_OUT, "
          "and the flattest code near 32")
    for i in range(N_ON_UNITS):
        for half in (1, 2):
            first = i == 0 and half == 1
            c.mos("pmos", f"MA{i + 1}_{half}", f"na{i + 1}", "VBP", "VDD", HALF_W, UNIT_L,
                  "always-on unit pair: I_U, as two\n2u halves like the core's units\n(two halves carry "
                  "2 % more than\none 4u device)" if first else "")
            c.mos("pmos", f"MAC{i + 1}_{half}", "VREF", "VBPC", f"na{i + 1}", HALF_W, CASC_L,
                  "unit cascode (two halves)" if first else "")
    sixteenth = ["VDD", "ns1", "ns2", "ns3", "ns4"]
    for i in range(4):
        c.mos("pmos", f"MS{i + 1}", sixteenth[i + 1], "VBP", sixteenth[i], "1u", UNIT_L,
              "1/16 unit: four 1u/20u\nin series = I_U/16 = 8 LSB" if i == 0 else "")
    c.mos("pmos", "MSC", "VREF", "VBPC", "ns4", "1u", CASC_L, "its cascode")
    thirtysecond = ["VDD"] + [f"nt{i}" for i in range(1, 9)]
    for i in range(8):
        c.mos("pmos", f"MT{i + 1}", thirtysecond[i + 1], "VBP", thirtysecond[i], "1u", UNIT_L,
              "1/32 unit: eight 1u/20u\nin series = I_U/32 = 4 LSB" if i == 0 else "")
    c.mos("pmos", "MTC", "VREF", "VBPC", "nt8", "1u", CASC_L, "its cascode")
    c.row("Binary bits from a PMOS M-2M current divider (all gates at VBP, all bulks at VDD): series element "
          "M = one 1u/10u device (small, to keep VBP's load light), shunt 2M = two in series; the ladder from VDD carries I_U/2 and halves at "
          "each node: bit5 = I_U/4 = 32 LSB ... bit0 = I_U/128 = 1 LSB (1.25 mV at VREF); every branch end sits "
          "about 1 V, deep in saturation, so the division holds")
    ladder = ["VDD"] + [f"nl{k}" for k in range(1, 6)]
    for k in range(5):
        c.mos("pmos", f"MLS{k}", ladder[k + 1], "VBP", ladder[k], "1u", "10u",
              "series M: 1u/10u\n(half a unit's W/L)" if k == 0 else "")
    for k in range(6):
        bit = 5 - k
        c.mos("pmos", f"MLA{bit}", f"nm{bit}", "VBP", ladder[k], "1u", "10u",
              f"shunt 2M of bit {bit}:\ntwo 1u/10u in series" if k == 0 else f"shunt of bit {bit}")
        c.mos("pmos", f"MLB{bit}", f"br{bit}", "VBP", f"nm{bit}", "1u", "10u", "")
    c.mos("pmos", "MLTA", "nmt", "VBP", ladder[5], "1u", "10u", "terminating 2M: one LSB,\nalways to VREF")
    c.mos("pmos", "MLTB", "VREF", "VBP", "nmt", "1u", "10u", "")
    c.row("Steering: PMOS pair per bit, T=1 -> VREF (gate TB low), T=0 -> VSS (gate T low); the ladder's load "
          "never changes")
    for bit in range(5, -1, -1):
        c.mos("pmos", f"MSV{bit}", "VREF", f"TB{bit}", f"br{bit}", "1u", "1u", f"bit {bit} to VREF")
        c.mos("pmos", f"MSG{bit}", "VSS", f"T{bit}", f"br{bit}", "1u", "1u", f"bit {bit} to VSS")
    c.row("Wire load")
    c.wire_cap("CW_VREF", "VREF", "5f", "wire load VREF")
    return c


CELLS = {"vref_core": vref_core, "startup": startup, "supply_ok": supply_ok, "ptat_trim": ptat_trim}

if __name__ == "__main__":
    root = Path(__file__).resolve().parent
    for name in sys.argv[1:] or CELLS:
        (root / f"{name}.sch").write_text(CELLS[name]().text())
        print(f"wrote cells/{name}.sch")
