"""Python model of GIRDER-VREF's output voltage, error and noise."""
import dataclasses
import json
import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T_REF = 27.0
TEMPS = np.arange(-40.0, 126.0, 5.0)
CODES = np.arange(64)
TRIM_MID = 32
DAC_MID = 32
TRIM_UNIT = 128


def thermal_voltage(temp):
    return BOLTZMANN * (np.asarray(temp, dtype=float) + KELVIN) / CHARGE


def poly(coefficients, temp):
    """A polynomial in (T - 27 C), lowest order first."""
    return np.polynomial.polynomial.polyval(np.asarray(temp, dtype=float) - T_REF,
                                            np.asarray(coefficients, dtype=float))


@dataclass
class Params:
    """Parameters of one corner. Polynomials are in (T - 27 C), lowest order first."""

    # Q3: V_BE3(T) = V_G0 - (V_G0 - V_BE3(27 C)) T/T27 - XTI V_T ln(T/T27)
    vg0: float = 1.17
    vbe3_27: float = 0.63
    xti: float = 3.0

    # rppd: R(T) = R(27 C) (1 + tc1 dT + tc2 dT^2), one unit for all three resistors
    r_out: float = 80e3
    r_ctat: float = 83.75e3
    r_ptat: float = 43.75e3
    res_tc: tuple = (1.7e-4, 0.0)

    # core: I_U = g(T) V_T ln(n p) / R_PTAT; g is dV_BE's excess and the unit copy's ratio
    emitter_ratio: float = 8.0
    current_ratio: float = 4.0
    ptat_gain: tuple = (1.0,)

    # trim: I_PTAT = m(code) I_U, m = (w_on + sum of b_i w_i) / 128, weights in I_U / 128
    weight_on: tuple = (269.0,)
    weight_bits: tuple = ((1.0,), (2.0,), (4.0,), (8.0,), (16.0,), (32.0,))

    # follower: I_CTAT copy into VREF over the current in R_CTAT
    ctat_copy: tuple = (1.0,)

    # amplifier: DC loop gain, input offset V(VBE3) - V(RCT) at DAC code 32, DAC step,
    # and the DAC's shift during CAL (in steps, down), which makes the SAR round
    loop_gain: float = 1e5
    offset_zero_mv: tuple = (0.0,)
    dac_step_mv: tuple = (0.5,)
    cal_shift_lsb: float = 0.5

    # supply: dV_REF / dV_DD at DC about the corner's VDD
    vdd: float = 3.3
    supply_share: float = 0.0

    def to_dict(self):
        return dataclasses.asdict(self)

    @classmethod
    def from_dict(cls, values):
        names = {f.name for f in dataclasses.fields(cls)}
        missing = names - set(values)
        unknown = set(values) - names
        if missing or unknown:
            raise ValueError(f"model parameters: missing {sorted(missing)}, unknown {sorted(unknown)}")
        out = {}
        for f in dataclasses.fields(cls):
            value = values[f.name]
            if f.name == "weight_bits":
                value = tuple(tuple(_numbers(f.name, w)) for w in value)
                if len(value) != 6:
                    raise ValueError("model parameters: weight_bits needs six bits")
            elif isinstance(f.default, tuple):
                value = tuple(_numbers(f.name, value))
            else:
                value = _number(f.name, value)
            out[f.name] = value
        return cls(**out)


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"model parameter {name}: not a finite number: {value!r}")
    return float(value)


def _numbers(name, values):
    if not isinstance(values, (list, tuple)) or not values:
        raise ValueError(f"model parameter {name}: not a list of numbers: {values!r}")
    return [_number(name, v) for v in values]


def write_params(path, params, **about):
    with open(path, "w") as f:
        json.dump({**about, "params": params.to_dict()}, f, indent=1)
        f.write("\n")


def read_params(path):
    """Params from a model_params.json; a missing or garbled file raises ValueError."""
    try:
        with open(path) as f:
            data = json.load(f)
    except (OSError, json.JSONDecodeError) as e:
        raise ValueError(f"cannot read model parameters {path}: {e}") from e
    if not isinstance(data, dict) or "params" not in data:
        raise ValueError(f"{path}: no 'params'")
    return Params.from_dict(data["params"])


# equations

def resistance(r27, temp, p):
    dt = np.asarray(temp, dtype=float) - T_REF
    return r27 * (1 + p.res_tc[0] * dt + p.res_tc[1] * dt ** 2)


def vbe3(temp, p):
    ratio = (np.asarray(temp, dtype=float) + KELVIN) / (T_REF + KELVIN)
    return p.vg0 - (p.vg0 - p.vbe3_27) * ratio - p.xti * thermal_voltage(temp) * np.log(ratio)


def delta_vbe(temp, p):
    return poly(p.ptat_gain, temp) * thermal_voltage(temp) * math.log(p.emitter_ratio * p.current_ratio)


def unit_current(temp, p):
    return delta_vbe(temp, p) / resistance(p.r_ptat, temp, p)


def trim_ratio(code, temp, p):
    """m(code): the PTAT output current over I_U."""
    code = int(code)
    if not 0 <= code <= 63:
        raise ValueError(f"trim code {code} outside 0..63")
    weight = poly(p.weight_on, temp)
    for bit in range(6):
        if (code >> bit) & 1:
            weight = weight + poly(p.weight_bits[bit], temp)
    return weight / TRIM_UNIT


def ctat_current(temp, vos, p):
    """I_CTAT = copy (V_BE3 + V_os) / R_CTAT, with the loop's finite gain."""
    closed = p.loop_gain / (1 + p.loop_gain)
    forced = (vbe3(temp, p) + vos) * closed
    return poly(p.ctat_copy, temp) * forced / resistance(p.r_ctat, temp, p)


def ptat_current(temp, code, p):
    return trim_ratio(code, temp, p) * unit_current(temp, p)


def vref(temp, vdd, code, vos, p):
    """V_REF = R_OUT (I_CTAT + I_PTAT) plus the supply's share; vos = V(RCT) - V(VBE3)."""
    summed = ctat_current(temp, vos, p) + ptat_current(temp, code, p)
    return resistance(p.r_out, temp, p) * summed + p.supply_share * (vdd - p.vdd)


# calibration

def input_offset(temp, dac_code, p, raw_shift=0.0):
    """V(VBE3) - V(RCT) in closed loop at a DAC code; raw_shift is a mismatch draw (V)."""
    zero = poly(p.offset_zero_mv, temp) * 1e-3 + raw_shift
    return zero - (dac_code - DAC_MID) * poly(p.dac_step_mv, temp) * 1e-3


def cal_code(p, raw_shift=0.0):
    """The code that the SAR keeps at 27 C: the largest whose output in CAL (DAC lowered by
    cal_shift_lsb steps) stays at or below VGR."""
    zero = input_offset(T_REF, DAC_MID, p, raw_shift)
    step = poly(p.dac_step_mv, T_REF) * 1e-3
    if step <= 0:
        raise ValueError("the DAC step must be positive")
    return int(min(63, max(0, math.floor(DAC_MID + p.cal_shift_lsb + zero / step))))


def calibrated_vref(temp, vdd, trim, p, raw_shift=0.0):
    """V_REF with the offset code found at 27 C and held."""
    code = cal_code(p, raw_shift)
    vos = -input_offset(temp, code, p, raw_shift)
    return vref(temp, vdd, trim, vos, p)


# figures

def box_tc(temps, values, v27):
    """(max - min) / (V_REF(27 C) span of T) in ppm/C."""
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    span = float(temps.max() - temps.min())
    if span <= 0 or v27 <= 0 or len(values) != len(temps):
        raise ValueError("box TC needs a temperature span, one value a temperature and V_REF > 0")
    return float((values.max() - values.min()) / (v27 * span) * 1e6)


def tc_of_code(trim, p, temps=TEMPS):
    values = calibrated_vref(temps, p.vdd, trim, p)
    return box_tc(temps, values, float(calibrated_vref(T_REF, p.vdd, trim, p)))


def best_trim(p, temps=TEMPS):
    """The trim code of the least box TC."""
    tcs = [tc_of_code(code, p, temps) for code in CODES]
    return int(np.argmin(tcs))


def trim_span(p):
    """V_REF at TRIM 0 and 63 less V_REF at TRIM 32, at 27 C, in mV."""
    mid = calibrated_vref(T_REF, p.vdd, TRIM_MID, p)
    low = calibrated_vref(T_REF, p.vdd, 0, p)
    high = calibrated_vref(T_REF, p.vdd, 63, p)
    return float((low - mid) * 1e3), float((high - mid) * 1e3)


def worst_error(model_values, transistor_values):
    """The largest |model - transistors|, in the unit of the inputs."""
    a = np.asarray(model_values, dtype=float)
    b = np.asarray(transistor_values, dtype=float)
    if a.shape != b.shape or a.size == 0 or not np.all(np.isfinite(a - b)):
        raise ValueError("model and transistors need equal, finite sweeps")
    return float(np.max(np.abs(a - b)))


# mismatch

@dataclass
class Mismatch:
    """Sigma of each mismatch term (doc/model.md has where each comes from)."""

    q3_is: float = 0.10 / math.sqrt(8)
    core_is: float = 0.10 * math.sqrt(1 / 16 + 1 / 128)
    forcing_pair_mv: float = 0.130
    ctat_ratio: float = 0.0017 * math.sqrt(1 / 16 + 1 / 16.75)
    ptat_ratio: float = 0.0017 * math.sqrt(1 / 16 + 1 / 8.75)
    ctat_copy: float = 0.0007
    ptat_copy: float = 0.0014
    amp_offset_mv: float = 0.73


def perturbed(p, draw):
    """Params of one mismatch draw; draw holds one standard normal number a term."""
    m = Mismatch()
    vt = float(thermal_voltage(T_REF))
    dvbe = float(delta_vbe(T_REF, p))
    core = (vt * math.log1p(m.core_is * draw["core_is"])
            + m.forcing_pair_mv * 1e-3 * draw["forcing_pair"]) / dvbe
    scale = (1 + m.ptat_copy * draw["ptat_copy"])
    return dataclasses.replace(
        p,
        vbe3_27=p.vbe3_27 - vt * math.log1p(m.q3_is * draw["q3_is"]),
        ptat_gain=tuple(c * (1 + core) for c in p.ptat_gain),
        r_ctat=p.r_ctat * (1 + m.ctat_ratio * draw["ctat_ratio"]),
        r_ptat=p.r_ptat * (1 + m.ptat_ratio * draw["ptat_ratio"]),
        ctat_copy=tuple(c * (1 + m.ctat_copy * draw["ctat_copy"]) for c in p.ctat_copy),
        weight_on=tuple(c * scale for c in p.weight_on),
        weight_bits=tuple(tuple(c * scale for c in w) for w in p.weight_bits),
    )


def spread(p, draws=1000, seed=1, trim=TRIM_MID):
    """V_REF at 27 C and the input offset after calibration (mV), one row a draw."""
    rng = np.random.default_rng(seed)
    terms = ("q3_is", "core_is", "forcing_pair", "ctat_ratio", "ptat_ratio", "ctat_copy",
             "ptat_copy", "amp_offset")
    rows = []
    for _ in range(draws):
        draw = dict(zip(terms, rng.standard_normal(len(terms))))
        shift = Mismatch().amp_offset_mv * 1e-3 * draw["amp_offset"]
        q = perturbed(p, draw)
        code = cal_code(q, shift)
        rows.append((float(calibrated_vref(T_REF, q.vdd, trim, q, shift)),
                     float(input_offset(T_REF, code, q, shift) * 1e3)))
    return rows


# noise

@dataclass
class NoiseFit:
    """V_REF noise density squared: white + flicker / f, in V^2/Hz and V^2."""

    white: float
    flicker: float

    def density_nv(self, frequency):
        f = np.asarray(frequency, dtype=float)
        return np.sqrt(self.white + self.flicker / f) * 1e9

    def corner_hz(self):
        return self.flicker / self.white if self.white > 0 else math.inf

    def rms_uv(self, f_low, f_high):
        """Integrated noise from f_low to f_high in uV rms."""
        if not 0 < f_low < f_high:
            raise ValueError("the band needs 0 < f_low < f_high")
        power = self.white * (f_high - f_low) + self.flicker * math.log(f_high / f_low)
        return math.sqrt(power) * 1e6


NOISE_POINTS = (("noise_10hz_nv", 10.0), ("noise_1khz_nv", 1e3), ("noise_100khz_nv", 1e5))


def fit_noise(d10_nv, d1k_nv, d100k_nv):
    """White + 1/f through the densities (nV/sqrt(Hz)) at 10 Hz, 1 kHz and 100 kHz, least
    squares on relative error; a term that comes out negative is dropped."""
    densities = np.array([d10_nv, d1k_nv, d100k_nv], dtype=float)
    if not np.all(np.isfinite(densities)) or np.any(densities <= 0):
        raise ValueError(f"noise densities must be positive numbers: {densities}")
    power = (densities * 1e-9) ** 2
    freqs = np.array([f for _, f in NOISE_POINTS])
    design = np.vstack([1 / power, 1 / (freqs * power)]).T
    white, flicker = np.linalg.lstsq(design, np.ones(3), rcond=None)[0]
    if white < 0:
        white, flicker = 0.0, float(np.linalg.lstsq(design[:, 1:], np.ones(3), rcond=None)[0][0])
    elif flicker < 0:
        white, flicker = float(np.linalg.lstsq(design[:, :1], np.ones(3), rcond=None)[0][0]), 0.0
    return NoiseFit(float(white), float(flicker))


def noise_from_bench(figures):
    """NoiseFit from the noise bench's [(name, value), ...] figures."""
    values = dict(figures)
    missing = [name for name, _ in NOISE_POINTS if name not in values]
    if missing:
        raise ValueError(f"noise figures missing: {missing}")
    return fit_noise(*(values[name] for name, _ in NOISE_POINTS))


# fits from block benches

def fit_vbe3(temps, values):
    """vg0, vbe3_27 and xti by least squares; the form is linear in all three."""
    ratio = (np.asarray(temps, dtype=float) + KELVIN) / (T_REF + KELVIN)
    design = np.vstack([1 - ratio, ratio, -thermal_voltage(temps) * np.log(ratio)]).T
    vg0, v27, xti = np.linalg.lstsq(design, np.asarray(values, dtype=float), rcond=None)[0]
    return float(vg0), float(v27), float(xti)


def fit_poly(temps, values, degree):
    return tuple(float(c) for c in np.polynomial.polynomial.polyfit(
        np.asarray(temps, dtype=float) - T_REF, np.asarray(values, dtype=float), degree))


def fit_resistors(temps, *resistances):
    """R(27 C) of each resistor and their common (tc1, tc2)."""
    dt = np.asarray(temps, dtype=float) - T_REF
    fits = [np.polynomial.polynomial.polyfit(dt, np.asarray(r, dtype=float), 2) for r in resistances]
    r27 = [float(c[0]) for c in fits]
    tc1 = float(np.mean([c[1] / c[0] for c in fits]))
    tc2 = float(np.mean([c[2] / c[0] for c in fits]))
    return r27, (tc1, tc2)

