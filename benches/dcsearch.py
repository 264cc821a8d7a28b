#!/usr/bin/env python3
"""Command benches on the analog part of GIRDER-VREF with the offset search done in DC.

The search keeps each trial bit whose amplifier output in CAL lies at or below VGR, as the SAR
does, with operating points of the transistors of spice/vref_analog.spice. Only the logic and the
latch's decision are stood in for, and the latch's offset divides by the amplifier's gain.
"""
import argparse
import os
import re
import subprocess
import sys

import numpy as np

TEMPS = (-40.0, 125.0)
TRIM_A, TRIM_B = 16, 48
NGSPICE_TIMEOUT_S = 900


class BenchError(Exception):
    """A simulation failed or its output is not what the bench needs."""


# Near the trip the open-loop amplifier (105 dB) left some operating points of the search
# unsolvable (code 33 at fast_hot stopped in gmin and source stepping). While CAL is high, OUT
# sits on 10 kOhm to a copy of VGR, a bench instrument: OUT - VGR keeps the sign of the latch's
# decision (the second stage's current at OUT = VGR) and stays within about 50 mV.
MEASURE = """* search load: OUT on 10 kOhm to a copy of VGR while CAL is high, 1 POhm once CAL falls
.param rmeas = {{1e4 + (1 - cal) * 1e15}}
Emeas meas_ref 0 {vgr} 0 1
Rmeas {out} meas_ref {{rmeas}}"""


def deck_text(root, header, netlist, body_control, trim=32, code=32, cal=1, ac=False, options=""):
    """The ngspice deck: the analog part, its world, and a .control block."""
    ac_part = " AC 1" if ac else ""
    more_options = f"\n.option {options}" if options else ""
    bits = "\n".join(
        f"Vos{b} os{b}_src 0 {{vddd*bitv(code,{b})}}\nRos{b} os{b}_src OS_D{b} 1k"
        for b in range(5, -1, -1))
    trims = "\n".join(
        f"Vtr{b} tr{b}_src 0 {{vddd*bitv(trim,{b})}}\nRtr{b} tr{b}_src TRIM{b} 1k"
        for b in range(5, -1, -1))
    return f"""* GIRDER-VREF DC bench, written by benches/dcsearch.py
.include {header}
.include {netlist}
.include {root}/spice/vref_analog.spice
* 1 TOhm from every node to ground (1 pA/V, far under the devices' own leakage): the latch's
* dynamic nodes and the switched-off sides of the transmission gates have no DC path, and
* without it the operating point fails to converge
* gmin=1e-15: two of 30 mismatch samples at slow_cold stopped in the operating point at the
* npn13G2 units with the default 1e-12 (design notes, failure T4)
.option rshunt=1e12 gmin=1e-15{more_options}
.func bitv(c, n) {{floor(c/pow(2,n)) - 2*floor(c/pow(2,n+1))}}
.param code={code} cal={cal} trim={trim}
.csparam vddd_level = {{vddd}}
* supplies through 10 ohm of wiring, as in the start-up bench
Vvdd vdd_src 0 DC {{vdd}}{ac_part}
Rvdd vdd_src VDD 10
Vvddd vddd_src 0 DC {{vddd}}
Rvddd vddd_src VDDD 10
* logic side: the code, CAL and STROBE (low: the latch idles) through 1 kOhm
{bits}
Vcal cal_src 0 {{vddd*cal}}
Rcal cal_src CAL_D 1k
Vstb stb_src 0 0
Rstb stb_src STROBE_D 1k
{trims}
xa VDD VDDD 0 VREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OS_D5 OS_D4 OS_D3 OS_D2 OS_D1 OS_D0
+ CAL_D STROBE_D CMP_D OK_D GOOD_D vref_analog
* the logic's inputs: a gate each
Ccmp CMP_D 0 5f
Cok OK_D 0 5f
Cgood GOOD_D 0 5f
{MEASURE.format(out="xa.amp_out", vgr="xa.vgr")}
* VREF's next stage: a buffer's input gate (hv PMOS 20/1 um) and 1 pF
XMload nl_d VREF nl_s VDD sg13_hv_pmos w=20u l=1u ng=1 m=1
Rload_s VDD nl_s 100k
Rload_d nl_d 0 100k
Xcload VREF 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1
.control
set num_threads=1
{body_control}
.endc
.end
"""


# The search's trials need only the sign of OUT - VGR. They skip ngspice's first Newton attempt
# from nothing, which has not converged on this deck in any run, and give each gmin step 20
# iterations before a smaller step, which saves about a third of the iterations. The reset after
# the search brings back the deck's own options for every figure.
SEARCH_OPTIONS = "option noopiter itl2=20"


def bit_sources(prefix, var, level="vddd_level"):
    """nutmeg lines that set the sources {prefix}5..{prefix}0 to the bits of vector `var`, as
    the deck's own {vddd*bitv(var,b)} would after alterparam and reset."""
    return "\n".join(
        f"let level = {level} * (floor({var} / {2 ** b}) - 2 * floor({var} / {2 ** (b + 1)}))\n"
        f"alter {prefix}{b} dc = level" for b in range(5, -1, -1))


def sar_control(analysis, out="xa.amp_out", vgr="xa.vgr", hold=()):
    """nutmeg lines of the SAR search; `analysis` makes one operating point (op or dc temp).
    The trials alter the code's sources in place, where a reset would parse the deck again.
    The code found, CAL = 0 and the `hold` lines (more alterparam) take effect with one reset."""
    lines = ["let level = 0", "let trial = 0", "let code = 0", "let bit = 32", SEARCH_OPTIONS,
             "while bit > 0.5", "  let trial = code + bit"]
    lines += ["  " + line for line in bit_sources("vos", "trial").splitlines()]
    lines += [f"  {analysis}",
              f"  if mean(v({out})) le mean(v({vgr}))", "    let code = trial", "  end",
              "  let bit = bit / 2", "end",
              'echo "sar_code = $&code"', "alterparam code = $&code", "alterparam cal = 0",
              *hold, "reset"]
    return "\n".join(lines)


OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")


def write_spiceinit(workdir):
    """ngspice's start-up file in the run folder: one thread, and the kit's compiled models
    (the MOS are PSP 103 and the resistors R3_CMC, as OSDI) from $PDK_ROOT."""
    osdi_dir = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                            "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        path = os.path.join(osdi_dir, f"{name}.osdi")
        if not os.path.isfile(path):
            raise BenchError(f"the kit's compiled model {path} is missing")
        lines.append(f"osdi {path}")
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


# gmin of the DC decks' operating points, tried in this order: some operating points of
# fast_hot mismatch samples stop in gmin and source stepping at one gmin and pass at another
# (failure T8); the sample and its mismatch stay the same
GMINS = ("1e-15", "1e-12", "1e-13")


def run_ngspice(deck, workdir, name):
    """Run one deck in batch mode, again at the next gmin of GMINS while it fails; returns its
    stdout; raises BenchError when every gmin fails. A deck with a search is first run with
    SEARCH_OPTIONS and then, at the same gmin, without them."""
    write_spiceinit(workdir)
    for gmin in GMINS:
        text = deck.replace("gmin=1e-15", f"gmin={gmin}")
        tries = [("", text)]
        if SEARCH_OPTIONS + "\n" in text:
            tries.append((".plain", text.replace(SEARCH_OPTIONS + "\n", "")))
        for tag, each in tries:
            out = run_once(each, workdir, name)
            if out is not None:
                return out
            os.replace(os.path.join(workdir, f"{name}.log"),
                       os.path.join(workdir, f"{name}.gmin{gmin}{tag}.log"))
    raise BenchError(f"ngspice failed on {name} at every gmin of {', '.join(GMINS)}; "
                     f"see {os.path.join(workdir, name)}.gmin*.log")


def run_once(deck, workdir, name):
    """One batch run; its stdout, or None when ngspice reports an error."""
    path = os.path.join(workdir, f"{name}.sp")
    with open(path, "w") as f:
        f.write(deck)
    log = os.path.join(workdir, f"{name}.log")
    try:
        res = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True,
                             text=True, timeout=NGSPICE_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise BenchError(f"ngspice did not run {name}: {e}") from e
    with open(log, "w") as f:
        f.write(res.stdout + res.stderr)
    text = res.stdout + res.stderr
    if res.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|"
                                        r"no convergence|timestep too small", text):
        return None
    return res.stdout


def parse_figures(text, names):
    """The values of `name = number` lines for each of `names`; every one must be there once."""
    out = {}
    for n in names:
        found = re.findall(rf"(?m)^\s*{re.escape(n)}\s*=\s*([-+0-9.eE]+)\s*$", text)
        if len(found) != 1:
            raise BenchError(f"expected one line '{n} = number', found {len(found)}")
        try:
            out[n] = float(found[0])
        except ValueError as e:
            raise BenchError(f"'{n}': not a number: {found[0]!r}") from e
    return out


def read_sweep(path):
    """A wrdata file of a temperature sweep: (temperatures, V_REF). A line of vector names at
    the top is skipped; wrdata writes none unless wr_vecnames is set."""
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
        if lines and not re.match(r"\s*[-+0-9.]", lines[0]):
            lines = lines[1:]
        data = np.loadtxt(lines, ndmin=2)
    except (OSError, ValueError) as e:
        raise BenchError(f"cannot read sweep {path}: {e}") from e
    if data.shape[0] < 5 or data.shape[1] < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"sweep {path} is short or garbled")
    return data[:, 0], data[:, 1]


def box_tc_ppm(temps, vref, v27):
    """Box temperature coefficient: (max - min) / (V_REF(27 C) * span of T) * 1e6, in ppm/C."""
    span = float(np.max(temps) - np.min(temps))
    if span <= 0 or v27 <= 0:
        raise BenchError("box TC needs a temperature span and a positive V_REF")
    return float((np.max(vref) - np.min(vref)) / (v27 * span) * 1e6)


def best_trim(temps, va, vb, code_a=TRIM_A, code_b=TRIM_B):
    """The trim code 0..63 whose V_REF(T), linear in the code between two sweeps, has the least
    box TC; returns (code, predicted tc_ppm)."""
    if len(temps) != len(va) or len(va) != len(vb):
        raise BenchError("the two sweeps differ in length")
    best = None
    for code in range(64):
        v = va + (code - code_a) / (code_b - code_a) * (vb - va)
        v27 = float(np.interp(27.0, temps, v))
        tc = box_tc_ppm(temps, v, v27)
        if best is None or tc < best[1]:
            best = (code, tc)
    return best


def op_check():
    return """echo "vbe3_v = $&v(xa.xblocks.vbe3)"
echo "vref = $&v(VREF)\""""


def mode_spread(root, header, netlist, work):
    ctl = sar_control("op") + "\nop\n" + op_check()
    out = run_ngspice(deck_text(root, header, netlist, ctl), work, "spread")
    f = parse_figures(out, ["sar_code", "vbe3_v", "vref"])
    check_core(f)
    return [("vref", f["vref"]), ("code", f["sar_code"])]


def mode_psrr(root, header, netlist, work):
    # the AC analysis solves its own operating point; keepopinfo keeps it as the plot before
    ctl = (sar_control("op") +
           "\nac dec 20 10 1e6\n"
           "meas ac vref_ac find vm(VREF) at=1e3\n"
           "meas ac vdd_ac find vm(VDD) at=1e3\n"
           "let psrr = -20*log10(vref_ac/vdd_ac)\n"
           'echo "psrr_db = $&psrr"\n'
           "let psrr_curve = -20*log10(vm(VREF)/vm(VDD))\n"
           "set wr_vecnames\nset wr_singlescale\n"
           "wrdata psrr_ac.dat psrr_curve\n"
           "setplot previous\n" + op_check())
    out = run_ngspice(deck_text(root, header, netlist, ctl, ac=True, options="keepopinfo"), work,
                      "psrr")
    f = parse_figures(out, ["sar_code", "vbe3_v", "vref", "psrr_db"])
    check_core(f)
    return [("psrr_db", f["psrr_db"]), ("vref", f["vref"]), ("code", f["sar_code"])]


def mode_tc(root, header, netlist, work):
    # 1. the search once at 27 C, then two sweeps at TRIM_A and TRIM_B with the code held
    ctl = (sar_control("dc temp 27 27 1") + "\ndc temp 27 27 1\n" +
           "let vb = mean(v(xa.xblocks.vbe3))\nlet vr = mean(v(VREF))\n"
           'echo "vbe3_v = $&vb"\necho "vref = $&vr"\n'
           f"alterparam trim = {TRIM_A}\nreset\ndc temp {TEMPS[0]} {TEMPS[1]} 5\n"
           "wrdata tc_a.dat v(VREF)\n"
           f"alterparam trim = {TRIM_B}\nreset\ndc temp {TEMPS[0]} {TEMPS[1]} 5\n"
           "wrdata tc_b.dat v(VREF)")
    out = run_ngspice(deck_text(root, header, netlist, ctl), work, "tc_sweeps")
    f = parse_figures(out, ["sar_code", "vbe3_v", "vref"])
    check_core(f)
    ta, va = read_sweep(os.path.join(work, "tc_a.dat"))
    tb, vb = read_sweep(os.path.join(work, "tc_b.dat"))
    if len(ta) != len(tb) or np.any(ta != tb):
        raise BenchError("the two sweeps have different temperatures")
    code, predicted = best_trim(ta, va, vb)
    # 2. the check sweep at the best code, the offset code held
    ctl = (f"dc temp {TEMPS[0]} {TEMPS[1]} 5\nwrdata tc_check.dat v(VREF)\n"
           "dc temp 27 27 1\nlet vr = mean(v(VREF))\necho \"vref27 = $&vr\"")
    deck = deck_text(root, header, netlist, ctl, trim=code, code=int(f["sar_code"]), cal=0)
    out = run_ngspice(deck, work, "tc_check")
    v27 = parse_figures(out, ["vref27"])["vref27"]
    tc, vc = read_sweep(os.path.join(work, "tc_check.dat"))
    return [("tc_ppm", box_tc_ppm(tc, vc, v27)), ("tc_predicted_ppm", predicted),
            ("best_code", code), ("vref_best", v27), ("code", f["sar_code"]),
            ("vref_min", float(np.min(vc))), ("vref_max", float(np.max(vc)))]


LINE_VDD = (2.7, 3.6)
LINE_STEP_V = 0.05
LINE_FILE = "line_reg.dat"


def line_regulation(vdd, vref):
    """From a sweep of V_REF over VDD: (line regulation in mV/V as a magnitude, V_REF at the low
    end, V_REF at the high end). The sweep must span LINE_VDD exactly, end to end."""
    low, high = LINE_VDD
    if abs(vdd[0] - low) > 1e-6 or abs(vdd[-1] - high) > 1e-6 or np.any(np.diff(vdd) <= 0):
        raise BenchError(f"the sweep runs from {vdd[0]:g} to {vdd[-1]:g} V, not {low:g} to "
                         f"{high:g} V upwards")
    if np.min(vref) <= 0:
        raise BenchError("V_REF is zero or negative in the sweep")
    return abs(vref[-1] - vref[0]) / (high - low) * 1e3, float(vref[0]), float(vref[-1])


def mode_line_reg(root, header, netlist, work):
    # the search at the corner's own VDD, then the code held and VDD swept from end to end
    low, high = LINE_VDD
    ctl = (sar_control("op") +
           f"\ndc Vvdd {low} {high} {LINE_STEP_V}\n"
           "let vbe = v(xa.xblocks.vbe3)\nlet last = length(vbe) - 1\n"
           "let vb_lo = vbe[0]\nlet vb_hi = vbe[last]\n"
           'echo "vbe3_lo_v = $&vb_lo"\necho "vbe3_hi_v = $&vb_hi"\n'
           f"wrdata {LINE_FILE} v(VREF)")
    out = run_ngspice(deck_text(root, header, netlist, ctl), work, "line_reg")
    f = parse_figures(out, ["sar_code", "vbe3_lo_v", "vbe3_hi_v"])
    check_core({"vbe3_v": f["vbe3_lo_v"]})
    check_core({"vbe3_v": f["vbe3_hi_v"]})
    slope, vref_lo, vref_hi = line_regulation(*read_sweep(os.path.join(work, LINE_FILE)))
    return [("line_reg_mv_v", slope), ("vref_2v7", vref_lo), ("vref_3v6", vref_hi),
            ("code", f["sar_code"])]


def offsets(values):
    """Input offsets in mV at the cold and hot ends, signed, and the larger magnitude."""
    cold, hot = values["offset_cold_mv"], values["offset_hot_mv"]
    return [("offset_drift_mv", max(abs(cold), abs(hot))), ("offset_cold_mv", cold),
            ("offset_hot_mv", hot)]


def mode_drift(root, header, netlist, work):
    ctl = (sar_control("dc temp 27 27 1") +
           f"\ndc temp {TEMPS[0]} {TEMPS[1]} {TEMPS[1] - TEMPS[0]}\n"
           "let offset = (v(xa.xblocks.vbe3) - v(xa.rct)) * 1000\n"
           "let vbe = v(xa.xblocks.vbe3)\n"
           "let oc = offset[0]\nlet oh = offset[1]\nlet vc = vbe[0]\nlet vh = vbe[1]\n"
           'echo "offset_cold_mv = $&oc"\necho "offset_hot_mv = $&oh"\n'
           'echo "vbe3_cold_v = $&vc"\necho "vbe3_hot_v = $&vh"')
    out = run_ngspice(deck_text(root, header, netlist, ctl), work, "drift")
    f = parse_figures(out, ["sar_code", "offset_cold_mv", "offset_hot_mv", "vbe3_cold_v",
                            "vbe3_hot_v"])
    check_core({"vbe3_v": f["vbe3_cold_v"]})
    check_core({"vbe3_v": f["vbe3_hot_v"]})
    return offsets(f) + [("code", f["sar_code"])]


NOISE_START_HZ = 0.01
NOISE_STOP_HZ = 1e6
NOISE_POINTS = 20
DENSITY_FILE = "noise_density.dat"
PARTS_FILE = "noise_parts.txt"
SPOTS = (("noise_10hz_nv", 10.0), ("noise_1khz_nv", 1e3), ("noise_100khz_nv", 1e5))
BANDS = (("noise_0p1_10hz_uv", 0.1, 10.0), ("noise_10hz_100khz_uv", 10.0, 1e5))
KINDS = (("rppd", re.compile(r"\.nr1_")), ("npn", re.compile(r"\.qnpn13g2_")),
         ("mos", re.compile(r"\.nsg13_(?:hv|lv)_[np]mos_")))


def read_density(path):
    """A wrdata file of the noise analysis: (frequency in Hz, output density in V/sqrt(Hz)),
    under a header line that names frequency first."""
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip() and not ln.startswith("#")]
    except OSError as e:
        raise BenchError(f"cannot read the noise density {path}: {e}") from e
    if not lines or lines[0].split()[0].lower() != "frequency":
        raise BenchError(f"{path}: the first line does not name frequency")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as e:
        raise BenchError(f"{path}: not a table of numbers: {e}") from e
    if data.shape[0] < 10 or data.shape[1] < 2:
        raise BenchError(f"{path}: {data.shape[0]} points, too few for a spectrum")
    freq, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data[:, :2])) or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise BenchError(f"{path}: frequencies are not positive and rising, or a value is not finite")
    if np.any(density <= 0):
        raise BenchError(f"{path}: the density is zero or negative at {np.sum(density <= 0)} points")
    return freq, density


def spot_density(freq, density, hz):
    """The density at hz, interpolated on log scales."""
    if not freq[0] <= hz <= freq[-1]:
        raise BenchError(f"{hz:g} Hz is outside the analysis ({freq[0]:g} to {freq[-1]:g} Hz)")
    return float(np.exp(np.interp(np.log(hz), np.log(freq), np.log(density))))


def band_rms(freq, density, low, high):
    """rms noise from low to high. Between two points the power density is taken as a power of
    frequency, which holds a flat floor and a 1/f corner exactly."""
    if not low < high:
        raise BenchError(f"empty band {low:g} to {high:g} Hz")
    inside = (freq > low) & (freq < high)
    f = np.concatenate([[low], freq[inside], [high]])
    power = np.concatenate([[spot_density(freq, density, low)], density[inside],
                            [spot_density(freq, density, high)]]) ** 2
    ratio = f[1:] / f[:-1]
    exponent = np.log(power[1:] / power[:-1]) / np.log(ratio) + 1
    log_case = np.abs(exponent) < 1e-9
    safe = np.where(log_case, 1.0, exponent)
    segments = np.where(log_case, power[:-1] * f[:-1] * np.log(ratio),
                        power[:-1] * f[:-1] / safe * (ratio ** safe - 1))
    return float(np.sqrt(np.sum(segments)))


def read_noise_parts(path):
    try:
        with open(path) as f:
            return noise_parts(f.read())
    except OSError as e:
        raise BenchError(f"cannot read the noise summary {path}: {e}") from e


def noise_parts(text):
    """Output noise in V rms from ngspice's summary (the integrated plot, printed whole), summed in
    quadrature over the generators of each kind of device. The totals per device are skipped:
    ngspice 45 prints totals for the OSDI devices (PSP 103, R3_CMC) that are not the sum of their
    generators, while the generators themselves add up to onoise_total."""
    total = None
    values = {}
    for line in text.splitlines():
        m = re.match(r"\s*onoise_total(?:_(.+?))?\s*=\s*(\S+)\s*$", line)
        if not m:
            continue
        try:
            value = float(m.group(2))
        except ValueError as e:
            raise BenchError(f"noise summary: not a number in {line.strip()!r}") from e
        if m.group(1) is None:
            total = value
        else:
            values.setdefault(m.group(1), []).append(value)
    if total is None or not values:
        raise BenchError("noise summary: no onoise_total, or no generator under it")
    devices = {name[:i] for name in values for i, c in enumerate(name) if c == "_"}
    shares = {kind: 0.0 for kind, _ in KINDS}
    shares["other"] = 0.0
    bad = []
    for name, found in values.items():
        if name in devices:
            continue
        kind = next((k for k, pattern in KINDS if pattern.search(name)), "other")
        for value in found:
            if not value >= 0:
                bad.append(name)
            else:
                shares[kind] += value * value
    out = {kind: float(np.sqrt(power)) for kind, power in shares.items()}
    out["total"] = total
    out["bad"] = bad
    return out


def check_noise_parts(parts):
    """Every generator non-negative, rppd and npn audible, and the kinds adding up to the total."""
    if parts["bad"]:
        raise BenchError(f"{len(parts['bad'])} noise generators are negative or undefined "
                         f"(first: {parts['bad'][0]}); a device's thermal noise went negative")
    for kind in ("rppd", "npn"):
        if not parts[kind] > 0:
            raise BenchError(f"the {kind} devices make no noise in .noise")
    summed = float(np.sqrt(sum(parts[k] ** 2 for k in ("rppd", "npn", "mos", "other"))))
    if not parts["total"] > 0 or abs(summed - parts["total"]) > 0.01 * parts["total"]:
        raise BenchError(f"the generators add up to {summed:.4g} V rms, onoise_total is "
                         f"{parts['total']:.4g} V")


def noise_figures(work):
    """Densities in nV/sqrt(Hz) and band noise in uV rms from the run's density curve, with the
    kinds' shares over the whole analysis from its summary."""
    freq, density = read_density(os.path.join(work, DENSITY_FILE))
    parts = read_noise_parts(os.path.join(work, PARTS_FILE))
    check_noise_parts(parts)
    whole = band_rms(freq, density, freq[0], freq[-1])
    if abs(whole - parts["total"]) > 0.02 * parts["total"]:
        raise BenchError(f"the density curve integrates to {whole:.4g} V rms, the summary says "
                         f"{parts['total']:.4g} V")
    out = [(name, spot_density(freq, density, hz) * 1e9) for name, hz in SPOTS]
    out += [(name, band_rms(freq, density, low, high) * 1e6) for name, low, high in BANDS]
    out.append(("noise_total_uv", parts["total"] * 1e6))
    out += [(f"noise_{kind}_uv", parts[kind] * 1e6) for kind in ("rppd", "npn", "mos")]
    return out


def mode_noise(root, header, netlist, work):
    ctl = (sar_control("op") + "\nop\n" + op_check() +
           f"\nnoise v(VREF) Vvdd dec {NOISE_POINTS} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g} 1\n"
           f"print all > {PARTS_FILE}\n"
           "setplot previous\nset wr_vecnames\nset wr_singlescale\n"
           f"wrdata {DENSITY_FILE} onoise_spectrum")
    # the noise analysis leaves its summary as the current plot and its densities as the one
    # before; plots are numbered across the search's operating points, so none is named here.
    # ngspice 45 refuses .noise under KLU, so Sparse 1.3 is asked for by name.
    deck = deck_text(root, header, netlist, ctl, ac=True, options="sparse")
    out = run_ngspice(deck, work, "noise")
    f = parse_figures(out, ["sar_code", "vbe3_v", "vref"])
    check_core(f)
    return noise_figures(work) + [("vref", f["vref"]), ("code", f["sar_code"])]


def check_core(f):
    """The operating point must be the working one, not the zero-current one of the core."""
    if not 0.3 < f["vbe3_v"] < 1.1:
        raise BenchError(f"V_BE3 = {f['vbe3_v']:.3f} V: the core is not running")


MODES = {"spread": mode_spread, "tc": mode_tc, "psrr": mode_psrr, "drift": mode_drift,
         "noise": mode_noise, "line_reg": mode_line_reg}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("mode", choices=sorted(MODES))
    args = ap.parse_args(argv)
    try:
        env = {k: os.environ[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
    except KeyError as e:
        print(f"dcsearch: {e.args[0]} is not set (run it through signoff)", file=sys.stderr)
        return 2
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    try:
        figs = MODES[args.mode](root, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                env["SIGNOFF_DIR"])
    except BenchError as e:
        print(f"dcsearch {args.mode}: {e}", file=sys.stderr)
        return 1
    for name, value in figs:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
