"""Known answers for the model (model/girder_vref.py) and the model bench's reading
(benches/model.py)."""
import dataclasses
import importlib.util
import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import girder_vref as model  # noqa: E402
from dcsearch import BenchError  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CASE = os.path.join(ROOT, "tests", "cases", "model_tt.json")
BOLTZMANN_LN16 = 1.380649e-23 / 1.602176634e-19 * math.log(16)


def simple(**changes):
    """Round numbers: no curvature, no resistor TC, ideal copies, binary trim weights."""
    p = model.Params(vg0=1.2, vbe3_27=0.63, xti=3.0, r_out=80e3, r_ctat=84e3, r_ptat=35e3,
                     emitter_ratio=8.0, current_ratio=2.0,
                     res_tc=(0.0, 0.0), ptat_gain=(1.0,), weight_on=(269.0,),
                     weight_bits=tuple((2.0 ** b,) for b in range(6)), ctat_copy=(1.0,),
                     loop_gain=1e12, offset_zero_mv=(0.0,), dac_step_mv=(0.5,), vdd=3.3,
                     supply_share=0.0)
    return dataclasses.replace(p, **changes)


def test_vref_known_answer_at_27c():
    # V_T = k 300.15 / q = 25.8649 mV; I_U = V_T ln 16 / 35k = 2.04894 uA;
    # V_REF = 80k (0.63 / 84k) + 80k (301 / 128) I_U = 0.6 + 0.385456 = 0.985456 V
    assert model.vref(27.0, 3.3, 32, 0.0, simple()) == pytest.approx(0.985456, abs=2e-6)


def test_vref_takes_offset_supply_and_code_with_their_signs():
    p = simple(supply_share=2e-3)
    base = model.vref(27.0, 3.3, 32, 0.0, p)
    # 1 mV more across R_CTAT is 80/84 mV at VREF; 0.1 V of supply is 0.2 mV
    assert model.vref(27.0, 3.3, 32, 1e-3, p) - base == pytest.approx(80 / 84 * 1e-3, rel=1e-6)
    assert model.vref(27.0, 3.4, 32, 0.0, p) - base == pytest.approx(2e-4, rel=1e-6)
    # one trim LSB is 80k I_U / 128 = 1.28058 mV
    assert model.vref(27.0, 3.3, 33, 0.0, p) - base == pytest.approx(1.28058e-3, rel=1e-4)


def test_vbe3_known_answer_at_125c():
    # T/T27 = 398.15 / 300.15 = 1.326503, ln = 0.282546, V_T(125 C) = 34.3099 mV:
    # 1.2 - 0.57 x 1.326503 - 3 x 0.0343099 x 0.282546 = 0.414811 V
    assert model.vbe3(125.0, simple()) == pytest.approx(0.414811, abs=2e-6)
    assert model.vbe3(27.0, simple()) == pytest.approx(0.63, abs=1e-12)


def test_resistor_tc_cancels_in_the_ratios():
    hot = simple(res_tc=(1.7e-4, 0.0))
    assert model.vref(125.0, 3.3, 32, 0.0, hot) == pytest.approx(
        model.vref(125.0, 3.3, 32, 0.0, simple()), rel=1e-12)


def test_trim_ratio():
    p = simple()
    assert model.trim_ratio(0, 27.0, p) == pytest.approx(269 / 128)
    assert model.trim_ratio(32, 27.0, p) == pytest.approx(301 / 128)
    assert model.trim_ratio(63, 27.0, p) == pytest.approx(332 / 128)
    for code in (-1, 64):
        with pytest.raises(ValueError):
            model.trim_ratio(code, 27.0, p)


def test_cal_code_rounds_toward_the_offset_and_saturates():
    # zero +0.3 mV, step 0.5 mV: 32.5 + 0.6 -> code 33, residual 0.3 - 0.5 = -0.2 mV
    p = simple(offset_zero_mv=(0.3,))
    assert model.cal_code(p) == 33
    assert model.input_offset(27.0, 33, p) * 1e3 == pytest.approx(-0.2)
    p = simple(offset_zero_mv=(-0.3,))
    assert model.cal_code(p) == 31
    assert model.input_offset(27.0, 31, p) * 1e3 == pytest.approx(0.2)
    assert model.cal_code(simple(offset_zero_mv=(20.0,))) == 63
    assert model.cal_code(simple(offset_zero_mv=(-20.0,))) == 0


def test_calibrated_vref_takes_the_residual_with_its_sign():
    # residual V(VBE3) - V(RCT) = -0.2 mV, so V(RCT) is 0.2 mV above V_BE3
    p = simple(offset_zero_mv=(0.3,))
    expected = model.vref(27.0, 3.3, 32, 0.2e-3, p)
    assert model.calibrated_vref(27.0, 3.3, 32, p) == pytest.approx(expected, rel=1e-12)


def test_box_tc_known_answer_in_both_orders():
    temps = model.TEMPS
    ramp = 1.0 + 2e-3 * (temps - temps.min()) / 165
    assert model.box_tc(temps, ramp, 1.0) == pytest.approx(2e-3 / 165 * 1e6)
    assert model.box_tc(temps, ramp[::-1], 1.0) == pytest.approx(2e-3 / 165 * 1e6)
    with pytest.raises(ValueError):
        model.box_tc(temps, ramp[:-1], 1.0)


def test_best_trim_finds_the_flat_code():
    # no curvature: V_REF is flat where m (k/q) ln 16 / R_PTAT = (V_G0 - V_BE3(27)) / (T27 R_CTAT)
    slope = 0.57 / 300.15 / 84e3
    r_ptat = (269 + 40) / 128 * BOLTZMANN_LN16 / slope
    p = simple(xti=0.0, r_ptat=r_ptat)
    assert model.best_trim(p) == 40
    assert model.tc_of_code(40, p) == pytest.approx(0.0, abs=1e-6)



def test_worst_error_in_both_orders():
    a = np.array([1.0, 1.0, 1.0])
    b = np.array([1.0001, 0.998, 1.0005])
    assert model.worst_error(a, b) == pytest.approx(2e-3)
    assert model.worst_error(a, b[::-1]) == pytest.approx(2e-3)
    assert model.worst_error(b, a) == pytest.approx(2e-3)
    with pytest.raises(ValueError):
        model.worst_error(a, b[:2])
    with pytest.raises(ValueError):
        model.worst_error(a, np.array([1.0, np.nan, 1.0]))


def recorded():
    with open(CASE) as f:
        case = json.load(f)
    return case, model.Params.from_dict(case["params"])


def recorded_error_mv(case, p):
    temps = np.array(case["temps"])
    values = model.calibrated_vref(temps, case["vdd"], case["trim"], p)
    return model.worst_error(values, case["vref"]) * 1e3


def test_recorded_parameters_track_the_recorded_transistors():
    case, p = recorded()
    assert recorded_error_mv(case, p) < 0.3


def scaled(p, name, factor):
    value = getattr(p, name)
    if isinstance(value, tuple):
        value = tuple(c * factor for c in value)
    else:
        value = value * factor
    return dataclasses.replace(p, **{name: value})


@pytest.mark.parametrize("name, factor", [
    ("xti", 2), ("xti", -1), ("vbe3_27", 2), ("vg0", 2), ("ptat_gain", 2), ("ptat_gain", 0.5),
    ("ctat_copy", 2), ("weight_on", 2), ("r_ctat", 2), ("r_out", 2), ("emitter_ratio", 2),
])
def test_one_wrong_parameter_misses_the_agreement(name, factor):
    case, p = recorded()
    assert recorded_error_mv(case, scaled(p, name, factor)) > 3


def test_one_wrong_trim_bit_misses_the_agreement():
    # the recorded code is 31: bits 4 to 0 set
    case, p = recorded()
    bits = list(p.weight_bits)
    bits[4] = tuple(2 * c for c in bits[4])
    assert recorded_error_mv(case, dataclasses.replace(p, weight_bits=tuple(bits))) > 3


def test_params_round_trip_and_refuse_garbage(tmp_path):
    _, p = recorded()
    path = tmp_path / "model_params.json"
    model.write_params(path, p, corner="tt")
    assert model.read_params(path) == p
    values = p.to_dict()
    del values["xti"]
    path.write_text(json.dumps({"params": values}))
    with pytest.raises(ValueError):
        model.read_params(path)
    values = p.to_dict()
    values["vg0"] = "1.2"
    path.write_text(json.dumps({"params": values}))
    with pytest.raises(ValueError):
        model.read_params(path)
    path.write_text('{"params": {"vg0": 1.2,')
    with pytest.raises(ValueError):
        model.read_params(path)
    with pytest.raises(ValueError):
        model.read_params(tmp_path / "none.json")


def test_fits_recover_known_forms():
    temps = model.TEMPS
    p = simple()
    assert model.fit_vbe3(temps, model.vbe3(temps, p)) == pytest.approx((1.2, 0.63, 3.0), rel=1e-9)
    r = 80e3 * (1 + 1.7e-4 * (temps - 27) + 4e-7 * (temps - 27) ** 2)
    (r27, r2), tc = model.fit_resistors(temps, r, r * 1.05)
    assert r27 == pytest.approx(80e3) and r2 == pytest.approx(84e3)
    assert tc == pytest.approx((1.7e-4, 4e-7), rel=1e-6)


def test_noise_fit_known_answer():
    # 20 nV/sqrt(Hz) white with a 100 Hz corner: 66.3325, 20.9762 and 20.0100 nV/sqrt(Hz)
    fit = model.fit_noise(66.3325, 20.9762, 20.0100)
    assert math.sqrt(fit.white) * 1e9 == pytest.approx(20.0, rel=1e-4)
    assert fit.corner_hz() == pytest.approx(100.0, rel=1e-3)
    assert fit.density_nv(1.0) == pytest.approx(20.0 * math.sqrt(101), rel=1e-4)
    # sqrt(400e-18 x (1e5 - 10) + 4e-14 ln 1e4) = 6.3533 uV
    assert fit.rms_uv(10.0, 1e5) == pytest.approx(6.3533, rel=1e-4)
    assert model.fit_noise(20.0, 20.0, 20.0).corner_hz() < 1e-6


def test_noise_fit_from_bench_figures_and_bad_input():
    figures = [("noise_10hz_nv", 66.3325), ("noise_1khz_nv", 20.9762), ("noise_100khz_nv", 20.01),
               ("noise_0p1_10hz_uv", 1.0)]
    assert model.noise_from_bench(figures).corner_hz() == pytest.approx(100.0, rel=1e-3)
    with pytest.raises(ValueError):
        model.noise_from_bench(figures[1:])
    for bad in ((0.0, 20.0, 20.0), (float("nan"), 20.0, 20.0), (-5.0, 20.0, 20.0)):
        with pytest.raises(ValueError):
            model.fit_noise(*bad)
    with pytest.raises(ValueError):
        model.fit_noise(20.0, 20.0, 20.0).rms_uv(10.0, 1.0)


def test_spread_is_repeatable_and_rounds_the_offset():
    _, p = recorded()
    rows = model.spread(p, draws=200, seed=3)
    assert rows == model.spread(p, draws=200, seed=3)
    vref = np.array([r[0] for r in rows])
    offset = np.array([r[1] for r in rows])
    assert np.all(np.abs(offset) <= 0.26)
    assert 0.002 < np.std(vref) / np.mean(vref) < 0.008


def write_table(path, temps, columns):
    """A wrdata file: temperature and value again for each vector."""
    lines = []
    for i, t in enumerate(temps):
        values = []
        for column in columns:
            values += [t, column[i]]
        lines.append(" ".join(f"{x:.9e}" for x in values))
    path.write_text("\n".join(lines) + "\n")


def test_read_table_good_and_bad(tmp_path):
    temps = model.TEMPS
    path = tmp_path / "core.dat"
    write_table(path, temps, [temps * 2, temps * 3])
    t, (a, b) = bench.read_table(path, 2)
    assert np.allclose(t, temps) and np.allclose(b, temps * 3)
    with pytest.raises(BenchError):
        bench.read_table(path, 3)                                   # columns for 3 vectors
    with pytest.raises(BenchError):
        bench.read_table(tmp_path / "none.dat", 2)                   # missing
    path.write_text(path.read_text().replace("e+01", "e+0x", 1))
    with pytest.raises(BenchError):
        bench.read_table(path, 2)                                   # garbled
    write_table(path, temps[:3], [temps[:3], temps[:3]])
    with pytest.raises(BenchError):
        bench.read_table(path, 2)                                   # short
    lines = [f"{t:.3f} 1.0 {t + 1:.3f} 2.0" for t in temps]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        bench.read_table(path, 2)                                   # temperatures disagree


def test_bench_without_signoff_fails(monkeypatch):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(k, raising=False)
    assert bench.main() != 0


def test_bench_fit_fails_on_a_missing_sweep(tmp_path):
    with pytest.raises(BenchError):
        bench.fit_parameters(str(tmp_path), 3.3)
