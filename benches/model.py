#!/usr/bin/env python3
"""Model bench of GIRDER-VREF: the Python model against the transistors' V_REF(T)."""
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import dcsearch  # noqa: E402
import girder_vref as model  # noqa: E402
from dcsearch import BenchError  # noqa: E402

FINE = "dc temp -40 125 5"
COARSE = "dc temp -40 125 16.5"
HOLD_RCT = 0.6
HOLD_VREF = 1.0
BIT_CODES = (1, 2, 4, 8, 16, 32)
DAC_ENDS = (0, 63)

# R_PTAT and R_OUT are 8.75 and 16 units of one rppd unit in vref_core's array; R_PTAT has no
# port, so its value is R_OUT's times 8.75/16, and the core's own excess goes into ptat_gain
R_PTAT_OVER_R_OUT = 8.75 / 16


def pins(name, param, count=6):
    """Logic pins name5..name0 of the analog part at VDDD level from a deck parameter,
    through 1 kOhm."""
    lines = []
    for b in range(count - 1, -1, -1):
        lines += [f"V{name}{b} {name}{b}_s 0 {{vddd*bitv({param},{b})}}",
                  f"R{name}{b} {name}{b}_s {name}{b} 1k"]
    return "\n".join(lines)


def block_deck(header, netlist, params, body, control):
    return f"""* GIRDER-VREF model bench, block deck written by benches/model.py
.include {header}
.include {netlist}
.include {ROOT}/spice/vref_analog.spice
.option rshunt=1e12 gmin=1e-15
.func bitv(c, n) {{floor(c/pow(2,n)) - 2*floor(c/pow(2,n+1))}}
.param {params}
Vvdd vdd_src 0 DC {{vdd}} AC 0
Rvdd vdd_src vdd 10
Vvddd vddd_src 0 DC {{vddd}}
Rvddd vddd_src vddd 10
{body}
* logic side: strobe low, a gate on each output
Rstb strobe_d 0 1k
Ccmp cmp_d 0 5f
Cok ok_d 0 5f
Cgood good_d 0 5f
.control
set num_threads=1
{control}
.endc
.end
"""


CORE_TRIM = f"""* the analog part with RCT and VREF held at their working levels to read R_CTAT and R_OUT,
* the trim's current into a source at VREF's level, and the follower's gate grounded, so that the
* CTAT side carries no current
xa vdd vddd 0 vref trim5 trim4 trim3 trim2 trim1 trim0
+ os_d5 os_d4 os_d3 os_d2 os_d1 os_d0 cal_d strobe_d cmp_d ok_d good_d
+ vdd vdd vdd vdd amp_out 0 rct rct rct 0 vtrim iflat iflat vgr vref_blocks
vrct rct 0 {HOLD_RCT}
vrout vref 0 {HOLD_VREF}
vtrim vtrim 0 {HOLD_VREF}
{pins("trim", "trim")}
{pins("os_d", "32")}
Rcal cal_d 0 1k

* unit copy of I_U, drain at VREF's level: two 2u halves and their cascodes, as the core's units
xmu_1 nu xa.vbp vdd vdd sg13_hv_pmos w=2u l=20u ng=1 m=1
xmu_2 nu xa.vbp vdd vdd sg13_hv_pmos w=2u l=20u ng=1 m=1
xmuc_1 iu xa.vbpc nu vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
xmuc_2 iu xa.vbpc nu vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
viu iu 0 {HOLD_VREF}"""


def core_trim_control():
    lines = [FINE, "wrdata core.dat v(xa.vbe3) i(viu) i(vrct) i(vrout) i(vtrim)"]
    for code in BIT_CODES:
        lines += [f"alterparam trim = {code}", "reset", COARSE,
                  f"wrdata trim{code}.dat i(vtrim) i(viu)"]
    return "\n".join(lines)


LOOP = f"""* the closed CTAT loop as in use, trim at code 32, broken for AC only (DC closed) between the
* amplifier's output and the follower's gate, the follower's source and copy through ammeters
xa vdd vddd 0 vref trim5 trim4 trim3 trim2 trim1 trim0
+ os_d5 os_d4 os_d3 os_d2 os_d1 os_d0 cal_d strobe_d cmp_d ok_d good_d
+ vdd vdd vdd vdd amp_out g rct rct rct_f ictat_f vref iflat iflat vgr vref_blocks
{pins("trim", "32")}
{pins("os_d", "code")}
Rcal cal_d 0 1k
vinj g amp_out dc 0 ac 0
vfs rct_f rct 0
vfi ictat_f vref 0

* VREF's next stage: a buffer's input gate and 1 pF
xmload 0 vref vdd vdd sg13_hv_pmos w=20u l=1u ng=1 m=1
xcload vref 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1"""


def loop_control():
    lines = ["op",
             "alter vinj acmag=1", "ac lin 1 1 1",
             "let loop_db = db(-v(amp_out)/v(g))",
             'echo "loop_gain_db = $&loop_db"',
             "alter vinj acmag=0", "alter vvdd acmag=1", "ac lin 1 1 1",
             "let share = real(v(vref)/v(vdd))",
             'echo "supply_share = $&share"',
             FINE, "wrdata loop32.dat v(xa.vbe3) v(rct) i(vfs) i(vfi)"]
    for code in DAC_ENDS:
        lines += [f"alterparam code = {code}", "reset", COARSE,
                  f"wrdata loop{code}.dat v(xa.vbe3) v(rct)"]
    return "\n".join(lines)


def check_control(trim):
    return (dcsearch.sar_control("dc temp 27 27 1", hold=[f"alterparam trim = {trim}"]) +
            f"\n{FINE}\nwrdata model_check.dat v(VREF) v(xa.xblocks.vbe3)")


def read_table(path, count):
    """A wrdata file of a temperature sweep with `count` vectors: (temps, [vector, ...])."""
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip() and not ln.startswith("#")]
        data = np.loadtxt(lines, ndmin=2)
    except (OSError, ValueError) as e:
        raise BenchError(f"cannot read sweep {path}: {e}") from e
    if data.shape[0] < 5 or data.shape[1] != 2 * count or not np.all(np.isfinite(data)):
        raise BenchError(f"sweep {path} is short or garbled ({data.shape[0]} rows, "
                         f"{data.shape[1]} columns for {count} vectors)")
    temps = data[:, 0]
    if np.any(data[:, 0::2] != temps[:, None]) or np.any(np.diff(temps) <= 0):
        raise BenchError(f"sweep {path}: its temperature columns disagree")
    return temps, [data[:, 2 * k + 1] for k in range(count)]


def positive(name, values):
    if np.any(values <= 0):
        raise BenchError(f"{name} is not positive at every temperature")
    return values


def fit_parameters(work, vdd):
    """Params from the block decks' sweeps and figures in `work`."""
    temps, (vbe3, i_unit, i_rct, i_rout, i_on) = read_table(os.path.join(work, "core.dat"), 5)
    dcsearch.check_core({"vbe3_v": float(np.min(vbe3))})
    dcsearch.check_core({"vbe3_v": float(np.max(vbe3))})
    i_unit = positive("the unit copy's current", i_unit)
    r_ctat = positive("R_CTAT", HOLD_RCT / -i_rct)
    r_out = positive("R_OUT", HOLD_VREF / -i_rout)

    p = model.Params(vdd=vdd)
    p.vg0, p.vbe3_27, p.xti = model.fit_vbe3(temps, vbe3)
    (p.r_out, p.r_ctat), p.res_tc = model.fit_resistors(temps, r_out, r_ctat)
    p.r_ptat = p.r_out * R_PTAT_OVER_R_OUT
    ln_ratio = math.log(p.emitter_ratio * p.current_ratio)
    gain = i_unit * model.resistance(p.r_ptat, temps, p) / (model.thermal_voltage(temps) * ln_ratio)
    p.ptat_gain = model.fit_poly(temps, gain, 3)

    p.weight_on = model.fit_poly(temps, i_on / i_unit * model.TRIM_UNIT, 2)
    bits = []
    for code in BIT_CODES:
        t, (i_trim, i_copy) = read_table(os.path.join(work, f"trim{code}.dat"), 2)
        weight = positive(f"trim bit {code}", i_trim / positive("I_U", i_copy) * model.TRIM_UNIT
                          - model.poly(p.weight_on, t))
        bits.append(model.fit_poly(t, weight, 2))
    p.weight_bits = tuple(bits)

    t32, (vbe3_loop, rct, i_s, i_copy) = read_table(os.path.join(work, "loop32.dat"), 4)
    dcsearch.check_core({"vbe3_v": float(np.min(vbe3_loop))})
    p.ctat_copy = model.fit_poly(t32, i_copy / positive("the follower's current", i_s), 2)
    p.offset_zero_mv = model.fit_poly(t32, (vbe3_loop - rct) * 1e3, 3)
    ends = {}
    for code in DAC_ENDS:
        t, (v_inp, v_inm) = read_table(os.path.join(work, f"loop{code}.dat"), 2)
        ends[code] = v_inp - v_inm
    if len(ends[0]) != len(ends[63]):
        raise BenchError("the DAC's two end sweeps differ in length")
    step = positive("the DAC step", (ends[0] - ends[63]) / 63 * 1e3)
    p.dac_step_mv = model.fit_poly(t, step, 2)
    return p


def apply_figures(p, figures):
    p.loop_gain = 10 ** (figures["loop_gain_db"] / 20)
    p.supply_share = figures["supply_share"]
    return p


def run(root, header, netlist, work, vdd):
    out = dcsearch.run_ngspice(block_deck(header, netlist, "trim=0", CORE_TRIM, core_trim_control()),
                               work, "model_core_trim")
    out = dcsearch.run_ngspice(block_deck(header, netlist, "code=32", LOOP, loop_control()),
                               work, "model_loop")
    figures = dcsearch.parse_figures(out, ["loop_gain_db", "supply_share"])
    p = apply_figures(fit_parameters(work, vdd), figures)

    best = model.best_trim(p)
    code = model.cal_code(p)
    modelled = model.calibrated_vref(model.TEMPS, vdd, best, p)
    v27 = float(model.calibrated_vref(model.T_REF, vdd, best, p))
    span_lo, span_hi = model.trim_span(p)

    deck = dcsearch.deck_text(root, header, netlist, check_control(best))
    out = dcsearch.run_ngspice(deck, work, "model_check")
    sar = dcsearch.parse_figures(out, ["sar_code"])["sar_code"]
    temps, (transistors, vbe3) = read_table(os.path.join(work, "model_check.dat"), 2)
    for v in (np.min(vbe3), np.max(vbe3)):
        dcsearch.check_core({"vbe3_v": float(v)})
    if len(temps) != len(model.TEMPS) or np.any(np.abs(temps - model.TEMPS) > 1e-6):
        raise BenchError("the transistors' sweep is not on the model's temperatures")
    error_mv = model.worst_error(modelled, transistors) * 1e3
    tc_transistors = model.box_tc(temps, transistors, float(np.interp(model.T_REF, temps, transistors)))

    noise = model.noise_from_bench(dcsearch.mode_noise(root, header, netlist, work))

    figures = [("vref_err_mv", error_mv), ("tc_ppm", model.tc_of_code(best, p)),
               ("trim_span_lo_mv", span_lo), ("trim_span_hi_mv", span_hi), ("vref_27", v27),
               ("best_code", best), ("cal_code", code), ("sar_code", sar),
               ("tc_transistors_ppm", tc_transistors),
               ("loop_gain_db", 20 * math.log10(p.loop_gain)),
               ("psrr_dc_db", -20 * math.log10(abs(p.supply_share))),
               ("noise_0p1_10hz_uv", noise.rms_uv(0.1, 10.0)),
               ("noise_10hz_100khz_uv", noise.rms_uv(10.0, 1e5)),
               ("noise_corner_hz", noise.corner_hz())]
    model.write_params(os.path.join(work, "model_params.json"), p,
                       corner=os.environ.get("SIGNOFF_CORNER", ""), figures=dict(figures),
                       noise={"white": noise.white, "flicker": noise.flicker})
    return figures


def main():
    try:
        env = {k: os.environ[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                          "SIGNOFF_VDD")}
        vdd = float(env["SIGNOFF_VDD"])
    except KeyError as e:
        print(f"model: {e.args[0]} is not set (run it through signoff)", file=sys.stderr)
        return 2
    except ValueError:
        print(f"model: SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}", file=sys.stderr)
        return 2
    try:
        figures = run(ROOT, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"], vdd)
    except (BenchError, ValueError) as e:
        print(f"model: {e}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
